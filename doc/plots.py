#!/usr/bin/env python3
# ==============================================================================
# plots.py    datasheet plots from sign-off run folders
# ==============================================================================
"""Writes the datasheet's PNG plots from the waveforms and tables that the
benches leave in their run folders. Usage: python3 doc/plots.py RUN_FOLDER

The folder is build/signoff (a whole run, whose integrator configuration
holds the settling runs) or one made by signoff sim. The INL against OTA
gain comes from doc/inl_gain.csv, which `make sweep` writes. Each plot's
title names the bench, corner and view that made it.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def find(run_root, bench, corner, name, inside=None):
    """The file name of bench at corner, in the run folder's own sub-folder
    inside where the bench keeps one for each of its ngspice runs."""
    for folder, _, files in os.walk(run_root):
        parts = folder.split(os.sep)
        if inside is not None:
            if parts[-1] != inside:
                continue
            parts = parts[:-1]
        if name in files and bench in parts and parts[-1].startswith(corner):
            return os.path.join(folder, name)
    raise SystemExit(f"plots.py: no {name} of {bench} at {corner} under {run_root}")


def line_plot(name, xs, ys, xlabel, ylabel, title):
    figure, axes = plt.subplots(figsize=(7, 2.6), dpi=100)
    axes.plot(xs, ys, linewidth=0.7)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name))


def residue_plot(run_root):
    figure, axes = plt.subplots(figsize=(7, 2.6), dpi=100)
    for index, label in ((1, "input 1"), (2, "inputs 2 and 3"), (3, "inputs 4 and 5")):
        path = find(run_root, "conv", "tt", "residue.txt", inside=f"sequence_{index}")
        times, levels = measure.read_waveform(path)
        axes.plot([t * 1e6 for t in times], [v * 1e3 for v in levels], linewidth=0.7, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VRESP - VRESN (mV)")
    axes.set_title("Integrator output over the five conv inputs, three sequences "
                   "(conv, tt, extracted integrator)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "residue_tt.png"))


def settling_plot(run_root):
    times, levels = measure.read_waveform(find(run_root, "integ_settle", "slow_vdd_1.08", "settle.txt"))
    start = 1.54e-6
    kept = [(t, v) for t, v in zip(times, levels) if start <= t <= start + 120e-9]
    line_plot("settling_slow.png", [(t - start) * 1e9 for t, _ in kept], [v * 1e3 for _, v in kept],
              "time from 1.54 us (ns)", "output step (mV)",
              "Integrator step of 0.2 V (integ_settle, slow, 1.08 V, extracted)")


def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    header = lines[0].strip().split(",")
    rows = [[float(value) for value in line.split(",")] for line in lines[1:]]
    if not rows or any(len(row) != len(header) for row in rows):
        raise SystemExit(f"plots.py: {path} is empty or garbled")
    return {name: [row[k] for row in rows] for k, name in enumerate(header)}


def transfer_plot(run_root):
    path = find(run_root, "model", "tt", "ramp_untrimmed_codes.txt")
    levels, codes = [], []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            levels.append(float(words[0]))
            codes.append(int(words[4]))
    ideal = [min(max(int((512 * level / 0.4 + 512) // 1), 0), 1023) for level in levels]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=100, sharex=True)
    top.plot([v * 1e3 for v in levels], codes, linewidth=0.7)
    top.set_ylabel("CODE")
    top.set_title("Full-scale ramp, 16 steps per LSB, T = 0 (model bench, tt, model view)", fontsize=9)
    bottom.plot([v * 1e3 for v in levels], [c - i for c, i in zip(codes, ideal)], linewidth=0.5)
    bottom.set_xlabel("VINP - VINN (mV)")
    bottom.set_ylabel("CODE - ideal (LSB)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "transfer_tt.png"))


def inl_plot(run_root):
    table = read_table(find(run_root, "model", "tt", "inl.csv"))
    figure, axes = plt.subplots(figsize=(7, 2.6), dpi=100)
    axes.plot(table["code"], table["inl_untrimmed_lsb"], linewidth=0.5, label="before trim (T = 0)")
    axes.plot(table["code"], table["inl_trimmed_lsb"], linewidth=0.5, label="after trim")
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_title("INL of each code transition (model bench, tt, model view)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "inl_tt.png"))


def inl_gain_plot():
    table = read_table(os.path.join(HERE, "inl_gain.csv"))
    figure, axes = plt.subplots(figsize=(7, 2.6), dpi=100)
    axes.plot(table["gain_db"], table["inl_untrimmed_lsb"], marker="o", label="before trim")
    axes.plot(table["gain_db"], table["inl_trimmed_lsb"], marker="o", label="after trim")
    axes.set_xlabel("OTA DC gain (dB)")
    axes.set_ylabel("INL (LSB)")
    axes.set_title("Model INL against a straight OTA curve of that gain "
                   "(make sweep, tt parameters otherwise)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "inl_gain.png"))


def wake_plot(run_root):
    path = find(run_root, "wake", "slow", "cm.txt", inside="release_a")
    times, vcmo, vcmi, outp, outn = measure.read_columns(path, 5)
    kept = [k for k, t in enumerate(times) if t <= 2.5e-6]
    figure, axes = plt.subplots(figsize=(7, 2.6), dpi=100)
    axes.plot([times[k] * 1e6 for k in kept], [vcmo[k] for k in kept], linewidth=0.7, label="VCMO")
    axes.plot([times[k] * 1e6 for k in kept], [vcmi[k] for k in kept], linewidth=0.7, label="VCMI")
    axes.plot([times[k] * 1e6 for k in kept], [(outp[k] + outn[k]) / 2 for k in kept], linewidth=0.7,
              label="output common mode")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("Common modes after PD release A (wake, slow, extracted integrator)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "wake_slow.png"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    residue_plot(sys.argv[1])
    settling_plot(sys.argv[1])
    transfer_plot(sys.argv[1])
    inl_plot(sys.argv[1])
    inl_gain_plot()
    wake_plot(sys.argv[1])
