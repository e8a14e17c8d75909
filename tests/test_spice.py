from concurrent.futures import ThreadPoolExecutor

import pytest

from desmo import spice

GOOD = """rc step
{header}
vin a 0 pwl(0 0 10p {{vdd}})
r1 a b {{1k*rpass}}
c1 b 0 {{10f*cpass}}
.tran 0.1p 100p
.meas tran tau when v(b)={{0.632*vdd}}
.end
"""

FET = """fet on
{header}
vdd d 0 {{vdd}}
vg g 0 {{vdd}}
n1 d g 0 0 nmos_lvt nfin=2 l=20n
.tran 1p 10p
.meas tran idd find i(vdd) at=10p
.end
"""


def test_corner_header_follows_the_limits():
    header = spice.corner_header("ss")
    assert "7nm_SS.pm" in header and ".temp 95" in header
    assert ".param vdd=0.665" in header and ".param rpass=1.2" in header
    assert ".param wire=2" in spice.corner_header("ss", wire=2)


def test_run_reads_figures(tmp_path):
    figures = spice.run(GOOD.format(header=spice.corner_header("tt")), tmp_path, require=["tau"])
    assert figures["tau"] == pytest.approx(10e-12 + 10e-12 / 2, rel=0.1)


def test_run_fails_on_a_missing_figure(tmp_path):
    deck = GOOD.format(header=spice.corner_header("tt")).replace("{0.632*vdd}", "{2*vdd}")
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path, require=["tau"])


def test_run_fails_on_an_unknown_subckt(tmp_path):
    deck = GOOD.format(header=spice.corner_header("tt")).replace(".tran", "x1 a 0 nokit_cell\n.tran")
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path)


def test_parse_figures_skips_prose():
    text = "tau                 =  1.0e-11 targ=  2e-11\nStack = 0 bytes.\nx = 3\n"
    assert spice.parse_figures(text) == {"tau": 1.0e-11, "x": 3.0}


def test_parallel_runs_in_one_folder_all_load_the_models(tmp_path):
    deck = FET.format(header=spice.corner_header("tt"))
    with ThreadPoolExecutor(8) as pool:
        runs = [pool.submit(spice.run, deck, tmp_path, f"fet{index}", ["idd"]) for index in range(8)]
        currents = [run.result()["idd"] for run in runs]
    assert all(current < -1e-6 for current in currents)
    assert sorted(path.name for path in tmp_path.glob(".spiceinit*")) == [".spiceinit"]
