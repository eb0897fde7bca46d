#!/usr/bin/env python3
# ==============================================================================
# plots.py    datasheet plots from sign-off run folders
# ==============================================================================
"""Writes the datasheet's PNG plots from the waveforms that the benches leave
in their run folders. Usage: python3 doc/plots.py RUN_FOLDER_OF_SIGNOFF

The folder is build/signoff/assira (a whole run) or one made by signoff sim.
Each plot's title names the bench, corner and view that made it.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def find(run_root, bench, corner, name):
    for folder, _, files in os.walk(run_root):
        parts = folder.split(os.sep)
        if name in files and bench in parts and any(p.startswith(corner) for p in parts[-1:]):
            return os.path.join(folder, name)
    raise SystemExit(f"plots.py: no {name} of {bench} at {corner} under {run_root}")


def residue_plot(run_root):
    path = find(run_root, "conv", "tt", "residue.txt")
    times, levels = measure.read_waveform(path)
    figure, axes = plt.subplots(figsize=(7, 2.6), dpi=100)
    axes.plot([t * 1e6 for t in times], [v * 1e3 for v in levels], linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VRESP - VRESN (mV)")
    axes.set_title("Integrator output, five conversions (conv, tt, schematic)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "residue_tt.png"))


def settling_plot(run_root):
    path = find(run_root, "integ_settle", "tt_vdd_1.08", "settle.txt")
    times, levels = measure.read_waveform(path)
    start = 1.54e-6
    kept = [(t, v) for t, v in zip(times, levels) if start <= t <= start + 120e-9]
    figure, axes = plt.subplots(figsize=(7, 2.6), dpi=100)
    axes.plot([(t - start) * 1e9 for t, _ in kept], [v * 1e3 for _, v in kept], linewidth=0.8)
    axes.set_xlabel("time from phase 2 (ns)")
    axes.set_ylabel("output step (mV)")
    axes.set_title("Integrator step of 0.2 V (integ_settle, tt, 1.08 V, schematic)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "settling_tt.png"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    residue_plot(sys.argv[1])
    settling_plot(sys.argv[1])
