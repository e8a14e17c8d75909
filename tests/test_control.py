import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "control" / "bench"
BINARY = BUILD / "control_bench"
FIGURE = re.compile(r"^([\w.]+) = (.+)$", re.M)


# BUILD AND RUN
@pytest.fixture(scope="session")
def bench():
    """Build the control testbench once, with Verilator, against every module in rtl/."""
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise RuntimeError("rtl/ holds no sources")
    BUILD.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-WIDTHTRUNC", "-Wno-WIDTHEXPAND",
         "-Wno-IMPLICITSTATIC", "-Wno-INITIALDLY", f"-I{BENCHES}", "--top-module", "control_bench",
         "-Mdir", str(BUILD), "-o", "control_bench", "--build-jobs", "2",
         str(BENCHES / "control_bench.sv"), *map(str, sources)],
        capture_output=True, text=True)
    if build.returncode != 0 or not BINARY.exists():
        raise RuntimeError(f"control testbench does not build:\n{build.stdout[-4000:]}{build.stderr[-4000:]}")
    return BINARY


def run_case(binary, name, timeout=1800):
    """Run one case; every case checks itself and prints its figures as name = value."""
    result = subprocess.run([str(binary), f"+case={name}"], capture_output=True, text=True,
                            cwd=BUILD, timeout=timeout)
    print(result.stdout)
    figures = dict(FIGURE.findall(result.stdout))
    if result.returncode != 0 or figures.get("control.case_pass") != "1":
        failed = "\n".join(line for line in result.stdout.splitlines() if line.startswith("failed:"))
        raise AssertionError(f"case {name} failed (exit {result.returncode}):\n{failed}\n{result.stderr[-2000:]}")
    return figures


def number(figures, name):
    if name not in figures:
        raise AssertionError(f"figure {name} missing")
    return int(figures[name].split()[0], 0)


# CASES
def test_power_up_trains_every_pin_to_the_known_eye(bench):
    figures = run_case(bench, "train")
    assert number(figures, "train.trained") == 1
    assert number(figures, "train.fail_code") == 0
    for pin in range(9):
        assert number(figures, f"train.pin{pin}.latency") == number(figures, f"train.pin{pin}.true_latency")
    assert number(figures, "train.scan_complete") >= 18


def test_alignment_from_every_quarter_ui_start(bench):
    figures = run_case(bench, "align")
    starts = (0, 40, 49, 67, 117, 126)
    for start in starts:
        latencies = []
        for pin in range(9):
            found = re.fullmatch(r"delay (\d+) latency (\d+)", figures.get(f"align.start{start}.pin{pin}", ""))
            assert found, f"start {start} pin {pin} printed no delay and latency"
            latencies.append(int(found.group(2)))
        # the bench spreads the pins' flight times over four UI
        assert min(latencies) == 31 and max(latencies) == 34


def test_levels_and_cursors_within_a_code(bench):
    figures = run_case(bench, "levels")
    for code in range(1, 7):
        assert abs(number(figures, f"levels.code{code}") - float(figures[f"levels.true{code}"])) <= 1.0


# The cursor refresh hands the pins back to their data VREFs with no trial write, and on
# this bench's 2 ns DAC the return of 15 codes takes about 9 ns: the engine must wait it
# out before the tracker's next probe counts a word.
def test_tracking_keeps_user_data_clean(bench):
    figures = run_case(bench, "track")
    assert number(figures, "track.user_errors") == 0
    assert number(figures, "track.swaps") >= 9
    assert number(figures, "assert.change_outside_grant") == 0
    assert number(figures, "assert.unsettled_use") == 0


def test_starved_rises_without_grants(bench):
    figures = run_case(bench, "starved")
    assert 512 <= number(figures, "starved.words") <= 520


def test_stuck_slicer_fails_alone(bench):
    figures = run_case(bench, "stuck")
    assert number(figures, "stuck.fail_code") == 0x11
    assert number(figures, "stuck.fail_pin") == 3
    assert number(figures, "stuck.failed_pins") == 0x008


def test_unknown_case_fails(bench):
    with pytest.raises(AssertionError):
        run_case(bench, "no_such_case")


# A drift of 2.4 UI in 100,000 words, which the probe rounds must follow to the range end.
def test_drift_past_the_range_saturates_the_delay(bench):
    figures = run_case(bench, "delay_end")
    assert all(number(figures, f"delay_end.pin{pin}.delay") == 127 for pin in range(9))
