import numpy as np
import pytest

import strobe_duty_seeds as seeds
from desmo import measure, mismatch

VDD = 0.7
UI = 125e-12
PERIOD = 2 * UI
FIRST = 200e-12
STEP = 0.5e-12


def pulses(t, rises, width):
    """Rail-to-rail pulses of the given width from each rise, 10 ps ramps."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 5e-12, 0.0), (rise + 5e-12, VDD),
                   (rise + width - 5e-12, VDD), (rise + width + 5e-12, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def record(even, odd, high=UI, periods=9):
    """Strobe from FIRST, ck_e even after each rise, ck_o odd after each fall."""
    t = np.arange(0, FIRST + (periods + 3) * PERIOD, STEP)
    rises = FIRST + PERIOD * np.arange(periods)
    strobe = 2 * pulses(t, rises, high) - VDD
    ck_e = pulses(t, rises + even, UI)
    ck_o = pulses(t, rises + high + odd, UI)
    return t, strobe, ck_e, ck_o


@pytest.mark.parametrize("even, odd, split", [(300e-12, 304e-12, 4), (304e-12, 300e-12, -4),
                                              (150e-12, 161e-12, 11), (560e-12, 548e-12, -12),
                                              (590e-12, 662e-12, 72), (590e-12, 520e-12, -70)])
def test_split_is_odd_less_even(even, odd, split):
    assert seeds.split_of(*record(even, odd), VDD) * 1e12 == pytest.approx(split, abs=0.05)


def test_split_counts_a_long_strobe_high_phase():
    t, strobe, ck_e, ck_o = record(300e-12, 300e-12, high=130e-12)
    assert seeds.split_of(t, strobe, ck_e, ck_o, VDD) * 1e12 == pytest.approx(5, abs=0.05)


def test_a_clock_edge_before_the_strobe_is_not_counted():
    t, strobe, ck_e, ck_o = record(300e-12, 303e-12)
    ck_o = np.maximum(ck_o, pulses(t, [50e-12], 60e-12))
    assert seeds.split_of(t, strobe, ck_e, ck_o, VDD) * 1e12 == pytest.approx(3, abs=0.05)


def test_split_fails_without_ck_o():
    t, strobe, ck_e, ck_o = record(300e-12, 300e-12)
    with pytest.raises(measure.MeasureError):
        seeds.split_of(t, strobe, ck_e, np.zeros_like(t), VDD)


def test_split_fails_on_a_lost_clock_edge():
    t, strobe, ck_e, ck_o = record(300e-12, 300e-12)
    lost = (t > FIRST + 300e-12 + 5 * PERIOD - 20e-12) & (t < FIRST + 300e-12 + 5 * PERIOD + UI)
    ck_e = np.where(lost, 0.0, ck_e)
    with pytest.raises(measure.MeasureError):
        seeds.split_of(t, strobe, ck_e, ck_o, VDD)


def test_split_fails_when_the_record_is_short():
    t, strobe, ck_e, ck_o = record(300e-12, 300e-12, periods=6)
    with pytest.raises(measure.MeasureError):
        seeds.split_of(t, strobe, ck_e, ck_o, VDD)


def test_split_deck_holds_each_code_with_one_draw_and_corner_params_last():
    deck, tstop = seeds.split_deck("ss", 2, seed=3)
    assert tstop > seeds.FIRST_EDGE + seeds.MEASURED[-1] * seeds.PERIOD + seeds.FLIGHT
    assert deck.rstrip().splitlines()[-5:] == [".param vdd=0.665", ".param rpass=1.2",
                                               ".param cpass=1.2", ".param wire=2", ".end"]

    # code 112 is 1110000: bits 4 to 6 high
    lines = deck.splitlines()
    code = [line.split()[1] for line in lines if line.startswith("rr112_dl")]
    assert code == ["0", "0", "0", "0", "code_step", "code_step", "code_step"]

    # the same device in every copy draws the same seed-3 value, which seed 4 does not
    drawn = f"delvtrand={mismatch.draw(3, 'xstrobe.nn_in_t'):.6e}"
    assert sum(drawn in line for line in lines) == len(seeds.SPLIT_CODES)
    assert f"delvtrand={mismatch.draw(4, 'xstrobe.nn_in_t'):.6e}" not in deck

    # the operating point is taken at code 0
    step = next(line for line in lines if line.startswith("vstep "))
    assert step.startswith(f"vstep code_step 0 pwl(0 0 {seeds.CODE_AT:.4e} 0 ")


def test_a_path_that_passes_no_edge_loses_the_strobe():
    t, strobe, ck_e, ck_o = record(300e-12, 300e-12)
    with pytest.raises(seeds.LostStrobe):
        seeds.split_of(t, strobe, np.zeros_like(t), np.full_like(t, VDD), VDD)
