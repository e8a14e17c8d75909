import numpy as np
import pytest

from desmo import lane, measure

UI = lane.UI


def test_table_index_order():
    # only the entry for b[n+1]=1, b[n]=0, b[n-1]=1, b[n-2]=1 (index 11) is 5
    table = np.zeros(16, dtype=int)
    table[11] = 5
    bits = np.array([1, 1, 0, 1, 0])
    codes = lane.table_codes(table, bits)
    # n=2: b[n+1]=1, b[n]=0, b[n-1]=1, b[n-2]=1
    assert list(codes) == [0, 0, 5, 0, 0]


def test_two_level_table_gives_the_bits():
    table = np.array([7 if (index >> 2) & 1 else 0 for index in range(16)])
    bits = measure.prbs7(count=30)
    assert np.array_equal(lane.table_codes(table, bits), 7 * bits)


def test_code_bits_and_words():
    bits = lane.code_bits([0, 1, 6, 7, 4])
    assert bits.tolist() == [[0, 1, 0, 1, 0], [0, 0, 1, 1, 0], [0, 0, 1, 1, 1]]
    assert lane.words([1, 0, 0, 1, 1]).tolist() == [[1, 0, 0, 1], [1, 0, 0, 0]]
    with pytest.raises(ValueError):
        lane.code_bits([8])


def test_dac_code():
    assert lane.dac_code(0.1 * 0.7, 0.7) == 0
    assert lane.dac_code(0.9 * 0.7, 0.7) == 127
    step = lane.dac_step(0.7)
    assert step == pytest.approx(4.41e-3, abs=0.01e-3)
    assert lane.dac_code(0.07 + 64 * step, 0.7) == 64
    assert lane.dac_code(0.07 + 65.3 * step, 0.7) == 65
    assert lane.dac_code(2.0, 0.7) == 127


def test_pwl_levels():
    text = lane.pwl([1e-9, 2e-9], [0, 0.7, 0.7], 20e-12)
    assert text.split() == ["0.0000e+00", "0", "1.0000e-09", "0", "1.0200e-09", "0.7"]


def test_cursors_and_superposition():
    grid = np.arange(-UI, 12 * UI, 1e-12)
    pulse = np.zeros(grid.shape)
    for k, value in ((-1, 0.01), (0, 0.08), (1, 0.02), (2, -0.005)):
        pulse[np.abs(grid - (60e-12 + k * UI)) < 0.5e-12] = value
    assert lane.cursors(grid, pulse, 60e-12) == pytest.approx([0.01, 0.08, 0.02, -0.005])
    codes = np.array([0, 7, 0, 0, 1, 0])
    levels = lane.superpose(grid, [pulse, 2 * pulse, 4 * pulse], codes, 60e-12, taps=range(-1, 3))
    expect = np.convolve(codes, [0.01, 0.08, 0.02, -0.005])[1:7]
    assert levels == pytest.approx(expect)
    assert lane.two_level_opening(grid, pulse, 60e-12, taps=range(-1, 3)) == pytest.approx(
        7 * (0.08 - 0.035))


def test_delay_per_code_takes_the_last_clean_edge():
    strobe = np.arange(10) * 250e-12
    delays = np.array([300, 300, 300, 300, 310, 310, 310, 310, 321, 321]) * 1e-12
    clock = strobe + delays
    changes = np.array([0, 1000, 2000, 2600]) * 1e-12
    assert lane.delay_per_code(strobe, clock, changes, 100e-12) == pytest.approx(
        [300e-12, 310e-12, 321e-12])


def test_delay_per_code_survives_a_lost_edge_over_a_period():
    # delays beyond one strobe period, and the edge in flight at the second change is lost
    strobe = np.arange(16) * 250e-12
    delays = np.where(np.arange(16) < 8, 380e-12, 392e-12)
    clock = np.delete(strobe + delays, 7)
    changes = np.array([0, 2000, 3900]) * 1e-12
    assert lane.delay_per_code(strobe, clock, changes, 100e-12) == pytest.approx(
        [380e-12, 392e-12])


def test_delay_per_code_rejects_bad_order_and_empty_hold():
    strobe = np.arange(4) * 250e-12
    with pytest.raises(measure.MeasureError):
        lane.delay_per_code(strobe, strobe - 1e-12, [0, 1e-9], 0)
    with pytest.raises(measure.MeasureError):
        lane.delay_per_code(strobe, strobe + 900e-12, [0, 1e-9], 0)


def test_choose_delay_code_middle_ui():
    delays = (100 + 2.0 * np.arange(128)) * 1e-12       # 100 to 354 ps
    code, target = lane.choose_delay_code(delays, 60e-12)
    assert target == pytest.approx(60e-12 + UI)          # 185 ps, nearest the middle (227 ps)
    assert delays[code] == pytest.approx(186e-12, abs=1.1e-12)


def test_periodic_part_removes_a_steady_pattern_only():
    t = np.arange(0, 6e-9, 0.25e-12)
    pattern = 0.02 * np.sin(2 * np.pi * 4e9 * (t - 0.1e-9))
    pulse = np.where((t > 4e-9) & (t < 4.125e-9), 0.08, 0.0)
    bins, profile = lane.periodic_part(t, pattern + pulse, 0.1e-9, 250e-12, t < 3e-9)
    clean = pattern + pulse - lane.periodic_at(t, 0.1e-9, 250e-12, bins, profile)
    assert np.abs(clean[t < 3.9e-9]).max() < 0.0005
    assert clean[(t > 4.01e-9) & (t < 4.11e-9)] == pytest.approx(0.08, abs=0.0005)
    assert lane.periodic_at([0.1e-9 + 62.5e-12], 0.1e-9, 250e-12, bins, profile)[0] == pytest.approx(
        0.02, abs=0.0005)
    with pytest.raises(measure.MeasureError):
        lane.periodic_part(t, pattern, 0.0, 250e-12, t < 0.1e-9)


def test_choose_delay_code_balances_both_clocks():
    rising = (100 + 2.0 * np.arange(128)) * 1e-12
    falling = rising + 6e-12                            # falling edges 6 ps slower
    code, target = lane.choose_delay_code([rising, falling], 60e-12)
    assert target == pytest.approx(185e-12)
    assert rising[code] == pytest.approx(182e-12, abs=1.1e-12)   # each clock 3 ps off
    code, _ = lane.choose_delay_code([falling, rising], 60e-12)
    assert falling[code] == pytest.approx(188e-12, abs=1.1e-12)


def test_delay_per_code_marks_a_code_that_stops_the_strobe():
    strobe = np.arange(16) * 250e-12
    clock = strobe[:8] + 300e-12                        # the clock stops after the first hold
    changes = np.array([0, 2000, 3900]) * 1e-12
    with pytest.raises(measure.MeasureError):
        lane.delay_per_code(strobe, clock, changes, 100e-12)
    delays = lane.delay_per_code(strobe, clock, changes, 100e-12, strict=False)
    assert delays[0] == pytest.approx(300e-12) and np.isnan(delays[1])
    code, _ = lane.choose_delay_code([[300e-12, np.nan]], 50e-12)
    assert code == 0
