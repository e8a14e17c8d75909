import numpy as np
import pytest

from desmo import measure

UI = 125e-12


def nrz(bits, levels=(0.0, 0.7), rise=20e-12, step=0.5e-12, shifts=None):
    """Bits as a waveform with linear edges centred on the bit boundaries (plus shifts)."""
    shifts = np.zeros(len(bits)) if shifts is None else shifts
    t = np.arange(0, len(bits) * UI, step)
    v = np.full(t.shape, levels[0])
    for index, bit in enumerate(bits):
        v[t >= index * UI + shifts[index]] = levels[bit]
    kernel = np.ones(int(rise / step)) / int(rise / step)
    return t, np.convolve(v, kernel, mode="same")


# PRBS
def test_prbs7_period_and_balance():
    bits = measure.prbs7(count=254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    runs = np.diff(np.nonzero(np.diff(bits[:127]))[0])
    assert runs.max() <= 7


def test_prbs7_seeds_differ():
    assert not np.array_equal(measure.prbs7(0x7f), measure.prbs7(0x15))
    with pytest.raises(measure.MeasureError):
        measure.prbs7(0)


# CROSSINGS AND DECISIONS
def test_crossings_direction_and_time():
    t = np.array([0, 1, 2, 3, 4.0])
    v = np.array([0, 1, 1, 0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25), [0.25])
    assert np.allclose(measure.crossings(t, v, 0.25, rising=False), [2.75])


def test_decisions_read_sign_and_undecided():
    t = np.linspace(0, 10, 101)
    q = np.where(t < 5, 0.7, 0.0)
    qb = np.where(t < 5, 0.0, 0.7)
    qb[(t > 7.5) & (t < 8.5)] = 0.05
    out = measure.decisions(t, q, qb, [1.0, 6.0, 7.0], 1.0, 0.7)
    assert list(out) == [1, 0, -1]


def test_decisions_edge_outside_fails():
    t = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.decisions(t, t, t, [9.5], 1.0, 0.7)


# EYE
def test_eye_height_known_levels_both_orders():
    bits = [0, 1, 0, 1, 1, 0]
    t, v = nrz(bits, levels=(0.1, 0.6))
    centres = (np.arange(6) + 0.5) * UI
    assert measure.eye_height(t, v, centres, bits) == pytest.approx(0.5, abs=1e-6)
    v2 = v.copy()
    v2[(t > 1 * UI) & (t < 2 * UI)] -= 0.2   # a weak one
    v2[(t > 2 * UI) & (t < 3 * UI)] += 0.1   # a high zero
    assert measure.eye_height(t, v2, centres, bits) == pytest.approx(0.2, abs=1e-6)
    v3 = v.copy()
    v3[(t > 1 * UI) & (t < 2 * UI)] -= 0.1
    v3[(t > 2 * UI) & (t < 3 * UI)] += 0.2
    assert measure.eye_height(t, v3, centres, bits) == pytest.approx(0.2, abs=1e-6)


def test_eye_height_swapped_bits_is_negative():
    bits = np.array([0, 1, 0, 1, 1, 0])
    t, v = nrz(bits)
    centres = (np.arange(6) + 0.5) * UI
    assert measure.eye_height(t, v, centres, 1 - bits) == pytest.approx(-0.7, abs=1e-6)


def test_eye_width_of_shifted_edges():
    # edges 4 ps early and 6 ps late in turn: crossings spread over 10 ps
    bits = measure.prbs7(count=40)
    shifts = np.where(np.arange(40) % 2, 6e-12, -4e-12)
    t, v = nrz(bits, rise=20e-12, shifts=shifts)
    centres = (np.arange(40) + 0.5) * UI
    width = measure.eye_width(t, v, centres[2:-2], bits[2:-2], UI)
    assert width == pytest.approx((UI - 10e-12) / UI, abs=0.01)
    late = measure.eye_width(t, v, centres[2:-2] + 30e-12, bits[2:-2], UI)
    assert late == pytest.approx(width, abs=0.01)


def test_eye_width_closed_is_zero():
    bits = np.array([0, 1, 0, 1])
    t, v = nrz(bits)
    assert measure.eye_width(t, v, (np.arange(4) + 0.5) * UI, 1 - bits, UI) == 0.0


def test_eye_needs_both_symbols():
    t, v = nrz([1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.eye_height(t, v, [60e-12, 190e-12], [1, 1])


# ENERGY
def test_energy_of_constant_current():
    t = np.linspace(0, 2e-9, 201)
    supply = (np.full(t.shape, 0.7), np.full(t.shape, -1e-3))
    other = (np.full(t.shape, 0.7), np.full(t.shape, -2e-3))
    energy = measure.energy_per_bit(t, [supply], 0.5e-9, 1.5e-9, 8)
    assert energy == pytest.approx(0.7e-3 * 1e-9 / 8)
    both = measure.energy_per_bit(t, [supply, other], 0.5e-9, 1.5e-9, 8)
    assert both == pytest.approx(3 * energy)


def test_energy_window_and_input_checks():
    t = np.linspace(0, 1e-9, 11)
    supply = (np.full(t.shape, 0.7), np.full(t.shape, -1e-3))
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, [supply], 0, 2e-9, 8)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, [supply], 0, 1e-9, 0)
    bad = (np.full(t.shape, 0.7), np.full(t.shape, np.nan))
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, [bad], 0, 1e-9, 8)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, [(supply[0][:5], supply[1])], 0, 1e-9, 8)


# SUPPLY AND STROBE PATH
def test_supply_droop_worst_dip_in_the_window_both_orders():
    t = np.linspace(0, 10e-9, 10001)
    for first, second in ((0.005, 0.008), (0.008, 0.005)):
        v = np.full(t.shape, 0.699)
        v[(t > 3e-9) & (t < 3.2e-9)] -= first
        v[(t > 6e-9) & (t < 6.2e-9)] -= second
        v[t < 1e-9] -= 0.050                         # start-up dip outside the window
        assert measure.supply_droop(t, v, 0.7, 2e-9, 9e-9) == pytest.approx(0.009, abs=1e-9)
    assert measure.supply_droop(t, np.full(t.shape, 0.7), 0.7, 2e-9, 9e-9) == 0.0


def test_supply_droop_input_checks():
    t = np.linspace(0, 1e-9, 11)
    v = np.full(t.shape, 0.7)
    with pytest.raises(measure.MeasureError):
        measure.supply_droop(t, v, 0.7, 0, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_droop(t, v, float("nan"), 0, 1e-9)
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.supply_droop(t, bad, 0.7, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_droop(t, v[:5], 0.7, 0, 1e-9)


def test_edge_spread_worst_clock_both_orders():
    narrow = 1e-12 * np.array([1.0, -1.0, 1.0, -1.0])          # 2 ps pp, 1 ps rms
    wide = 5e-12 + 1e-12 * np.array([0.0, 3.0, 0.0, 3.0])     # 3 ps pp, 1.5 ps rms, offset kept out
    assert measure.edge_spread({"e": narrow, "o": wide}) == pytest.approx((3e-12, 1.5e-12))
    assert measure.edge_spread({"e": wide, "o": narrow}) == pytest.approx((3e-12, 1.5e-12))
    steady = np.full(8, 4e-12)
    assert measure.edge_spread({"e": steady}) == pytest.approx((0.0, 0.0))


def test_edge_spread_input_checks():
    with pytest.raises(measure.MeasureError):
        measure.edge_spread({})
    with pytest.raises(measure.MeasureError):
        measure.edge_spread({"e": np.array([1e-12]), "o": np.zeros(4)})
    with pytest.raises(measure.MeasureError):
        measure.edge_spread({"e": np.array([1e-12, np.nan, 0.0])})
