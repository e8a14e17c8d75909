import subprocess

import numpy as np
import pytest

from desmo import budget, lane, measure, model

UI = model.UI
TAU = np.arange(model.STEP_SAMPLES, dtype=float)
PHI = np.arange(model.STROBE_SAMPLES, dtype=float)
VDD_MV = 700.0


# HAND-MADE PARAMETERS
# Piecewise-linear shapes with integer corners, so the model's 1 ps interpolation is exact
# at the integer instants these tests use.
def ramp(start, stop):
    return np.clip((TAU - start) / (stop - start), 0.0, 1.0)


def triangle(start, peak, stop):
    return np.interp(TAU, [0, start, peak, stop, TAU[-1]], [0, 0, 1, 0, 0])


def level(code):
    return 100.0 * code


NBR_A = 30.0 * triangle(80, 130, 230)
NBR_B = -20.0 * triangle(90, 150, 260)
STROBE = 5.0 * np.sin(2 * np.pi * PHI / model.STROBE_SAMPLES)
CLOCK_E = 100.0 + 2.0 * model.CLOCK_CODES
CLOCK_O = 103.0 + 2.0 * model.CLOCK_CODES
OFFSET_E, OFFSET_O = -5.0, 3.0
DAC = 70.0 + 560.0 * np.arange(128) / 127
DAC_TAU = 1500.0


def hand_records():
    records = {"corner": 0, "points": 1, "vdd_corner": 0.7, "vdd_step": 0.665,
               "p0.temp": 25.0, "p0.vdd": 0.7}
    for c in range(1, 8):
        records[f"p0.step_{c}"] = level(c) * ramp(100, 300)
    records.update({"p0.nbr_a": NBR_A, "p0.nbr_b": NBR_B, "p0.strobe": STROBE,
                    "p0.clock_e": CLOCK_E, "p0.clock_o": CLOCK_O})
    for pin in range(model.PINS):
        records[f"p0.pin{pin}.clock_e"] = [0.0, 0.0, 0.0]
        records[f"p0.pin{pin}.clock_o"] = [0.0, 0.0, 0.0]
        records[f"p0.pin{pin}.offset_e"] = [OFFSET_E] * 3
        records[f"p0.pin{pin}.offset_o"] = [OFFSET_O] * 3
    records.update({"p0.dac": DAC, "p0.dac_tau": DAC_TAU})
    return records


@pytest.fixture(scope="module")
def bench():
    if not model.BINARY.exists():
        pytest.fail(f"{model.BINARY} is not built (make model)")
    return model.BINARY


@pytest.fixture()
def hand_params(tmp_path):
    path = tmp_path / "hand.params"
    model.write_records(path, "tests/test_model.py", hand_records())
    return path


def run_trace(tmp_path, params, codes, nbr_a, nbr_b, delay=37, window=None, **kwargs):
    stimulus = tmp_path / "stim.txt"
    trace = tmp_path / "trace.txt"
    count = len(codes)
    model.write_stimulus(stimulus, codes, nbr_a, nbr_b, delay, 64, 64,
                         window or (20, count - 12), latency=32, **kwargs)
    figures = model.compare(params, stimulus, trace=trace)
    return figures, model.read_trace(trace)


def instants(edges, delay=37):
    clock = np.where(edges % 2 == 0, np.interp(delay, model.CLOCK_CODES, CLOCK_E),
                     np.interp(delay, model.CLOCK_CODES, CLOCK_O))
    return edges * UI + clock


# KNOWN ANSWERS
def test_single_step_on_a_quiet_line(bench, tmp_path, hand_params):
    codes = np.zeros(80, dtype=int)
    codes[40:] = 5
    quiet = np.zeros(80, dtype=int)
    figures, rows = run_trace(tmp_path, hand_params, codes, quiet, quiet, window=(30, 60))
    edges, instant, levels = rows[:, 1], rows[:, 3], rows[:, 4]

    # latency 32 puts decision m on UI m; E at 174 ps, O at 177 ps after the edge
    assert np.array_equal(edges, rows[:, 0])
    assert np.allclose(instant, instants(edges))
    expected = level(5) * np.clip((instant - 40 * UI - 100) / 200, 0, 1) + np.interp(instant % 250, PHI, STROBE)
    assert np.allclose(levels, expected, atol=1e-3)
    assert figures["compare.ones_min_mv"] == pytest.approx(expected[edges >= 40].min(), abs=1e-3)
    assert figures["compare.zeros_max_mv"] == pytest.approx(expected[edges < 40].max(), abs=1e-3)


def test_neighbour_steps_couple_by_side(bench, tmp_path, hand_params):
    quiet = np.zeros(80, dtype=int)
    step = quiet.copy()
    step[40:] = 1
    for side, shape in (("a", NBR_A), ("b", NBR_B)):
        nbr_a, nbr_b = (step, quiet) if side == "a" else (quiet, step)
        # pin 0 quiet until UI 55, then ones so that the window has both values
        codes = np.zeros(80, dtype=int)
        codes[55:] = 7
        _, rows = run_trace(tmp_path, hand_params, codes, nbr_a, nbr_b, window=(20, 60))
        rows = rows[rows[:, 0] <= 54]
        instant, levels = rows[:, 3], rows[:, 4]
        coupled = np.interp(instant - 40 * UI, TAU, shape, left=0.0)
        assert np.allclose(levels, coupled + np.interp(instant % 250, PHI, STROBE), atol=1e-3), side
        assert np.abs(coupled).max() > 15


def test_dac_settles_with_its_tau(bench, tmp_path, hand_params):
    codes = np.tile([0, 0, 7, 7], 40)
    quiet = np.zeros(codes.size, dtype=int)
    _, rows = run_trace(tmp_path, hand_params, codes, quiet, quiet, window=(8, 150), vref_step=(10, 100))
    instant, vref, threshold = rows[:, 3], rows[:, 5], rows[:, 6]
    change = 10 * 1000.0 - 500.0               # the clk edge of word 10
    expected = np.where(instant < change, DAC[64],
                        DAC[100] + (DAC[64] - DAC[100]) * np.exp(-(instant - change) / DAC_TAU))
    assert np.allclose(vref, expected, atol=1e-3)
    assert np.any((instant > change) & (np.abs(vref - DAC[100]) > 10))
    offset = np.where(rows[:, 2] == 0, OFFSET_E, OFFSET_O)
    assert np.allclose(threshold, vref + offset, atol=1e-3)


def test_decisions_follow_the_slicer_threshold(bench, tmp_path, hand_params):
    codes = np.tile([3, 4, 3, 4, 2, 5], 20)
    quiet = np.zeros(codes.size, dtype=int)
    _, rows = run_trace(tmp_path, hand_params, codes, quiet, quiet, window=(30, 100))
    assert np.array_equal(rows[:, 7], rows[:, 4] > rows[:, 6])
    assert 0 < rows[:, 7].sum() < len(rows)


def superposition(records, codes, nbr_a, nbr_b, delay, window, latency):
    """Eye height of pin 0 by hand: each slicer's instant, own and coupled steps, strobe."""
    p = "p0."
    vdd_mv = 1000.0 * records[p + "vdd"]
    steps = np.vstack([np.zeros(model.STEP_SAMPLES)] + [records[p + f"step_{c}"] for c in range(1, 8)])
    levels = steps[:, -1]
    ones, zeros = [], []
    for n in range(window[0], window[1] + 1):
        edge = n + latency - 8 * model.D_BENCH
        side = "eo"[edge % 2]
        clock = np.interp(delay, model.CLOCK_CODES, records[p + f"clock_{side}"])
        clock += np.interp(delay, model.PIN_CLOCK_CODES, records[p + f"pin0.clock_{side}"])
        t = edge * UI + clock
        v = np.interp(t % 250, PHI, records[p + "strobe"], period=250)
        for k in range(n + 12):
            tau = t - k * UI
            if tau <= 0:
                break
            previous = codes[k - 1] if k > 0 else 0
            v += np.interp(tau, TAU, steps[codes[k]]) - np.interp(tau, TAU, steps[previous])
            for bits, name in ((nbr_a, "nbr_a"), (nbr_b, "nbr_b")):
                change = levels[7 * bits[k]] - levels[7 * bits[k - 1] if k > 0 else 0]
                v += change / vdd_mv * np.interp(tau, TAU, records[p + name])
        (ones if codes[n] >= 4 else zeros).append(v)
    return min(ones) - max(zeros)


def test_eye_height_matches_a_hand_superposition(bench, tmp_path):
    records = model.synthetic_params("tt")
    params = tmp_path / "synthetic.params"
    model.write_records(params, "tests/test_model.py", records)
    bits = measure.prbs7(0x7f, 400)
    codes = lane.table_codes([1, 1, 0, 0, 7, 7, 6, 6, 1, 1, 0, 0, 7, 7, 6, 6], bits)
    nbr_a, nbr_b = measure.prbs7(0x15, 400), measure.prbs7(0x4b, 400)
    window = (60, 320)
    stimulus = tmp_path / "stim.txt"
    model.write_stimulus(stimulus, codes, nbr_a, nbr_b, 75, 64, 64, window, latency=31)
    figures = model.compare(params, stimulus)
    expected = superposition(records, codes, nbr_a, nbr_b, 75, window, 31)
    assert figures["compare.eye_height_mv"] == pytest.approx(expected, abs=0.2)
    assert 100 < expected < 700


# BROKEN INPUTS
def broken(tmp_path, text):
    path = tmp_path / "broken.params"
    path.write_text(text)
    return path


@pytest.fixture()
def good_text(hand_params):
    return hand_params.read_text()


@pytest.mark.parametrize("damage", ["missing", "header", "letter", "count", "record", "unknown", "repeat",
                                    "points"])
def test_broken_parameter_file_fails(bench, tmp_path, good_text, damage):
    lines = good_text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("p0.step_3 "))
    if damage == "missing":
        params = tmp_path / "absent.params"
    else:
        if damage == "header":
            lines[0] = "corner 1 0"
        elif damage == "letter":
            lines[index] = lines[index].replace(" 0 ", " O ", 1)
        elif damage == "count":
            lines[index] = lines[index] + " 1.0"
        elif damage == "record":
            del lines[index]
        elif damage == "unknown":
            lines.append("p0.step_8 1 0")
        elif damage == "repeat":
            lines.append(lines[index])
        elif damage == "points":
            lines = [line if not line.startswith("points ") else "points 1 2" for line in lines]
        params = broken(tmp_path, "\n".join(lines) + "\n")
    stimulus = tmp_path / "stim.txt"
    codes = np.tile([0, 7], 40)
    model.write_stimulus(stimulus, codes, codes * 0, codes * 0, 37, 64, 64, (20, 60), latency=32)
    result = subprocess.run([str(bench), f"+params={params}", "+mode=compare", f"+stim={stimulus}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "compare.eye_height_mv" not in result.stdout


def test_broken_stimulus_fails(bench, tmp_path, hand_params):
    stimulus = tmp_path / "stim.txt"
    codes = np.tile([0, 7], 40)
    model.write_stimulus(stimulus, codes, codes * 0, codes * 0, 37, 64, 64, (20, 60), latency=32)
    text = stimulus.read_text().replace("window 2 20 60", "window 2 20 95")
    stimulus.write_text(text)
    with pytest.raises(model.ModelError):
        model.compare(hand_params, stimulus)
    with pytest.raises(model.ModelError):
        model.compare(hand_params, tmp_path / "absent.txt")


# RUNNER
def fake_bench(tmp_path, text, status=0):
    path = tmp_path / "fake_bench"
    path.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "EOF\nexit " + str(status) + "\n")
    path.chmod(0o755)
    return path


def test_runner_parses_figures_and_fails_on_missing_ones(tmp_path, hand_params):
    text = "compare.eye_height_mv = 301.5\ncompare.ones_min_mv = 400\ncompare.zeros_max_mv = 98.5\n"
    figures = model.run("compare", hand_params, fake_bench(tmp_path, text + "compare.decisions = 41\n"))
    assert figures["compare.eye_height_mv"] == 301.5
    with pytest.raises(model.ModelError, match="compare.decisions"):
        model.run("compare", hand_params, fake_bench(tmp_path, text))


def test_runner_fails_on_a_nonzero_exit(tmp_path, hand_params):
    text = "logic.failures = 0\nlogic.cases = 5\n"
    with pytest.raises(model.ModelError, match="exited 1"):
        model.run("case", hand_params, fake_bench(tmp_path, text, status=1))


def test_records_round_trip(tmp_path):
    records = model.synthetic_params("ss")
    path = tmp_path / "ss.params"
    model.write_records(path, "tests/test_model.py", records)
    back = model.read_records(path)
    assert back["vdd_step"][0] == 0.700
    assert np.allclose(back["p2.step_7"][-1], 700.0, rtol=1e-5)
    with pytest.raises(model.ModelError):
        model.write_records(path, "tests/test_model.py", {"x": [1.0, np.nan]})


# NOISE AND JITTER BUDGET
def eye_file(tmp_path, rows):
    path = tmp_path / "eye.txt"
    path.write_text("# generated by tests/test_model.py\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    return path


def triangle_eye(stage, pin, height, slope):
    """Margin height - slope |shift| on both levels, shifts -100..100 ps in 2 ps steps."""
    return [(stage, pin, side, shift, height - slope * abs(shift), height - slope * abs(shift))
            for side in "eo" for shift in range(-100, 101, 2)]


def test_budget_of_a_triangular_eye(tmp_path):
    eyes = budget.read_eye(eye_file(tmp_path, triangle_eye("end", 0, 200.0, 4.0)))
    width, _ = budget.budget(eyes)
    # open while 200 - 4 |x| > 7.94 * 3, less 7.94 * 1.5 on each side
    assert width == pytest.approx(2 * (200 - 7.94 * 3) / 4 - 2 * 7.94 * 1.5, abs=1e-6)


def test_budget_takes_the_worst_eye_in_either_order(tmp_path):
    wide, narrow = triangle_eye("hot", 1, 200.0, 4.0), triangle_eye("end", 5, 150.0, 4.0)
    for rows in (wide + narrow, narrow + wide):
        width, where = budget.budget(budget.read_eye(eye_file(tmp_path, rows)))
        assert where[:2] == ("end", 5)
        assert width == pytest.approx(2 * (150 - 7.94 * 3) / 4 - 2 * 7.94 * 1.5, abs=1e-6)


def test_budget_rejects_broken_dumps(tmp_path):
    with pytest.raises(OSError):
        budget.read_eye(tmp_path / "absent.txt")
    rows = triangle_eye("end", 0, 200.0, 4.0)
    rows[3] = ("end", 0, "e", 3, "x", 1.0)
    with pytest.raises(budget.BudgetError):
        budget.read_eye(eye_file(tmp_path, rows))
    with pytest.raises(budget.BudgetError, match="end of the dumped"):
        budget.budget(budget.read_eye(eye_file(tmp_path, triangle_eye("end", 0, 200.0, 0.5))))
