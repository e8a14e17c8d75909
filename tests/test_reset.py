import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "reset"
FAULT = ROOT / "tests" / "faults" / "reset_missing.patch"
DATAPATH = ("prbs", "dbi_enc", "ramdac", "gear84")
HOST_OUTPUTS = 13


# BUILD AND RUN
def run_reset(bench, sources, name):
    """Compile the bench with Icarus, run it, and return its reset.* figures."""
    BUILD.mkdir(parents=True, exist_ok=True)
    binary = BUILD / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCHES / bench),
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"{bench} does not compile:\n{build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{bench} failed:\n{result.stdout}{result.stderr}")
    print(result.stdout)
    values = dict(re.findall(r"^(reset\.\w+) = (\S+)$", result.stdout, re.M))
    for name_ in ("reset.outputs", "reset.cycles", "reset.unknown_outputs"):
        if name_ not in values:
            raise RuntimeError(f"{bench} printed no {name_}:\n{result.stdout}")
    return {key: int(value) for key, value in values.items() if key != "reset.unknown"}


def faulty_copy(tmp_path):
    """rtl/ copied to a temporary folder with the reset fault applied."""
    shutil.copytree(RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)],
                   check=True, capture_output=True, text=True)
    return tmp_path / "rtl"


def datapath_sources(folder):
    return [folder / f"{module}.sv" for module in DATAPATH]


def host_sources(folder):
    return sorted(folder.glob("*.sv"))


# DATAPATH
def test_datapath_outputs_known_after_reset():
    result = run_reset("reset_datapath_tb.sv", datapath_sources(RTL), "datapath")
    assert result["reset.outputs"] == 11
    assert result["reset.cycles"] == 64
    assert result["reset.unknown_outputs"] == 0


def test_datapath_reset_fault_is_seen(tmp_path):
    result = run_reset("reset_datapath_tb.sv", datapath_sources(faulty_copy(tmp_path)),
                       "datapath_fault")
    assert result["reset.unknown_outputs"] > 0


def test_fault_patch_says_it_is_deliberate():
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")


# DESMO_HOST
def test_host_outputs_known_after_reset():
    result = run_reset("reset_tb.sv", host_sources(RTL), "host")
    assert result["reset.outputs"] == HOST_OUTPUTS
    assert result["reset.unknown_outputs"] == 0


def test_host_reset_fault_is_seen(tmp_path):
    result = run_reset("reset_tb.sv", host_sources(faulty_copy(tmp_path)), "host_fault")
    assert result["reset.unknown_outputs"] > 0
