#!/usr/bin/env python3
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from desmo import lane, measure, mismatch, solver, spice  # noqa: E402
from desmo.lane import UI, WORD, STROBE_PERIOD  # noqa: E402

ROOT = spice.ROOT
CELLS = ["tx_clkbuf", "tx_ser4", "tx_leg", "pad_esd",
         "rx_strobe", "rx_dline", "rx_ckgen", "rx_slicer", "rx_vref_dac"]
LEVELS = ["spice/tx_driver.sp", "spice/tx_strobe_drv.sp",
          "spice/desmo_tx.sp", "spice/desmo_rx.sp", "spice/desmo_slice.sp"]
CHANNEL = "channel/chan_4mm.sp"

LANE_SEED = 1                    # mismatch seed of the lane
DATA_SEED = 0x7f                 # PRBS7 seeds of data and neighbours
NEIGHBOUR_SEEDS = (0x15, 0x4b)
PREAMBLE = 16
COMPARED = 127
LEAD_UI = 24                     # PRBS ahead of the preamble
TAIL_UI = 12
START = 200e-12                  # first ck0 rising edge
WORD_CHANGE = 0.5 * WORD         # words change at ck180 rising
STEP = 0.25e-12
MAX_STEP = 2e-12
CODE_SETTLE = 100e-12
HOLD_PERIODS = 4
REFERENCE_CODE = 64
LANE_PROBES = ["v(dq_rx)", "v(xslice.xrx.ck_e)", "v(xslice.xrx.ck_o)",
               "v(q_e)", "v(qb_e)", "v(q_o)", "v(qb_o)", "i(vtx)", "i(vrx)",
               "v(vdd_tx)", "v(vdd_rx)"]
SLICER_RAMP_MV = 80
SLICER_RAMP_PERIODS = 160


# DECKS
class Corner:
    def __init__(self, name, vdd, header, netlist, run_dir):
        self.name = name
        self.vdd = vdd
        self.header = header
        self.netlist = netlist
        self.run_dir = Path(run_dir)
        self.levels = "\n".join((ROOT / path).read_text() for path in LEVELS + [CHANNEL])

    def deck(self, name, body, tstop, probes):
        # KLU: Sparse's pivot order ran the delay line six times slower at ss
        deck = (f"desmo {name} at {self.name}\n.include {self.header}\n{self.netlist}\n"
                f"{self.levels}\n{body}\n.options klu\n"
                f".tran {STEP:.3e} {tstop:.4e} 0 {MAX_STEP:.3e}\n"
                ".control\nset wr_singlescale\nrun\n"
                f"linearize {' '.join(probes)}\n"
                f"wrdata {name}.dat {' '.join(probes)}\n"
                "echo DESMO_DONE\n.endc\n.end\n")
        return mismatch.apply(deck, LANE_SEED)

    def run(self, name, body, tstop, probes):
        spice.run(self.deck(name, body, tstop, probes), self.run_dir, name)
        t, data = spice.read_wrdata(self.run_dir / f"{name}.dat", probes)
        if t[-1] < tstop - 2 * STEP:
            raise spice.SimError(f"{name}: waveform ends at {t[-1]:.3e} s")
        return t, data


# BENCH SOURCES
def supplies(vdd):
    return f"vtx vdd_tx 0 {vdd}\nvrx vdd_rx 0 {vdd}\n"


def code_sources(name, code, vdd):
    return "".join(f"v{name}{bit} {name}{bit}_s 0 {vdd if (code >> bit) & 1 else 0}\n"
                   f"r{name}{bit} {name}{bit}_s {name}{bit} 1k\n" for bit in range(7))


def clock_sources(vdd):
    return "".join(lane.clock_source(f"ck{phase}", f"ck{phase}", START + phase / 360 * WORD, vdd)
                   for phase in (0, 90, 180, 270))


def word_sources(codes, vdd):
    """The twelve serialiser inputs through 200 ohm; word k is captured in cycle k."""
    bits = lane.code_bits(codes)
    text = ""
    for bit in range(3):
        frames = lane.words(bits[bit])
        times = START + WORD_CHANGE + WORD * (np.arange(1, len(frames)) - 1)
        for slot in range(4):
            text += (f"vw{bit}{slot} w{bit}{slot}_s 0 "
                     f"pwl({lane.pwl(times, vdd * frames[:, slot], 20e-12)})\n"
                     f"rw{bit}{slot} w{bit}{slot}_s b{bit}w{slot} 200\n")
    return text


def neighbour_sources(bits_a, bits_b, first_edge, vdd):
    """Neighbours from bench drivers: 45 ohm, 20 ps edges, on the data's UI grid."""
    text = ""
    for node, bits in (("nbr_a_tx", bits_a), ("nbr_b_tx", bits_b)):
        times = first_edge + UI * np.arange(1, len(bits)) - 10e-12
        text += (f"v{node} {node}_s 0 pwl({lane.pwl(times, vdd * np.asarray(bits), 20e-12)})\n"
                 f"r{node} {node}_s {node} 45\n")
    return text


def slice_and_channel():
    words = " ".join(f"b{bit}w{slot}" for bit in range(3) for slot in range(4))
    codes = " ".join(f"{name}{bit}" for name in ("dl", "ve", "vo") for bit in range(7))
    return (f"xslice ck0 ck90 ck180 ck270 {words}"
            f" dq_tx dqs_t_tx dqs_c_tx dq_rx dqs_t_rx dqs_c_rx {codes}"
            " q_e qb_e q_o qb_o vdd_tx vdd_rx 0 desmo_slice\n"
            "xchan nbr_a_tx dq_tx nbr_b_tx dqs_t_tx dqs_c_tx"
            " nbr_a_rx dq_rx nbr_b_rx dqs_t_rx dqs_c_rx 0 chan_4mm\n"
            "xpad_na_tx nbr_a_tx 0 pad_esd\nxpad_nb_tx nbr_b_tx 0 pad_esd\n"
            "xpad_na_rx nbr_a_rx 0 pad_esd\nxpad_nb_rx nbr_b_rx 0 pad_esd\n"
            "cq_e q_e 0 1f\ncqb_e qb_e 0 1f\ncq_o q_o 0 1f\ncqb_o qb_o 0 1f\n")


def strobe_path(vdd):
    """Receiver strobe path as desmo_rx places it, the slicers as its load."""
    return ("xpad_t dqs_t_rx 0 pad_esd\nxpad_c dqs_c_rx 0 pad_esd\n"
            "xstrobe dqs_t_rx dqs_c_rx stb vdd_rx 0 rx_strobe\n"
            "xdline stb dly dl0 dl1 dl2 dl3 dl4 dl5 dl6 vdd_rx 0 rx_dline\n"
            "xckgen dly ck_e ck_o vdd_rx 0 rx_ckgen\n"
            "xslicer_e high mid ck_e q_e qb_e vdd_rx 0 rx_slicer\n"
            "xslicer_o high mid ck_o q_o qb_o vdd_rx 0 rx_slicer\n"
            f"vmid mid_s 0 {vdd / 2}\nrmid mid_s mid 1k\n"
            f"vhigh high_s 0 {vdd / 2 + 0.05}\nrhigh high_s high 1k\n"
            "cq_e q_e 0 1f\ncqb_e qb_e 0 1f\ncq_o q_o 0 1f\ncqb_o qb_o 0 1f\n"
            + "".join(f"cw_{net} {net} 0 {{0.15f*wire*cpass}}\n" for net in ("stb", "dly", "ck_e", "ck_o")))


# CHARACTERISATION
def strobe_delays(corner):
    """Strobe path delay of every code in one transient, each code held four periods."""
    hold = HOLD_PERIODS * STROBE_PERIOD
    first = START + 4 * STROBE_PERIOD
    changes = first + hold * np.arange(lane.CODES + 1)
    tstop = changes[-1] + STROBE_PERIOD
    body = supplies(corner.vdd) + strobe_path(corner.vdd)
    for bit in range(7):
        levels = corner.vdd * ((np.arange(lane.CODES) >> bit) & 1)
        body += (f"vdl{bit} dl{bit}_s 0 pwl({lane.pwl(changes[1:-1], levels, 20e-12)})\n"
                 f"rdl{bit} dl{bit}_s dl{bit} 1k\n")
    periods = int((tstop - first) / STROBE_PERIOD)
    full = 30e-12 / 0.8
    for node, level, delay in (("dqs_t_rx", 0, first), ("dqs_c_rx", corner.vdd, first)):
        other = corner.vdd - level
        body += (f"v{node} {node}_s 0 pulse({level} {other} {delay:.4e} {full:.4e} {full:.4e} "
                 f"{STROBE_PERIOD / 2 - full:.4e} {STROBE_PERIOD:.4e} {periods})\n"
                 f"r{node} {node}_s {node} 45\n")
    probes = ["v(dqs_t_rx)", "v(dqs_c_rx)", "v(ck_e)", "v(ck_o)"]
    t, data = corner.run("delay", body, tstop, probes)

    # ck_e rises from the strobe's rising edges, ck_o from its falling ones
    strobe = data["v(dqs_t_rx)"] - data["v(dqs_c_rx)"]
    delays = []
    for side, rising in (("e", True), ("o", False)):
        edges = measure.crossings(t, strobe, 0.0, rising=rising)
        clock = measure.crossings(t, data[f"v(ck_{side})"], corner.vdd / 2)
        delays.append(lane.delay_per_code(edges, clock, changes, CODE_SETTLE, strict=False))
    return np.array(delays)


def pulse_responses(corner):
    """Isolated pulses of code bits 0, 1 and 2 through driver, pads and channel."""
    gap = 16
    pulse_ui = [LEAD_UI + gap * bit for bit in range(3)]
    codes = np.zeros(LEAD_UI + gap * 3 + TAIL_UI, dtype=int)
    for bit, ui in enumerate(pulse_ui):
        codes[ui] = 1 << bit
    body = (supplies(corner.vdd) + clock_sources(corner.vdd) + word_sources(codes, corner.vdd)
            + slice_and_channel() + "rna nbr_a_tx 0 45\nrnb nbr_b_tx 0 45\n"
            + code_sources("dl", REFERENCE_CODE, corner.vdd)
            + code_sources("ve", 64, corner.vdd) + code_sources("vo", 64, corner.vdd))
    tstop = START + WORD * (len(codes) / 4 + 1)
    probes = ["v(dq_rx)", "v(dqs_t_rx)", "v(dqs_c_rx)", "v(dqs_t_tx)", "v(dqs_c_tx)",
              "v(xslice.xrx.ck_e)"]
    t, data = corner.run("pulses", body, tstop, probes)

    far = data["v(dqs_t_rx)"] - data["v(dqs_c_rx)"]
    near = data["v(dqs_t_tx)"] - data["v(dqs_c_tx)"]
    far_cross = np.sort(np.concatenate((measure.crossings(t, far, 0.0),
                                        measure.crossings(t, far, 0.0, rising=False))))
    near_cross = np.sort(np.concatenate((measure.crossings(t, near, 0.0),
                                         measure.crossings(t, near, 0.0, rising=False))))
    # the strobe couples a steady 4 GHz pattern into dq; take it out before the pulses
    rise = measure.crossings(t, far, 0.0)
    lead = (t > START + 4 * WORD) & (t < START + WORD * (LEAD_UI / 4 - 1))
    bins, coupled = lane.periodic_part(t, data["v(dq_rx)"], rise[0], STROBE_PERIOD, lead)
    dq = data["v(dq_rx)"] - lane.periodic_at(t, rise[0], STROBE_PERIOD, bins, coupled)
    above = np.nonzero((dq > corner.vdd / 14) & (t > START + WORD * (LEAD_UI / 4 - 1)))[0]
    if above.size == 0:
        raise measure.MeasureError("first pulse not seen at the far end")
    arrival = t[above[0]]
    responses, starts = [], []
    for bit in range(3):
        start = far_cross[np.argmin(np.abs(far_cross - arrival - bit * gap * UI))]
        grid, response = lane.pulse_response(t, dq, start, 0.0, 12 * UI)
        responses.append(response)
        starts.append(start)

    # near-end UI grid of the bench's UI 0, for the neighbours
    flight = float(np.median(far_cross[-20:] - near_cross[-20:]))
    ui_zero = starts[0] - flight - pulse_ui[0] * UI

    # slice's own strobe path delay at the reference code, one candidate per strobe edge
    clock = measure.crossings(t, data["v(xslice.xrx.ck_e)"], corner.vdd / 2)
    clock = clock[clock > t[-1] - 10 * STROBE_PERIOD]
    candidates = np.array([c - r for c in clock for r in rise if 0 < c - r < 6 * STROBE_PERIOD])
    return {"grid": grid, "pulses": responses, "coupled": (rise[0], bins, coupled), "ui_zero": ui_zero,
            "path_candidates": candidates}


def slicer_trips(corner, level):
    """Input level at which each slicer's decision flips, with its DAC at the nominal code."""
    code = lane.dac_code(level, corner.vdd)
    span = SLICER_RAMP_MV * 1e-3
    first = START + 4 * STROBE_PERIOD
    tstop = first + (SLICER_RAMP_PERIODS + 2) * STROBE_PERIOD
    full = 15e-12 / 0.8
    body = (supplies(corner.vdd)
            + code_sources("ve", code, corner.vdd) + code_sources("vo", code, corner.vdd)
            + "xdac_e ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vdd_rx 0 rx_vref_dac\n"
            + "xdac_o vo0 vo1 vo2 vo3 vo4 vo5 vo6 vref_o vdd_rx 0 rx_vref_dac\n"
            + "xslicer_e in vref_e ck_e q_e qb_e vdd_rx 0 rx_slicer\n"
            + "xslicer_o in vref_o ck_o q_o qb_o vdd_rx 0 rx_slicer\n"
            + "cq_e q_e 0 1f\ncqb_e qb_e 0 1f\ncq_o q_o 0 1f\ncqb_o qb_o 0 1f\n"
            + f"vin in_s 0 pwl(0 {level - span} {first:.4e} {level - span} "
            + f"{first + SLICER_RAMP_PERIODS * STROBE_PERIOD:.4e} {level + span})\n"
            + "rin in_s in 45\nxpad in 0 pad_esd\n")
    for node, start, stop in (("ck_e", 0, corner.vdd), ("ck_o", corner.vdd, 0)):
        body += (f"v{node} {node}_s 0 pulse({start} {stop} {first:.4e} {full:.4e} {full:.4e} "
                 f"{STROBE_PERIOD / 2 - full:.4e} {STROBE_PERIOD:.4e})\n"
                 f"r{node} {node}_s {node} 200\n")
    probes = ["v(in)", "v(ck_e)", "v(ck_o)", "v(q_e)", "v(qb_e)", "v(q_o)", "v(qb_o)"]
    t, data = corner.run("slicers", body, tstop, probes)

    trips = {}
    for side in ("e", "o"):
        edges = measure.crossings(t, data[f"v(ck_{side})"], corner.vdd / 2)
        edges = edges[edges < t[-1] - STROBE_PERIOD]
        decided = measure.decisions(t, data[f"v(q_{side})"], data[f"v(qb_{side})"], edges,
                                    0.8 * STROBE_PERIOD, corner.vdd)
        sampled = np.interp(edges, t, data["v(in)"])
        ones = np.nonzero(decided == 1)[0]
        if ones.size == 0 or np.any(decided == -1) or ones[0] == 0 or np.any(decided[ones[0]:] != 1):
            raise measure.MeasureError(f"slicer {side} did not flip once and cleanly on the ramp")
        trips[side] = 0.5 * (sampled[ones[0] - 1] + sampled[ones[0]])
    return code, trips


# LANE
def lane_deck(corner, table, codes_of_rx, ui_zero, bits):
    codes = lane.table_codes(table, bits)
    neighbours = [measure.prbs7(seed, len(bits)) for seed in NEIGHBOUR_SEEDS]
    body = (supplies(corner.vdd) + clock_sources(corner.vdd) + word_sources(codes, corner.vdd)
            + slice_and_channel()
            + neighbour_sources(neighbours[0], neighbours[1], ui_zero, corner.vdd)
            + code_sources("dl", codes_of_rx["delay"], corner.vdd)
            + code_sources("ve", codes_of_rx["vref_e"], corner.vdd)
            + code_sources("vo", codes_of_rx["vref_o"], corner.vdd))
    tstop = START + WORD * (len(codes) / 4 + 2)
    return body, tstop, LANE_PROBES


def lane_figures(corner, t, data, bits):
    edges = []
    for side in ("e", "o"):
        clock = measure.crossings(t, data[f"v(xslice.xrx.ck_{side})"], corner.vdd / 2)
        clock = clock[(clock > START) & (clock < t[-1] - STROBE_PERIOD)]
        decided = measure.decisions(t, data[f"v(q_{side})"], data[f"v(qb_{side})"], clock,
                                    0.8 * STROBE_PERIOD, corner.vdd)
        edges += list(zip(clock, decided))
    edges.sort()
    instants = np.array([edge for edge, _ in edges])
    received = np.array([decision for _, decision in edges])
    sent = bits[LEAD_UI:]
    result = measure.compare(received, sent, PREAMBLE, COMPARED,
                             range(0, received.size - PREAMBLE - COMPARED + 1))
    window = slice(result["latency"] + PREAMBLE, result["latency"] + PREAMBLE + COMPARED)
    compared_instants = instants[window]
    compared_bits = sent[PREAMBLE:PREAMBLE + COMPARED]
    dq = data["v(dq_rx)"]
    height = measure.eye_height(t, dq, compared_instants, compared_bits)
    width = measure.eye_width(t, dq, compared_instants, compared_bits, UI)
    start = compared_instants[0] - UI / 2
    stop = compared_instants[-1] + UI / 2
    energy = measure.energy_per_bit(t, [(data["v(vdd_tx)"], data["i(vtx)"]),
                                        (data["v(vdd_rx)"], data["i(vrx)"])],
                                    start, stop, COMPARED)
    figures = {"prbs7_errors": result["errors"], "prbs7_bits": result["bits"],
               "preamble_errors": result["preamble_errors"], "latency_ui": result["latency"],
               "eye_height_mv": 1e3 * height, "eye_width_ui": width,
               "energy_pj_per_bit": 1e12 * energy}
    return figures, {"instants": compared_instants.tolist(), "bits": compared_bits.tolist()}


# FLOW
def run_lane(corner):
    with ThreadPoolExecutor(2) as pool:
        delay_job = pool.submit(strobe_delays, corner)
        char = pulse_responses(corner)
        delays = delay_job.result()
    candidates = char["path_candidates"]
    reference = delays[0][REFERENCE_CODE]
    if np.isnan(reference):
        raise measure.MeasureError(f"delay code {REFERENCE_CODE} does not pass the strobe")
    path_offset = float(candidates[np.argmin(np.abs(candidates - reference))] - reference)
    grid, pulses = char["grid"], char["pulses"]
    unit = sum(pulses) / 7

    # coarse centre on two-level drive, then solve; solve again if the centre moved
    passing = ~np.isnan(delays).any(axis=0)
    delay_step = np.ptp(delays[0][passing]) / (np.count_nonzero(passing) - 1)
    centre = lane.eye_centre(grid, unit, solver.two_level_table())
    for _ in range(2):
        cursors = np.array([lane.cursors(grid, unit, centre + shift)
                            for shift in (-UI / 4, 0.0, UI / 4)])
        solved = solver.solve(cursors)
        table = np.asarray(solved.table)
        moved = lane.eye_centre(grid, unit, table)
        if abs(moved - centre) <= 2 * delay_step:
            break
        centre = moved

    bits = measure.prbs7(DATA_SEED, LEAD_UI + PREAMBLE + COMPARED + TAIL_UI)
    predicted = lane.superpose(grid, pulses, lane.table_codes(table, bits), centre)
    window = slice(LEAD_UI, LEAD_UI + PREAMBLE + COMPARED)
    ones = predicted[window][bits[window] == 1].min()
    zeros = predicted[window][bits[window] == 0].max()
    level = 0.5 * (ones + zeros)

    delay_code, target = lane.choose_delay_code(delays + path_offset, centre)
    origin, bins, coupled = char["coupled"]
    levels = {side: level + float(lane.periodic_at(origin + target + shift, origin, STROBE_PERIOD,
                                                   bins, coupled))
              for side, shift in (("e", 0.0), ("o", UI))}

    reference_code, trips = slicer_trips(corner, level)
    step = lane.dac_step(corner.vdd)
    vref = {side: int(np.clip(reference_code + np.rint((levels[side] - trips[side]) / step), 0, 127))
            for side in ("e", "o")}
    codes = {"delay": delay_code, "vref_e": vref["e"], "vref_o": vref["o"]}

    t, data = corner.run("lane", *lane_deck(corner, table, codes, char["ui_zero"], bits))
    figures, eye = lane_figures(corner, t, data, bits)
    figures.update({"path_offset_ps": 1e12 * path_offset, "delay_code": delay_code, "vref_code_e": vref["e"], "vref_code_o": vref["o"],
                    "predicted_eye_mv": 1e3 * (ones - zeros),
                    "slicer_offset_e_mv": 1e3 * (trips["e"] - (0.1 * corner.vdd + reference_code * step)),
                    "slicer_offset_o_mv": 1e3 * (trips["o"] - (0.1 * corner.vdd + reference_code * step)),
                    "delay_codes_passing": int(np.count_nonzero(passing)),
                    "delay_min_ps": 1e12 * np.nanmin(delays[0]), "delay_max_ps": 1e12 * np.nanmax(delays[0])})
    record = {"corner": corner.name, "table": table.tolist(), "cursors": cursors.tolist(),
              "centre_ps": centre * 1e12, "solver_openings": list(map(float, solved.openings)),
              "delays_ps": (1e12 * delays).tolist(), "codes": codes, "figures": figures,
              "eye": eye}
    (corner.run_dir / "lane.json").write_text(json.dumps(record, indent=1))
    return figures


def signoff_corner():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    name = os.environ["SIGNOFF_CORNER"]
    return Corner(name, float(os.environ["SIGNOFF_VDD"]), header, netlist, os.environ["SIGNOFF_DIR"])


def local_corner(name, wire, run_dir):
    """The same decks outside signoff, for work on a block."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "header.spice").write_text(spice.corner_header(name, wire))
    netlist = "\n".join((ROOT / f"spice/{cell}.sp").read_text() for cell in CELLS)
    return Corner(name, spice.corners()[name]["vdd"], str(run_dir / "header.spice"), netlist, run_dir)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["lane"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out", default="build/lane")
    args = parser.parse_args()
    if args.corner:
        corner = local_corner(args.corner, args.wire, Path(args.out) / args.corner)
    else:
        corner = signoff_corner()
    try:
        figures = run_lane(corner)
    except (spice.SimError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
