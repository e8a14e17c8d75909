import os
import re
import resource
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, mismatch, params, spice

ROOT = spice.ROOT
UI = 125e-12
WORD = 4 * UI
STROBE_PERIOD = 2 * UI
CODES = 128
PS = 1e-12

CELLS = ["tx_clkbuf", "tx_ser4", "tx_leg", "pad_esd",
         "rx_strobe", "rx_dline", "rx_ckgen", "rx_slicer", "rx_vref_dac"]
LEVELS = ["spice/tx_driver.sp", "spice/tx_strobe_drv.sp",
          "spice/desmo_tx.sp", "spice/desmo_rx.sp", "spice/desmo_slice.sp"]
CHANNEL = "channel/chan_4mm.sp"

LANE_SEED = 1
WORKERS = 3                      # ngspice processes at once
MAX_WORKERS = 6                  # three points' transmit, strobe or pin decks side by side
START = 200e-12                  # first ck0 rising edge, grid time 0
WORD_CHANGE = 0.5 * WORD         # words change at ck180 rising
STEP = 0.25e-12
MAX_STEP = 2e-12
# Package of each supply as one slice sees it: its share of the microbumps
# (about 10 pH, 20 mohm) and of the interposer and package planes up to the
# board's decoupling (about 90 pH, 80 mohm). Bench values, the same at every corner.
PACKAGE_OHMS = 0.1
PACKAGE_HENRIES = 100e-12
# The planes' loss, which takes over from the inductance above 1.6 GHz. Without it the
# lane's transient operating point stopped at its first step at tt and ff on the
# inductors' nodes; 5 ohm was not enough.
PACKAGE_DAMPING_OHMS = 1.0
# KLU fails the lane's operating point at some VREF codes (tt, 66 and 65), and
# gmin and source stepping fail too; a 20 ns transient with 10 ps steps finds it
OPTRAN = "1 1 1 10p 20n 0"
# Gmin stepping fails on every deck that holds the transmitter and costs 14 CPU-s
# there before source stepping finds the point, so those decks skip it.
OPTRAN_NO_GMIN = "1 0 1 10p 20n 0"

# steps of the transmitter and channel
LEAD_UI = 12                     # idle dq before the first step
PATTERN_FROM = 0.5e-9            # idle window for the strobe pattern, after START
HOLD_UI = 9                      # code c held, long enough to settle and leave a word to average
ZERO_UI = 7                      # code 0 after it, until the fall has settled
SETTLED = 600e-12                # a step is flat after this
STEP_DRIFT = 2e-3                # largest change over the last word of a step
ONSET = 0.005                    # share of vdd where a step's far-end edge begins
NEAR_LEVEL = 0.25                # near-end strobe crossing, share of vdd from its rail side

# neighbours
NEIGHBOUR_EDGE = 20e-12
NEIGHBOUR_AT = 300e-12
NEIGHBOUR_RECORD = 1.4e-9

# strobe path
CODE_SETTLE = 100e-12
WARM_PERIODS = 1
DELAY_BOUND = 250e-12            # longest code-0 delay the holds allow for
DELAY_BOUND_PER_CODE = 4.5e-12
REPLAY_OHMS = 1
REPLAY_HARMONICS = 16            # 64 GHz; 32 moved the delay by 0.1 ps
# The strobe decks take the lane's own step. At 1 ps the tt clock curve came
# 0.3 to 1.2 ps earlier, under half a delay code, for 1.8 times the CPU.
STROBE_MAX_STEP = MAX_STEP
DELAY_MARGIN = 0.15              # pin holds over the lane's own delay

# slicer offsets
SAR_STEPS = 9
SAR_FIRST = 0.064                # V, so the search spans +-128 mV
SAR_AT = 100e-12                 # first clock edge
SAR_READ = 150e-12               # decision read and next input set after each edge
CLOCK_EDGE = 15e-12
# Every way to the operating point failed at tt, 0 C (a keeper drain node left
# singular); 1 Tohm from each node to ground lets gmin stepping find it.
OFFSET_OPTIONS = "rshunt=1e12"
DAC_OHMS = 6450                  # rx_vref_dac output resistance and decap
DAC_DECAP = 200e-15
LEVELS_FILE = "levels.txt"       # echo into the log can split a line between ngspice's notes
DAC_STEP_AT = 1e-9
DAC_STEP_STOP = 7e-9


# SETUP AND DECKS
class Setup:
    """Header, cells and run folder of one corner; the point sets temperature and supply."""

    def __init__(self, name, vdd, temp, header, netlist, run_dir):
        self.name = name
        self.vdd = vdd
        self.temp = temp
        self.header = header
        self.netlist = netlist
        self.run_dir = Path(run_dir)
        self.levels = "\n".join((ROOT / path).read_text() for path in LEVELS + [CHANNEL])


@dataclass
class Point:
    setup: Setup
    index: int
    temp: float
    vdd: float

    @property
    def folder(self):
        return self.setup.run_dir / f"p{self.index}"

    def deck(self, name, body, analysis, probes=(), seeds=None, control="", klu=True, gmin=True, options=""):
        """Header, the point's temperature and supply, cells, levels, then the bench."""
        chosen = (["klu"] if klu else []) + ([options] if options else [])
        settings = f".options {' '.join(chosen)}" if chosen else ""
        write = ""
        if probes:
            write = (f"linearize {' '.join(probes)}\n"
                     f"wrdata {name}.dat {' '.join(probes)}\n")
        deck = (f"desmo {name} at {self.setup.name} point {self.index}\n"
                f".include {self.setup.header}\n"
                f".temp {self.temp:g}\n.param vdd={self.vdd:g}\n"
                f"{self.setup.netlist}\n{self.setup.levels}\n{body}\n{settings}\n"
                ".control\nset wr_singlescale\n"
                f"optran {OPTRAN if gmin else OPTRAN_NO_GMIN}\n{analysis}\n{write}{control}"
                "echo DESMO_DONE\n.endc\n.end\n")
        return mismatch.apply(deck, LANE_SEED, seeds=seeds)


def transient(tstop, max_step=None):
    return f"tran {STEP:.3e} {tstop:.4e} 0 {max_step or MAX_STEP:.3e}"


@dataclass
class Job:
    point: Point
    name: str
    text: str
    probes: tuple = ()
    tstop: float = 0.0
    cpu: float = 0.0
    figures: dict = field(default_factory=dict)
    codes: np.ndarray = None     # codes and change times of a strobe deck
    changes: np.ndarray = None
    pins: list = None
    level: float = None          # common mode of an offset deck


def _run_job(text, folder, name):
    """One deck in its own folder; CPU of the ngspice child alone."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures = spice.run(text, folder, name)
    return figures, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def waveforms(job):
    t, data = spice.read_wrdata(job.point.folder / job.name / f"{job.name}.dat", job.probes)
    if t[-1] < job.tstop - 2 * STEP:
        raise spice.SimError(f"{job.name}: waveform ends at {t[-1]:.3e} s")
    return t, data


class Runner:
    """At most WORKERS decks at once, each in a run folder of its own."""

    def __init__(self, workers=WORKERS):
        self.pool = ProcessPoolExecutor(workers)
        self.jobs = []

    def submit(self, job):
        future = self.pool.submit(_run_job, job.text, job.point.folder / job.name, job.name)
        self.jobs.append(job)
        return future

    def finish(self, job, future):
        job.figures, job.cpu = future.result()
        return job

    def close(self):
        self.pool.shutdown(cancel_futures=True)


# BENCH SOURCES
def pwl(times, values, edge):
    """PWL text for a level sequence that changes at the given times with linear edges."""
    points = [(0.0, values[0])]
    for time, previous, value in zip(times, values[:-1], values[1:]):
        if value != previous:
            points += [(time, previous), (time + edge, value)]
    return " ".join(f"{t:.4e} {v:.6g}" for t, v in points)


def code_bits(codes):
    """Code bits (b0, b1, b2) of each UI, array (3, n)."""
    codes = np.asarray(codes)
    if codes.min() < 0 or codes.max() > 7:
        raise ValueError("driver codes are 0..7")
    return np.array([(codes >> bit) & 1 for bit in range(3)])


def words(bits_of_ui):
    """Serialiser words: UI 4k+m goes to input m of word k; pads the tail with zeros."""
    bits = np.asarray(bits_of_ui)
    count = -(-bits.size // 4)
    return np.concatenate((bits, np.zeros(4 * count - bits.size, dtype=int))).reshape(count, 4)


def clock_source(name, node, delay, vdd, resistance=50, edge=20e-12):
    """A 2 GHz phase through its source resistance; edge is 10-90%."""
    full = edge / 0.8
    return (f"v{name} {name}_s 0 pulse(0 {vdd} {delay:.4e} {full:.4e} {full:.4e} "
            f"{WORD / 2 - full:.4e} {WORD:.4e})\n"
            f"r{name} {name}_s {node} {resistance}\n")


def supplies(vdd, receive=True, package=False):
    """Bench sources vtx and vrx, each on its slice pin or through the package to it."""
    text = ""
    for name, net in (("tx", "vdd_tx"), ("rx", "vdd_rx"))[:2 if receive else 1]:
        if not package:
            text += f"v{name} {net} 0 {vdd}\n"
            continue
        text += (f"v{name} {net}_bench 0 {vdd}\n"
                 f"rpkg_{name} {net}_bench {net}_bump {PACKAGE_OHMS}\n"
                 f"lpkg_{name} {net}_bump {net} {PACKAGE_HENRIES:.4e}\n"
                 f"rdamp_{name} {net}_bump {net} {PACKAGE_DAMPING_OHMS}\n")
    return text


def clock_sources(vdd):
    return "".join(clock_source(f"ck{phase}", f"ck{phase}", START + phase / 360 * WORD, vdd)
                   for phase in (0, 90, 180, 270))


def word_sources(codes, vdd):
    """The twelve serialiser inputs through 200 ohm; word k is captured in cycle k."""
    bits = code_bits(codes)
    text = ""
    for bit in range(3):
        frames = words(bits[bit])
        times = START + WORD_CHANGE + WORD * (np.arange(1, len(frames)) - 1)
        for slot in range(4):
            text += (f"vw{bit}{slot} w{bit}{slot}_s 0 "
                     f"pwl({pwl(times, vdd * frames[:, slot], 20e-12)})\n"
                     f"rw{bit}{slot} w{bit}{slot}_s b{bit}w{slot} 200\n")
    return text


def code_sources(name, code, vdd, nodes=None):
    """Seven static code bits through 1 kohm, one resistor for each node list entry."""
    nodes = nodes or [name]
    text = "".join(f"v{name}{bit} {name}{bit}_s 0 {vdd if (code >> bit) & 1 else 0}\n" for bit in range(7))
    for node in nodes:
        text += "".join(f"r{node}{bit} {name}{bit}_s {node}{bit} 1k\n" for bit in range(7))
    return text


def stepped_code_sources(name, changes, codes, vdd, nodes=None):
    """Seven code bits that take codes[k] from changes[k] on, 20 ps edges, through 1 kohm."""
    nodes = nodes or [name]
    codes = np.asarray(codes)
    text = ""
    for bit in range(7):
        levels = vdd * ((codes >> bit) & 1)
        text += f"v{name}{bit} {name}{bit}_s 0 pwl({pwl(changes[1:], levels, 20e-12)})\n"
        text += "".join(f"r{node}{bit} {name}{bit}_s {node}{bit} 1k\n" for node in nodes)
    return text


def neighbour_sources(bits_a, bits_b, launch, vdd):
    """Neighbours from bench drivers: 45 ohm, 20 ps edges, UI n's edge centred on launch + n UI."""
    text = ""
    for node, bits in (("nbr_a_tx", bits_a), ("nbr_b_tx", bits_b)):
        times = launch + UI * np.arange(1, len(bits)) - NEIGHBOUR_EDGE / 2
        text += (f"v{node} {node}_s 0 pwl({pwl(times, vdd * np.asarray(bits), NEIGHBOUR_EDGE)})\n"
                 f"r{node} {node}_s {node} 45\n")
    return text


def transmitter():
    words_in = " ".join(f"b{bit}w{slot}" for bit in range(3) for slot in range(4))
    return f"xtx ck0 ck90 ck180 ck270 {words_in} dq_tx dqs_t_tx dqs_c_tx vdd_tx 0 desmo_tx\n"


def channel():
    """The line with a pad at every end that no block already holds."""
    return ("xchan nbr_a_tx dq_tx nbr_b_tx dqs_t_tx dqs_c_tx"
            " nbr_a_rx dq_rx nbr_b_rx dqs_t_rx dqs_c_rx 0 chan_4mm\n"
            "xpad_na_tx nbr_a_tx 0 pad_esd\nxpad_nb_tx nbr_b_tx 0 pad_esd\n"
            "xpad_na_rx nbr_a_rx 0 pad_esd\nxpad_nb_rx nbr_b_rx 0 pad_esd\n")


def far_pads():
    """desmo_rx's pads, for decks without the receiver."""
    return "xpad_dq dq_rx 0 pad_esd\nxpad_dqs_t dqs_t_rx 0 pad_esd\nxpad_dqs_c dqs_c_rx 0 pad_esd\n"


def receiver(instance, prefix="", cell="desmo_rx"):
    """desmo_rx named so that its blocks draw as the lane's; nets carry the prefix."""
    codes = " ".join(f"{prefix}{name}{bit}" for name in ("dl", "ve", "vo") for bit in range(7))
    nets = " ".join(f"{prefix}{net}" for net in ("q_e", "qb_e", "q_o", "qb_o"))
    return (f"{instance} {prefix}dq_rx {prefix}dqs_t_rx {prefix}dqs_c_rx {codes} {nets} vdd_rx 0 {cell}\n"
            + "".join(f"c{prefix}{net} {prefix}{net} 0 1f\n" for net in ("q_e", "qb_e", "q_o", "qb_o")))


# MEASUREMENTS
def phase_profile(t, v, origin, period, start, stop, resolution=PS):
    """Mean of v at phases 0, resolution, ... of a period, over the whole periods in [start, stop).

    v is read at exactly those phases; binning the samples instead put the
    profile half a bin late, 2 mV on the strobe pattern's edges.
    """
    t = np.asarray(t)
    first = int(np.ceil((max(start, t[0]) - origin) / period))
    last = int(np.floor((min(stop, t[-1]) - origin) / period))
    if last <= first:
        raise measure.MeasureError("window too short for a whole period")
    bins = np.arange(int(round(period / resolution))) * resolution
    times = origin + period * np.arange(first, last)[:, None] + bins[None, :]
    return bins, np.interp(times, t, np.asarray(v)).mean(axis=0)


def profile_at(times, origin, period, bins, profile):
    return np.interp(np.mod(np.asarray(times) - origin, period), bins, profile, period=period)


def step_response(t, v, launch, valid, length=params.STEP_PS, settled=SETTLED):
    """v at launch + tau for tau = 0..length-1 ps; past the valid span, the mean of its last word.

    The line is flat after `settled`, and the last word of the valid span
    averages the strobe serialiser's slot pattern, which repeats every word.
    Also returns the drift between the two halves of that word.
    """
    if valid < settled + WORD or valid > length * PS:
        raise measure.MeasureError(f"valid span {valid:.3e} s cannot hold a settled word")
    if launch + valid > t[-1] or launch < t[0]:
        raise measure.MeasureError("step window outside the waveform")
    tau = np.arange(length) * PS
    response = np.interp(launch + tau, t, v)
    first_half = (tau >= valid - WORD) & (tau < valid - WORD / 2)
    second_half = (tau >= valid - WORD / 2) & (tau < valid)
    drift = abs(response[second_half].mean() - response[first_half].mean())
    response[tau >= valid] = response[first_half | second_half].mean()
    return response, drift


def launch_crossings(t, near, far, vdd, first, last):
    """Near and far strobe crossings of each edge m from first to last, time from START.

    Near crossings are taken a quarter of vdd from the rail they leave, where
    the launch edge is steep; the unterminated line sits at mid-swing for a
    round trip there. Far crossings are at zero. Rising edges are even m.
    """
    out = {}
    for rising, parity in ((True, 0), (False, 1)):
        level = -NEAR_LEVEL * vdd if rising else NEAR_LEVEL * vdd
        near_x = measure.crossings(t, near, level, rising=rising) - START
        far_x = measure.crossings(t, far, 0.0, rising=rising) - START
        pairs = measure.pair_crossings(near_x, far_x)
        rows = []
        for near_time, far_time in pairs:
            m = parity + 2 * int(np.floor((near_time - parity * UI) / STROBE_PERIOD))
            if first <= m <= last:
                rows.append((m, near_time - m * UI, far_time - m * UI))
        if not rows:
            raise measure.MeasureError("no strobe edge in the window")
        out["rising" if rising else "falling"] = np.array(rows)
    return out


def strobe_launch(crossings):
    """Launch delay, flight and far-end offset of each slicer's strobe edges, seconds."""
    out = {}
    for side, key in (("e", "rising"), ("o", "falling")):
        rows = crossings[key]
        out[f"launch_{side}"] = float(rows[:, 1].mean())
        out[f"flight_{side}"] = float((rows[:, 2] - rows[:, 1]).mean())
        out[f"far_{side}"] = float(rows[:, 2].mean())
    if abs(out["launch_e"] - out["launch_o"]) > UI / 4:
        raise measure.MeasureError("rising and falling strobe edges leave a quarter UI apart")
    out["launch"] = 0.5 * (out["launch_e"] + out["launch_o"])
    return out


def delay_per_code(strobe, clock, changes, settle, expected=None, strict=True):
    """Delay of an edge that entered after each code change and left before the next.

    strobe and clock are the crossings at the path's input and at the slicer
    clock. Without expected delays, the first hold must start with the
    strobe, so its first edge is clean, and later edges are paired by
    continuity; with them, each hold's edge is paired with the delay nearest
    its expected one. A hold with no clean edge fails, or with strict=False
    gets NaN.
    """
    strobe = np.asarray(strobe)
    clock = np.asarray(clock)
    if strobe.size == 0 or clock.size == 0:
        raise measure.MeasureError("no strobe or clock edges")
    if expected is None:
        if np.any(clock < strobe[0]):
            raise measure.MeasureError("clock edge ahead of the first strobe edge")
        guess = clock[0] - strobe[0]
    out = []
    for index, (begin, end) in enumerate(zip(changes[:-1], changes[1:])):
        target = guess if expected is None else expected[index]
        found = None
        for edge in strobe[(strobe > begin + settle) & (strobe < end)][::-1]:
            nearest = clock[np.argmin(np.abs(clock - edge - target))]
            if abs(nearest - edge - target) < STROBE_PERIOD / 2 and nearest < end:
                found = nearest - edge
                break
        if found is None and strict:
            raise measure.MeasureError(f"no clean edge in the hold from {begin:.3e} s")
        out.append(np.nan if found is None else found)
        if expected is None and found is not None:
            guess = found
    return np.array(out)


def sar_trip(level, decisions, first=SAR_FIRST):
    """Input at which a slicer flips, from the decisions of a bisection started at level.

    Decision 1 (input above the trip) lowers the next input by the step,
    which halves each time; the result is the centre of the last interval.
    """
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size == 0 or not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasureError("a search needs clean decisions of 0 and 1")
    inputs = [level]
    for k, decision in enumerate(decisions):
        inputs.append(inputs[-1] - first / 2 ** k * (2 * decision - 1))
    if np.all(decisions == decisions[0]):
        raise measure.MeasureError("search clipped: the trip lies outside its span")
    return inputs[-1], np.array(inputs[:-1])


def settle_tau(t, v, change, start, final):
    """Time from a change to 63.2% of a first-order settle from start to final."""
    target = start + (1 - np.exp(-1)) * (final - start)
    after = np.asarray(t) > change
    crossings = measure.crossings(np.asarray(t)[after], np.asarray(v)[after], target,
                                  rising=final > start)
    if crossings.size == 0:
        raise measure.MeasureError("the step never reaches 63% of its final value")
    return float(crossings[0] - change)


# TRANSMITTER AND CHANNEL
def step_codes():
    codes = np.zeros(LEAD_UI + 7 * (HOLD_UI + ZERO_UI), dtype=int)
    launches = []
    for code in range(1, 8):
        first = LEAD_UI + (code - 1) * (HOLD_UI + ZERO_UI)
        codes[first:first + HOLD_UI] = code
        launches.append(first)
    return codes, launches


def transmit_job(point):
    codes, launches = step_codes()
    vdd = point.vdd
    body = (supplies(vdd, receive=False) + clock_sources(vdd) + word_sources(codes, vdd)
            + transmitter() + channel() + far_pads()
            + "rna nbr_a_tx 0 45\nrnb nbr_b_tx 0 45\n")
    tstop = START + (launches[-1] + HOLD_UI) * UI + UI
    probes = ("v(dq_rx)", "v(dq_tx)", "v(dqs_t_rx)", "v(dqs_c_rx)", "v(dqs_t_tx)", "v(dqs_c_tx)")
    return Job(point, "transmit", point.deck("transmit", body, transient(tstop), probes, gmin=False), probes, tstop)


def measure_transmit(t, data, vdd):
    codes, launches = step_codes()
    idle = (START + PATTERN_FROM, START + LEAD_UI * UI)
    # the strobe serialiser's slots differ under mismatch, so its coupled pattern
    # repeats every word; the steps lose all of it, the model keeps the period mean
    bins, word_pattern = phase_profile(t, data["v(dq_rx)"], START, WORD, *idle)
    half = word_pattern.size // 2
    pattern = 0.5 * (word_pattern[:half] + word_pattern[half:])
    _, strobe_t = phase_profile(t, data["v(dqs_t_rx)"], START, STROBE_PERIOD, *idle)
    _, strobe_c = phase_profile(t, data["v(dqs_c_rx)"], START, STROBE_PERIOD, *idle)

    near = data["v(dqs_t_tx)"] - data["v(dqs_c_tx)"]
    far = data["v(dqs_t_rx)"] - data["v(dqs_c_rx)"]
    first = int(np.ceil(PATTERN_FROM / UI))
    crossings = launch_crossings(t, near, far, vdd, first, LEAD_UI - 1)
    launch = strobe_launch(crossings)

    # the data's own launch must agree with the strobe's
    dq_near = measure.crossings(t, data["v(dq_tx)"], NEAR_LEVEL * vdd) - START
    seven = launches[6] * UI
    dq_launch = dq_near[(dq_near > seven) & (dq_near < seven + 2 * UI)]
    if dq_launch.size == 0 or abs(dq_launch[0] - seven - launch["launch"]) > UI / 4:
        raise measure.MeasureError("the data launch does not follow the strobe's UI grid")

    dq = data["v(dq_rx)"] - profile_at(t, START, WORD, bins, word_pattern)
    # each step holds until the next fall's edge begins at the far end
    seven = START + launches[6] * UI
    after = (t > seven) & (t < seven + HOLD_UI * UI) & (dq > ONSET * vdd)
    if not np.any(after):
        raise measure.MeasureError("the code-7 step never reaches the far end")
    valid = min(HOLD_UI * UI + t[after][0] - seven - 10 * PS, params.STEP_PS * PS)
    steps = []
    for n in launches:
        response, drift = step_response(t, dq, START + n * UI, valid)
        if drift > STEP_DRIFT:
            raise measure.MeasureError(f"step {len(steps) + 1} still moves {1e3 * drift:.2f} mV at its end")
        steps.append(response)
    slots = float(np.abs(word_pattern - np.tile(pattern, 2)).max())
    return {"pattern": pattern, "slot_pattern": slots, "steps": np.array(steps), "strobe_t": strobe_t, "strobe_c": strobe_c,
            "crossings": crossings, "data_launch": float(dq_launch[0] - seven), **launch}


# NEIGHBOURS
def neighbour_job(point, side):
    vdd = point.vdd
    quiet = "b" if side == "a" else "a"
    body = (supplies(vdd, receive=False)
            + "xdrv b0 b1 b2 dq_tx vdd_tx 0 tx_driver\nxpad_dq_tx dq_tx 0 pad_esd\n"
            + "xstb st sc dqs_t_tx dqs_c_tx vdd_tx 0 tx_strobe_drv\n"
            + "xpad_dqs_t_tx dqs_t_tx 0 pad_esd\nxpad_dqs_c_tx dqs_c_tx 0 pad_esd\n"
            + "".join(f"rb{bit} b{bit} 0 1k\n" for bit in range(3))
            + f"vst st_s 0 {vdd}\nrst st_s st 1k\nrsc sc 0 1k\n"
            + channel() + far_pads()
            + f"vnbr nbr_{side}_tx_s 0 pwl(0 0 {NEIGHBOUR_AT - NEIGHBOUR_EDGE / 2:.4e} 0 "
            + f"{NEIGHBOUR_AT + NEIGHBOUR_EDGE / 2:.4e} {vdd})\n"
            + f"rnbr nbr_{side}_tx_s nbr_{side}_tx 45\nrq nbr_{quiet}_tx 0 45\n")
    tstop = NEIGHBOUR_AT + NEIGHBOUR_RECORD
    probes = ("v(dq_rx)",)
    return Job(point, f"neighbour_{side}", point.deck(f"neighbour_{side}", body, transient(tstop), probes),
               probes, tstop)


def measure_neighbour(t, data, launch):
    """Coupled response on the grid: the neighbour's edge is centred launch after grid time 0."""
    dq = data["v(dq_rx)"]
    before = t < NEIGHBOUR_AT - NEIGHBOUR_EDGE
    if not np.any(before):
        raise measure.MeasureError("no quiet time before the neighbour's edge")
    baseline = dq[before][-1]
    origin = NEIGHBOUR_AT - launch
    valid = NEIGHBOUR_RECORD + launch - UI / 8
    response, _ = step_response(t, dq - baseline, origin, min(valid, params.STEP_PS * PS))
    response[np.arange(params.STEP_PS) * PS < launch - NEIGHBOUR_EDGE] = 0.0
    return response


# STROBE PATH
def replay_sources(strobe_t, strobe_c, nodes):
    """The far end's measured strobe period, repeated, into each pair of receiver pads.

    A sum of harmonics replays it with no breakpoints. A PWL of the 1 ps
    samples held the time step to 1 ps and took six times the CPU.
    """
    text = ""
    for name, wave in (("t", strobe_t), ("c", strobe_c)):
        spectrum = np.fft.rfft(wave) / len(wave)
        terms = [f"{spectrum[0].real:.6g}"]
        for harmonic in range(1, REPLAY_HARMONICS + 1):
            omega = 2 * np.pi * harmonic / STROBE_PERIOD
            terms.append(f"{2 * spectrum[harmonic].real:+.6g}*cos({omega:.6e}*time)"
                         f"{-2 * spectrum[harmonic].imag:+.6g}*sin({omega:.6e}*time)")
        text += f"breplay_{name} replay_{name} 0 v={''.join(terms)}\n"
        text += "".join(f"rreplay_{name}_{node} replay_{name} {node}dqs_{name}_rx {REPLAY_OHMS}\n"
                        for node in nodes)
    return text


def holds(codes, delays=None):
    """Hold of each code: settle, its delay, and a strobe period.

    Without measured delays the hold takes the bound; with them, the delay
    and a margin for another seed.
    """
    codes = np.asarray(codes)
    if delays is None:
        delay = DELAY_BOUND + DELAY_BOUND_PER_CODE * codes
    else:
        delay = (1 + DELAY_MARGIN) * np.asarray(delays) + 20e-12
    return CODE_SETTLE + STROBE_PERIOD + delay


# The VREF DACs hold a static code in the clock decks and were a quarter of
# their devices. Their output resistance and decap stand in for them here.
DAC_STANDIN = f""".subckt desmo_dac_standin d0 d1 d2 d3 d4 d5 d6 vref vdd vss
rup vdd vref {{{2 * DAC_OHMS}*rpass}}
rdown vref vss {{{2 * DAC_OHMS}*rpass}}
cdecap vref vss {{{DAC_DECAP:.4e}*cpass}}
.ends desmo_dac_standin
"""


def clock_receiver(levels):
    """desmo_rx as desmo_rx_clock, its VREF DACs replaced by the stand-in."""
    match = re.search(r"^\.subckt\s+desmo_rx\s.*?^\.ends\s+desmo_rx\b", levels,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise measure.MeasureError("no desmo_rx in the levels")
    text = re.sub(r"^\.subckt\s+desmo_rx\b", ".subckt desmo_rx_clock", match.group(0), flags=re.IGNORECASE)
    text = re.sub(r"^\.ends\s+desmo_rx\b", ".ends desmo_rx_clock", text, flags=re.IGNORECASE | re.MULTILINE)
    text, count = re.subn(r"^(xdac_[eo]\b.*)\brx_vref_dac\s*$", r"\1desmo_dac_standin", text,
                          flags=re.IGNORECASE | re.MULTILINE)
    if count != 2:
        raise measure.MeasureError("desmo_rx does not hold its two VREF DACs as expected")
    return DAC_STANDIN + text + "\n"


def strobe_body(vdd, strobe_t, strobe_c, pins, codes, changes, levels):
    nodes = [f"p{pin}_" for pin in pins]
    body = supplies(vdd) + clock_receiver(levels) + replay_sources(strobe_t, strobe_c, nodes)
    body += stepped_code_sources("dl", changes, codes, vdd, [f"{node}dl" for node in nodes])
    body += code_sources("vref", 64, vdd, [f"{node}ve" for node in nodes] + [f"{node}vo" for node in nodes])
    body += f"vdq dq_s 0 {0.75 * vdd}\n"
    for pin, node in zip(pins, nodes):
        body += f"rdq_{pin} dq_s {node}dq_rx 45\n" + receiver(f"xpin{pin}", node, "desmo_rx_clock")
    return body


def strobe_job(point, transmit, pins, codes, name, delays=None):
    codes = np.asarray(codes)
    changes = np.concatenate(([0.0], WARM_PERIODS * STROBE_PERIOD + np.cumsum(holds(codes, delays))))
    tstop = changes[-1]
    body = strobe_body(point.vdd, transmit["strobe_t"], transmit["strobe_c"], pins, codes, changes,
                       point.setup.levels)
    probes = [f"v(p{pins[0]}_dqs_t_rx)", f"v(p{pins[0]}_dqs_c_rx)"]
    probes += [f"v(xpin{pin}.{side})" for pin in pins for side in ("ck_e", "ck_o")]
    seeds = {f"xpin{pin}": pin + 1 for pin in pins}
    job = Job(point, name, point.deck(name, body, transient(tstop, STROBE_MAX_STEP), probes, seeds),
              tuple(probes), tstop)
    job.changes = changes
    job.codes = codes
    job.pins = pins
    return job


def measure_strobe(job, t, data, expected=None):
    """Receiver path delay of each pin, slicer clock and hold: clock edge less pad crossing."""
    first = job.pins[0]
    strobe = data[f"v(p{first}_dqs_t_rx)"] - data[f"v(p{first}_dqs_c_rx)"]
    vdd = job.point.vdd
    out = {}
    for pin in job.pins:
        for side, rising in (("e", True), ("o", False)):
            edges = measure.crossings(t, strobe, 0.0, rising=rising)
            clock = measure.crossings(t, data[f"v(xpin{pin}.ck_{side})"], vdd / 2)
            guess = None if expected is None else expected[side]
            out[(pin, side)] = delay_per_code(edges, clock, job.changes, CODE_SETTLE, guess, strict=False)
    return out


def fill_curve(codes, delays):
    """Codes that pass no clean edge take the line through their two lower neighbours."""
    delays = np.array(delays, dtype=float)
    passing = ~np.isnan(delays)
    if passing.sum() < 2 or not passing[0]:
        raise measure.MeasureError("the strobe path passes fewer than two codes")
    for index in np.flatnonzero(~passing):
        below = np.flatnonzero(passing[:index])
        if below.size < 2:
            raise measure.MeasureError(f"code {codes[index]} has no two passing codes below it")
        a, b = below[-2], below[-1]
        slope = (delays[b] - delays[a]) / (codes[b] - codes[a])
        delays[index] = delays[b] + slope * (codes[index] - codes[b])
    return delays, int(passing.sum())


# SLICER OFFSETS
OFFSET_PIN = """.subckt desmo_offset_pin in_e in_o ref_e ref_o ck_e ck_o q_e qb_e q_o qb_o vdd vss
xslicer_e in_e ref_e ck_e q_e qb_e vdd vss rx_slicer
xslicer_o in_o ref_o ck_o q_o qb_o vdd vss rx_slicer
.ends desmo_offset_pin
"""


def sar_clock(k):
    return SAR_AT + (k + 1) * STROBE_PERIOD


def offset_job(point, share):
    vdd = point.vdd
    level = share * vdd
    full = CLOCK_EDGE / 0.8
    steps = SAR_STEPS
    body = supplies(vdd) + OFFSET_PIN
    body += (f"vck ck_s 0 pulse(0 {vdd} {SAR_AT:.4e} {full:.4e} {full:.4e} "
             f"{STROBE_PERIOD / 2 - full:.4e} {STROBE_PERIOD:.4e})\n")
    body += f"vref ref_s 0 {level:.6g}\n"
    for k in range(steps):
        begin = sar_clock(k) + SAR_READ
        body += f"vwin{k} win{k} 0 pwl(0 0 {begin:.4e} 0 {begin + 5 * PS:.4e} 1 " \
                f"{begin + 25 * PS:.4e} 1 {begin + 30 * PS:.4e} 0)\nrwin{k} win{k} 0 1meg\n"
    for pin in range(params.PINS):
        nets = {}
        for side in ("e", "o"):
            node = f"p{pin}{side}"
            nets[side] = node
            body += (f"rck_{node} ck_s ck_{node} 200\n"
                     f"rref_{node} ref_s ref_{node} {{{DAC_OHMS}*rpass}}\n"
                     f"cref_{node} ref_{node} 0 {{{DAC_DECAP:.4e}*cpass}}\n"
                     f"cq_{node} q_{node} 0 1f\ncqb_{node} qb_{node} 0 1f\n")
            sar = "".join(f"-{SAR_FIRST / 2 ** k:.6g}*v(h_{node}_{k})" for k in range(steps))
            body += f"bin_{node} in_{node}_s 0 v={level:.6g}{sar}\nrin_{node} in_{node}_s in_{node} 45\n"
            body += f"xpad_{node} in_{node} 0 pad_esd\n"
            for k in range(steps):
                hold = f"h_{node}_{k}"
                body += (f"bh_{node}_{k} 0 {hold} i=5m*v(win{k})*(tanh(20*(v(q_{node})-v(qb_{node})))-v({hold}))\n"
                         f"ch_{node}_{k} {hold} 0 10f\nrh_{node}_{k} {hold} 0 1g\n")
        body += (f"xpin{pin} in_{nets['e']} in_{nets['o']} ref_{nets['e']} ref_{nets['o']}"
                 f" ck_{nets['e']} ck_{nets['o']} q_{nets['e']} qb_{nets['e']} q_{nets['o']} qb_{nets['o']}"
                 f" vdd_rx 0 desmo_offset_pin\n")
    tstop = sar_clock(steps - 1) + SAR_READ + 2 * PS
    probes = ["v(ck_s)"]
    for pin in range(params.PINS):
        for side in ("e", "o"):
            probes += [f"v(in_p{pin}{side})", f"v(q_p{pin}{side})", f"v(qb_p{pin}{side})"]
    seeds = {f"xpin{pin}": pin + 1 for pin in range(params.PINS)}
    name = f"offset_{int(round(100 * share))}"
    job = Job(point, name, point.deck(name, body, transient(tstop), probes, seeds, options=OFFSET_OPTIONS),
              tuple(probes), tstop)
    job.level = level
    return job


def measure_offsets(job, t, data):
    """Trip less the ideal level for every pin and slicer, volts."""
    vdd = job.point.vdd
    edges = measure.crossings(t, data["v(ck_s)"], vdd / 2)
    if edges.size < SAR_STEPS + 1:
        raise measure.MeasureError("slicer clock edges missing")
    edges = edges[1:SAR_STEPS + 1]
    out = {}
    for pin in range(params.PINS):
        for side in ("e", "o"):
            node = f"p{pin}{side}"
            decided = measure.decisions(t, data[f"v(q_{node})"], data[f"v(qb_{node})"], edges,
                                        SAR_READ - 10 * PS, vdd)
            if np.any(decided < 0):
                raise measure.MeasureError(f"slicer {side} of pin {pin} left a decision open")
            trip, inputs = sar_trip(job.level, decided)
            applied = np.interp(edges - 20 * PS, t, data[f"v(in_{node})"])
            if np.max(np.abs(applied - inputs)) > 1e-3:
                raise measure.MeasureError(f"pin {pin} slicer {side}: the search did not drive its input")
            out[(pin, side)] = trip - job.level
    return out


# VREF DAC
DAC_PIN = """.subckt desmo_dac_pin ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vref_o vdd vss
xdac_e ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vdd vss rx_vref_dac
xdac_o ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_o vdd vss rx_vref_dac
cw_vref_e vref_e vss {0.15f*wire*cpass}
cw_vref_o vref_o vss {0.15f*wire*cpass}
.ends desmo_dac_pin
.subckt desmo_dac_lane ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vdd vss
xdac_e ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vdd vss rx_vref_dac
cw_vref_e vref_e vss {0.15f*wire*cpass}
.ends desmo_dac_lane
"""


def dac_job(point, pins=(0,), codes=tuple(range(CODES))):
    """DAC levels at DC, one operating point a code.

    The lane's E DAC alone takes every code, because every operating point
    of the kit's devices needs gmin stepping; every pin's DACs take three
    codes. A DC sweep of a code that bench bits follow failed at ss, 0 C.
    """
    vdd = point.vdd
    body = supplies(vdd) + DAC_PIN
    body += "".join(f"vd{bit} d{bit}_s 0 0\nrd{bit} d{bit}_s d{bit} 1k\n" for bit in range(7))
    bits = " ".join(f"d{bit}" for bit in range(7))
    sides = ("e",) if len(pins) == 1 else ("e", "o")
    cell = "desmo_dac_lane" if len(pins) == 1 else "desmo_dac_pin"
    for pin in pins:
        body += f"xpin{pin} {bits} " + " ".join(f"vref_{pin}_{side}" for side in sides) + f" vdd_rx 0 {cell}\n"
    nets = [f"vref_{pin}_{side}" for pin in pins for side in sides]
    control = f"echo \"levels of {' '.join(nets)}\" > {LEVELS_FILE}\n"
    for code in codes:
        control += "".join(f"alter vd{bit} dc={vdd if (code >> bit) & 1 else 0}\n" for bit in range(7))
        control += "op\n" + "".join(f"echo \"dac_{net}_{code} = $&v({net})\" >> {LEVELS_FILE}\n"
                                     for net in nets)
    seeds = {f"xpin{pin}": pin + 1 for pin in pins}
    name = "dac" if len(pins) == 1 else "dac_pins"
    # KLU fails the operating point of the static ladders; Sparse finds it
    text = point.deck(name, body, "", (), seeds, control, klu=False)
    job = Job(point, name, text, (), 0.0)
    job.codes = np.array(codes)
    job.pins = list(pins)
    return job


def dac_pins_job(point):
    return dac_job(point, tuple(range(params.PINS)), params.PIN_CODES)


def dac_tau_job(point):
    """The lane's DACs stepped from code 0 to 127."""
    vdd = point.vdd
    body = supplies(vdd) + DAC_PIN
    for bit in range(7):
        body += (f"vd{bit} d{bit}_s 0 pwl(0 0 {DAC_STEP_AT:.4e} 0 {DAC_STEP_AT + 20 * PS:.4e} {vdd})\n"
                 f"rd{bit} d{bit}_s d{bit} 1k\n")
    codes = " ".join(f"d{bit}" for bit in range(7))
    body += f"xpin0 {codes} vref_0_e vref_0_o vdd_rx 0 desmo_dac_pin\n"
    probes = ("v(vref_0_e)",)
    text = point.deck("dac_tau", body, transient(DAC_STEP_STOP, 10 * PS), probes, {"xpin0": LANE_SEED})
    return Job(point, "dac_tau", text, probes, DAC_STEP_STOP)


def measure_dac(job, figures=None):
    """Levels of each DAC in the deck, volts, keyed by (pin, slicer)."""
    if figures is None:
        path = job.point.folder / job.name / LEVELS_FILE
        if not path.exists():
            raise measure.MeasureError(f"{job.name}: no {LEVELS_FILE}")
        figures = spice.parse_figures(path.read_text())
    sides = ("e",) if job.name == "dac" else ("e", "o")
    levels = {}
    for pin in job.pins:
        for side in sides:
            row = [figures.get(f"dac_vref_{pin}_{side}_{code}") for code in job.codes]
            if any(value is None for value in row):
                raise measure.MeasureError(f"{job.name}: DAC levels of pin {pin} slicer {side} missing")
            levels[(pin, side)] = np.array(row)
    if job.name == "dac" and np.any(np.diff(levels[(0, "e")]) <= 0):
        raise measure.MeasureError("the lane's VREF DAC is not monotonic")
    return levels


def measure_dac_tau(t, data, lane):
    return settle_tau(t, data["v(vref_0_e)"], DAC_STEP_AT + 10 * PS, lane[0], lane[-1])


# POINT
def offsets_in_frame(trips, lane, pins):
    """Slicer offsets against the lane DAC's level, each pin's own DAC error included.

    trips: trip less level at each common mode; lane: the lane DAC at every
    code; pins: every DAC at the codes nearest the common modes.
    """
    out = {}
    for (pin, side), row in trips.items():
        error = np.array([pins[(pin, side)][index] - lane[code]
                          for index, code in enumerate(params.PIN_CODES)])
        out[(pin, side)] = np.asarray(row) + error
    if np.max(np.abs(pins[(0, "e")] - lane[list(params.PIN_CODES)])) > 1e-5:
        raise measure.MeasureError("the lane's DAC reads apart in its two decks")
    return out


def characterise(points, runner=None, log=print, workers=WORKERS):
    """Every deck of every point, at most WORKERS at once; (record, details) for each point.

    The strobe decks replay the far end's strobe from the transmit deck, and
    the pin decks hold each code for the lane seed's own delay, so the strobe
    chain goes first whenever a worker frees.
    """
    own = runner is None
    runner = runner or Runner()
    results = {point.index: {} for point in points}
    queue, running = [], {}

    def put(priority, job, handler):
        queue.append((priority, len(queue), job, handler))
        queue.sort(key=lambda item: item[:2])

    def after_transmit(point):
        def handle(job, t, data):
            transmit = measure_transmit(t, data, point.vdd)
            results[point.index]["transmit"] = transmit
            put(1, strobe_job(point, transmit, [0], params.CLOCK_CODES, "strobe"), after_strobe(point, transmit))
        return handle

    def after_strobe(point, transmit):
        def handle(job, t, data):
            delays = measure_strobe(job, t, data)
            results[point.index]["strobe"] = delays
            expected = {side: np.interp(params.PIN_CODES, params.CLOCK_CODES, delays[(0, side)])
                        for side in ("e", "o")}
            longest = np.fmax(expected["e"], expected["o"])
            longest = None if np.any(np.isnan(longest)) else longest
            for pins in ([1, 2, 3, 4], [5, 6, 7, 8]):
                put(2, strobe_job(point, transmit, pins, params.PIN_CODES, f"pins_{pins[0]}", longest),
                    after_pins(point, expected))
        return handle

    def after_pins(point, expected):
        def handle(job, t, data):
            results[point.index].update(measure_strobe(job, t, data, expected))
        return handle

    def after_other(point):
        def handle(job, t, data):
            result = results[point.index]
            if job.name.startswith("offset"):
                result[job.name] = measure_offsets(job, t, data)
            elif job.name in ("dac", "dac_pins"):
                result[job.name] = measure_dac(job)
            elif job.name == "dac_tau":
                result["dac_tau_wave"] = (t, data)
            else:
                result[job.name] = (t, data)
        return handle

    for point in points:
        put(0, transmit_job(point), after_transmit(point))
    for point in points:
        for job in ([offset_job(point, share) for share in params.OFFSET_LEVELS]
                    + [dac_job(point), dac_pins_job(point), dac_tau_job(point),
                       neighbour_job(point, "a"), neighbour_job(point, "b")]):
            put(3, job, after_other(point))
    try:
        while queue or running:
            while queue and len(running) < workers:
                _, _, job, handler = queue.pop(0)
                running[runner.submit(job)] = (job, handler)
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                job, handler = running.pop(future)
                runner.finish(job, future)
                log(f"p{job.point.index} {job.name} {job.cpu:.0f} CPU-s")
                handler(job, *(waveforms(job) if job.probes else (None, None)))
    finally:
        if own:
            runner.close()

    out = []
    for point in points:
        result = results[point.index]
        launch = result["transmit"]["launch"]
        for side in ("a", "b"):
            result[f"neighbour_{side}"] = measure_neighbour(*result[f"neighbour_{side}"], launch)
        result["dac_tau"] = measure_dac_tau(*result.pop("dac_tau_wave"), result["dac"][(0, "e")])
        result["cpu"] = {job.name: job.cpu for job in runner.jobs if job.point is point}
        out.append(assemble(point, result, log))
    return out


def fill_offsets(offsets):
    """A code where a pin passes no clean edge takes the offset of the nearest passing code.

    At ss with doubled wire loads one seed's delay line drops the strobe at
    code 112, where the lane seed still passes it.
    """
    offsets = np.array(offsets, dtype=float)
    passing = np.flatnonzero(~np.isnan(offsets))
    if passing.size == 0:
        raise measure.MeasureError("a pin passes no clean edge at any code")
    for index in np.flatnonzero(np.isnan(offsets)):
        offsets[index] = offsets[passing[np.argmin(np.abs(passing - index))]]
    return offsets, int(passing.size)


def assemble(point, result, log=print):
    """Records of one point for the parameter file, with the figures the report quotes."""
    transmit = result["transmit"]
    vdd = point.vdd
    record = {"temp": point.temp, "vdd": vdd}
    for code in range(1, 8):
        record[f"step_{code}"] = 1e3 * transmit["steps"][code - 1]
    record["nbr_a"] = 1e3 * result["neighbour_a"]
    record["nbr_b"] = 1e3 * result["neighbour_b"]
    record["strobe"] = 1e3 * transmit["pattern"]

    passing = {}
    lane = {}
    for side in ("e", "o"):
        delays, passing[side] = fill_curve(params.CLOCK_CODES, result["strobe"][(0, side)])
        lane[side] = delays
        record[f"clock_{side}"] = 1e12 * (transmit[f"far_{side}"] + delays)
    record["pin0.clock_e"] = np.zeros(3)
    record["pin0.clock_o"] = np.zeros(3)
    pin_passing = 0
    for pin in range(1, params.PINS):
        for side in ("e", "o"):
            reference = np.interp(params.PIN_CODES, params.CLOCK_CODES, lane[side])
            offset, count = fill_offsets(result[(pin, side)] - reference)
            if count < offset.size:
                log(f"p{point.index} pin {pin} clock {side} passes no clean edge at some of codes "
                    f"{params.PIN_CODES}; the nearest passing code's offset stands in")
            pin_passing += count
            record[f"pin{pin}.clock_{side}"] = 1e12 * offset

    lane_dac = result["dac"][(0, "e")]
    trips = {(pin, side): [result[f"offset_{int(round(100 * share))}"][(pin, side)]
                           for share in params.OFFSET_LEVELS]
             for pin in range(params.PINS) for side in ("e", "o")}
    for (pin, side), row in offsets_in_frame(trips, lane_dac, result["dac_pins"]).items():
        record[f"pin{pin}.offset_{side}"] = 1e3 * row
    record["dac"] = 1e3 * lane_dac
    record["dac_tau"] = 1e12 * result["dac_tau"]
    details = {"launch_ps": 1e12 * transmit["launch"], "data_launch_ps": 1e12 * transmit["data_launch"],
               "flight_e_ps": 1e12 * transmit["flight_e"], "flight_o_ps": 1e12 * transmit["flight_o"],
               "far_e_ps": 1e12 * transmit["far_e"], "far_o_ps": 1e12 * transmit["far_o"],
               "codes_passing": min(passing.values()), "pin_codes_passing": pin_passing, "cpu": result["cpu"],
               "slot_pattern_mv": 1e3 * transmit["slot_pattern"],
               "strobe_t": transmit["strobe_t"], "strobe_c": transmit["strobe_c"]}
    return record, details


def summary(record):
    """Figures of one point's records for a log: levels, step times, clock ends, offsets, DAC."""
    out = {f"level_{code}_mv": record[f"step_{code}"][-1] for code in range(1, 8)}
    for code in (1, 7):
        step = np.asarray(record[f"step_{code}"])
        final = step[-1]
        for share in (0.1, 0.5, 0.9):
            out[f"step_{code}_{int(100 * share)}pct_ps"] = int(np.argmax(step >= share * final))
        out[f"step_{code}_settled_1pct_ps"] = int(np.flatnonzero(np.abs(step - final) > 0.01 * final).max() + 1)
    out["nbr_a_peak_mv"] = float(np.max(np.abs(record["nbr_a"])))
    out["nbr_b_peak_mv"] = float(np.max(np.abs(record["nbr_b"])))
    out["strobe_pattern_pp_mv"] = float(np.ptp(record["strobe"]))
    for side in ("e", "o"):
        out[f"clock_{side}_code0_ps"] = record[f"clock_{side}"][0]
        out[f"clock_{side}_code127_ps"] = record[f"clock_{side}"][-1]
        pins = np.array([record[f"pin{pin}.clock_{side}"] for pin in range(params.PINS)])
        out[f"pin_clock_{side}_largest_ps"] = float(pins[np.unravel_index(np.argmax(np.abs(pins)), pins.shape)])
        offsets = np.array([record[f"pin{pin}.offset_{side}"] for pin in range(params.PINS)])
        out[f"pin0_offset_{side}_mv"] = float(offsets[0, 1])
        out[f"offset_{side}_largest_mv"] = float(offsets[np.unravel_index(np.argmax(np.abs(offsets)), offsets.shape)])
    out["dac_step_mv"] = float((record["dac"][-1] - record["dac"][0]) / (CODES - 1))
    out["dac_tau_ps"] = float(record["dac_tau"])
    return out


# SETUPS
def signoff_setup():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                 float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"], netlist,
                 os.environ["SIGNOFF_DIR"])


def local_setup(name, wire, run_dir):
    """The same decks outside signoff, for work on a block."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "header.spice").write_text(spice.corner_header(name, wire))
    netlist = "\n".join((ROOT / f"spice/{cell}.sp").read_text() for cell in CELLS)
    corner = spice.corners()[name]
    return Setup(name, corner["vdd"], corner["temp"], str(run_dir / "header.spice"), netlist, run_dir)


def points_of(setup, count):
    return [Point(setup, index, temp, vdd) for index, (temp, vdd) in
            enumerate(params.point_plan(setup.name, setup.vdd, setup.temp, count))]
