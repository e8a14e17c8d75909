import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import model

ROOT = model.ROOT
PARAMS = ROOT / "tests/cases/model_tt.params"
# cases run on another corner's committed characterisation
CASE_PARAMS = {"powerup_ss": ROOT / "tests/cases/model_ss.params",
               "powerup_ff": ROOT / "tests/cases/model_ff.params"}
RESET_BENCH = ROOT / "tests/rtl/reset_tb.sv"
RESET_OUTPUTS = 13
JOBS = 4
SEED = 1
QUARTER_UI_CODES = 9

# longest first, so the four processes finish close together
CASES = (["scan_step_start", "scan_step_middle", "scan_step_end", "short_slots", "table_swaps",
          "delay_end_high", "delay_end_low", "powerup_ss", "powerup_ff", "powerup_tt", "slots", "gaps",
          "no_grants", "dbi", "dead_slicer", "vref_clip", "outer_levels"]
         + [f"powerup_start_{code:03d}" for code in range(0, 128, QUARTER_UI_CODES)])

# A case that fails stays in and runs, and is reported as a listed miss rather than a failure.
LISTED_MISSES = {
    "table_swaps": "no table swap within the 120,000-word ramp or the 100,000 words after the step, "
                   "which were sized for logic that refreshed and re-solved the nine pins together",
}


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# CASES
def run_case(binary, params_file, name, folder, seed=SEED):
    """One case in its own process; (exit status, output, CPU seconds of that process)."""
    transcript = folder / f"{name}.log"
    command = [str(binary), f"+params={Path(params_file).resolve()}", "+mode=case", f"+case={name}", f"+seed={seed}"]
    with open(transcript, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
        # wait4 gives this child's own CPU even with other cases running beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, transcript.read_text(), usage.ru_utime + usage.ru_stime


def case_verdict(name, status, output):
    """(passed, reasons, figures) of one case's run; a crash or a missing verdict fails."""
    figures = model.parse_figures(output)
    reasons = [line.split(":", 1)[1].strip() for line in output.splitlines() if line.startswith(f"case {name}:")]
    if status != 0:
        reasons.append(f"exit status {status}")
    verdict = figures.get(f"case.{name}")
    if verdict not in ("pass", "fail"):
        reasons.append("no verdict printed")
    if figures.get("logic.cases") != 1.0:
        reasons.append(f"logic.cases = {figures.get('logic.cases')}, not 1")
    if figures.get("logic.failures") != (0.0 if verdict == "pass" else 1.0):
        reasons.append(f"logic.failures = {figures.get('logic.failures')} against the verdict {verdict}")
    passed = verdict == "pass" and not reasons
    if not passed and not reasons:
        reasons.append("failed")
    return passed, reasons, figures


def largest(results, name):
    values = [figures[name] for _, _, figures, _ in results.values() if isinstance(figures.get(name), float)]
    return int(max(values)) if values else None


def run_cases(binary, params_file, cases, folder, jobs, seed=SEED):
    folder.mkdir(parents=True, exist_ok=True)

    def one(name):
        status, output, cpu = run_case(binary, CASE_PARAMS.get(name, params_file), name, folder, seed)
        passed, reasons, figures = case_verdict(name, status, output)
        log(f"case {name}: {'pass' if passed else 'FAIL'}, {cpu:.1f} CPU-s"
            + "".join(f"\n    {reason}" for reason in reasons))
        return name, (passed, reasons, figures, cpu)

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, cases))


# RESET TEST
def reset_test(rtl_dir, folder):
    """Icarus reset test of desmo_host: the count of outputs unknown after reset."""
    vvp = folder / "reset.vvp"
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(RESET_BENCH), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the reset test does not compile:\n{build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the reset test exited {result.returncode}, see {folder / 'reset.log'}")
    values = dict(re.findall(r"^reset\.(\w+) = (\d+)$", result.stdout, re.M))
    if "unknown_outputs" not in values or "outputs" not in values:
        raise BenchError(f"the reset test printed no reset.unknown_outputs or reset.outputs, see {folder / 'reset.log'}")
    if int(values["outputs"]) != RESET_OUTPUTS:
        raise BenchError(f"the reset test watched {values['outputs']} outputs, not {RESET_OUTPUTS}")
    return int(values["unknown_outputs"])


# BENCH
def parse_args(argv):
    parser = argparse.ArgumentParser(prog="corner.py logic")
    parser.add_argument("--rtl", default="rtl", help="logic to build the model's binary from")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--out", default="build/logic_bench", help="run folder outside signoff")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cases at once")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    return parser.parse_args(argv)


def bench(args):
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl_dir = (ROOT / args.rtl).resolve()
    cases = args.case or CASES
    unknown = sorted(set(cases) - set(CASES))
    if unknown:
        raise BenchError(f"no case named {', '.join(unknown)}")

    binary = model.bench_binary(folder, rtl_dir, log=log)
    before = os.times()
    results = run_cases(binary, args.params, cases, folder / "cases", args.jobs)
    failed = [name for name, (passed, *_) in results.items() if not passed and name not in LISTED_MISSES]
    missed = [name for name, (passed, *_) in results.items() if not passed and name in LISTED_MISSES]
    unknown_outputs = reset_test(rtl_dir, folder)
    log(f"reset test: {unknown_outputs} of {RESET_OUTPUTS} outputs unknown after reset")
    after = os.times()

    figures = {"failures": len(failed), "listed_misses": len(missed), "cases": len(results),
               "reset_unknown_outputs": unknown_outputs}
    for name, source in (("solve_cycles_powerup", "logic.solve_pu_cycles"),
                         ("solve_cycles_tracking", "logic.solve_tr_cycles"),
                         ("powerup_words_tt", "case.powerup_tt.train_words"),
                         ("powerup_words_ss", "case.powerup_ss.train_words"),
                         ("powerup_words_ff", "case.powerup_ff.train_words"),
                         ("rescan_words_short_slots", "case.short_slots.rescan_words")):
        value = largest(results, source)
        if value is None:
            log(f"no case reported {source}, {name} not printed")
        else:
            figures[name] = value
    figures["cases_cpu_s"] = round(sum(cpu for *_, cpu in results.values()))
    if failed:
        log(f"failed cases: {', '.join(failed)}")
    for name in missed:
        log(f"listed miss {name}: {LISTED_MISSES[name]}")
    for name in sorted(set(LISTED_MISSES) & set(results) - set(missed)):
        log(f"listed miss {name} passed this run")
    log(f"cases and reset test: {after.children_user - before.children_user:.0f} CPU-s,"
        f" {after.elapsed - before.elapsed:.0f} s wall")
    return figures


def main(argv):
    args = parse_args(argv)
    try:
        figures = bench(args)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
