import re

import numpy as np
import pytest

from desmo import mismatch, spice
from desmo import slicer_trim as trim

VDD = 0.7


def comparator(trip):
    """Four equal decisions: the input is above VREF below the trip code."""
    return lambda code: (int(code < trip),) * 4


def trials(steps):
    return [code for code, _ in steps]


# SEARCH
def test_search_finds_a_known_trip():
    code, clipped, steps = trim.vref_search(comparator(37.4))
    assert code == 37 and not clipped
    assert trials(steps) == [64, 32, 48, 40, 36, 38, 37]


def test_search_takes_the_code_below_a_trip_on_a_code():
    code, clipped, _ = trim.vref_search(comparator(90))
    assert code == 89 and not clipped


@pytest.mark.parametrize("trip, code", [(200, 127), (127.5, 127), (0.5, 0), (1.0, 0), (-5, 0)])
def test_search_at_a_ladder_end_is_clipped(trip, code):
    found, clipped, _ = trim.vref_search(comparator(trip))
    assert found == code and clipped


@pytest.mark.parametrize("trip, code", [(126.5, 126), (1.5, 1)])
def test_search_next_to_a_ladder_end_is_not_clipped(trip, code):
    found, clipped, _ = trim.vref_search(comparator(trip))
    assert found == code and not clipped


def test_search_takes_the_majority_of_four_noisy_decisions():
    sequence = iter([(1, 1, 0, 1), (0, 1, 0, 1), (1, 0, 1, 1), (0, 0, 1, 0),
                     (1, 1, 1, 0), (1, 0, 1, 0), (0, 1, 1, 1)])
    code, clipped, steps = trim.vref_search(lambda code: next(sequence))
    # keep, tie clears, keep, clear, keep, tie clears, keep
    assert trials(steps) == [64, 96, 80, 88, 84, 86, 85]
    assert code == 85 and not clipped


def test_search_needs_three_ones_of_four():
    code, _, _ = trim.vref_search(lambda code: (0, 1, 1, 0))
    assert code == 0
    code, _, _ = trim.vref_search(lambda code: (1, 0, 1, 1))
    assert code == 127


@pytest.mark.parametrize("votes", [(1, 1, 1), (1, 1, 1, 1, 0), (1, 2, 0, 0), (), (1, None, 1, 1)])
def test_search_refuses_anything_but_four_binary_decisions(votes):
    with pytest.raises(ValueError):
        trim.vref_search(lambda code: votes)


def test_replay_accepts_the_search_it_repeats():
    _, _, steps = trim.vref_search(comparator(52.2))
    assert trim.replay(steps)[0] == 52


def test_replay_fails_on_a_deck_that_tried_another_code():
    _, _, steps = trim.vref_search(comparator(52.2))
    steps[3] = (steps[3][0] + 1, steps[3][1])
    with pytest.raises(trim.TrimError):
        trim.replay(steps)


@pytest.mark.parametrize("cut", [slice(0, 6), slice(0, 8)])
def test_replay_fails_on_missing_or_extra_steps(cut):
    _, _, steps = trim.vref_search(comparator(52.2))
    steps = (steps + [(1, (1, 1, 1, 1))])[cut]
    with pytest.raises(trim.TrimError):
        trim.replay(steps)


# LOG
def log_of(steps, code, label="s1_cm50", swing=VDD):
    lines = [f"trim_vote {label} {trial} {swing if vote else -swing:.6e}"
             for trial, votes in steps for vote in votes]
    return "\n".join(lines + [f"trim_code {label} {code}"]) + "\n"


def test_parse_log_reads_a_deck_search():
    _, _, steps = trim.vref_search(comparator(20.3))
    searches = trim.parse_log("Note: noise\n" + log_of(steps, 20), VDD)
    assert searches["s1_cm50"]["code"] == 20
    assert searches["s1_cm50"]["steps"] == steps


def test_parse_log_fails_when_deck_and_search_disagree():
    _, _, steps = trim.vref_search(comparator(20.3))
    with pytest.raises(trim.TrimError):
        trim.parse_log(log_of(steps, 21), VDD)


def test_parse_log_fails_on_an_undecided_latch():
    _, _, steps = trim.vref_search(comparator(20.3))
    with pytest.raises(trim.TrimError):
        trim.parse_log(log_of(steps, 20, swing=0.1), VDD)


def test_parse_log_fails_on_a_missing_decision():
    _, _, steps = trim.vref_search(comparator(20.3))
    text = log_of(steps, 20).split("\n", 1)[1]
    with pytest.raises(trim.TrimError):
        trim.parse_log(text, VDD)


# RAMP
def ramp_run(up_flip, down_flip, cycles=8, chatter=(), lo=0.340, hi=0.352):
    """Waveforms of one ramp: clock, input, and decisions that flip at given levels."""
    start, top, turn, end = trim.ramp_times(cycles)
    stop = trim.first_counted() + 2 * cycles * trim.PERIOD + trim.READ_DELAY + 20e-12
    t = np.arange(0.0, stop, 0.5e-12)
    phase = np.mod(t - trim.FIRST_EDGE, trim.PERIOD)
    clock = np.where(phase < trim.PERIOD / 2, VDD, 0.0)
    clock[t < trim.FIRST_EDGE] = 0.0
    level = np.interp(t, [0, start, top, turn, end, stop], [lo, lo, hi, hi, lo, lo])
    edges = trim.FIRST_EDGE + trim.PERIOD * np.arange(trim.LEAD_EDGES + 2 * cycles + 1)
    sampled = np.interp(edges, t, level)
    decided = np.where(edges < top + trim.PERIOD / 4, sampled > up_flip, sampled > down_flip).astype(int)
    for index in chatter:
        decided[index] ^= 1
    q = np.zeros_like(t)
    for edge, decision in zip(edges, decided):
        q[t >= edge + 20e-12] = VDD * decision
    return t, {"v(ck_e)": clock, "v(in_s)": level, "v(q_e)": q, "v(qb_e)": VDD - q}


def test_flips_are_read_at_the_clock_edges():
    t, data = ramp_run(0.3451, 0.3463)
    up, down = trim.flips(t, data, VDD, 8)
    # up samples every 1.5 mV from 340; down samples half a step off
    assert up == pytest.approx(0.34525, abs=1e-5)
    assert down == pytest.approx(0.3460, abs=1e-5)


def test_flips_tolerate_chatter_near_the_threshold():
    t, data = ramp_run(0.3451, 0.3463, chatter=[trim.LEAD_EDGES + 5])
    up, _ = trim.flips(t, data, VDD, 8)
    # 000010111 holds as many ones as 000001111, a step above the clean flip
    assert up == pytest.approx(0.34525 + 0.0015, abs=1e-5)


def test_flips_fail_on_changes_far_apart():
    # 3 mV steps put the stray decision 9 mV from the last change
    t, data = ramp_run(0.3451, 0.3463, chatter=[trim.LEAD_EDGES + 1], lo=0.334, hi=0.358)
    with pytest.raises(trim.TrimError):
        trim.flips(t, data, VDD, 8)


def test_flips_report_a_flip_outside_the_ramp():
    t, data = ramp_run(0.360, 0.360)
    assert trim.flips(t, data, VDD, 8) == (None, None)
    t, data = ramp_run(0.3451, 0.330)
    assert trim.flips(t, data, VDD, 8)[1] is None


def test_flips_fail_on_a_short_run():
    t, data = ramp_run(0.3451, 0.3463)
    keep = t < t[-1] - 2 * trim.PERIOD
    with pytest.raises(trim.TrimError):
        trim.flips(t[keep], {key: value[keep] for key, value in data.items()}, VDD, 8)


def test_flips_fail_on_a_decision_the_wrong_way():
    t, data = ramp_run(0.3451, 0.3463)
    data["v(q_e)"], data["v(qb_e)"] = data["v(qb_e)"], data["v(q_e)"]
    with pytest.raises(trim.TrimError):
        trim.flips(t, data, VDD, 8)


# RERUNS
STOPPED = ('doAnalyses: TRAN:  Timestep too small; time = 5.4625e-11, timestep = 5e-24: '
           'trouble with node "ck_e"\n\ntran simulation(s) aborted\n')


def test_a_stopped_run_with_its_rerun_is_taken():
    text = "Note: x\n" + STOPPED + "trim_redo s1_cm20 4.000e-12\nNo. of Data Rows : 490\nDESMO_DONE\n"
    assert trim.redone_cleanly("ngspice exit 1, see x.log", text)
    assert trim.redone_cleanly("x.log: doAnalyses: TRAN:  Timestep too small", text)
    assert trim.count_redone(text) == 1


@pytest.mark.parametrize("message, text", [
    ("ngspice exit 1", STOPPED + "DESMO_DONE\n"),
    ("ngspice exit 1", STOPPED + "trim_redo s1_cm20 4.000e-12\n"),
    ("ngspice exit -11", STOPPED + "trim_redo s1_cm20 4.000e-12\nDESMO_DONE\n"),
    ("ngspice exit 1", STOPPED + "trim_redo s1_cm20 4.000e-12\nError: no such vector last\nDESMO_DONE\n"),
    ("ngspice exit 1", "singular matrix\ntrim_redo s1_cm20 4.000e-12\nDESMO_DONE\n"),
])
def test_any_other_failure_is_not_taken(message, text):
    assert not trim.redone_cleanly(message, text)


def fake_run(log_text, error=None):
    def run(deck, run_dir, name):
        (run_dir / f"{name}.log").write_text(log_text)
        if error:
            raise spice.SimError(error)
        return {}
    return run


def test_run_deck_fails_when_every_step_stopped(tmp_path, monkeypatch):
    setup = trim.Setup("tt", VDD, "header.spice", "", tmp_path)
    text = STOPPED * 3 + "".join(f"trim_redo s1_cm20 {step}\n" for step in ("4p", "3p")) \
        + "trim_failed s1_cm20\nDESMO_DONE\n"
    monkeypatch.setattr(spice, "run", fake_run(text, "ngspice exit 1, see x.log"))
    with pytest.raises(trim.TrimError):
        trim.run_deck(setup, 1, "seed1", "")


def test_run_deck_passes_other_errors_on(tmp_path, monkeypatch):
    setup = trim.Setup("tt", VDD, "header.spice", "", tmp_path)
    monkeypatch.setattr(spice, "run", fake_run("singular matrix\nDESMO_DONE\n", "x.log: singular matrix"))
    with pytest.raises(spice.SimError):
        trim.run_deck(setup, 1, "seed1", "")


# FIGURES
def record(seed, common_mode, residual, raw=0.01):
    return {"seed": seed, "common_mode": common_mode, "code": 64, "clipped": False,
            "residual": residual, "raw": raw, "hysteresis": 0.0}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_largest_magnitude(order):
    records = [record(1, 0.2, -0.006), record(2, 0.5, 0.004), record(3, 0.8, -0.001, raw=-0.04)][::order]
    figures = trim.summary(records, 3)
    assert figures["residual_max_mv"] == pytest.approx(6.0)
    assert figures["residual_worst_seed"] == 1 and figures["residual_worst_cm"] == 0.2
    assert figures["raw_max_mv"] == pytest.approx(40.0)
    assert figures["seed2_cm50_residual_mv"] == pytest.approx(4.0)
    assert figures["seeds"] == 3


def test_summary_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        trim.summary([], 0)


# DECKS
def test_ramp_is_centred_half_a_code_below_the_level():
    lo, hi = trim.ramp_limits(0.35, VDD, 0.006)
    assert 0.5 * (lo + hi) == pytest.approx(0.35 - 0.4 * VDD / 127)
    assert hi - lo == pytest.approx(0.012)
    assert trim.nominal_level(0, VDD) == pytest.approx(0.07)
    assert trim.nominal_level(127, VDD) == pytest.approx(0.63)


@pytest.mark.parametrize("control", [trim.search_control("a", 0.35),
                                     trim.ramp_control("a", 64, 0.34, 0.35, trim.RAMP_CYCLES),
                                     trim.ramp_control("a", 64, 0.30, 0.40, trim.WIDE_CYCLES)])
def test_a_finished_run_is_told_from_a_stopped_one(control):
    stop = float(re.search(r"^tran \S+ (\S+) 0 \$max_step$", control, re.MULTILINE).group(1))
    check = float(re.search(r"^if last ge (\S+)$", control, re.MULTILINE).group(1))
    assert stop - trim.STEP < check < stop


def private_devices(text):
    """delvtrand of each device line in the per-instance copies, keyed by copy and device."""
    devices, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1] if "__" in words[1] else None
        elif words[:1] == [".ends"]:
            current = None
        elif current and words and words[0][0].lower() == "n":
            devices[(current, words[0])] = words[-1]
    return devices


def test_every_device_of_slicer_and_dac_carries_its_seeded_mismatch(tmp_path):
    setup = trim.local_setup("tt", tmp_path)
    text = trim.seed_deck(setup, 7, "")
    devices = private_devices(text)
    own = {cell: sum(1 for line in (spice.ROOT / f"spice/{cell}.sp").read_text().splitlines()
                     if line[:1] == "n") for cell in ("rx_slicer", "rx_vref_dac")}
    # rx_vref_dac.sp holds the ladder's nterm and the seven bit cells' four devices each
    assert len(devices) == own["rx_slicer"] + own["rx_vref_dac"] + 6 * 4
    assert all(value.startswith("delvtrand=") for value in devices.values())
    for copy, device, path in (("rx_slicer__xslicer_e", "nin_n", "xslicer_e.nin_n"),
                               ("rx_vref_dac_bit__xdac_e_xbit6", "nsw_p", "xdac_e.xbit6.nsw_p"),
                               ("rx_vref_dac__xdac_e", "nterm", "xdac_e.nterm")):
        assert devices[(copy, device)] == f"delvtrand={mismatch.draw(7, path):.6e}"
    assert "xslicer_e dq vref_e ck_e q_e qb_e vdd_rx 0 rx_slicer__xslicer_e" in text


TOY = """toy search
.param vdd={vdd} lo=0.3 hi=0.3 wobble={wobble} b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
bref vref_e 0 v={{0.1*vdd + (b0+2*b1+4*b2+8*b3+16*b4+32*b5+64*b6)*0.8*vdd/127}}
vin in_s 0 pulse({{lo-wobble}} {{lo+wobble}} {delay} 1p 1p 249p 500p)
bq q_e 0 v={{vdd*u(v(in_s)-v(vref_e))}}
bqb qb_e 0 v={{vdd*u(v(vref_e)-v(in_s))}}
.control
{control}echo DESMO_DONE
.endc
.end
"""


@pytest.mark.parametrize("level, wobble", [(0.3, 0.0), (0.3, 0.003), (0.161, 0.0), (0.66, 0.0)])
def test_deck_search_runs_the_reference_search(tmp_path, level, wobble):
    # the input alternates between reads, so codes near the level see ties
    delay = trim.first_counted() + trim.READ_DELAY - 100e-12
    deck = TOY.format(vdd=VDD, wobble=wobble, delay=delay,
                      control=trim.search_control("toy", level))
    spice.run(deck, tmp_path, "toy")
    searches = trim.parse_log((tmp_path / "toy.log").read_text(), VDD)

    def decide(code):
        reads = np.arange(trim.VOTES)
        inputs = level + np.where(reads % 2 == 0, wobble, -wobble)
        return tuple(int(value > trim.nominal_level(code, VDD)) for value in inputs)

    expected, clipped, steps = trim.vref_search(decide)
    assert searches["toy"]["code"] == expected
    assert searches["toy"]["steps"] == steps
    assert searches["toy"]["clipped"] == clipped == (level > 0.63)
    if wobble:
        assert any(sum(votes) == 2 for _, votes in steps)
