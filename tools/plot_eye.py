#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from desmo import spice  # noqa: E402
from desmo.lane import LANE_PROBES, UI  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a lane run (lane.dat, lane.json)")
    parser.add_argument("--out", default="doc/plots/eye_tt.png")
    parser.add_argument("--label", default="")
    args = parser.parse_args()
    run = Path(args.run)
    record = json.loads((run / "lane.json").read_text())
    t, data = spice.read_wrdata(run / "lane.dat", LANE_PROBES)
    dq = data["v(dq_rx)"]
    instants = np.array(record["eye"]["instants"])
    bits = np.array(record["eye"]["bits"])
    figures = record["figures"]

    # TRACES AROUND EACH SAMPLING INSTANT
    offsets = np.arange(-UI, UI, 0.5e-12)
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for instant, bit in zip(instants, bits):
        axis.plot(offsets * 1e12, 1e3 * np.interp(instant + offsets, t, dq),
                  color="tab:blue" if bit else "tab:orange", linewidth=0.4, alpha=0.35)
    samples = np.interp(instants, t, dq)
    top, bottom = samples[bits == 1].min(), samples[bits == 0].max()
    axis.vlines(0, 1e3 * bottom, 1e3 * top, color="black", linewidth=1.5)
    axis.axvline(0, color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlabel("time from slicer clock (ps)")
    axis.set_ylabel("slicer input (mV)")
    axis.set_title(f"{args.label} eye {figures['eye_height_mv']:.0f} mV, "
                   f"{figures['eye_width_ui']:.2f} UI, {figures['prbs7_errors']:.0f} errors "
                   f"in {figures['prbs7_bits']:.0f} bits", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"eye_height_mv = {figures['eye_height_mv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
