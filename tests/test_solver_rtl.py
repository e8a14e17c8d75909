import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from desmo import solver
from test_solver import CURSOR_STEPS, CURSORS_MV, LEVELS

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "solver_rtl"
SOURCES = [ROOT / "rtl" / "ds_solver.sv", ROOT / "tests" / "rtl" / "solver_tb.sv"]

BUDGET = {"power-up": 250_000, "warm": 100_000}     # cycles of one pin's solve
RANDOM_SETS = 200
FULL_RANGE_SETS = 50

# Solves whose cycles exceed the budget (measured figures). They stay in the tests as
# listed misses; the serial engine has none.
OVER_BUDGET = {}


# CASES

def random_pin(rng):
    """Cursors and levels as the logic would measure them on a made-up 4 mm line."""
    # Code levels 1..6 from 7-step VREF searches, upper codes above their bit sums
    steps = -15.9 + 22.7 * np.arange(1, 7) + rng.normal(0, 1.0, 6)
    steps[3:] += rng.uniform(0, 4) * np.array([0.3, 0.6, 1.0])
    steps[:2] -= rng.uniform(0, 2) * np.array([1.0, 0.5])
    steps = np.clip(np.rint(steps), 0, 127).astype(int)
    mid8 = (4 * int(steps.sum()) * 2731) >> 13
    levels = np.concatenate([[mid8 - 635], 8 * steps, [mid8 + 635]])

    # Cursors of a code-5 pulse on code 3, in VREF steps, at early, centre and late
    swing = (levels[5] - levels[3]) / 8
    pre, main = rng.uniform(0.0, 0.06), rng.uniform(0.5, 0.85)
    post1, post2 = rng.uniform(0.08, 0.35), rng.uniform(0.0, 0.12)
    early = [pre * rng.uniform(0, 0.5), main * rng.uniform(0.75, 0.95),
             post1 * rng.uniform(1.1, 1.6), post2 * rng.uniform(1.0, 1.5)]
    late = [pre * rng.uniform(2, 6) + rng.uniform(0, 0.1), main * rng.uniform(0.7, 0.95),
            post1 * rng.uniform(0.6, 0.9), post2 * rng.uniform(0.6, 1.0)]
    cursors = np.rint(np.array([early, [pre, main, post1, post2], late]) * swing).astype(int)
    return solver.inputs(cursors, levels)


def drifted(pin, rng):
    return solver.inputs(pin.cursors + rng.integers(-1, 2, (3, 4)), pin.levels + rng.integers(-8, 9, 8),
                         pin.floor_num)


def pair_of_solves(name, pin, warm_pin):
    """Power-up on pin, then a tracking re-solve on warm_pin from the power-up table."""
    power_up = solver.search(pin)
    warm = solver.search(warm_pin, starts=[power_up.table])
    return [(f"{name}/power-up", pin, solver.two_level_table(), False, power_up),
            (f"{name}/warm", warm_pin, power_up.table, True, warm)]


def typed_cases():
    cases = []
    for name, values in CURSORS_MV.items():
        pin = solver.inputs(values)
        cases += pair_of_solves(name, pin, pin)
    return cases


def level_cases():
    cases = []
    for cursor, values in CURSOR_STEPS.items():
        for level, levels in LEVELS.items():
            pin = solver.inputs(values, levels)
            cases += pair_of_solves(f"{cursor}/{level}", pin, pin)
    return cases


def random_cases():
    rng = np.random.default_rng(2024)
    cases = []
    for number in range(RANDOM_SETS):
        pin = random_pin(rng)
        cases += pair_of_solves(f"random{number}", pin, drifted(pin, rng))
    return cases


def full_range_cases():
    """Any values the ports can carry, levels in or out of order, warm from any table."""
    rng = np.random.default_rng(77)
    cases = []
    for number in range(FULL_RANGE_SETS):
        levels = rng.integers(-2048, 2048, 8)
        if number % 2:
            levels = np.sort(levels)
        pin = solver.inputs(rng.integers(-128, 128, (3, 4)), levels, int(rng.integers(0, 256)))
        power_up = solver.search(pin)
        init = solver.symmetric_table(rng.integers(0, 8, 8))
        cases += [(f"full{number}/power-up", pin, solver.two_level_table(), False, power_up),
                  (f"full{number}/warm", pin, init, True, solver.search(pin, starts=[init]))]
    return cases


def case_line(pin, init, warm):
    fields = solver.port_fields(pin)
    return (f"{fields['cursors']:024x} {fields['levels']:024x} {solver.table_word(init):06x} "
            f"{fields['floor_num']:02x} {int(warm)}")


# BENCH

@pytest.fixture(scope="module")
def bench():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    objects = BUILD / "obj"
    objects.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-fatal", "--top-module", "solver_tb",
               "-Mdir", str(objects), "-o", "solver_tb", "--build-jobs", "1", "-j", "1",
               *map(str, SOURCES)]
    built = subprocess.run(command, capture_output=True, text=True)
    binary = objects / "solver_tb"
    assert built.returncode == 0 and binary.exists(), built.stdout[-2000:] + built.stderr[-2000:]
    return binary


def run_bench(bench, lines, name):
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return subprocess.run([str(bench), f"+cases={path}"], capture_output=True, text=True, cwd=BUILD)


def solve_all(bench, cases, name):
    result = run_bench(bench, [case_line(pin, init, warm) for _, pin, init, warm, _ in cases], name)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    solves = [line.split() for line in result.stdout.splitlines() if line.startswith("solve ")]
    assert f"solves = {len(cases)}" in result.stdout
    assert len(solves) == len(cases)

    report = []
    outcome = {}
    for (case, _, _, warm, reference), fields in zip(cases, solves):
        table = solver.table_from_word(int(fields[3], 16))
        cycles = int(fields[5])
        outcome[case] = (table, cycles, reference)
        report.append(f"{case} cycles {cycles} reference_tables {reference.candidates}"
                      f" match {int(np.array_equal(table, reference.table))}")
    (BUILD / f"{name}_cycles.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return outcome


@pytest.fixture(scope="module")
def typed(bench):
    return solve_all(bench, typed_cases() + level_cases(), "typed")


@pytest.fixture(scope="module")
def random_sets(bench):
    return solve_all(bench, random_cases(), "random")


@pytest.fixture(scope="module")
def full_range(bench):
    return solve_all(bench, full_range_cases(), "full_range")


TYPED_NAMES = [case[0] for case in typed_cases()] + [case[0] for case in level_cases()]


def budget_case(name):
    if name in OVER_BUDGET:
        reason = f"{OVER_BUDGET[name]} cycles, over the {name.split('/')[-1]} budget"
        return pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=reason))
    return name


# RESULTS

@pytest.mark.parametrize("name", TYPED_NAMES)
def test_table_matches_reference(typed, name):
    table, _, reference = typed[name]
    assert table.tolist() == reference.table.tolist()


def test_random_tables_match_reference(random_sets):
    misses = [name for name, (table, _, reference) in random_sets.items()
              if not np.array_equal(table, reference.table)]
    assert len(random_sets) == 2 * RANDOM_SETS
    assert misses == []


def test_full_range_tables_match_reference(full_range):
    misses = [name for name, (table, _, reference) in full_range.items()
              if not np.array_equal(table, reference.table)]
    assert len(full_range) == 2 * FULL_RANGE_SETS
    assert misses == []


@pytest.mark.parametrize("name", [budget_case(name) for name in TYPED_NAMES])
def test_typed_solve_within_budget(typed, name):
    _, cycles, _ = typed[name]
    assert cycles <= BUDGET[name.split("/")[-1]]


@pytest.mark.parametrize("kind", ["power-up", "warm"])
def test_random_solves_within_budget(random_sets, kind):
    worst = max(cycles for name, (_, cycles, _) in random_sets.items() if name.endswith(kind))
    assert worst <= BUDGET[kind]


def test_warm_from_solution_takes_one_sweep(typed):
    # A re-solve from the table in use scores one sweep of trials, far below a power-up
    for name in CURSORS_MV:
        assert typed[f"{name}/warm"][1] < typed[f"{name}/power-up"][1] / 2


# BAD INPUT

@pytest.mark.parametrize("line", [
    "12 34 56",
    "hello",
    "0 0 0 26 2",
])
def test_bench_refuses_a_bad_case(bench, line):
    result = run_bench(bench, [line], "bad_case")
    assert result.returncode != 0
    assert "bad case line" in result.stdout + result.stderr


def test_bench_refuses_a_missing_file(bench):
    result = subprocess.run([str(bench), f"+cases={BUILD / 'no_such_cases.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
