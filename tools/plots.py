#!/usr/bin/env python3
"""Writes doc/plot_{transfer,spectrum,thresholds,held_error}.png from the runs in build/plots."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kokiva.linearity import LinearityError, code_density, read_codes, sndr_db  # noqa: E402
from kokiva.model import TONE_CYCLES  # noqa: E402
from kokiva.thresholds import RECORDS_FILE, RecordError, read_records, thresholds  # noqa: E402

RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
DPI = 90

CORNERS = ["tt", "ss", "ff"]
SAMPLES = 30
THRESHOLD_LIMITS_UA = {"thr_hi": (2.5, 5.5), "thr_lo": (-5.5, -2.5)}
HELD_LIMIT_NA = 60.0


class PlotError(Exception):
    pass


def command(bench, corners, jobs):
    return f"signoff sim signoff/kokiva.toml {bench} --corner {corners} -j {jobs} --out build/plots/{bench}"


def run_folder(bench, corner):
    if not (RUNS / bench).is_dir():
        raise PlotError(f"no run folder build/plots/{bench}; run make plots")
    folder = RUNS / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"build/plots/{bench} holds no run at {corner}")
    return folder


def need(path):
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    return path


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote doc/{name} ({path.stat().st_size // 1024} kB)")


def footer(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom")


# model runs
def read_model():
    folder = run_folder("model", "tt")
    inputs = np.loadtxt(need(folder / "ramp_inputs.txt"), ndmin=2)[:, 0]
    codes = read_codes(need(folder / "ramp_codes.txt").read_text())
    if len(codes) != len(inputs):
        raise PlotError(f"ramp: {len(codes)} codes for {len(inputs)} inputs")
    tone = read_codes(need(folder / "tone_codes.txt").read_text())
    return {"inputs": inputs, "codes": codes, "tone": tone}


# transfer and linearity
def plot_transfer(model):
    inputs, codes = model["inputs"], model["codes"]
    figures = code_density(codes)

    figure, (transfer, dnl, inl) = plt.subplots(3, 1, figsize=(6.4, 7.2), height_ratios=[2, 1, 1])
    transfer.step(inputs, codes, where="post", linewidth=0.8)
    transfer.set_xlabel("x (uA)")
    transfer.set_ylabel("code")
    transfer.set_title("Model transfer at tt (fitted to extracted kok_mem), noise-free ramp", fontsize=10)
    transfer.grid(alpha=0.3)

    dnl.plot(figures["codes"], figures["dnl"], linewidth=0.8)
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_title(f"worst DNL {figures['dnl_worst']:+.3f} LSB, {len(figures['missing'])} missing codes",
                  fontsize=9)
    dnl.grid(alpha=0.3)

    inl.plot(figures["transitions"], figures["inl"], linewidth=0.8)
    inl.set_xlabel("code")
    inl.set_ylabel("INL (LSB)")
    inl.set_title(f"worst INL {figures['inl_worst']:+.3f} LSB", fontsize=9)
    inl.grid(alpha=0.3)
    for axes in (dnl, inl):
        axes.set_xlim(0, 255)

    footer(figure, command("model", "tt", 1) + ", ramp_codes.txt, python/kokiva/linearity.py")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, "plot_transfer.png")


# coherent tone
def plot_spectrum(model):
    codes = model["tone"]
    length = len(codes)
    sndr = sndr_db(codes, TONE_CYCLES)

    # Codes are offset binary, so 127.5 is taken off to leave the converter's own offset in bin 0.
    spectrum = np.abs(np.fft.rfft(codes - 127.5)) / length
    spectrum[1:] *= 2
    dbfs = 20 * np.log10(np.maximum(spectrum / 128, 1e-12))
    frequency_khz = np.arange(len(dbfs)) * 500.0 / length

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.plot(frequency_khz, dbfs, linewidth=0.5)
    axes.plot(frequency_khz[TONE_CYCLES], dbfs[TONE_CYCLES], "o", color="C3",
              label=f"signal, {frequency_khz[TONE_CYCLES]:.2f} kHz, {dbfs[TONE_CYCLES]:.2f} dBFS")
    axes.plot(frequency_khz[0], dbfs[0], "s", color="C2", label=f"DC, {dbfs[0]:.1f} dBFS")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-120, 5)
    axes.set_title(f"Model tone at tt, {length} conversions at 500 kS/s, SNDR {sndr:.2f} dB", fontsize=10)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3)
    axes.text(0.5, 0.97, "noise is an estimate from .noise (benches/model_noise.sp)", transform=axes.transAxes,
              ha="center", va="top", fontsize=8, bbox={"facecolor": "white", "edgecolor": "0.7"})
    footer(figure, command("model", "tt", 1) + ", tone_codes.txt, no window")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "plot_spectrum.png")


# comparator thresholds
def sample_thresholds(corner):
    base = RUNS / "cmp"
    if not base.is_dir():
        raise PlotError("no run folder build/plots/cmp; run make plots")
    values = {"thr_hi": [], "thr_lo": []}
    for sample in range(1, SAMPLES + 1):
        records = need(base / "spec" / "cmp" / f"{corner}_sample_{sample}" / RECORDS_FILE)
        figures = thresholds(read_records(records.read_text()))
        for name in values:
            values[name].append(figures[name])
    return {name: np.array(found) for name, found in values.items()}


def read_thresholds():
    return {corner: sample_thresholds(corner) for corner in CORNERS}


def plot_thresholds(found):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.6))
    spread = np.linspace(-0.15, 0.15, SAMPLES)
    for axes, (name, (low, high)) in zip(panels, THRESHOLD_LIMITS_UA.items()):
        for position, corner in enumerate(CORNERS):
            values = found[corner][name]
            mean, sigma = values.mean(), values.std(ddof=1)
            axes.plot(position + spread, values, ".", markersize=4, color=f"C{position}")
            axes.errorbar(position + 0.3, mean, yerr=3 * sigma, fmt="_", color="k", capsize=3, linewidth=0.8)
        for limit in (low, high):
            axes.axhline(limit, color="C3", linewidth=1, linestyle="--")
        axes.set_xticks(range(len(CORNERS)), CORNERS)
        axes.set_ylim(low - 0.5, high + 0.5)
        axes.set_ylabel(f"{name} (uA)")
        axes.set_title(f"{name}, limits {low} to {high} uA", fontsize=9)
        axes.grid(alpha=0.3, axis="y")
    figure.suptitle(f"Comparator thresholds (kok_cmp schematic, kok_mem extracted), {SAMPLES} mismatch\n"
                    "samples a corner, bar: mean +/- 3 sigma", fontsize=10)
    footer(figure, command("cmp", "tt,ss,ff", 2) + ", cmp_records.txt of each sample")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "plot_thresholds.png")


# held output of the extracted cell
def read_table(path, header):
    rows = need(path).read_text().split("\n")
    if rows[0].split() != header:
        raise PlotError(f"{path.name}: unexpected header {rows[0]!r}")
    table = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    if table.shape != (18, 4):
        raise PlotError(f"{path.name} holds {len(table)} frames, expected 18")
    return table


def read_held():
    folder = run_folder("mem", "tt")
    pins = read_table(folder / "mem_held.txt", ["frame", "x_ua", "icm_ua", "held_err_na"])
    residue = read_table(folder / "mem_residue.txt", ["frame", "x_ua", "held_ua", "held_err_na"])
    return pins, residue


def plot_held_error(tables):
    pins, residue = tables
    plain = pins[pins[:, 2] == 0]
    shifted = pins[pins[:, 2] != 0]
    order = np.argsort(residue[:, 2])

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.plot(2 * plain[:, 1], plain[:, 3], "o-", markersize=4, linewidth=0.8, label="A, sample of the pins")
    for x, icm, error in shifted[:, 1:]:
        axes.plot(2 * x, error, "s", color="C1", label=f"A, Icm = {icm:+g} uA")
    axes.plot(residue[order, 2], residue[order, 3], "^", markersize=4, color="C2",
              label="B, sample of A's twice-residue")
    for limit in (-HELD_LIMIT_NA, HELD_LIMIT_NA):
        axes.axhline(limit, color="C3", linewidth=1, linestyle="--")
    axes.set_xlabel("held output (uA)")
    axes.set_ylabel("held output - 2 x input (nA)")
    axes.set_title("kok_mem held-output error at tt, extracted cell, limit +/-60 nA", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    footer(figure, command("mem", "tt", 1) + ", mem_held.txt and mem_residue.txt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "plot_held_error.png")


def main():
    # Every run is read before any plot is drawn, to avoid a set of new and stale plots.
    try:
        model = read_model()
        found = read_thresholds()
        held = read_held()
        plot_transfer(model)
        plot_spectrum(model)
        plot_thresholds(found)
        plot_held_error(held)
    except (OSError, ValueError, PlotError, LinearityError, RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
