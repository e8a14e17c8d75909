import argparse
import math
import os
import resource
import sys
from pathlib import Path

from . import budget, characterise, lane, measure, model, params, spice

SEED = 1
WORKERS = 6                      # ngspice processes at once: the three points' chains side by side
PINS = model.PINS
FIGURES = ("scan_eye_width_ui", "jitter_rms_ps", "noise_rms_mv", "scan_error_steps")


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# FIGURES OF THE LONG RUN
def number(figures, name):
    """A figure of the binary that must be there and be a finite number."""
    if name not in figures:
        raise BenchError(f"the long run printed no {name}")
    value = figures[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise BenchError(f"{name} = {value} is not a number")
    return value


def per_pin(figures, name):
    return [number(figures, f"model.{name}_pin{pin}") for pin in range(PINS)]


def smallest_over_pins(figures, name):
    return min(per_pin(figures, name))


def long_figures(figures, eyes):
    """Bench figures from the binary's long run and its eye dump; the binary's own totals
    must agree with its per-pin counts."""
    bits = smallest_over_pins(figures, "bits")
    errors = sum(per_pin(figures, "errors"))
    if bits != number(figures, "model.bits") or errors != number(figures, "model.errors"):
        raise BenchError("the per-pin counts disagree with model.bits or model.errors")
    out = {"errors": int(errors), "bits": int(bits)}
    for name in FIGURES:
        out[name] = number(figures, f"model.{name}")
    width, (stage, pin, slicer) = budget.budget(eyes, out["noise_rms_mv"], out["jitter_rms_ps"])
    out["eye_width_1e15_ui"] = round(width / model.UI, 4)
    out["eye_width_1e15_pin"] = pin
    out["table_swaps"] = int(number(figures, "model.table_swaps"))
    out["scans_complete"] = int(number(figures, "model.scans_complete"))
    log(f"1e-15 width {width:.1f} ps at pin {pin}, slicer {slicer}, stage {stage}")
    return out


def log_events(figures):
    """Table swaps with their times, and the supply step's strobe jump with the re-centre."""
    swaps = int(number(figures, "model.table_swaps"))
    for k in range(swaps):
        pins = int(number(figures, f"model.swap{k}.pins"))
        log(f"table swap {k} at {number(figures, f'model.swap{k}.time_us'):.3f} us,"
            f" pins {[pin for pin in range(PINS) if pins >> pin & 1]},"
            f" {number(figures, f'model.swap{k}.temp_c'):.1f} C, {number(figures, f'model.swap{k}.vdd'):.3f} V")
    log(f"supply step at {number(figures, 'model.step_time_us'):.3f} us")
    for pin in range(PINS):
        field = f"model.step.pin{pin}."
        moved = int(number(figures, field + "first_move_words"))
        log(f"pin {pin}: strobe jump {number(figures, field + 'jump_ps'):+.2f} ps at code"
            f" {int(number(figures, field + 'code_before'))}; code"
            f" {int(number(figures, field + 'code_after'))} after the rescan"
            + (f", first move {moved} words after the step" if moved >= 0 else ", no move")
            + f", residual {number(figures, field + 'residual_ps'):+.2f} ps")


# RUN
def characterised(setup, workers, command):
    """Parameter file of the corner's three points in the run folder, and the decks' CPU."""
    points = characterise.points_of(setup, 3)
    runner = characterise.Runner(workers)
    try:
        results = characterise.characterise(points, runner, log=log, workers=workers)
    finally:
        runner.close()
    path = setup.run_dir / "model.params"
    params.write(path, command, setup.name, setup.vdd, [record for record, _ in results])
    return path, sum(sum(details["cpu"].values()) for _, details in results)


def long_run(params_file, folder, binary, seed):
    """Figures, eye dump and CPU of the long run; a run that ended on its own failed checks
    returns what it printed, with no eye."""
    eye = folder / "model_eye.txt"
    transcript = folder / "long.log"
    before = child_cpu()
    try:
        figures = model.run("long", params_file, binary=binary, seed=seed, options=[f"+eye={eye}"],
                            cwd=folder, transcript=transcript)
    except model.ModelError as error:
        # what the run got to still helps: its swaps, the step and each assertion's count
        if transcript.exists():
            text = transcript.read_text()
            try:
                log_events(model.parse_figures(text))
            except BenchError:
                pass
            for line in text.splitlines():
                if line.startswith("failed:") or (line.startswith("assert.") and not line.endswith(" = 0")):
                    log(line)
        if not isinstance(error, model.RunFailed):
            raise
        return error.figures, None, child_cpu() - before
    finally:
        log(f"long run {child_cpu() - before:.0f} CPU-s, transcript {transcript}")
    return figures, budget.read_eye(eye), child_cpu() - before


def failed_figures(figures):
    """Figures of a long run that failed its own checks: the checks, and the counts it printed.

    Errors are left out when no traffic ran, and nothing is taken from a part of the run
    that did not happen, so those rows fail as missing."""
    out = {"failed_checks": int(number(figures, "run.failed_checks")),
           "assertion_hits": int(number(figures, "run.assertion_hits"))}
    if out["failed_checks"] == 0 and out["assertion_hits"] == 0:
        raise BenchError("the long run exited non-zero with no failed check or assertion")
    out["bits"] = int(smallest_over_pins(figures, "bits"))
    if "model.errors" in figures:
        out["errors"] = int(sum(per_pin(figures, "errors")))
    for name in FIGURES:
        if f"model.{name}" in figures:
            out[name] = number(figures, f"model.{name}")
    return out


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="corner.py model")
    parser.add_argument("--corner", choices=sorted(params.CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out", default="build/characterisation/model")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, characterise.MAX_WORKERS + 1))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--params", help="reuse this parameter file and skip the characterisation")
    return parser.parse_args(argv)


def bench(args):
    if args.corner:
        setup = characterise.local_setup(args.corner, args.wire, Path(args.out) / args.corner)
    elif "SIGNOFF_DIR" in os.environ:
        setup = characterise.signoff_setup()
    else:
        raise BenchError("outside signoff the bench needs --corner")
    folder = setup.run_dir.resolve()
    if not model.BINARY.exists():
        raise BenchError(f"{model.BINARY} is not built; run make model first")

    if args.params:
        params_file, characterise_cpu = Path(args.params), 0.0
        log(f"parameters from {params_file}, no characterisation")
    else:
        params_file, characterise_cpu = characterised(setup, args.workers, lane.command_line())
    binary = model.bench_binary(folder, log=log, build_missing=False)
    figures, eyes, long_cpu = long_run(params_file, folder, binary, args.seed)

    if eyes is None:
        out = failed_figures(figures)
    else:
        log_events(figures)
        out = long_figures(figures, eyes)
        out.update(failed_checks=int(number(figures, "run.failed_checks")),
                   assertion_hits=int(number(figures, "run.assertion_hits")))
    out["characterise_cpu_s"] = round(characterise_cpu)
    out["long_run_cpu_s"] = round(long_cpu)
    return out


def main(argv):
    args = parse_args(argv)
    try:
        figures = bench(args)
    except (BenchError, model.ModelError, budget.BudgetError, spice.SimError, measure.MeasureError,
            params.ParamsError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
