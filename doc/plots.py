#!/usr/bin/env python3
"""Datasheet plots from the output folders of `signoff run` on signoff/doubal.toml and signoff/doubal_iq.toml."""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import nf_estimate as est  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
F_LO = 423.22e6
F_IF = 10.7e6
SIZE = (5.0, 3.2)
DPI = 100


class PlotError(RuntimeError):
    """A signoff output that the plots need is missing or unreadable."""


def values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            table[(row["row"], row["where"])] = float(row["value"])
    return table


def printed(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+|inf|nan)\s*$", path.read_text(errors="replace"))}


def transient(folder):
    path = folder / "spec" / "model" / "tt" / "tran.raw"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return est.read_raw(path)[-1]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def if_spectrum(folder, out):
    plot = transient(folder)
    time = np.real(plot["time"])
    output = np.real(plot["v(if_p)"] - plot["v(if_n)"])
    window = time >= time[-1] - 4 / F_IF
    samples = output[window][:-1]
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / samples.size
    frequency = np.fft.rfftfreq(samples.size, d=time[1] - time[0])
    shown = (frequency > 0) & (frequency <= 2e9)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[shown] / 1e6, 20 * np.log10(spectrum[shown] + 1e-12), lw=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("IF output (dBV peak)")
    axes.set_title("IF spectrum at tt, -40 dBm RF (all cells extracted, model bench)", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    save(figure, out / "if_spectrum.png")


def gain_and_noise(folder, out):
    table = values(folder)
    gain = [table[("gain", corner)] for corner in CORNERS]
    noise = [table[("noise_figure", corner)] for corner in CORNERS]
    figure, axes = plt.subplots(figsize=SIZE)
    position = np.arange(len(CORNERS))
    axes.bar(position - 0.2, gain, 0.4, label="conversion gain (dB)")
    axes.bar(position + 0.2, noise, 0.4, label="DSB NF estimate (dB)")
    axes.axhline(4, color="C0", ls="--", lw=0.8)
    axes.axhline(14, color="C1", ls="--", lw=0.8)
    axes.set_xticks(position, CORNERS)
    axes.set_ylabel("dB")
    axes.set_title("Gain (min 4 dB) and NF estimate (max 14 dB), all cells extracted", fontsize=9)
    axes.legend(fontsize=8, loc="center right")
    save(figure, out / "gain_noise_corners.png")


def lo_at_the_quad(folder, out):
    plot = transient(folder)
    time = np.real(plot["time"])
    shown = time >= time[-1] - 2 / F_LO
    start = time[shown][0]
    figure, axes = plt.subplots(figsize=SIZE)
    for name in ("lo_gate_p", "lo_gate_n"):
        axes.plot(1e9 * (time[shown] - start), np.real(plot[f"v(xdut.{name})"])[shown], label=name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("quad gate (V)")
    steering = axes.twinx()
    steering.plot(1e9 * (time[shown] - start), np.real(plot["steering"])[shown], "k:", lw=0.8, label="steering")
    steering.set_ylabel("quad steering (-1 to 1)")
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title("LO at the quad gates at tt (all cells extracted, model bench)", fontsize=9)
    save(figure, out / "lo_gates.png")


def noise_shares(folder, out):
    groups = ("source", "rf_input", "gm_pair", "bias", "quad", "if_buffer")
    shares = {}
    for corner in CORNERS:
        found = printed(folder / "spec" / "nf" / corner / "command.log")
        shares[corner] = [found.get(f"share_{group}_pct", 0.0) for group in groups]
    figure, axes = plt.subplots(figsize=SIZE)
    bottom = np.zeros(len(CORNERS))
    for index, group in enumerate(groups):
        height = np.array([shares[corner][index] for corner in CORNERS])
        axes.bar(CORNERS, height, bottom=bottom, label=group)
        bottom += height
    axes.set_ylabel("share of output noise (%)")
    axes.set_title("Noise shares of the NF estimate (all cells extracted, nf bench)", fontsize=9)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    save(figure, out / "noise_shares.png")


def two_tone(folder, out):
    log = folder / "spec" / "model" / "tt" / "model.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    rows = re.findall(r"(?m)^sweep level_dbm = (\S+) fund_dbv = (\S+) im3_dbv = (\S+)\s*$", log.read_text())
    if len(rows) < 3:
        raise PlotError(f"{log} holds {len(rows)} sweep lines")
    level, fundamental, third = (np.array(column, dtype=float) for column in zip(*rows))
    found = printed(folder / "spec" / "model" / "tt" / "command.log")
    iip3 = found["iip3_dbm"]
    # straight lines of slope 1 and 3 through the lowest level, up to the intercept
    reach = np.array([level[0], iip3])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(level, fundamental, "o", ms=3, label="IF tone")
    axes.plot(level, third, "s", ms=3, label="IM3 product")
    axes.plot(reach, fundamental[0] + (reach - level[0]), "C0--", lw=0.8)
    axes.plot(reach, third[0] + 3 * (reach - level[0]), "C1--", lw=0.8)
    axes.axvline(iip3, color="gray", lw=0.6)
    axes.set_xlabel("each tone, available from 200 ohm (dBm)")
    axes.set_ylabel("IF output (dBV peak)")
    axes.set_title(f"Model two-tone test at tt, IIP3 {iip3:.1f} dBm", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, lw=0.3)
    save(figure, out / "two_tone.png")


def iq_pulses(folder, out):
    path = folder / "spec" / "nf_iq" / "tt" / "tran.raw"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    plot = est.read_raw(path)[-1]
    time = np.real(plot["time"])
    figure, (gates, outputs) = plt.subplots(2, 1, figsize=(SIZE[0], 1.6 * SIZE[1]))
    shown = time >= time[-1] - 2 / F_LO
    start = time[shown][0]
    for name in ("p0", "p90", "p180", "p270"):
        gates.plot(1e9 * (time[shown] - start), np.real(plot[f"v(xdut.{name})"])[shown], label=name)
    gates.set_xlabel("time (ns)")
    gates.set_ylabel("switch gate (V)")
    gates.set_ylim(-0.2, 2.5)
    gates.legend(fontsize=8, ncol=4, loc="upper center")
    gates.set_title("25 % pulses at the switch gates at tt (schematic LO path)", fontsize=9)
    window = time >= time[0]
    for label, net in (("I", "ifi"), ("Q", "ifq")):
        wave = np.real(plot[f"v({net}_p)"]) - np.real(plot[f"v({net}_n)"])
        outputs.plot(1e9 * (time[window] - time[0]), 1e3 * wave[window], label=label)
    outputs.set_xlabel("time (ns)")
    outputs.set_ylabel("IF output (mV, differential)")
    outputs.legend(fontsize=8)
    outputs.set_title("I and Q outputs at -40 dBm, tt (noise bench transient)", fontsize=9)
    save(figure, out / "iq_pulses.png")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "doubal"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc"
    folder_iq = Path(sys.argv[3]) if len(sys.argv) > 3 else ROOT / "build" / "signoff" / "doubal_iq"
    for plot in (if_spectrum, gain_and_noise, lo_at_the_quad, noise_shares, two_tone):
        plot(folder, out)
    iq_pulses(folder_iq, out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, KeyError, est.EstimateError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
