import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
LIMITS = ROOT / "signoff/desmo.limits.toml"

# ngspice reports these and still exits 0
FATAL = re.compile(
    r"(^|\s)error\b|timestep too small|simulation\(s\) aborted|singular matrix"
    r"|could not find|unknown subckt|unknown model type|no such|not found|failed!",
    re.IGNORECASE)
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s*$|\s+\w+\s*=)",
                     re.IGNORECASE)


class SimError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def corner_header(name, wire=None):
    """The same header that signoff writes for a corner."""
    corner = corners()[name]
    params = dict(corner.get("params", {}))
    if wire is not None:
        params["wire"] = wire
    lines = [f"* {name}",
             f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def inline_includes(text, base=ROOT, seen=None):
    """Replace project-relative .include lines by the files' text; kit includes stay."""
    seen = set() if seen is None else seen
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            path = (base / match.group(1)).resolve()
            if not path.exists():
                raise SimError(f"missing include {match.group(1)}")
            if path not in seen:
                seen.add(path)
                out.append(f"* from {match.group(1)}")
                out.append(inline_includes(path.read_text(), base, seen))
            continue
        out.append(line)
    return "\n".join(out)


def write_spiceinit(run_dir):
    # Decks of one run folder start in parallel threads. An ngspice that reads a
    # half-written .spiceinit loads no OSDI models, so the file is replaced whole.
    scratch = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    scratch.write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set norefvalue\n"
        "set numdgt=10\n"
        f"osdi {OSDI}\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    os.replace(scratch, run_dir / ".spiceinit")


def run(deck, run_dir, name="run", require=()):
    """Run one deck in batch mode; return its printed figures.

    Fails on a non-zero exit, on any error line in the log, when the log lacks
    the end of the analysis, and when a required figure is missing.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)
    (run_dir / f"{name}.sp").write_text(deck)
    log = run_dir / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimError(f"ngspice exit {result.returncode}, see {log}")
    bad = [line for line in text.splitlines()
           if FATAL.search(line) and "warning" not in line.lower()]
    if bad:
        raise SimError(f"{log}: {bad[0].strip()}")
    if "DESMO_DONE" not in text and "Total analysis time" not in text:
        raise SimError(f"{log}: analysis did not finish")
    figures = parse_figures(text)
    missing = [key for key in require if key not in figures]
    if missing:
        raise SimError(f"{log}: missing {', '.join(missing)}")
    return figures


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale: time, then names."""
    import numpy as np
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    return data[:, 0], {key: data[:, i + 1] for i, key in enumerate(names)}
