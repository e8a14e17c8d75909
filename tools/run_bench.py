#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from desmo import mismatch, spice  # noqa: E402

NAME = re.compile(r"[a-z_][a-z0-9_]*$", re.IGNORECASE)


def build_deck(bench, header, netlist="", seed=None, params=""):
    """Title, corner header, cells, the bench's own lines, mismatch, corner params last."""
    lines = Path(bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    if netlist:
        # the cells come from the netlist given, so the bench's own copies are dropped
        cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.IGNORECASE | re.MULTILINE))
        body = "\n".join(line for line in body.splitlines()
                         if not _includes_cell(line, cells))
    deck = f"{lines[0]}\n{header}{netlist}\n{spice.inline_includes(body)}\n"
    if seed is not None:
        deck = mismatch.apply(deck, seed)
    end = deck.lower().rstrip().rfind("\n.end")
    return f"{deck[:end]}\n{params}\n.end\n"


def corner_header(corner, wire=None, temp=None, params=None):
    """The corner's header with its temperature or any .param set by hand; new params follow."""
    params = dict(params or {})
    lines = []
    for line in spice.corner_header(corner, wire).splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in params:
            line = f".param {match.group(1)}={params.pop(match.group(1))}"
        elif temp is not None and line.startswith(".temp"):
            line = f".temp {temp:g}"
        lines.append(line)
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def local_deck(bench, corner, seed=None, wire=None, temp=None, params=None):
    header = corner_header(corner, wire, temp, params)
    params = "\n".join(line for line in header.splitlines() if line.startswith(".param"))
    return build_deck(bench, header, "", seed, params)


def run_folder(corner, wire=None, temp=None, params=None):
    """ss, ss_wire2, ss_temp0, ff_temp95_vdd0.665, ss_rpass0.8_cpass0.8."""
    parts = [corner]
    if wire is not None:
        parts.append(f"wire{wire:g}")
    if temp is not None:
        parts.append(f"temp{temp:g}")
    parts += [f"{name}{value}" for name, value in (params or {}).items()]
    return "_".join(parts)


def _includes_cell(line, cells):
    match = re.match(r"\s*\.include\s+\"?spice/([^\s\"/]+)\.sp", line, re.IGNORECASE)
    return bool(match) and match.group(1).lower() in {cell.lower() for cell in cells}


def parse_param(text):
    name, equals, value = text.partition("=")
    if not equals or not NAME.match(name) or not value or re.search(r"[\s=]", value):
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, got {text!r}")
    if name.lower() == "temp":
        raise argparse.ArgumentTypeError("temperature is not a .param, use --temp")
    return name.lower(), value


def overrides(args):
    """Params set by hand, vdd first; a name given twice is an error."""
    params = {}
    given = ([("vdd", f"{args.vdd:g}")] if args.vdd is not None else []) + args.param
    for name, value in given:
        if name in params or (name == "wire" and args.wire is not None):
            raise ValueError(f"{name} is set twice")
        params[name] = value
    return params


# TABLE OF SAVED RUNS
class Row:
    def __init__(self, figure, low=None, high=None, magnitude=False, binding=True, derive=None,
                 corners=None):
        self.figure = figure
        self.low = low
        self.high = high
        self.magnitude = magnitude     # judge |value|
        self.binding = binding         # a miss is a failure; otherwise it misses a design point
        self.derive = derive
        self.corners = corners         # judged only at these corners, with any wire load

    def value(self, figures):
        if self.derive is not None:
            return self.derive(figures)
        return figures[self.figure]

    def applies(self, condition):
        return self.corners is None or condition is None or corner_of(condition) in self.corners

    def misses(self, value, condition=None):
        if not self.applies(condition):
            return False
        judged = abs(value) if self.magnitude else value
        return ((self.low is not None and judged < self.low)
                or (self.high is not None and judged > self.high))

    def bound(self):
        text = "|x|" if self.magnitude else "x"
        where = f" at {', '.join(self.corners)}" if self.corners else ""
        if self.low is not None and self.high is not None:
            text = f"{self.low:g}..{self.high:g}" if self.low != self.high else f"= {self.low:g}"
        elif self.high is not None:
            text = f"{text} <= {self.high:g}"
        elif self.low is not None:
            text = f"{text} >= {self.low:g}"
        else:
            return ""
        return text + where


def corner_of(condition):
    """The locked corner a condition sets out from: ss for ss, ss_cold and ss_wire2."""
    return condition.split("_")[0]


def _extreme(pick, *names):
    return lambda figures: pick(figures[name] for name in names)


IMPEDANCES = [f"z_c{code}_ohm" for code in range(8)]

# run by tools/corner.py, not from benches/, so left out of a table unless named
COMMAND_BENCHES = ("lane", "slicer_offset")

TABLE = {
    "lane": [Row("prbs7_errors", low=0, high=0), Row("prbs7_bits", low=127),
             Row("eye_height_mv", low=180, corners=("ss",)),
             Row("eye_width_ui", low=0.55, corners=("ss",)),
             Row("energy_pj_per_bit", high=2.7, corners=("tt",)),
             Row("model_eye_error_pct", high=20), Row("logic_trained", low=1),
             Row("delay_codes_passing")],
    "slicer_offset": [Row("residual_max_mv", high=10), Row("seeds", low=20)],
    "tx_clkbuf": [Row("skew_ps", high=2, binding=False), Row("delay_ps"), Row("rise_max_ps")],
    "tx_ser4": [Row("bit_errors", high=0), Row("extra_crossings", low=0, high=0),
                Row("crossing_spread_ps"), Row("latency_ps"), Row("pulse_high_min_ps")],
    "tx_leg": [Row("pd_300mv"), Row("pu_300mv"), Row("pu_pd_mismatch_pct"), Row("delay_rise_ps")],
    "tx_driver": [Row("z_min_ohm", derive=_extreme(min, *IMPEDANCES)),
                  Row("z_max_ohm", derive=_extreme(max, *IMPEDANCES)),
                  Row("err_max_mv"), Row("group_skew_ps"), Row("rise_ps")],
    "tx_strobe_drv": [Row("z_spread_pct"), Row("pair_skew_ps"), Row("duty_error_ps")],
    "rx_strobe": [Row("duty_ps", high=3, magnitude=True), Row("delay_ps")],
    "rx_ckgen": [Row("skew_max_ps", high=2, binding=False,
                     derive=_extreme(max, "skew_rise_ps", "skew_fall_ps")),
                 Row("skew_min_ps", low=-2, binding=False,
                     derive=_extreme(min, "skew_rise_ps", "skew_fall_ps")),
                 Row("delay_ps")],
    "rx_strobe_path": [Row("strobe_duty_ps", high=3, magnitude=True), Row("duty_ps"),
                       Row("delay_ps")],
    "rx_dline": [Row("step_max_ps", high=8), Row("step_min_ps", low=0, binding=False),
                 Row("range_ps", low=140), Row("delay_code0_ps"), Row("delay_code127_ps"),
                 Row("dropped_pulses"), Row("failed_edges", high=0),
                 Row("late_edges", high=0)],
    "rx_dline_live": [Row("inflight_error_max_ps", high=8, binding=False), Row("ck_pulse_min_ps", low=60),
                      Row("dropped_pulses", high=0), Row("failed_edges", high=0),
                      Row("delay_code31_ps"), Row("delay_code32_ps"), Row("delay_code63_ps"),
                      Row("delay_code64_ps"), Row("delay_code95_ps"), Row("delay_code96_ps")],
    "rx_slicer": [Row("decision_max_ps", high=60, binding=False), Row("wrong_decisions", high=0),
                  Row("kickback_ref_mv")],
    "rx_slicer_offset": [Row("offset_mv"), Row("hysteresis_mv"),
                         Row("decision_changes_max", high=2, binding=False)],
    "rx_vref_dac": [Row("settle_ns_0_to_127", high=16), Row("settle_ns_127_to_0", high=16),
                    Row("dnl_max_lsb"), Row("step_min_lsb", low=0, binding=False),
                    Row("ripple_mv")],
}


def read_result(path):
    """Figures of one saved run, and why it stopped if it did."""
    if not path.exists():
        return None, "no result"
    figures = spice.parse_figures(path.read_text())
    status = figures.pop("exit_status", None)
    if status is None:
        return None, "no exit status"
    if status != 0:
        error = path.with_suffix(".err")
        lines = error.read_text().strip().splitlines() if error.exists() else []
        return None, f"stopped: {lines[-1] if lines else f'exit {status:g}'}"
    return figures, None


def judge(bench, figures, condition=None):
    """Each row's value, the verdict of the run, and the figures it lacks."""
    values, verdict, missing = {}, "pass", []
    for row in TABLE[bench]:
        try:
            values[row.figure] = row.value(figures)
        except KeyError:
            missing.append(row.figure)
            verdict = "FAIL"
            continue
        if row.misses(values[row.figure], condition):
            verdict = "FAIL" if row.binding else ("point" if verdict == "pass" else verdict)
    return values, verdict, [f"no figure {name}" for name in missing]


def cpu_seconds(folder, benches, condition):
    total = 0.0
    for bench in benches:
        path = folder / f"{bench}.{condition}.cpu"
        figures = spice.parse_figures(path.read_text()) if path.exists() else {}
        if "cpu_seconds" not in figures:
            return "-"
        total += figures["cpu_seconds"]
    return f"{total:.0f}"


def table(folder, benches, conditions):
    """Every bench's rows at every condition; a condition named CORNER_... is set against CORNER."""
    folder = Path(folder)
    results = {}
    for bench in benches:
        for condition in conditions:
            figures, stop = read_result(folder / f"{bench}.{condition}.out")
            results[bench, condition] = (judge(bench, figures, condition) if figures is not None
                                         else (None, "STOP", [stop]))

    def line(first, second, cells, last=""):
        return f"{first:<17}{second:<20}" + "".join(f" {cell:>19}" for cell in cells) + last

    lines = [line("bench", "figure", conditions, "  limit or point")]
    for bench in benches:
        for row in TABLE[bench]:
            cells = []
            for condition in conditions:
                values, _, notes = results[bench, condition]
                if values is None:
                    cells.append("no run" if notes == ["no result"] else "stopped")
                    continue
                if row.figure not in values:
                    cells.append("missing")
                    continue
                value = values[row.figure]
                text = f"{value:.4g}"
                reference = corner_of(condition)
                if reference != condition and reference in conditions:
                    base = (results[bench, reference][0] or {}).get(row.figure)
                    text += f" ({value - base:+.3g})" if base is not None else " (?)"
                if row.misses(value, condition):
                    text += " !" if row.binding else " *"
                cells.append(text)
            lines.append(line(bench, row.figure, cells, f"  {row.bound()}"))

    # VERDICTS
    lines += ["", line("verdict", "", conditions)]
    for bench in benches:
        lines.append(line(bench, "", [results[bench, condition][1] for condition in conditions]))
    lines.append(line("CPU seconds", "", [cpu_seconds(folder, benches, condition) for condition in conditions]))
    lines.append("")
    for (bench, condition), (_, _, notes) in results.items():
        lines += [f"{bench} at {condition}: {note}" for note in notes]
    lines.append("(+x) against the locked corner, (?) with none to set against, "
                 "! a failure, * a design point missed")
    failed = any(verdict in ("FAIL", "STOP") for _, verdict, _ in results.values())
    return "\n".join(lines), failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", nargs="?")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--wire", type=float)
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--param", type=parse_param, action="append", default=[],
                        metavar="NAME=VALUE", help="a .param set after the corner's own")
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("--signoff", action="store_true",
                        help="take header, cells and run folder from signoff's environment")
    parser.add_argument("--table", metavar="FOLDER",
                        help="print the saved BENCH.CONDITION.out runs of FOLDER as one table")
    parser.add_argument("--conditions", nargs="+", help="columns of --table")
    parser.add_argument("--benches", nargs="+",
                        help="rows of --table, by default every bench of benches/ in TABLE")
    args = parser.parse_args()

    if args.table:
        if not args.conditions:
            parser.error("--table needs --conditions")
        benches = args.benches or [bench for bench in TABLE if bench not in COMMAND_BENCHES]
        unknown = [bench for bench in benches if bench not in TABLE]
        if unknown:
            parser.error(f"no table rows for {', '.join(unknown)}")
        text, failed = table(args.table, benches, args.conditions)
        print(text)
        return 1 if failed else 0
    if not args.bench:
        parser.error("a bench is needed")
    try:
        params = overrides(args)
    except ValueError as error:
        parser.error(str(error))

    name = Path(args.bench).stem
    if args.signoff:
        if args.temp is not None or params:
            parser.error("signoff sets temperature and params through its header")
        header = f".include {os.environ['SIGNOFF_HEADER']}\n"
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        deck = build_deck(args.bench, header, netlist, args.seed)
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        deck = local_deck(args.bench, args.corner, args.seed, args.wire, args.temp, params)
        run_dir = Path(args.out) / name / run_folder(args.corner, args.wire, args.temp, params)
    try:
        figures = spice.run(deck, run_dir, name)
    except spice.SimError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
