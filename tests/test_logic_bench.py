import re
import sys

import pytest

from desmo import logic_bench, model

CASES_SOURCE = model.MODEL_DIR / "ds_cases.svh"


# CASE LIST
def cases_in_model():
    """Case names that the model's run_cases selects, read from its source."""
    text = CASES_SOURCE.read_text()
    names = set(re.findall(r'selected\(wanted, "(\w+)"\)', text))
    for array in ("scan_step_names", "corner_names"):
        names |= set(re.search(array + r"\[3\] = '\{([^}]*)\}", text).group(1).replace('"', "").replace(" ", "").split(","))
    quarter = int(re.search(r"int quarter = (\d+);", text).group(1))
    assert re.search(r'powerup_start_%03d", code', text)
    names |= {f"powerup_start_{code:03d}" for code in range(0, 128, quarter)}
    return names


def test_case_list_is_the_models():
    assert set(logic_bench.CASES) == cases_in_model()
    assert len(logic_bench.CASES) == len(set(logic_bench.CASES)) == 32


def test_every_quarter_ui_start_is_a_case():
    starts = sorted(int(name[-3:]) for name in logic_bench.CASES if name.startswith("powerup_start_"))
    assert starts == list(range(0, 127, 9))


# VERDICTS
PASS = "case.slots.train_words = 190000\ncase.slots = pass\nlogic.cases = 1\nlogic.failures = 0\n" \
       "logic.solve_tr_cycles = 4000\n"
FAIL = "case slots: 12 errors in traffic\ncase.slots = fail\nlogic.cases = 1\nlogic.failures = 1\n"


def test_a_passing_case_passes():
    passed, reasons, figures = logic_bench.case_verdict("slots", 0, PASS)
    assert passed and reasons == []
    assert figures["logic.solve_tr_cycles"] == 4000


def test_a_failing_case_fails_with_its_reason():
    passed, reasons, _ = logic_bench.case_verdict("slots", 1, FAIL)
    assert not passed
    assert "12 errors in traffic" in reasons


@pytest.mark.parametrize("status, output", [
    (1, PASS),                                            # an assertion hit after the verdict
    (-11, PASS[:40]),                                     # a crash part-way
    (0, ""),                                              # nothing printed
    (0, PASS.replace("case.slots = pass", "case.slots = maybe")),
    (0, PASS.replace("logic.cases = 1", "logic.cases = 2")),
    (0, PASS.replace("case.slots", "case.gaps")),         # another case's verdict
])
def test_a_crash_or_garbled_output_fails(status, output):
    passed, reasons, _ = logic_bench.case_verdict("slots", status, output)
    assert not passed and reasons


@pytest.mark.parametrize("order", [1, -1])
def test_largest_solve_cycles_in_either_order(order):
    values = [("a", {"logic.solve_pu_cycles": 90000.0}), ("b", {"logic.solve_pu_cycles": 120000.0}),
              ("c", {})][::order]
    results = {name: (True, [], figures, 1.0) for name, figures in values}
    assert logic_bench.largest(results, "logic.solve_pu_cycles") == 120000
    assert logic_bench.largest(results, "logic.solve_tr_cycles") is None


# THE WHOLE BENCH ON A FAKE BINARY
FAKE = """#!{python}
import sys
case = [arg.split("=", 1)[1] for arg in sys.argv[1:] if arg.startswith("+case=")][0]
if case == "dbi":
    sys.exit(134)
if case in ("vref_clip", "table_swaps"):
    print(f"case {{case}}: training did not fail")
    print(f"case.{{case}} = fail")
    print("logic.cases = 1")
    print("logic.failures = 1")
    sys.exit(0)
print(f"case.{{case}} = pass")
print("logic.cases = 1")
print("logic.failures = 0")
if case.startswith("powerup_start"):
    print(f"logic.solve_pu_cycles = {{1000 * int(case[-3:])}}")
"""


@pytest.fixture()
def fake(tmp_path, monkeypatch):
    path = tmp_path / "fake_bench"
    path.write_text(FAKE.format(python=sys.executable))
    path.chmod(0o755)
    monkeypatch.setattr(model, "bench_binary", lambda *args, **kwargs: path)
    monkeypatch.setattr(logic_bench, "reset_test", lambda rtl_dir, folder: 0)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return path


def test_bench_counts_failed_and_crashed_cases(fake, tmp_path, capsys):
    code = logic_bench.main(["--out", str(tmp_path / "run"), "--jobs", "2"])
    printed = capsys.readouterr()
    figures = model.parse_figures(printed.out)
    assert code == 0
    assert figures["cases"] == 32
    assert figures["failures"] == 2
    assert figures["listed_misses"] == 1
    assert figures["reset_unknown_outputs"] == 0
    assert figures["solve_cycles_powerup"] == 126000
    assert "solve_cycles_tracking" not in figures
    assert "case dbi: FAIL" in printed.err and "exit status 134" in printed.err
    assert "training did not fail" in printed.err


def test_bench_fails_when_the_reset_test_cannot_run(fake, tmp_path, monkeypatch):
    def broken(rtl_dir, folder):
        raise logic_bench.BenchError("the reset test does not compile")
    monkeypatch.setattr(logic_bench, "reset_test", broken)
    assert logic_bench.main(["--out", str(tmp_path / "run"), "--case", "slots"]) != 0


def test_bench_refuses_an_unknown_case(fake, tmp_path):
    assert logic_bench.main(["--out", str(tmp_path / "run"), "--case", "no_such_case"]) != 0


def test_a_listed_miss_that_passes_is_reported(fake, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(logic_bench, "LISTED_MISSES", {"slots": "never fails here"})
    code = logic_bench.main(["--out", str(tmp_path / "run"), "--case", "slots", "--case", "vref_clip"])
    printed = capsys.readouterr()
    figures = model.parse_figures(printed.out)
    assert code == 0
    assert figures["failures"] == 1 and figures["listed_misses"] == 0
    assert "listed miss slots passed this run" in printed.err


def test_only_listed_cases_are_misses(fake, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(logic_bench, "LISTED_MISSES", {"vref_clip": "listed"})
    logic_bench.main(["--out", str(tmp_path / "run"), "--case", "vref_clip", "--case", "table_swaps"])
    figures = model.parse_figures(capsys.readouterr().out)
    assert figures["failures"] == 1 and figures["listed_misses"] == 1
