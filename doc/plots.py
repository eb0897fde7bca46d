#!/usr/bin/env python3
# ==============================================================================
# plots.py    datasheet plots from sign-off run folders
# ==============================================================================
"""Writes the datasheet's PNG plots from the waveforms that the benches leave
in their run folders. Usage: python3 doc/plots.py RUN_FOLDER_OF_SIGNOFF

The folder is build/signoff (a whole run, whose integrator configuration
holds the settling runs) or one made by signoff sim.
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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    residue_plot(sys.argv[1])
    settling_plot(sys.argv[1])
