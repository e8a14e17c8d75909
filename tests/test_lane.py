from pathlib import Path

import numpy as np
import pytest

from desmo import characterise as ch
from desmo import lane, measure, params, spice

UI = lane.UI
PS = ch.PS
CASES = Path(__file__).resolve().parent / "cases"


# TABLE AND CODES
def test_table_index_order():
    # only the entry for b[n+1]=1, b[n]=0, b[n-1]=1, b[n-2]=1 (index 11) is 5
    table = np.zeros(16, dtype=int)
    table[11] = 5
    bits = np.array([1, 1, 0, 1, 0])
    assert list(lane.table_codes(table, bits)) == [0, 0, 5, 0, 0]


def test_two_level_table_gives_the_bits():
    table = np.array([7 if (index >> 2) & 1 else 0 for index in range(16)])
    bits = measure.prbs7(count=30)
    assert np.array_equal(lane.table_codes(table, bits), 7 * bits)


def test_code_bits_words_and_pwl():
    bits = ch.code_bits([0, 1, 6, 7, 4])
    assert bits.tolist() == [[0, 1, 0, 1, 0], [0, 0, 1, 1, 0], [0, 0, 1, 1, 1]]
    assert ch.words([1, 0, 0, 1, 1]).tolist() == [[1, 0, 0, 1], [1, 0, 0, 0]]
    with pytest.raises(ValueError):
        ch.code_bits([8])
    text = ch.pwl([1e-9, 2e-9], [0, 0.7, 0.7], 20e-12)
    assert text.split() == ["0.0000e+00", "0", "1.0000e-09", "0", "1.0200e-09", "0.7"]


def test_neighbours_launch_on_the_grid():
    text = ch.neighbour_sources([0, 1, 1, 0], [1, 1, 0, 0], 280e-12, 0.7)
    a = text.splitlines()[0].split("pwl(")[1].rstrip(")").split()
    # UI 1 of neighbour a rises with its edge centred 280 ps + 1 UI after grid time 0
    assert float(a[2]) + 10e-12 == pytest.approx(280e-12 + UI)


# POINT PARAMETERS
def ideal_record(delay_ps=100.0, tau_ps=1.0):
    """Steps that jump to L(c) = c/7 vdd delay_ps after launch, a sine strobe pattern."""
    record = {"vdd": 0.7}
    tau = np.arange(params.STEP_PS)
    for code in range(1, 8):
        record[f"step_{code}"] = 100.0 * code * (tau >= delay_ps)
    record["strobe"] = 10.0 * np.sin(2 * np.pi * np.arange(params.STROBE_PS) / params.STROBE_PS)
    record["clock_e"] = 95.0 + 2.8 * np.array(params.CLOCK_CODES)
    record["clock_o"] = record["clock_e"] + 4.0
    record["pin0.offset_e"] = np.array([-3.0, -4.0, -5.0])
    record["pin0.offset_o"] = np.array([10.0, 12.0, 14.0])
    record["dac"] = 70.0 + 560.0 * np.arange(128) / 127
    return record


def test_channel_level_superposes_steps_and_pattern():
    channel = lane.Channel(ideal_record())
    codes = np.array([0, 7, 3, 3, 0, 5])
    instants = np.arange(6) * UI + 160e-12      # 60 ps after each UI's step arrives
    pattern = 0.01 * np.sin(2 * np.pi * np.mod(instants, 250e-12) / 250e-12)
    assert channel.level(codes, instants) == pytest.approx(0.1 * codes + pattern, abs=1e-9)
    late = np.array([30 * UI + 160e-12])
    long_codes = np.concatenate((codes, np.full(30, 2)))
    assert channel.level(long_codes, late) == pytest.approx([0.2 + pattern[0]], abs=1e-9)


def test_vref_code_counts_the_slicer_offset():
    channel = lane.Channel(ideal_record())
    step = 0.56 / 127
    assert channel.vref_code("e", 0.07 + 64 * step - 0.004) == 64
    assert channel.vref_code("o", 0.07 + 64 * step + 0.012) == 64
    assert channel.vref_code("o", 0.07 + 64 * step) == 61


def test_choose_delay_code_middle_ui_and_both_clocks():
    rising = (100 + 2.0 * np.arange(128)) * 1e-12
    code, target = lane.choose_delay_code(rising, 60e-12)
    assert target == pytest.approx(60e-12 + UI)
    assert rising[code] == pytest.approx(186e-12, abs=1.1e-12)
    falling = rising + 6e-12
    code, target = lane.choose_delay_code([rising, falling], 60e-12)
    assert rising[code] == pytest.approx(182e-12, abs=1.1e-12)
    code, _ = lane.choose_delay_code([falling, rising], 60e-12)
    assert falling[code] == pytest.approx(188e-12, abs=1.1e-12)


# STROBE EDGES
def test_lane_decisions_leave_out_the_startup_edges():
    # slicer E clocks at 2 m UI + 300 ps, with a stray edge before the strobe path settles
    vdd = 0.7
    t = np.arange(0, 4e-9, 0.25e-12)
    grid = t - ch.START
    phase = np.mod(grid - 300e-12, 2 * UI)
    clock_e = np.where((grid > 0) & (phase < UI), vdd, 0.0)
    clock_e[(grid > 120e-12) & (grid < 160e-12)] = vdd
    clock_o = np.where((grid > 0) & (np.mod(grid - 425e-12, 2 * UI) < UI), vdd, 0.0)
    data = {"v(xslice.xrx.ck_e)": clock_e, "v(xslice.xrx.ck_o)": clock_o,
            "v(q_e)": np.full(t.shape, vdd), "v(qb_e)": np.zeros(t.shape),
            "v(q_o)": np.zeros(t.shape), "v(qb_o)": np.full(t.shape, vdd)}
    edges, decisions = lane.lane_decisions(t, data, vdd)
    assert edges["e"][0] == pytest.approx(1050e-12, abs=0.5e-12)
    assert np.diff(edges["e"]) == pytest.approx(2 * UI, abs=0.5e-12)
    assert edges["o"][0] == pytest.approx(1175e-12, abs=0.5e-12)
    assert set(decisions["e"]) == {1} and set(decisions["o"]) == {0}


def test_strobe_edges_by_the_lane_clock_curve():
    curve = (95.0 + 2.8 * np.array(params.CLOCK_CODES)) * 1e-12
    delay = 95e-12 + 2.8e-12 * 70
    m, residual = lane.strobe_edges(np.array([4, 6, 10]) * UI + delay + 3e-12, "e", curve, 70)
    assert list(m) == [4, 6, 10] and residual == pytest.approx(3e-12)
    m, _ = lane.strobe_edges(np.array([5, 9]) * UI + delay - 2e-12, "o", curve, 70)
    assert list(m) == [5, 9]
    with pytest.raises(measure.MeasureError):
        lane.strobe_edges(np.array([5]) * UI + delay, "e", curve, 70)
    with pytest.raises(measure.MeasureError):
        lane.strobe_edges(np.array([4]) * UI + delay + 40e-12, "e", curve, 70)


# COMPARE
def synthetic():
    return lane.read_record(CASES / "lane_record_synthetic.txt")


def swapped(record):
    out = dict(record)
    for name in ("edges", "decisions"):
        out[f"{name}_e"], out[f"{name}_o"] = record[f"{name}_o"], record[f"{name}_e"]
    return out


def late(record, shift):
    out = dict(record)
    out["latency"] = record["latency"] + shift
    return out


def test_compare_of_a_clean_lane():
    result = lane.compare_record(synthetic())
    assert result["errors"] == 0 and result["preamble_errors"] == 0 and result["bits"] == 127
    assert result["residual_e"] <= 2.0e-12 + 1e-15
    first, last = lane.compared_window()
    bits = synthetic()["bits"]
    assert np.array_equal(result["window_bits"], bits[first:last + 1])


def test_compare_counts_compared_errors_and_undecided_bits():
    record = synthetic()
    k = int(record["latency"][0]) - 8 * lane.D_BENCH
    first, _ = lane.compared_window()
    for ui, value in ((first + 3, None), (first + 50, -1)):
        m = ui + k
        side = "e" if m % 2 == 0 else "o"
        index = np.flatnonzero(np.rint((record[f"edges_{side}"] - np.interp(
            70, params.CLOCK_CODES, record[f"clock_{side}"])) / 125) == m)[0]
        record[f"decisions_{side}"][index] = 1 - record[f"decisions_{side}"][index] if value is None else value
    assert lane.compare_record(record)["errors"] == 2


def test_compare_keeps_each_slicers_distances_over_the_compared_window():
    record = synthetic()
    k = int(record["latency"][0]) - 8 * lane.D_BENCH
    first, _ = lane.compared_window()
    before = lane.compare_record(record)["window_residuals"]
    assert before["e"].size + before["o"].size == lane.COMPARED
    moved = {}
    for ui, shift in ((first + 10, 5.0), (first - 3, 7.0)):     # a compared UI, then a preamble UI
        m = ui + k
        side = "e" if m % 2 == 0 else "o"
        index = np.flatnonzero(np.rint((record[f"edges_{side}"] - np.interp(
            70, params.CLOCK_CODES, record[f"clock_{side}"])) / 125) == m)[0]
        record[f"edges_{side}"][index] += shift
        moved[ui] = side
    after = lane.compare_record(record)["window_residuals"]
    side = moved[first + 10]
    change = 1e12 * (after[side] - before[side])
    assert np.count_nonzero(np.abs(change) > 1e-6) == 1 and change.max() == pytest.approx(5.0)
    other = "o" if side == "e" else "e"
    assert np.array_equal(after[other], before[other])


def test_lane_figures_energy_at_the_bench_and_droop_at_the_pins():
    vdd = 0.7
    bits = measure.prbs7(count=lane.COMPARED)
    instants = 2e-9 + np.arange(bits.size) * UI
    t = np.arange(0, ch.START + instants[-1] + 1e-9, 0.5e-12)
    grid = t - ch.START - 2e-9 + UI / 2
    index = np.clip(np.floor(grid / UI).astype(int), 0, bits.size - 1)
    data = {"v(dq_rx)": 0.1 + 0.5 * bits[index], "i(vtx)": np.full(t.shape, -10e-3),
            "i(vrx)": np.full(t.shape, -1e-3), "v(vdd_tx)": np.full(t.shape, vdd - 0.004),
            "v(vdd_rx)": np.full(t.shape, vdd - 0.002)}
    middle = ch.START + instants[60]
    data["v(vdd_tx)"][(t > middle) & (t < middle + 50e-12)] -= 0.012
    data["v(vdd_tx)"][t < ch.START + instants[0] - UI] -= 0.030     # before the window
    residuals = {"e": 1e-12 * np.array([1.0, -1.0, 1.0]), "o": 1e-12 * np.array([2.0, 0.0, 2.0, 0.0])}
    result = {"instants": instants, "window_bits": bits, "errors": 0, "bits": lane.COMPARED,
              "window_residuals": residuals}
    figures = lane.lane_figures(t, data, vdd, result)
    assert figures["energy_pj_per_bit"] == pytest.approx(vdd * 11e-3 * UI * 1e12, rel=1e-6)
    assert figures["supply_droop_tx_mv"] == pytest.approx(16.0, abs=1e-6)
    assert figures["supply_droop_rx_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["strobe_jitter_pp_ps"] == pytest.approx(2.0)
    assert figures["strobe_jitter_rms_ps"] == pytest.approx(1.0)
    assert figures["eye_height_mv"] == pytest.approx(500.0, abs=1e-6)


def test_lane_deck_supplies(tmp_path):
    point = ch.points_of(ch.local_setup("tt", None, tmp_path), 1)[0]
    table = np.where(np.arange(16) & 4, 7, 0)
    training = {"delay": 64, "vref_e": 64, "vref_o": 64}
    network = lane.lane_job(point, table, training, 80e-12, lane.lane_bits()).text.splitlines()
    assert "vtx vdd_tx_bench 0 0.7" in network and "vtx vdd_tx 0 0.7" not in network
    assert f"lpkg_rx vdd_rx_bump vdd_rx {ch.PACKAGE_HENRIES:.4e}" in network
    ideal = lane.lane_job(point, table, training, 80e-12, lane.lane_bits(), "ideal").text.splitlines()
    assert "vtx vdd_tx 0 0.7" in ideal and "vrx vdd_rx 0 0.7" in ideal
    assert not any(line.startswith(("rpkg", "lpkg")) for line in ideal)
    with pytest.raises(ValueError):
        lane.lane_job(point, table, training, 80e-12, lane.lane_bits(), "nopackage")


def test_d6_swapped_slicers_fail():
    with pytest.raises(measure.MeasureError):
        lane.compare_record(swapped(synthetic()))


@pytest.mark.parametrize("shift", [1, -1])
def test_d6_one_ui_of_extra_latency_fails(shift):
    with pytest.raises(measure.MeasureError):
        lane.compare_record(late(synthetic(), shift))


def test_compare_fails_on_a_missing_decision_or_a_short_record():
    record = synthetic()
    record["edges_e"] = record["edges_e"][:40]
    record["decisions_e"] = record["decisions_e"][:40]
    with pytest.raises(measure.MeasureError):
        lane.compare_record(record)
    record = synthetic()
    record["bits"] = record["bits"][:100]
    with pytest.raises(measure.MeasureError):
        lane.compare_record(record)


def test_garbled_lane_record_fails(tmp_path):
    text = (CASES / "lane_record_synthetic.txt").read_text().splitlines()
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join([text[0]] + [line for line in text[1:] if not line.startswith("latency")]) + "\n")
    with pytest.raises(params.ParamsError):
        lane.read_record(bad)
    bad.write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(params.ParamsError):
        lane.read_record(bad)


RECORDED = sorted(path for path in CASES.glob("lane_record_*.txt") if "synthetic" not in path.name)


@pytest.mark.parametrize("path", RECORDED, ids=[path.stem for path in RECORDED])
def test_d6_on_recorded_lanes(path):
    record = lane.read_record(path)
    assert lane.compare_record(record)["preamble_errors"] == 0
    with pytest.raises(measure.MeasureError):
        lane.compare_record(swapped(record))
    with pytest.raises(measure.MeasureError):
        lane.compare_record(late(record, 1))


def test_standin_training_on_an_ideal_channel():
    record = ideal_record(delay_ps=100.0)
    record["clock_o"] = record["clock_e"] + 2.0
    bits = lane.lane_bits()
    training = lane.standin_training(record, bits)
    assert training["trainer"] == "standin"
    assert list(training["table"]) == list(np.where(np.arange(16) & 4, 7, 0))
    # decision m samples UI n = m - (L - 8 D_BENCH), here inside UI n's settled span
    k = training["latency"] - 8 * lane.D_BENCH
    sample = np.interp(training["delay"], params.CLOCK_CODES, record["clock_e"]) + k * 125.0
    assert 100.0 < sample < 225.0
    assert k != 0
    # both slicers at mid-swing, their offsets taken out
    step = 560.0 / 127
    assert 70 + training["vref_e"] * step + record["pin0.offset_e"][1] == pytest.approx(350, abs=12)
    assert 70 + training["vref_o"] * step + record["pin0.offset_o"][1] == pytest.approx(350, abs=12)


def test_training_read_from_the_model_bench(monkeypatch, tmp_path):
    from desmo import model
    figures = {"train.trained": 1.0, "train.pin0.table": "0,1,0,0,7,7,6,7", "train.pin0.delay": 78.0,
               "train.pin0.vref_e": 66.0, "train.pin0.vref_o": 65.0, "train.pin0.latency": 30.0}
    monkeypatch.setattr(model, "run", lambda mode, params_file, cwd=None: dict(figures))
    training = lane.model_training(tmp_path / "p.params", tmp_path)
    assert list(training["table"]) == [0, 1, 0, 0, 7, 7, 6, 7, 0, 1, 0, 0, 7, 7, 6, 7]
    assert (training["delay"], training["vref_e"], training["vref_o"], training["latency"]) == (78, 66, 65, 30)
    figures["train.trained"] = 0.0
    with pytest.raises(measure.MeasureError):
        lane.model_training(tmp_path / "p.params", tmp_path)
    figures["train.trained"] = 1.0
    figures["train.pin0.table"] = "0,1,0"
    with pytest.raises(measure.MeasureError):
        lane.model_training(tmp_path / "p.params", tmp_path)


class Characterised(Exception):
    pass


def stop_at_characterise(*args, **kwargs):
    raise Characterised


def test_lane_without_the_model_bench_fails_unless_standin(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "model_built", lambda: False)
    monkeypatch.setattr(ch, "characterise", stop_at_characterise)
    setup = ch.local_setup("tt", None, tmp_path)
    with pytest.raises(measure.MeasureError, match="model bench is not built: run make model"):
        lane.run(setup, "test", log=lambda text: None)
    with pytest.raises(Characterised):
        lane.run(setup, "test", log=lambda text: None, standin=True)


# OPERATING POINT RETRY
class FakeRunner:
    def __init__(self, errors):
        self.errors = list(errors)
        self.decks = []

    def submit(self, job):
        self.decks.append(job)
        return job

    def finish(self, job, future):
        error = self.errors.pop(0)
        if error:
            raise spice.SimError(error)
        return job


def deck_of(klu, from_zero):
    return {"klu": klu, "zero": from_zero}


def test_lane_runs_again_with_sparse_when_klu_finds_no_operating_point():
    runner = FakeRunner(["lane.log: Error: Transient op failed, timestep too small", None])
    job = lane.run_lane(runner, deck_of, log=lambda text: None)
    assert job == {"klu": False, "zero": False}
    assert [deck["klu"] for deck in runner.decks] == [True, False]


def test_lane_starts_from_zero_when_neither_solver_finds_the_operating_point():
    runner = FakeRunner(["lane.log: Error: Transient op failed, timestep too small",
                         "lane.log: Error: The operating point could not be simulated successfully.", None])
    job = lane.run_lane(runner, deck_of, log=lambda text: None)
    assert job == {"klu": True, "zero": True}
    assert [deck["zero"] for deck in runner.decks] == [False, False, True]


def test_lane_reads_the_operating_point_failure_from_the_log(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Error: Transient op failed, timestep too small\nNo. of Data Rows : 0\n")
    runner = FakeRunner([f"ngspice exit 1, see {log}", None])
    assert lane.run_lane(runner, deck_of, log=lambda text: None) == {"klu": False, "zero": False}
    log.write_text("Error: no such vector dq_rx\n")
    with pytest.raises(spice.SimError):
        lane.run_lane(FakeRunner([f"ngspice exit 1, see {log}"]), deck_of, log=lambda text: None)


def test_lane_stands_on_klu_when_it_runs():
    runner = FakeRunner([None])
    assert lane.run_lane(runner, deck_of, log=lambda text: None) == {"klu": True, "zero": False}


@pytest.mark.parametrize("errors", [["lane.log: analysis did not finish"],
                                    ["lane.log: Error: Transient op failed", "lane.log: Error: singular matrix"],
                                    ["lane.log: Error: Transient op failed"] * 2
                                    + ["lane.log: doAnalyses: TRAN: Timestep too small; initial timepoint"]])
def test_lane_fails_on_any_other_stop(errors):
    with pytest.raises(spice.SimError):
        lane.run_lane(FakeRunner(errors), deck_of, log=lambda text: None)


def test_lane_deck_from_zero_skips_the_operating_point(tmp_path):
    point = ch.points_of(ch.local_setup("tt", None, tmp_path), 1)[0]
    table = np.array([7 if (index >> 2) & 1 else 0 for index in range(16)])
    training = {"delay": 64, "vref_e": 64, "vref_o": 64}
    deck = lane.lane_job(point, table, training, 80e-12, lane.lane_bits(), from_zero=True).text
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in deck.splitlines())


def test_lane_deck_names_its_solver(tmp_path):
    point = ch.points_of(ch.local_setup("tt", None, tmp_path), 1)[0]
    table = np.array([7 if (index >> 2) & 1 else 0 for index in range(16)])
    training = {"delay": 64, "vref_e": 64, "vref_o": 64}
    sparse = lane.lane_job(point, table, training, 80e-12, lane.lane_bits(), klu=False).text
    assert "\n.options rshunt=1e12\n" in sparse and "klu" not in sparse.lower().split(".control")[0]
