#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from desmo import measure, mismatch, spice  # noqa: E402
from run_bench import corner_header, local_deck, run_folder  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/rx_strobe_path.sp"
SEEDS = range(1, 21)
UI = 125e-12
PERIOD = 2 * UI
SPLIT_CODES = (16, 64, 112)
CELLS = ["pad_esd", "rx_strobe", "rx_dline", "rx_ckgen", "rx_slicer", "rx_vref_dac"]
FIRST_EDGE = 200e-12
CODE_AT = 20e-12                 # delay code set after the operating point, which is taken at code 0
MEASURED = (4, 5, 6)             # strobe periods averaged; near its limit the line took four to settle
FLIGHT = 900e-12                 # longest path delay the run leaves room for (650 ps seen at ss, wire 2)
STEADY = 0.5e-12                 # largest spread of the split over the measured periods
MAX_STEP = 2e-12                 # against 1 ps the split moved under 0.1 ps (ss, seed 1)


class LostStrobe(measure.MeasureError):
    pass


def stats(values):
    values = np.asarray(values)
    return np.abs(values).max(), values.mean(), values.std(ddof=1)


# SPLIT DECK
def receiver(code, vdd):
    """desmo_rx at one delay code, its own strobe pair and VREF code 64 on both slicers.

    Mismatch is drawn by the path below each block instance, so every copy
    carries the same draw, and that of the lane for the lane's seed. The
    operating point failed with load slots switched in (ss, seeds 5 and 10,
    both solvers), so the delay code steps up from 0 at CODE_AT, well before
    the first measured strobe edge.
    """
    rx = f"r{code}_"

    # strobe pair, 30 ps edges (10-90) through 45 ohm
    full = 30e-12 / 0.8
    text = ""
    for pad, low in (("dqs_t", 0), ("dqs_c", vdd)):
        text += (f"v{rx}{pad} {rx}{pad}_s 0 pulse({low} {vdd - low} {FIRST_EDGE:.4e} {full:.4e} "
                 f"{full:.4e} {UI - full:.4e} {PERIOD:.4e})\n"
                 f"r{rx}{pad} {rx}{pad}_s {rx}{pad} 45\n")
    text += f"r{rx}dq dq_s {rx}dq 45\n"
    nets = {}
    for name, value in (("dl", code), ("ve", 64), ("vo", 64)):
        nets[name] = [f"{rx}{name}{bit}" for bit in range(7)]
        high = "code_step" if name == "dl" else "code_high"
        text += "".join(f"r{net} {high if (value >> bit) & 1 else '0'} {net} 1k\n"
                        for bit, net in enumerate(nets[name]))
    text += (f"x{rx}rx {rx}dq {rx}dqs_t {rx}dqs_c {' '.join(nets['dl'])} {' '.join(nets['ve'])}"
             f" {' '.join(nets['vo'])} {rx}q_e {rx}qb_e {rx}q_o {rx}qb_o vdd_rx 0 desmo_rx\n")
    text += "".join(f"c{rx}{net} {rx}{net} 0 1f\n" for net in ("q_e", "qb_e", "q_o", "qb_o"))
    return text


def probes(code):
    rx = f"r{code}_"
    return [f"v({rx}dqs_t)", f"v({rx}dqs_c)", f"v(x{rx}rx.ck_e)", f"v(x{rx}rx.ck_o)"]


def split_deck(corner, wire, seed, codes=SPLIT_CODES):
    """One receiver per delay code, all in one transient; deck and stop time."""
    vdd = spice.corners()[corner]["vdd"]
    tstop = FIRST_EDGE + (MEASURED[-1] + 1) * PERIOD + FLIGHT
    body = (f"vrx vdd_rx 0 {vdd}\nvhigh code_high 0 {vdd}\nvdq dq_s 0 {0.75 * vdd}\n"
            f"vstep code_step 0 pwl(0 0 {CODE_AT:.4e} 0 {CODE_AT + 20e-12:.4e} {vdd})\n")
    body += "".join(receiver(code, vdd) for code in codes)
    header = corner_header(corner, wire)
    netlist = "\n".join((ROOT / f"spice/{cell}.sp").read_text() for cell in CELLS)
    netlist += "\n" + (ROOT / "spice/desmo_rx.sp").read_text()
    names = [name for code in codes for name in probes(code)]
    deck = (f"strobe path split at codes {' '.join(map(str, codes))}\n{header}{netlist}\n{body}"
            f".options klu\n.tran 0.25p {tstop:.4e} 0 {MAX_STEP:.3e}\n"
            ".control\nset wr_singlescale\nrun\n"
            f"linearize {' '.join(names)}\nwrdata split.dat {' '.join(names)}\n"
            "echo DESMO_DONE\n.endc\n.end\n")
    deck = mismatch.apply(deck, seed)
    params = "\n".join(line for line in header.splitlines() if line.startswith(".param"))
    end = deck.lower().rstrip().rfind("\n.end")
    return f"{deck[:end]}\n{params}\n.end\n", tstop


def split_of(t, strobe, ck_e, ck_o, vdd):
    """ck_o delay less ck_e delay less one UI, both from the rising strobe edge, periods MEASURED.

    ck_e edges are counted from the first rising strobe edge, and each is
    paired with the ck_o edge after it, which the same strobe pulse causes.
    """
    rising = measure.crossings(t, strobe, 0.0, rising=True)
    if rising.size <= MEASURED[-1]:
        raise measure.MeasureError(f"{rising.size} rising strobe edges")
    even = measure.crossings(t, ck_e, vdd / 2)
    odd = measure.crossings(t, ck_o, vdd / 2)
    even = even[even > rising[0]]
    odd = odd[odd > rising[0]]
    if even.size <= MEASURED[-1] or odd.size < len(MEASURED):
        raise LostStrobe(f"{even.size} ck_e and {odd.size} ck_o edges after the strobe starts")
    index = list(MEASURED)
    if np.any(np.abs(np.diff(even[index]) - PERIOD) > STEADY):
        raise measure.MeasureError("ck_e is not periodic over the measured periods")
    if np.any(even[index] - rising[index] > FLIGHT):
        raise measure.MeasureError("ck_e is later than the run allows for")
    split = []
    for edge in even[index]:
        after = odd[odd > edge]
        if after.size == 0 or after[0] - edge > PERIOD:
            raise LostStrobe("a ck_e edge with no ck_o edge after it")
        split.append(after[0] - edge - UI)
    if np.ptp(split) > STEADY:
        raise measure.MeasureError(f"split moves by {np.ptp(split) * 1e12:.2f} ps over the measured periods")
    return float(np.mean(split))


def run_split(corner, wire, seed, run_dir, codes=SPLIT_CODES):
    """Split of each code, NaN where the path loses the strobe."""
    deck, tstop = split_deck(corner, wire, seed, codes)
    spice.run(deck, run_dir, "split")
    names = [name for code in codes for name in probes(code)]
    t, data = spice.read_wrdata(Path(run_dir) / "split.dat", names)
    if t[-1] < tstop - 1e-12:
        raise spice.SimError(f"split: waveform ends at {t[-1]:.3e} s")
    vdd = spice.corners()[corner]["vdd"]
    split = []
    for code in codes:
        pad_t, pad_c, ck_e, ck_o = (data[name] for name in probes(code))
        try:
            split.append(split_of(t, pad_t - pad_c, ck_e, ck_o, vdd))
        except LostStrobe:
            split.append(np.nan)
    return np.array(split)


def run_seed(corner, wire, seed, run_dir):
    deck = local_deck(BENCH, corner, seed, wire)
    figures = spice.run(deck, run_dir, "rx_strobe_path", require=("duty_ps", "strobe_duty_ps"))
    return figures["duty_ps"], figures["strobe_duty_ps"], 1e12 * run_split(corner, wire, seed, run_dir)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("--jobs", type=int, default=1, help="seeds run at once, one ngspice each")
    args = parser.parse_args()

    folder = Path(args.out) / "strobe_duty_seeds" / run_folder(args.corner, args.wire)
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        runs = {seed: pool.submit(run_seed, args.corner, args.wire, seed, folder / f"seed{seed}")
                for seed in SEEDS}
        results = {}
        for seed, run in runs.items():
            try:
                results[seed] = run.result()
            except (spice.SimError, measure.MeasureError) as error:
                print(f"strobe_duty_seeds: seed {seed}: {error}", file=sys.stderr)
                pool.shutdown(cancel_futures=True)
                return 1

    # PER SEED
    print("seed  duty_ps  strobe_duty_ps  " + "  ".join(f"split_code{code}_ps" for code in SPLIT_CODES))
    for seed, (duty, strobe_duty, split) in results.items():
        print(f"{seed:4d}  {duty:7.3f}  {strobe_duty:14.3f}  "
              + "  ".join(f"{value:17.2f}" if not np.isnan(value) else f"{'lost':>17}" for value in split))

    # SUMMARY
    split = np.array([result[2] for result in results.values()])
    worst, mean, sigma = stats([result[0] for result in results.values()])
    print(f"duty_worst_ps = {worst:.4g}")
    print(f"duty_mean_ps = {mean:.4g}")
    print(f"duty_sigma_ps = {sigma:.4g}")
    print(f"duty_3sigma_ps = {abs(mean) + 3 * sigma:.4g}")
    worst, mean, sigma = stats([result[1] for result in results.values()])
    print(f"strobe_duty_worst_ps = {worst:.4g}")
    print(f"strobe_duty_mean_ps = {mean:.4g}")
    print(f"strobe_duty_sigma_ps = {sigma:.4g}")
    print(f"strobe_duty_3sigma_ps = {abs(mean) + 3 * sigma:.4g}")

    # 3sigma is the spread about the mean, bound adds the mean's size to it. A seed whose
    # path loses the strobe at a code is left out of that code's figures, and fails the run.
    for column, code in enumerate(SPLIT_CODES):
        passed = split[~np.isnan(split[:, column]), column]
        print(f"split_code{code}_lost_seeds = {split.shape[0] - passed.size}")
        if passed.size < 2:
            continue
        worst, mean, sigma = stats(passed)
        print(f"split_code{code}_worst_ps = {worst:.4g}")
        print(f"split_code{code}_mean_ps = {mean:.4g}")
        print(f"split_code{code}_sigma_ps = {sigma:.4g}")
        print(f"split_code{code}_3sigma_ps = {3 * sigma:.4g}")
        print(f"split_code{code}_bound_ps = {abs(mean) + 3 * sigma:.4g}")
    print(f"seeds = {len(results)}")
    lost = [f"seed {seed} at code {code}" for seed, result in results.items()
            for code, value in zip(SPLIT_CODES, result[2]) if np.isnan(value)]
    if lost:
        print(f"strobe_duty_seeds: no strobe through the path: {', '.join(lost)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
