#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from desmo import spice  # noqa: E402
from run_bench import local_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/rx_strobe_path.sp"
SEEDS = range(1, 21)


def stats(values):
    values = np.asarray(values)
    return np.abs(values).max(), values.mean(), values.std(ddof=1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out", default="build/bench")
    args = parser.parse_args()

    split, strobe = [], []
    for seed in SEEDS:
        deck = local_deck(BENCH, args.corner, seed, args.wire)
        run_dir = Path(args.out) / "strobe_duty_seeds" / args.corner / f"seed{seed}"
        try:
            figures = spice.run(deck, run_dir, "rx_strobe_path", require=("duty_ps", "strobe_duty_ps"))
        except spice.SimError as error:
            print(f"strobe_duty_seeds: seed {seed}: {error}", file=sys.stderr)
            return 1
        split.append(figures["duty_ps"])
        strobe.append(figures["strobe_duty_ps"])

    # SUMMARY
    worst, mean, sigma = stats(split)
    print(f"duty_worst_ps = {worst:.4g}")
    print(f"duty_mean_ps = {mean:.4g}")
    print(f"duty_sigma_ps = {sigma:.4g}")
    print(f"duty_3sigma_ps = {abs(mean) + 3 * sigma:.4g}")
    worst, mean, sigma = stats(strobe)
    print(f"strobe_duty_worst_ps = {worst:.4g}")
    print(f"strobe_duty_mean_ps = {mean:.4g}")
    print(f"strobe_duty_sigma_ps = {sigma:.4g}")
    print(f"strobe_duty_3sigma_ps = {abs(mean) + 3 * sigma:.4g}")
    print(f"seeds = {len(split)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
