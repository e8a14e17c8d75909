#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_channel  # noqa: E402
from desmo import spice  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = ROOT / "build/plot/channel"
OUTPUT = ROOT / "doc/plots/channel_loss.png"
PORT = 45.0
CORNERS = ("tt", "ss", "ff")
NYQUIST = 4e9


def deck(corner, control, dq_source=None, dq_load=None):
    return spice.inline_includes(make_channel.terminated_deck(
        f"chan_4mm at {corner}", spice.corner_header(corner), control, port=PORT,
        dq_source=dq_source, dq_load=dq_load))


def sweep(corner):
    names = ["thru_re", "thru_im", "fext_re", "fext_im", "next_re", "next_im"]
    control = "\n".join([
        "ac lin 200 0.1e9 20e9",
        "let thru_re = real(2*v(dq_f))", "let thru_im = imag(2*v(dq_f))",
        "let fext_re = real(2*v(dqs_t_f))", "let fext_im = imag(2*v(dqs_t_f))",
        "let next_re = real(2*v(dqs_t_n))", "let next_im = imag(2*v(dqs_t_n))",
        f"wrdata sweep.txt {' '.join(names)}",
    ])
    run_dir = RUN_DIR / corner
    spice.run(deck(corner, control), run_dir, "sweep")
    freq, data = spice.read_wrdata(run_dir / "sweep.txt", names)
    return freq, {key: data[f"{key}_re"] + 1j * data[f"{key}_im"] for key in ("thru", "fext", "next")}


def input_impedance(name, far_resistance):
    control = "\n".join([
        f"ac lin 1 {NYQUIST:g} {NYQUIST:g}",
        "let z_re = real(v(dq_n)/(-i(vsrc)))",
        "let z_im = imag(v(dq_n)/(-i(vsrc)))",
        "print z_re z_im",
    ])
    text = deck("tt", control, "rsource src dq_n 1e-3", f"rload dq_f 0 {far_resistance:g}")
    figures = spice.run(text, RUN_DIR / "impedance", name, require=["z_re", "z_im"])
    return figures["z_re"] + 1j * figures["z_im"]


def line_constants():
    """Z0 and delay from L and C per mm of dq at the Nyquist frequency, by open and short ends."""
    open_end = input_impedance("open", 1e12)
    short_end = input_impedance("short", 1e-3)
    characteristic = np.sqrt(open_end * short_end)
    propagation = np.arctanh(np.sqrt(short_end / open_end)) / make_channel.LENGTH
    omega = 2 * np.pi * NYQUIST
    inductance = (characteristic * propagation).imag / omega
    capacitance = (propagation / characteristic).imag / omega
    return np.sqrt(inductance / capacitance), np.sqrt(inductance * capacitance) * make_channel.LENGTH


def main():
    figures = {}
    curves = {}
    for corner in CORNERS:
        freq, signals = sweep(corner)
        curves[corner] = (freq, signals)
        thru = np.interp(NYQUIST, freq, 20 * np.log10(np.abs(signals["thru"])))
        figures[f"loss_4g_{corner}"] = -thru
    freq, signals = curves["tt"]
    figures["next_4g_db"] = np.interp(NYQUIST, freq, 20 * np.log10(np.abs(signals["next"])))
    figures["fext_4g_db"] = np.interp(NYQUIST, freq, 20 * np.log10(np.abs(signals["fext"])))
    impedance, delay = line_constants()
    figures["z0_ohm"] = impedance
    figures["delay_ps"] = delay * 1e12

    # PLOT
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100,
                                      gridspec_kw={"height_ratios": [3, 2]})
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    for corner in CORNERS:
        freq, signals = curves[corner]
        top.plot(freq / 1e9, 20 * np.log10(np.abs(signals["thru"])), color=colours[corner], label=corner)
        top.plot(NYQUIST / 1e9, -figures[f"loss_4g_{corner}"], "o", color=colours[corner], markersize=4)
    top.axvline(NYQUIST / 1e9, color="grey", linestyle=":", linewidth=1)
    top.set_ylabel("|S21| dq (dB)")
    top.legend(loc="lower left", fontsize=8)
    top.grid(alpha=0.3)

    freq, signals = curves["tt"]
    bottom.plot(freq / 1e9, 20 * np.log10(np.abs(signals["next"])), color="tab:purple", label="NEXT dq to dqs_t")
    bottom.plot(freq / 1e9, 20 * np.log10(np.abs(signals["fext"])), color="tab:orange", label="FEXT dq to dqs_t")
    bottom.axvline(NYQUIST / 1e9, color="grey", linestyle=":", linewidth=1)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("crosstalk at tt (dB)")
    bottom.set_xlim(0, 20)
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)

    fig.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUTPUT)

    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
