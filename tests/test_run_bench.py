import sys

import pytest

import run_bench

BENCH = """divider with a default param
vs a 0 {vdd}
r1 a 0 {1k*rpass*scale} tc1=0.01
.param scale=1
.control
op
let current_ua = -i(vs)*1e6
print current_ua
echo DESMO_DONE
.endc
.end
"""


def main(monkeypatch, *argv):
    monkeypatch.setattr(sys, "argv", ["run_bench.py", *argv])
    return run_bench.main()


def params_at_end(deck):
    lines = deck.rstrip().splitlines()
    assert lines[-1] == ".end"
    tail = []
    for line in reversed(lines[:-1]):
        if not line.startswith(".param"):
            break
        tail.append(line)
    return tail[::-1]


# HEADER AND DECK
def test_header_without_overrides_is_the_corners():
    assert run_bench.corner_header("ss") == run_bench.spice.corner_header("ss")
    assert run_bench.corner_header("ss", wire=2) == run_bench.spice.corner_header("ss", 2)


def test_header_takes_temperature_supply_and_params():
    header = run_bench.corner_header("ff", temp=95, params={"vdd": "0.665", "rpass": "1.2"})
    assert "7nm_FF.pm" in header and ".temp 95\n" in header and ".temp 0\n" not in header
    assert ".param vdd=0.665\n" in header and "vdd=0.735" not in header
    assert ".param rpass=1.2\n" in header and ".param cpass=0.8\n" in header


def test_header_adds_a_param_the_corner_lacks():
    header = run_bench.corner_header("tt", params={"span": "40m"})
    assert header.rstrip().splitlines()[-1] == ".param span=40m"


def test_corner_params_come_last(tmp_path):
    bench = tmp_path / "divider.sp"
    bench.write_text(BENCH)
    deck = run_bench.local_deck(bench, "ss", temp=0, params={"rpass": "0.8", "scale": "2"})
    tail = params_at_end(deck)
    assert tail == [".param vdd=0.665", ".param rpass=0.8", ".param cpass=1.2",
                    ".param wire=1", ".param scale=2"]
    assert deck.index(".param scale=1") < deck.rindex(".param scale=2")


def test_run_folder_names():
    assert run_bench.run_folder("ss") == "ss"
    assert run_bench.run_folder("ss", 2) == "ss_wire2"
    assert run_bench.run_folder("ff", temp=95, params={"vdd": "0.665"}) == "ff_temp95_vdd0.665"
    assert run_bench.run_folder("ss", params={"rpass": "0.8", "cpass": "0.8"}) == "ss_rpass0.8_cpass0.8"


# OPTIONS
@pytest.mark.parametrize("text", ["rpass", "rpass=", "=0.8", "temp=0", "r pass=1", "rpass=0.8=1",
                                  "rpass=0 .8"])
def test_garbled_param_fails(text):
    with pytest.raises(Exception):
        run_bench.parse_param(text)


def test_param_reads_name_and_value():
    assert run_bench.parse_param("RPASS=0.8") == ("rpass", "0.8")


@pytest.mark.parametrize("argv", [["--vdd", "0.7", "--param", "vdd=0.7"],
                                  ["--wire", "2", "--param", "wire=2"],
                                  ["--param", "rpass=1", "--param", "rpass=2"],
                                  ["--signoff", "--temp", "0"],
                                  ["--signoff", "--param", "rpass=0.8"]])
def test_conflicting_options_fail(monkeypatch, argv):
    with pytest.raises(SystemExit) as stop:
        main(monkeypatch, "benches/tx_leg.sp", *argv)
    assert stop.value.code == 2


def test_overrides_reach_the_simulator(monkeypatch, tmp_path, capsys):
    """1/(1k * rpass * scale * (1 + 0.01 (T - 27))) at vdd, so each option shows in the current."""
    bench = tmp_path / "divider.sp"
    bench.write_text(BENCH)
    assert main(monkeypatch, str(bench), "--corner", "ss", "--out", str(tmp_path)) == 0
    base = run_bench.spice.parse_figures(capsys.readouterr().out)["current_ua"]
    assert base == pytest.approx(665 / (1.2 * (1 + 0.01 * 68)), rel=1e-3)

    assert main(monkeypatch, str(bench), "--corner", "ss", "--temp", "27", "--vdd", "0.8",
                "--param", "rpass=2", "--param", "scale=0.5", "--out", str(tmp_path)) == 0
    crossed = run_bench.spice.parse_figures(capsys.readouterr().out)["current_ua"]
    assert crossed == pytest.approx(800 / (2 * 0.5), rel=1e-3)
    assert (tmp_path / "divider/ss_temp27_vdd0.8_rpass2_scale0.5/divider.sp").exists()


# TABLE
def write_run(folder, bench, condition, figures, status=0, error=""):
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (folder / f"{bench}.{condition}.out").write_text(text + f"exit_status = {status}\n")
    if error:
        (folder / f"{bench}.{condition}.err").write_text(error)


def test_table_marks_a_binding_miss_and_sets_against_the_corner(tmp_path):
    write_run(tmp_path, "rx_vref_dac", "ss", {"settle_ns_0_to_127": 12.5, "settle_ns_127_to_0": 12.0,
                                               "dnl_max_lsb": 0.01, "step_min_lsb": 0.9, "ripple_mv": 0.2})
    write_run(tmp_path, "rx_vref_dac", "ss_cold", {"settle_ns_0_to_127": 10.0, "settle_ns_127_to_0": 17.0,
                                                    "dnl_max_lsb": 0.01, "step_min_lsb": 0.9,
                                                    "ripple_mv": 0.2})
    text, failed = run_bench.table(tmp_path, ["rx_vref_dac"], ["ss", "ss_cold"])
    assert failed
    assert "10 (-2.5)" in text and "17 (+5) !" in text
    verdicts = text.split("verdict")[1].splitlines()[1].split()
    assert verdicts == ["rx_vref_dac", "pass", "FAIL"]


@pytest.mark.parametrize("duty, verdict", [(-3.5, "FAIL"), (3.5, "FAIL"), (-2.9, "pass"), (2.9, "pass")])
def test_duty_is_judged_by_its_size(tmp_path, duty, verdict):
    write_run(tmp_path, "rx_strobe", "ss", {"duty_ps": duty, "delay_ps": 40})
    text, failed = run_bench.table(tmp_path, ["rx_strobe"], ["ss"])
    assert failed == (verdict == "FAIL")
    assert text.split("verdict")[1].splitlines()[1].split() == ["rx_strobe", verdict]


@pytest.mark.parametrize("order", [1, -1])
def test_driver_impedance_range_in_both_orders(tmp_path, order):
    values = [44.0, 47.5, 45.0, 46.0, 45.5, 45.2, 45.1, 45.3][::order]
    figures = {f"z_c{code}_ohm": value for code, value in enumerate(values)}
    figures.update(err_max_mv=2.6, group_skew_ps=1, rise_ps=20)
    write_run(tmp_path, "tx_driver", "tt", figures)
    values, verdict, notes = run_bench.judge("tx_driver", run_bench.read_result(tmp_path / "tx_driver.tt.out")[0])
    assert (values["z_min_ohm"], values["z_max_ohm"], verdict, notes) == (44.0, 47.5, "pass", [])


@pytest.mark.parametrize("skews", [(2.5, 0.3), (0.3, 2.5), (-2.5, 0.3), (0.3, -2.5)])
def test_clock_skew_misses_a_point_in_either_edge_and_sign(tmp_path, skews):
    write_run(tmp_path, "rx_ckgen", "ff", {"skew_rise_ps": skews[0], "skew_fall_ps": skews[1],
                                            "delay_ps": 20})
    text, failed = run_bench.table(tmp_path, ["rx_ckgen"], ["ff"])
    assert not failed
    assert text.split("verdict")[1].splitlines()[1].split() == ["rx_ckgen", "point"]


def test_stopped_missing_and_garbled_runs_fail(tmp_path):
    write_run(tmp_path, "rx_dline", "ss", {}, status=1, error="rx_dline: analysis did not finish\n")
    (tmp_path / "rx_dline.ss_cold.out").write_text("step_max_ps = 5\n")
    write_run(tmp_path, "rx_dline", "ff", {"step_max_ps": 3})
    text, failed = run_bench.table(tmp_path, ["rx_dline"], ["ss", "ss_cold", "ff", "ff_hot_low"])
    assert failed
    assert "rx_dline at ff: no figure range_ps" in text
    assert "rx_dline at ss: stopped: rx_dline: analysis did not finish" in text
    assert "rx_dline at ss_cold: no exit status" in text
    assert "rx_dline at ff_hot_low: no result" in text
    assert text.split("verdict")[1].splitlines()[1].split() == ["rx_dline", "STOP", "STOP", "FAIL", "STOP"]


def test_table_needs_conditions(monkeypatch, tmp_path):
    with pytest.raises(SystemExit):
        main(monkeypatch, "--table", str(tmp_path))


def test_cpu_seconds_add_up_and_a_missing_file_shows(tmp_path):
    (tmp_path / "rx_strobe.ss.cpu").write_text("cpu_seconds = 4.5\n")
    (tmp_path / "rx_ckgen.ss.cpu").write_text("Command exited with non-zero status 1\ncpu_seconds = 3.5\n")
    (tmp_path / "rx_strobe.ff.cpu").write_text("cpu_seconds = 4\n")
    assert run_bench.cpu_seconds(tmp_path, ["rx_strobe", "rx_ckgen"], "ss") == "8"
    assert run_bench.cpu_seconds(tmp_path, ["rx_strobe", "rx_ckgen"], "ff") == "-"


# WIRE LOADS DOUBLED
LANE = {"prbs7_errors": 0, "prbs7_bits": 127, "eye_height_mv": 316.1, "eye_width_ui": 0.904,
        "energy_pj_per_bit": 0.637, "model_eye_error_pct": 4, "logic_trained": 1, "delay_codes_passing": 128}
CONDITIONS = ("tt", "tt_wire2", "ss", "ss_wire2", "ff", "ff_wire2")


def verdicts(text, bench):
    line = next(line for line in text.split("verdict")[1].splitlines() if line.startswith(bench))
    return line.split()[1:]


def cells(text, bench, figure, count):
    line = next(line for line in text.splitlines() if line.split()[:2] == [bench, figure])
    return [line[37 + 20 * column:57 + 20 * column].strip() for column in range(count)]


@pytest.mark.parametrize("wire1, wire2", [(10.0, 11.0), (11.0, 10.0)])
def test_wire2_column_is_set_against_its_own_corner(tmp_path, wire1, wire2):
    for condition, delay in [("tt", wire1), ("tt_wire2", wire2), ("ss", 14.0), ("ss_wire2", 15.5)]:
        write_run(tmp_path, "rx_strobe", condition, {"duty_ps": 0.5, "delay_ps": delay})
    text, failed = run_bench.table(tmp_path, ["rx_strobe"], ["tt", "tt_wire2", "ss", "ss_wire2"])
    assert not failed
    assert cells(text, "rx_strobe", "delay_ps", 4) == [f"{wire1:g}", f"{wire2:g} ({wire2 - wire1:+g})",
                                                     "14", "15.5 (+1.5)"]


@pytest.mark.parametrize("figure, value, judged", [("eye_height_mv", 170, ("ss", "ss_wire2")),
                                                   ("eye_width_ui", 0.5, ("ss", "ss_wire2")),
                                                   ("energy_pj_per_bit", 3.0, ("tt", "tt_wire2")),
                                                   ("prbs7_errors", 1, CONDITIONS),
                                                   ("prbs7_errors", -1, CONDITIONS),
                                                   ("prbs7_bits", 126, CONDITIONS),
                                                   ("model_eye_error_pct", 21, CONDITIONS),
                                                   ("logic_trained", 0, CONDITIONS)])
def test_lane_rows_are_judged_where_the_specification_sets_them(tmp_path, figure, value, judged):
    for condition in CONDITIONS:
        write_run(tmp_path, "lane", condition, {**LANE, figure: value})
    text, failed = run_bench.table(tmp_path, ["lane"], list(CONDITIONS))
    assert failed
    assert verdicts(text, "lane") == ["FAIL" if condition in judged else "pass" for condition in CONDITIONS]
    marked = [cell.endswith("!") for cell in cells(text, "lane", figure, len(CONDITIONS))]
    assert marked == [condition in judged for condition in CONDITIONS]


def test_lane_passes_at_its_limits(tmp_path):
    write_run(tmp_path, "lane", "ss", {**LANE, "eye_height_mv": 180, "eye_width_ui": 0.55,
                                       "model_eye_error_pct": 20})
    write_run(tmp_path, "lane", "tt", {**LANE, "energy_pj_per_bit": 2.7})
    text, failed = run_bench.table(tmp_path, ["lane"], ["tt", "ss"])
    assert not failed and verdicts(text, "lane") == ["pass", "pass"]
    assert "x >= 180 at ss" in text and "x <= 2.7 at tt" in text


def test_stopped_lane_and_missing_figure_are_shown_as_such(tmp_path):
    write_run(tmp_path, "lane", "ss", {}, status=1, error="lane: timestep too small\n")
    write_run(tmp_path, "lane", "ss_wire2", {name: value for name, value in LANE.items()
                                             if name != "eye_height_mv"})
    text, failed = run_bench.table(tmp_path, ["lane"], ["ss", "ss_wire2", "ff"])
    assert failed
    assert cells(text, "lane", "eye_height_mv", 3) == ["stopped", "missing", "no run"]
    assert cells(text, "lane", "eye_width_ui", 3) == ["stopped", "0.904 (?)", "no run"]
    assert verdicts(text, "lane") == ["STOP", "FAIL", "STOP"]
    assert "lane at ss: stopped: lane: timestep too small" in text
    assert "lane at ss_wire2: no figure eye_height_mv" in text


@pytest.mark.parametrize("figures, verdict", [({"residual_max_mv": 9.9, "seeds": 20}, "pass"),
                                              ({"residual_max_mv": 10.1, "seeds": 20}, "FAIL"),
                                              ({"residual_max_mv": 9.9, "seeds": 19}, "FAIL"),
                                              ({"seeds": 20}, "FAIL")])
def test_slicer_offset_rows(tmp_path, figures, verdict):
    write_run(tmp_path, "slicer_offset", "ff_wire2", figures)
    text, failed = run_bench.table(tmp_path, ["slicer_offset"], ["ff_wire2"])
    assert failed == (verdict == "FAIL")
    assert verdicts(text, "slicer_offset") == [verdict]


def test_command_benches_only_when_named(monkeypatch, tmp_path, capsys):
    assert main(monkeypatch, "--table", str(tmp_path), "--conditions", "tt") == 1
    benches = {line.split()[0] for line in capsys.readouterr().out.split("verdict")[0].splitlines()[1:]
               if line.strip()}
    assert benches == set(run_bench.TABLE) - {"lane", "slicer_offset"}
    write_run(tmp_path, "slicer_offset", "tt", {"residual_max_mv": 4, "seeds": 20})
    assert main(monkeypatch, "--table", str(tmp_path), "--benches", "slicer_offset",
                "--conditions", "tt") == 0
    with pytest.raises(SystemExit) as stop:
        main(monkeypatch, "--table", str(tmp_path), "--benches", "nokit", "--conditions", "tt")
    assert stop.value.code == 2
