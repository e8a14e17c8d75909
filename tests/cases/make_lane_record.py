#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from desmo import lane, params  # noqa: E402

UI_PS = 125.0
DELAY = 70
LATENCY = 8 * lane.D_BENCH + 2


def synthetic_record():
    """A clean lane: each slicer clock on its curve with a few ps of wobble, every decision right."""
    codes = np.array(params.CLOCK_CODES, dtype=float)
    curves = {"e": 95.0 + 2.8 * codes, "o": 98.5 + 2.8 * codes}
    bits = lane.lane_bits()
    k = LATENCY - 8 * lane.D_BENCH
    edges, decisions = {}, {}
    for side, parity in (("e", 0), ("o", 1)):
        m = np.arange(parity, bits.size + k, 2)
        m = m[(m - k >= 0) & (m - k < bits.size)]
        wobble = 2.0 * np.sin(0.7 * m)
        edges[side] = 1e-12 * (m * UI_PS + np.interp(DELAY, codes, curves[side]) + wobble)
        decisions[side] = bits[m - k]
    training = {"delay": DELAY, "latency": LATENCY}
    return lane.record_of({side: 1e-12 * curve for side, curve in curves.items()}, training,
                          edges, decisions, bits)


if __name__ == "__main__":
    out = Path(__file__).resolve().parent / "lane_record_synthetic.txt"
    lane.write_record(out, "tests/cases/make_lane_record.py", synthetic_record())
