import argparse
import json
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, mismatch, spice

SEEDS = tuple(range(1, 21))
COMMON_MODES = (0.2, 0.5, 0.8)       # of vdd, where the model takes the slicer offsets
BLOCKS = ("rx_slicer", "rx_vref_dac")
CELLS = ("rx_slicer", "rx_vref_dac", "pad_esd")
JOBS = 2

# SEARCH
STEPS = 7
VOTES = 4
TOP_CODE = 127
LADDER = (0.1, 0.9)                  # of vdd at codes 0 and 127

# TIMING
PERIOD = 250e-12                     # ck_e at 4 GHz
FIRST_EDGE = 25e-12
LEAD_EDGES = 1                       # decisions dropped after the operating point
READ_DELAY = 200e-12                 # decision read after its clock edge
CLOCK_EDGE = 15e-12                  # 10-90 %
CLOCK_RESISTANCE = 200
LINE_RESISTANCE = 45
STEP = 1e-12
MAX_STEPS = (2e-12, 1.5e-12, 1e-12)  # a run that stops on a too-small time step goes again at the next

# RAMPS
RAMP_SPAN = 4.5e-3                   # each side of the expected flip
RAMP_CYCLES = 6
WIDE_SPAN = 60e-3
WIDE_CYCLES = 48
CHATTER = 5e-3                      # widest spread of decision changes on a ramp


class TrimError(RuntimeError):
    pass


# SEARCH
def vref_search(decide):
    """The logic's binary search of a VREF code over 0..127.

    decide(code) gives the four decisions at one code, 1 where the input is
    above VREF. A step keeps its bit on three or four ones, so a tie of two
    clears it. Returns the code, whether it ended at a ladder end (clipped),
    and the code and decisions of each step.
    """
    code, steps = 0, []
    for bit in range(STEPS - 1, -1, -1):
        trial = code | 1 << bit
        votes = tuple(decide(trial))
        if len(votes) != VOTES or any(vote not in (0, 1) for vote in votes):
            raise ValueError(f"code {trial}: {VOTES} decisions of 0 or 1 needed, got {votes}")
        votes = tuple(int(vote) for vote in votes)
        steps.append((trial, votes))
        if sum(votes) > VOTES // 2:
            code = trial
    return code, code in (0, TOP_CODE), steps


def replay(logged):
    """Search again on the steps a deck logged; the deck must have tried exactly these codes."""
    queue = list(logged)

    def decide(code):
        if not queue:
            raise TrimError(f"deck stopped before the search's step at code {code}")
        trial, votes = queue.pop(0)
        if trial != code:
            raise TrimError(f"deck tried code {trial} where the search tries {code}")
        return votes

    result = vref_search(decide)
    if queue:
        raise TrimError(f"deck ran {len(queue)} steps past the search's end")
    return result


def votes_of(differences, vdd):
    """Decisions from q - qb read after each edge; an undecided latch fails."""
    differences = np.asarray(differences, dtype=float)
    if np.any(np.abs(differences) < 0.5 * vdd):
        raise TrimError(f"undecided slicer output (q - qb = {differences.min():.3f} V)")
    return tuple(int(value) for value in differences > 0)


# DECK
def code_step(vdd):
    return (LADDER[1] - LADDER[0]) * vdd / TOP_CODE


def nominal_level(code, vdd):
    return LADDER[0] * vdd + code * code_step(vdd)


def ramp_limits(level, vdd, span):
    """Ramp around the trained flip expected half a code below the level."""
    centre = level - 0.5 * code_step(vdd)
    return centre - span, centre + span


def first_counted():
    return FIRST_EDGE + LEAD_EDGES * PERIOD


def ramp_times(cycles):
    """Start, top, turn and end of a ramp up and down, each edge a step apart."""
    start = first_counted()
    top = start + cycles * PERIOD
    turn = top + 0.5 * PERIOD
    return start, top, turn, turn + cycles * PERIOD


def bench_body(vdd):
    full = CLOCK_EDGE / 0.8
    codes = "".join(f"vve{bit} ve{bit}_s 0 {{vdd*b{bit}}}\nrve{bit} ve{bit}_s ve{bit} 1k\n"
                    for bit in range(STEPS))
    bits = " ".join(f"b{bit}=0" for bit in range(STEPS))
    start, top, turn, end = ramp_times(RAMP_CYCLES)
    return (f".param lo={0.5 * vdd:.6g} hi={0.5 * vdd:.6g} {bits}\n"
            f".param t_start={start:.4e} t_top={top:.4e} t_turn={turn:.4e} t_end={end:.4e}\n"
            "vsupply vdd_rx 0 {vdd}\n"
            f"vck ck_s 0 pulse(0 {{vdd}} {FIRST_EDGE - full / 2:.4e} {full:.4e} {full:.4e} "
            f"{PERIOD / 2 - full:.4e} {PERIOD:.4e})\n"
            f"rck ck_s ck_e {CLOCK_RESISTANCE}\n"
            "vin in_s 0 pwl(0 {lo} {t_start} {lo} {t_top} {hi} {t_turn} {hi} {t_end} {lo})\n"
            f"rin in_s dq {LINE_RESISTANCE}\n"
            "xpad_dq dq 0 pad_esd\n"
            + codes
            + "xdac_e ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vdd_rx 0 rx_vref_dac\n"
            "xslicer_e dq vref_e ck_e q_e qb_e vdd_rx 0 rx_slicer\n"
            "cw_ck_e ck_e 0 {0.15f*wire*cpass}\n"
            "cw_vref_e vref_e 0 {0.15f*wire*cpass}\n"
            "cq_e q_e 0 1f ; decision flop and wire\n"
            "cqb_e qb_e 0 1f\n"
            ".save v(in_s) v(ck_e) v(q_e) v(qb_e) v(vref_e)\n")


def _set_code(variable):
    lines = [f"let bit = floor(${variable}/{1 << bit}) % 2\nalterparam b{bit}=$&bit"
             for bit in range(STEPS)]
    return "\n".join(lines) + "\n"


def _transient(label, stop):
    """A transient that runs again at the next maximum step when it stops early.

    With BSIM-CMG through OSDI a run can stop on "Timestep too small" at ck_e
    during a clock edge, while another maximum step runs through the same edge.
    """
    steps = " ".join(f"{step:.3e}" for step in MAX_STEPS)
    return ("set finished = 0\n"
            f"foreach max_step {steps}\n"
            "if $finished eq 0\n"
            f"tran {STEP:.3e} {stop:.4e} 0 $max_step\n"
            "let last = time[length(time) - 1]\n"
            f"if last ge {stop - 0.5 * STEP:.6e}\n"
            "set finished = 1\n"
            "else\n"
            f"echo \"trim_redo {label} $max_step\"\n"
            "destroy all\n"
            "end\n"
            "end\n"
            "end\n"
            "if $finished eq 0\n"
            f"echo \"trim_failed {label}\"\n"
            "end\n")


def search_control(label, level):
    """Binary search in the deck; each step starts from the operating point at its code."""
    reads = " ".join(f"{first_counted() + k * PERIOD + READ_DELAY:.4e}" for k in range(VOTES))
    stop = first_counted() + (VOTES - 1) * PERIOD + READ_DELAY + 20e-12
    weights = " ".join(str(1 << bit) for bit in range(STEPS - 1, -1, -1))
    return (f"alterparam lo={level:.6g}\nalterparam hi={level:.6g}\n"
            "set code = 0\n"
            f"foreach weight {weights}\n"
            "let sum = $code + $weight\n"
            "set trial = \"$&sum\"\n"
            + _set_code("trial")
            + "reset\n"
            + _transient(label, stop)
            + "let ones = 0\n"
            f"foreach at {reads}\n"
            "meas tran q_at find v(q_e) at=$at > /dev/null\n"
            "meas tran qb_at find v(qb_e) at=$at > /dev/null\n"
            "let difference = q_at - qb_at\n"
            f"echo \"trim_vote {label} $trial $&difference\"\n"
            "if difference gt 0\nlet ones = ones + 1\nend\n"
            "end\n"
            # the rule of vref_search: three or four ones keep the bit
            f"if ones gt {VOTES // 2}\nset code = \"$trial\"\nend\n"
            "destroy all\n"
            "end\n"
            f"echo \"trim_code {label} $code\"\n")


def ramp_control(label, code, lo, hi, cycles):
    """One ramp up and down at a code, written out for the analysis."""
    start, top, turn, end = ramp_times(cycles)
    stop = first_counted() + 2 * cycles * PERIOD + READ_DELAY + 20e-12
    setting = f"set ramp_code = \"{code}\"\n" if code is not None else "set ramp_code = \"$code\"\n"
    return (setting + _set_code("ramp_code")
            + f"alterparam lo={lo:.6g}\nalterparam hi={hi:.6g}\n"
            f"alterparam t_start={start:.4e}\nalterparam t_top={top:.4e}\n"
            f"alterparam t_turn={turn:.4e}\nalterparam t_end={end:.4e}\n"
            "reset\n"
            + _transient(label, stop)
            + f"wrdata {label}.dat v(in_s) v(ck_e) v(q_e) v(qb_e) v(vref_e)\n"
            "destroy all\n")


def seed_deck(setup, seed, control):
    text = (f"slicer trim seed {seed} at {setup.name}\n.include {setup.header}\n{setup.netlist}\n"
            f"{bench_body(setup.vdd)}\n.control\nset wr_singlescale\nset numdgt=15\n{control}"
            "echo DESMO_DONE\n.endc\n.end\n")
    return mismatch.apply(text, seed, blocks=BLOCKS)


# ANALYSIS
def parse_log(text, vdd):
    """Logged steps and final code of each search in a deck's log."""
    steps, codes = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["trim_vote"] and len(words) == 4:
            label, trial, difference = words[1], int(float(words[2])), float(words[3])
            steps.setdefault(label, []).append((trial, difference))
        elif words[:1] == ["trim_code"] and len(words) == 3:
            codes[words[1]] = int(float(words[2]))
    searches = {}
    for label, code in codes.items():
        logged = steps.get(label, [])
        if len(logged) != STEPS * VOTES:
            raise TrimError(f"{label}: {len(logged)} decisions logged, {STEPS * VOTES} expected")
        grouped = []
        for index in range(0, len(logged), VOTES):
            trials = {trial for trial, _ in logged[index:index + VOTES]}
            if len(trials) != 1:
                raise TrimError(f"{label}: a step's decisions span codes {sorted(trials)}")
            grouped.append((trials.pop(), votes_of([d for _, d in logged[index:index + VOTES]], vdd)))
        found, clipped, _ = replay(grouped)
        if found != code:
            raise TrimError(f"{label}: deck ended at code {code}, the search at {found}")
        searches[label] = {"code": code, "clipped": clipped, "steps": grouped}
    return searches


def flips(t, data, vdd, cycles):
    """Input at the decision flip on the way up and on the way down, None where it has none.

    The input is read at each measured clock crossing. Near its threshold the
    slicer may change its mind a few times within a fraction of a millivolt, so
    a side's flip sits where a clean run with the same count of ones would
    change, between the two samples around it. Changes spread over more than
    CHATTER fail.
    """
    edges = measure.crossings(t, data["v(ck_e)"], vdd / 2)
    edges = edges[edges + READ_DELAY < t[-1]]
    if edges.size != LEAD_EDGES + 2 * cycles + 1:
        raise TrimError(f"{edges.size} clock edges in the ramp's run, "
                        f"{LEAD_EDGES + 2 * cycles + 1} expected")
    edges = edges[LEAD_EDGES:]
    decided = measure.decisions(t, data["v(q_e)"], data["v(qb_e)"], edges, READ_DELAY, vdd)
    if np.any(decided < 0):
        raise TrimError("undecided slicer output on the ramp")
    sampled = np.interp(edges, t, data["v(in_s)"])
    result = []
    for side, start in ((slice(0, cycles + 1), 0), (slice(cycles, 2 * cycles + 1), 1)):
        run, levels = decided[side], sampled[side]
        changes = np.nonzero(np.diff(run))[0]
        if changes.size and run[0] != start and run[-1] == start:
            raise TrimError(f"decisions {''.join(map(str, run))} move against the input")
        if changes.size == 0 or run[0] != start or run[-1] == start:
            result.append(None)
            continue
        if abs(levels[changes[-1]] - levels[changes[0]]) > CHATTER:
            raise TrimError(f"decisions {''.join(map(str, run))} change over more than "
                            f"{CHATTER * 1e3:g} mV of the ramp")
        first = np.count_nonzero(run == start)
        result.append(0.5 * (levels[first - 1] + levels[first]))
    return tuple(result)


def ramp_figures(path, vdd, cycles):
    t, data = spice.read_wrdata(path, ["v(in_s)", "v(ck_e)", "v(q_e)", "v(qb_e)", "v(vref_e)"])
    up, down = flips(t, data, vdd, cycles)
    if up is None or down is None:
        return None
    return {"flip": 0.5 * (up + down), "hysteresis": up - down, "vref": float(np.mean(data["v(vref_e)"]))}


# FLOW
class Setup:
    def __init__(self, name, vdd, header, netlist, run_dir):
        self.name = name
        self.vdd = vdd
        self.header = header
        self.netlist = netlist
        self.run_dir = Path(run_dir)


def label_of(common_mode):
    return f"cm{round(100 * common_mode)}"


def run_deck(setup, seed, name, control):
    """Run a seed's deck and return its log.

    ngspice reports a stopped transient as an error and may exit 1, so a
    deck whose only errors are stopped runs, each followed by its rerun, is
    taken; anything else fails as spice.run decides.
    """
    log = setup.run_dir / f"{name}.log"
    try:
        spice.run(seed_deck(setup, seed, control), setup.run_dir, name)
    except spice.SimError as error:
        text = log.read_text(errors="replace") if log.exists() else ""
        if not redone_cleanly(str(error), text):
            raise
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.startswith("trim_failed")]
    if failed:
        raise TrimError(f"{log}: {failed[0]} at every maximum step")
    return text


def redone_cleanly(message, text):
    exit_code = re.search(r"ngspice exit (-?\d+)", message)
    if exit_code and exit_code.group(1) != "1":
        return False
    bad = [line for line in text.splitlines()
           if spice.FATAL.search(line) and "warning" not in line.lower()]
    stopped = [line for line in bad if "timestep too small" in line.lower()]
    others = [line for line in bad if line not in stopped and "simulation(s) aborted" not in line]
    redone = sum(line.startswith(("trim_redo", "trim_failed")) for line in text.splitlines())
    return bool(stopped) and not others and len(stopped) == redone and "DESMO_DONE" in text


def count_redone(text):
    return sum(line.startswith("trim_redo") for line in text.splitlines())


def trim_seed(setup, seed):
    vdd = setup.vdd
    control = ""
    for common_mode in COMMON_MODES:
        label = f"s{seed}_{label_of(common_mode)}"
        level = common_mode * vdd
        control += search_control(label, level)
        control += ramp_control(label, None, *ramp_limits(level, vdd, RAMP_SPAN), RAMP_CYCLES)
    name = f"seed{seed}"
    text = run_deck(setup, seed, name, control)
    searches = parse_log(text, vdd)
    redone = count_redone(text)

    records = []
    for common_mode in COMMON_MODES:
        label = f"s{seed}_{label_of(common_mode)}"
        if label not in searches:
            raise TrimError(f"seed {seed}: no search logged at {common_mode} vdd")
        search = searches[label]
        level = common_mode * vdd
        ramp = ramp_figures(setup.run_dir / f"{label}.dat", vdd, RAMP_CYCLES)
        if ramp is None:
            # the flip lies outside the narrow ramp, so take it on a wide one
            wide = f"{label}_wide"
            control = ramp_control(wide, search["code"], *ramp_limits(level, vdd, WIDE_SPAN), WIDE_CYCLES)
            redone += count_redone(run_deck(setup, seed, f"{name}_{label_of(common_mode)}_wide", control))
            ramp = ramp_figures(setup.run_dir / f"{wide}.dat", vdd, WIDE_CYCLES)
            if ramp is None:
                raise TrimError(f"{label}: flip outside {WIDE_SPAN * 1e3:g} mV of the level")
        nominal = nominal_level(search["code"], vdd)
        records.append({"seed": seed, "common_mode": common_mode, "level": level,
                        "code": search["code"], "clipped": search["clipped"],
                        "steps": search["steps"], **ramp,
                        "residual": ramp["flip"] - level, "raw": ramp["flip"] - nominal,
                        "slicer": ramp["flip"] - ramp["vref"], "dac": ramp["vref"] - nominal})
    return records, redone


def run(setup, jobs=JOBS):
    setup.run_dir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(trim_seed, setup, seed) for seed in SEEDS]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    records = [record for seed_records, _ in results for record in seed_records]
    (setup.run_dir / "slicer_offset.json").write_text(json.dumps(records, indent=1))
    figures = summary(records, len(results))
    figures["redone_runs"] = sum(redone for _, redone in results)
    return figures


def summary(records, seeds):
    if not records:
        raise TrimError("no seed completed")
    worst = max(records, key=lambda record: abs(record["residual"]))
    raw = np.array([record["raw"] for record in records])
    figures = {"residual_max_mv": 1e3 * abs(worst["residual"]),
               "residual_worst_seed": worst["seed"],
               "residual_worst_cm": worst["common_mode"],
               "seeds": seeds,
               "clipped": sum(record["clipped"] for record in records),
               "raw_max_mv": 1e3 * float(np.max(np.abs(raw))),
               "raw_sigma_mv": 1e3 * float(np.std(raw)),
               "hysteresis_max_mv": 1e3 * max(abs(record["hysteresis"]) for record in records)}
    for record in records:
        key = f"seed{record['seed']}_{label_of(record['common_mode'])}"
        figures[f"{key}_code"] = record["code"]
        figures[f"{key}_residual_mv"] = 1e3 * record["residual"]
        figures[f"{key}_raw_mv"] = 1e3 * record["raw"]
    return figures


def signoff_setup():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                 os.environ["SIGNOFF_HEADER"], netlist, os.environ["SIGNOFF_DIR"])


def local_setup(name, run_dir, wire=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "header.spice").write_text(spice.corner_header(name, wire))
    netlist = "\n".join((spice.ROOT / f"spice/{cell}.sp").read_text() for cell in CELLS)
    return Setup(name, spice.corners()[name]["vdd"], str(run_dir / "header.spice"), netlist, run_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slicer_offset")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out", default="build/slicer_offset")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.corner:
        folder = args.corner if args.wire is None else f"{args.corner}_wire{args.wire:g}"
        setup = local_setup(args.corner, Path(args.out) / folder, args.wire)
    else:
        setup = signoff_setup()
    try:
        figures = run(setup, args.jobs)
    except (spice.SimError, measure.MeasureError, TrimError, ValueError) as error:
        print(f"slicer_offset: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"slicer_offset: {len(SEEDS)} seeds at {setup.name}, "
          f"{(used.ru_utime + used.ru_stime) / 60:.1f} CPU-min in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
