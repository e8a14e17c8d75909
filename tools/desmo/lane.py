import json
import re
import shlex
import sys
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import measure, params, solver, spice
from .characterise import PS, START, STROBE_PERIOD, UI, WORD

D_BENCH = 4                      # words from a decision to rx_dec
DATA_SEED = 0x7f                 # PRBS7 seeds of data and neighbours
NEIGHBOUR_SEEDS = (0x15, 0x4b)
PREAMBLE = 16
COMPARED = 127
LEAD_UI = 24                     # PRBS ahead of the preamble
TAIL_UI = 4                      # post-cursors of the last compared UI
DECISION_READ = 0.8 * STROBE_PERIOD
# The ff lane's first slicer E clock edge came 0.95 UI off its curve, while the
# strobe path was still leaving its operating point, so edges are read from 1 ns on.
STARTUP = 8 * UI
EDGE_TOLERANCE = UI / 4          # a lane clock edge this far from its curve fails the map
LANE_PROBES = ("v(dq_rx)", "v(xslice.xrx.ck_e)", "v(xslice.xrx.ck_o)",
               "v(q_e)", "v(qb_e)", "v(q_o)", "v(qb_o)", "i(vtx)", "i(vrx)",
               "v(vdd_tx)", "v(vdd_rx)")
SUPPLY_MODELS = ("network", "ideal")  # bench supply: package R and L to the slice, or the source on its pins
# At tt on the delay line of 32 taps (codes 68, 66, 66) the line's floating capacitor nodes
# left the operating point singular, and with the package's L in series the transient op
# failed too. 1 Tohm from every node to ground, as in the offset decks, lets it finish.
LANE_OPTIONS = "rshunt=1e12"
OP_FAILURE = re.compile(r"op failed|operating point could not|initial timepoint", re.IGNORECASE)


# TABLE AND CODES
def table_codes(table, bits):
    """Driver code of each UI from the table, indexed by b[n+1], b[n], b[n-1], b[n-2]."""
    table = np.asarray(table)
    padded = np.concatenate(([0, 0], np.asarray(bits), [0]))
    n = np.arange(len(bits)) + 2
    index = 8 * padded[n + 1] + 4 * padded[n] + 2 * padded[n - 1] + padded[n - 2]
    return table[index]


def lane_bits():
    return measure.prbs7(DATA_SEED, LEAD_UI + PREAMBLE + COMPARED + TAIL_UI)


def neighbour_bits(count):
    return [measure.prbs7(seed, count) for seed in NEIGHBOUR_SEEDS]


def compared_window():
    """First and last UI (grid index) of the compared bits."""
    return LEAD_UI + PREAMBLE, LEAD_UI + PREAMBLE + COMPARED - 1


# POINT PARAMETERS IN SI UNITS
class Channel:
    """Pin 0's records of one point as the model reads them, in volts and seconds."""

    def __init__(self, record):
        self.vdd = float(record["vdd"])
        self.steps = np.vstack([np.zeros(params.STEP_PS)]
                               + [1e-3 * np.asarray(record[f"step_{code}"]) for code in range(1, 8)])
        self.pattern = 1e-3 * np.asarray(record["strobe"])
        self.curves = {side: 1e-12 * np.asarray(record[f"clock_{side}"]) for side in ("e", "o")}
        self.offsets = {side: 1e-3 * np.asarray(record[f"pin0.offset_{side}"]) for side in ("e", "o")}
        self.dac = 1e-3 * np.asarray(record["dac"])

    def clock(self, side, code):
        return float(np.interp(code, params.CLOCK_CODES, self.curves[side]))

    def clock_table(self):
        """Both clocks at every code, shape (2, 128)."""
        codes = np.arange(ch.CODES)
        return np.array([np.interp(codes, params.CLOCK_CODES, self.curves[side]) for side in ("e", "o")])

    def step(self, code, tau):
        tau = np.asarray(tau, dtype=float)
        grid = np.arange(params.STEP_PS) * PS
        return np.where(tau < 0, 0.0, np.interp(tau, grid, self.steps[code]))

    def level(self, codes, instants):
        """dq at each grid instant: the code steps superposed, plus the strobe pattern."""
        codes = np.asarray(codes)
        previous = np.concatenate(([0], codes[:-1]))
        out = np.interp(np.mod(instants, STROBE_PERIOD), np.arange(params.STROBE_PS) * PS,
                        self.pattern, period=STROBE_PERIOD)
        for index, instant in enumerate(np.atleast_1d(instants)):
            n = np.arange(codes.size)
            tau = instant - n * UI
            settled = tau >= params.STEP_PS * PS
            last = np.flatnonzero(settled)
            value = self.steps[codes[last[-1]], -1] if last.size else 0.0
            live = (~settled) & (tau >= 0)
            value += np.sum(self.step_many(codes[live], tau[live]) - self.step_many(previous[live], tau[live]))
            out[index] += value
        return out

    def step_many(self, codes, tau):
        index = np.clip(np.rint(tau / PS).astype(int), 0, params.STEP_PS - 1)
        return self.steps[codes, index]

    def vref_code(self, side, level):
        """VREF code whose level, with the slicer's offset there, is nearest the target."""
        shares = np.array(params.OFFSET_LEVELS) * self.vdd
        trips = self.dac + np.interp(self.dac, shares, self.offsets[side])
        return int(np.argmin(np.abs(trips - level)))


# STAND-IN TRAINING
def eye_centre(grid, pulse, table, resolution=PS):
    """Middle of the phase span, around the tallest point, where the table's eye is open."""
    peak = grid[int(np.argmax(pulse))]
    phases = np.arange(peak - UI, peak + UI, resolution)
    opening = np.array([table_opening(grid, pulse, table, phase) for phase in phases])
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        raise measure.MeasureError("the eye is closed at every phase")
    left, right = best, best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    while right < phases.size - 1 and opening[right + 1] > 0:
        right += 1
    return 0.5 * (phases[left] + phases[right])


def cursors(grid, pulse, phase, taps=(-1, 0, 1, 2)):
    """h[k] = p(phase + k UI), phase taken from the UI's grid time."""
    return np.array([np.interp(phase + k * UI, grid, pulse) for k in taps])


def table_opening(grid, pulse, table, phase, tail=12):
    """Worst-case opening of a table at a phase: four taps exactly, later taps at their worst."""
    h = cursors(grid, pulse, phase, range(-1, tail))
    return solver.openings(table, np.tile(h[:4], (3, 1)))[1] - 7 * np.sum(np.abs(h[4:]))


def choose_delay_code(delays, target_phase):
    """Code that puts both slicer clocks nearest phase + k UI, k nearest the middle of the range.

    delays holds one row a slicer clock at every code, each from its own strobe edge.
    """
    delays = np.atleast_2d(delays)
    middle = 0.5 * (np.nanmin(delays[0]) + np.nanmax(delays[0]))
    k = np.rint((middle - target_phase) / UI)
    target = target_phase + k * UI
    error = np.abs(delays - target).max(axis=0)
    if np.all(np.isnan(error)):
        raise measure.MeasureError("no delay code passes the strobe")
    return int(np.nanargmin(error)), float(target)


def standin_training(record, bits):
    """Pin 0's codes from the reference solver and the characterisation, in place of the logic.

    As the first lane did: centre on the two-level eye of the code-7 step,
    cursors at the centre and a quarter UI either side, the reference direct
    search with equal code steps, the delay code that puts both clocks at the
    centre in the middle UI of the line's range, and each slicer's VREF at the
    middle of its own predicted eye, offset included.
    """
    channel = Channel(record)
    grid = np.arange(-UI, 12 * UI, PS)
    pulse = (channel.step(7, grid) - channel.step(7, grid - UI)) / 7
    clocks = channel.clock_table()
    step_ps = np.ptp(clocks[0]) / (ch.CODES - 1)

    centre = eye_centre(grid, pulse, solver.two_level_table())
    for _ in range(2):
        rows = np.array([cursors(grid, pulse, centre + shift) for shift in (-UI / 4, 0.0, UI / 4)])
        table = np.asarray(solver.solve(rows).table)
        moved = eye_centre(grid, pulse, table)
        if abs(moved - centre) <= 2 * step_ps:
            break
        centre = moved

    # decision m samples UI n = m + k at m UI + C(code) = n UI + centre
    delay, target = choose_delay_code(clocks, centre)
    k = int(np.rint((target - centre) / UI))
    codes = table_codes(table, bits)
    first, last = compared_window()
    window = np.arange(first - PREAMBLE, last + 1)
    vref = {}
    for side, parity in (("e", 0), ("o", 1)):
        uis = window[(window - k) % 2 == parity]
        instants = (uis - k) * UI + clocks[0 if side == "e" else 1][delay]
        levels = channel.level(codes, instants)
        ones, zeros = levels[bits[uis] == 1].min(), levels[bits[uis] == 0].max()
        vref[side] = channel.vref_code(side, 0.5 * (ones + zeros))
    return {"table": table, "delay": delay, "vref_e": vref["e"], "vref_o": vref["o"],
            "latency": 8 * D_BENCH - k, "trainer": "standin"}


# TRAINING ON THE MODEL
def model_training(params_file, folder):
    from . import model
    figures = model.run("train", params_file, cwd=folder)
    if figures.get("train.trained") != 1:
        raise measure.MeasureError("the logic did not finish power-up training on the model")
    free = [int(value) for value in str(figures["train.pin0.table"]).split(",")]
    if len(free) != 8:
        raise measure.MeasureError("train.pin0.table does not hold eight entries")
    table = np.concatenate((free, 7 - np.array(free[::-1])))
    return {"table": table, "delay": int(figures["train.pin0.delay"]),
            "vref_e": int(figures["train.pin0.vref_e"]), "vref_o": int(figures["train.pin0.vref_o"]),
            "latency": int(figures["train.pin0.latency"]), "trainer": "model"}


def model_built():
    try:
        from . import model
    except ImportError:
        return False
    return Path(model.BINARY).exists()


# LANE DECK
def slice_and_channel():
    words_in = " ".join(f"b{bit}w{slot}" for bit in range(3) for slot in range(4))
    codes = " ".join(f"{name}{bit}" for name in ("dl", "ve", "vo") for bit in range(7))
    return (f"xslice ck0 ck90 ck180 ck270 {words_in}"
            f" dq_tx dqs_t_tx dqs_c_tx dq_rx dqs_t_rx dqs_c_rx {codes}"
            " q_e qb_e q_o qb_o vdd_tx vdd_rx 0 desmo_slice\n"
            + ch.channel() + "cq_e q_e 0 1f\ncqb_e qb_e 0 1f\ncq_o q_o 0 1f\ncqb_o qb_o 0 1f\n")


def lane_job(point, table, training, launch, bits, supply="network", klu=True, from_zero=False):
    if supply not in SUPPLY_MODELS:
        raise ValueError(f"supply is one of {', '.join(SUPPLY_MODELS)}")
    vdd = point.vdd
    codes = table_codes(table, bits)
    neighbours = neighbour_bits(len(bits))
    body = (ch.supplies(vdd, package=supply == "network") + ch.clock_sources(vdd) + ch.word_sources(codes, vdd)
            + slice_and_channel()
            + ch.neighbour_sources(neighbours[0], neighbours[1], START + launch, vdd)
            + ch.code_sources("dl", training["delay"], vdd)
            + ch.code_sources("ve", training["vref_e"], vdd)
            + ch.code_sources("vo", training["vref_o"], vdd))
    tstop = START + WORD * (len(codes) / 4 + 2)
    analysis = ch.transient(tstop) + (" uic" if from_zero else "")
    deck = point.deck("lane", body, analysis, LANE_PROBES, gmin=False, klu=klu, options=LANE_OPTIONS)
    return ch.Job(point, "lane", deck, LANE_PROBES, tstop)


def op_failed(error):
    """Whether a lane deck stopped at its operating point, from the message or the log it names."""
    text = str(error)
    if OP_FAILURE.search(text):
        return True
    # ngspice exits 1 when the point fails and the analysis writes no vectors
    named = re.search(r"see (\S+\.log)$", text)
    return bool(named and Path(named.group(1)).is_file()
                and OP_FAILURE.search(Path(named.group(1)).read_text(errors="replace")))


def run_lane(runner, make_job, log=print):
    """The lane deck with KLU, once more with Sparse if KLU cannot find its operating point,
    and then from zero state if neither can.

    At tt on the delay line of 32 taps (codes 69, 67, 67, two-level drive) KLU's
    transient operating point stopped at its first step even with rshunt, while
    Sparse found it. At ff (codes 37, 64, 68) both stopped on the delay line's
    MOS-capacitor nodes. From zero state every node starts at 0 V with the supplies
    applied at time zero, and the slice has the startup and the lead, 4 ns, to settle
    before the preamble, whose errors must be zero. Any other failure stands.
    """
    attempts = ((True, False, "KLU"), (False, False, "Sparse"), (True, True, "zero state"))
    for number, (klu, from_zero, name) in enumerate(attempts):
        job = make_job(klu, from_zero)
        try:
            runner.finish(job, runner.submit(job))
            return job
        except spice.SimError as error:
            if not op_failed(error) or number == len(attempts) - 1:
                raise
            log(f"lane deck found no operating point with {name} ({error}); running it with {attempts[number + 1][2]}")


# DECISIONS AND COMPARE
def strobe_edges(edges, side, curve, code):
    """Strobe edge m of each slicer clock edge (grid seconds), by the lane's own clock curve.

    Slicer E takes even m and slicer O odd m; an edge that maps to the other
    slicer's parity, or lies more than a quarter UI from its curve, fails.
    """
    parity = 0 if side == "e" else 1
    delay = float(np.interp(code, params.CLOCK_CODES, curve))
    position = (np.asarray(edges, dtype=float) - delay) / UI
    m = np.rint(position).astype(int)
    residual = (position - m) * UI
    if np.any(m % 2 != parity):
        raise measure.MeasureError(f"a clock {side} edge maps to a strobe edge of the other slicer")
    if np.any(np.abs(residual) > EDGE_TOLERANCE):
        raise measure.MeasureError(f"a clock {side} edge lies {1e12 * np.abs(residual).max():.1f} ps "
                                   "from its curve")
    return m, residual


def compare(edges, decisions, curves, code, latency, bits, lead=LEAD_UI, preamble=PREAMBLE,
            compared=COMPARED):
    """Decision m against bits[m + 8 D_BENCH - L], with the preamble held to zero errors.

    edges and decisions: per slicer ("e", "o"), edges in grid seconds. An
    undecided bit counts as an error. Returns the error counts, the instants
    and bits of the compared UIs, each slicer's worst distance from its
    clock curve, and each slicer's distances over the compared UIs.
    """
    bits = np.asarray(bits)
    by_ui, residuals = {}, {}
    for side in ("e", "o"):
        m, residual = strobe_edges(edges[side], side, curves[side], code)
        residuals[side] = float(np.abs(residual).max()) if residual.size else 0.0
        for index, edge in enumerate(m):
            n = edge + 8 * D_BENCH - latency
            if n in by_ui:
                raise measure.MeasureError(f"two clock edges map to UI {n}")
            by_ui[n] = (edges[side][index], decisions[side][index], side, residual[index])
    wanted = range(lead, lead + preamble + compared)
    missing = [n for n in wanted if n not in by_ui]
    if missing or lead + preamble + compared > bits.size:
        raise measure.MeasureError(f"no decision for UI {missing[0] if missing else bits.size}")
    preamble_errors = sum(by_ui[n][1] != bits[n] for n in range(lead, lead + preamble))
    window = range(lead + preamble, lead + preamble + compared)
    errors = sum(by_ui[n][1] != bits[n] for n in window)
    result = {"errors": int(errors), "bits": compared, "preamble_errors": int(preamble_errors),
              "instants": np.array([by_ui[n][0] for n in window]), "window_bits": bits[list(window)],
              "residual_e": residuals["e"], "residual_o": residuals["o"],
              "window_residuals": {side: np.array([by_ui[n][3] for n in window if by_ui[n][2] == side])
                                   for side in ("e", "o")}}
    if preamble_errors:
        raise measure.MeasureError(f"{preamble_errors} preamble errors: latency or slicer map is wrong")
    return result


def lane_decisions(t, data, vdd):
    """Clock edges (grid seconds) and decisions of each slicer, from STARTUP on."""
    edges, decisions = {}, {}
    for side in ("e", "o"):
        clock = measure.crossings(t, data[f"v(xslice.xrx.ck_{side})"], vdd / 2)
        clock = clock[(clock > START + STARTUP) & (clock < t[-1] - STROBE_PERIOD)]
        decisions[side] = measure.decisions(t, data[f"v(q_{side})"], data[f"v(qb_{side})"], clock,
                                            DECISION_READ, vdd)
        edges[side] = clock - START
    return edges, decisions


def lane_figures(t, data, vdd, result):
    """Eye, energy at the bench sources, droop at the slice's supply pins, strobe-path jitter."""
    instants = result["instants"] + START
    bits = result["window_bits"]
    dq = data["v(dq_rx)"]
    start, stop = instants[0] - UI / 2, instants[-1] + UI / 2
    height = measure.eye_height(t, dq, instants, bits)
    width = measure.eye_width(t, dq, instants, bits, UI)
    bench = np.full(t.shape, vdd)
    energy = measure.energy_per_bit(t, [(bench, data["i(vtx)"]), (bench, data["i(vrx)"])],
                                    start, stop, COMPARED)
    peak, rms = measure.edge_spread(result["window_residuals"])
    return {"prbs7_errors": result["errors"], "prbs7_bits": result["bits"],
            "eye_height_mv": 1e3 * height, "eye_width_ui": width, "energy_pj_per_bit": 1e12 * energy,
            "supply_droop_tx_mv": 1e3 * measure.supply_droop(t, data["v(vdd_tx)"], vdd, start, stop),
            "supply_droop_rx_mv": 1e3 * measure.supply_droop(t, data["v(vdd_rx)"], vdd, start, stop),
            "strobe_jitter_pp_ps": 1e12 * peak, "strobe_jitter_rms_ps": 1e12 * rms}


# LANE RECORDS
def record_of(curves, training, edges, decisions, bits):
    """What the compare reads, in the parameter file's units (ps)."""
    out = {"clock_e": 1e12 * np.asarray(curves["e"]), "clock_o": 1e12 * np.asarray(curves["o"]),
           "delay": training["delay"], "latency": training["latency"], "bits": bits}
    for side in ("e", "o"):
        out[f"edges_{side}"] = 1e12 * np.asarray(edges[side])
        out[f"decisions_{side}"] = decisions[side]
    return out


def write_record(path, command, record):
    lines = [f"{params.GENERATED}{command}"]
    for name, values in record.items():
        values = np.atleast_1d(np.asarray(values, dtype=float))
        lines.append(" ".join([name, str(values.size)] + [f"{value:.4f}".rstrip("0").rstrip(".")
                                                           for value in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    values = params.read_records(path)
    needed = ("clock_e", "clock_o", "delay", "latency", "bits",
              "edges_e", "decisions_e", "edges_o", "decisions_o")
    missing = [name for name in needed if name not in values]
    if missing:
        raise params.ParamsError(f"{path}: missing {', '.join(missing)}")
    return values


def compare_record(record):
    """The compare on a stored lane record."""
    edges = {side: 1e-12 * record[f"edges_{side}"] for side in ("e", "o")}
    decisions = {side: record[f"decisions_{side}"].astype(int) for side in ("e", "o")}
    curves = {side: 1e-12 * record[f"clock_{side}"] for side in ("e", "o")}
    return compare(edges, decisions, curves, int(record["delay"][0]),
                   int(record["latency"][0]), record["bits"].astype(int))


# FLOW
def run(setup, command, runner=None, log=print, standin=False, supply="network"):
    """Characterise one point, train, run the transistor lane, and compare with the model.

    supply picks the lane deck's bench supplies (SUPPLY_MODELS); the
    characterisation keeps its ideal sources either way.
    """
    if not standin and not model_built():
        raise measure.MeasureError("the model bench is not built: run make model")
    folder = setup.run_dir
    point = ch.points_of(setup, 1)
    (record, details), = ch.characterise(point, runner, log)
    params_file = folder / "model.params"
    params.write(params_file, command, setup.name, setup.vdd, [record])

    bits = lane_bits()
    if standin:
        training = standin_training(record, bits)
    else:
        training = model_training(params_file, folder)
    log(f"trained by {training['trainer']}: delay {training['delay']}, vref {training['vref_e']}"
        f" {training['vref_o']}, latency {training['latency']}, table {[int(code) for code in training['table']]}")

    runner_own = runner is None
    runner = runner or ch.Runner()
    try:
        job = run_lane(runner, lambda klu, from_zero: lane_job(point[0], training["table"], training,
                                                               details["launch_ps"] * PS, bits, supply, klu,
                                                               from_zero), log)
    finally:
        if runner_own:
            runner.close()
    log(f"lane with {supply} supplies {job.cpu:.0f} CPU-s")
    t, data = ch.waveforms(job)
    edges, decisions = lane_decisions(t, data, point[0].vdd)
    curves = {side: 1e-12 * np.asarray(record[f"clock_{side}"]) for side in ("e", "o")}
    lane_record = record_of(curves, training, edges, decisions, bits)
    write_record(folder / "lane_record.txt", command, lane_record)
    result = compare(edges, decisions, curves, training["delay"], training["latency"], bits)
    figures = lane_figures(t, data, point[0].vdd, result)
    figures.update({"preamble_errors": result["preamble_errors"], "latency_ui": training["latency"],
                    "delay_code": training["delay"], "vref_code_e": training["vref_e"],
                    "vref_code_o": training["vref_o"], "logic_trained": int(training["trainer"] == "model"),
                    "supply_network": int(supply == "network"),
                    "clock_residual_e_ps": 1e12 * result["residual_e"],
                    "clock_residual_o_ps": 1e12 * result["residual_o"],
                    "delay_codes_passing": details["codes_passing"],
                    "pin_clock_codes_passing": details["pin_codes_passing"],
                    "characterise_cpu_s": sum(details["cpu"].values()), "lane_cpu_s": job.cpu})

    # without the model's figure the agreement row fails; the lane's own rows stand
    if model_built():
        try:
            figures["model_eye_error_pct"] = model_error(params_file, folder, training, bits,
                                                         figures["eye_height_mv"])
        except (OSError, ValueError, KeyError, RuntimeError) as error:
            log(f"model compare failed, lane.model_eye_error_pct not printed: {error}")
    else:
        log("no model bench built: lane.model_eye_error_pct not printed")
    # beside lane.dat, for tools/plot_eye.py
    (job.point.folder / job.name / "lane.json").write_text(json.dumps(
        {"training": {key: (np.asarray(value).tolist() if key == "table" else value)
                      for key, value in training.items()},
         "figures": figures, "cpu": details["cpu"],
         "eye": {"instants": (result["instants"] + START).tolist(), "bits": result["window_bits"].tolist()}},
        indent=1, default=float))
    return figures


def model_error(params_file, folder, training, bits, lane_height):
    from . import model
    stimulus = folder / "compare.stim"
    nbr_a, nbr_b = neighbour_bits(len(bits))
    model.write_stimulus(stimulus, table_codes(training["table"], bits), nbr_a, nbr_b,
                         training["delay"], training["vref_e"], training["vref_o"],
                         list(compared_window()), latency=training["latency"], bits=bits)
    figures = model.compare(params_file, stimulus, cwd=folder)
    height = float(figures["compare.eye_height_mv"])
    return 100 * abs(height - lane_height) / lane_height


def command_line():
    return " ".join(shlex.quote(word) for word in ["tools/corner.py"] + sys.argv[1:])
