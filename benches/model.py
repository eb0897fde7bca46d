#!/usr/bin/env python3
# ==============================================================================
# model.py    model linearity and tester trim at one corner
# ==============================================================================
"""The model bench: INL before and after the tester trim, at one corner.

The block simulations of benches/characterise.py give the corner's
parameters. The SystemVerilog model then converts a full-scale ramp of 16
steps per LSB with the trim at zero, the trim search picks the T with the
least mean-square INL, and the ramp is converted again at that T. The INL of
each transition is left in inl.csv for the datasheet's plot. The analog
model also runs through the transfer deck's cycles, and its output's drift
in each run of held cycles is set against the transistors'. Any failure
prints why and exits non-zero, with no figure.
"""

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import characterise  # noqa: E402
import linearity  # noqa: E402
import measure  # noqa: E402
import parameters  # noqa: E402
import run  # noqa: E402
import runs  # noqa: E402


def write_inl(path, levels, codes, codes_trimmed, span):
    ks, untrimmed, _ = linearity.inl(levels, codes, span)
    ks_trimmed, trimmed, _ = linearity.inl(levels, codes_trimmed, span)
    both = dict(zip(ks_trimmed, trimmed))
    with open(path, "w") as handle:
        handle.write("code,inl_untrimmed_lsb,inl_trimmed_lsb\n")
        for k, value in zip(ks, untrimmed):
            if k in both:
                handle.write(f"{k},{value:.5f},{both[k]:.5f}\n")


def held_drifts(folder, cycles):
    """The output's drift in each run of held cycles of the transfer deck, on
    the transistors and through the analog model, and the largest distance
    between the two, all in mV a cycle."""
    measured = parameters.held_drift(cycles)
    _, vo2 = run.transfer_outputs(folder, os.path.join(folder, characterise.PARAMS), cycles)
    modelled = parameters.held_drift(dict(cycles, vo2=vo2))
    figures = {}
    for k, ((level, drift), (_, model_drift)) in enumerate(zip(measured, modelled), 1):
        figures[f"held_level_{k}_mv"] = 1e3 * level
        figures[f"held_drift_{k}_mv"] = 1e3 * drift
        figures[f"model_held_drift_{k}_mv"] = 1e3 * model_drift
    figures["held_drift_error_mv"] = 1e3 * parameters.drift_error(measured, modelled)
    return figures


def main():
    try:
        params, fit_rms, cycles = characterise.finish(characterise.start(os.getcwd()))
        folder = os.environ["SIGNOFF_DIR"]
        drifts = held_drifts(folder, cycles)
        figures, levels, codes, codes_trimmed = run.linearity_figures(
            folder, os.path.join(folder, characterise.PARAMS))
        write_inl(os.path.join(folder, "inl.csv"), levels, codes, codes_trimmed, params["span"])
    except (OSError, KeyError, runs.BenchError, measure.MeasureError, parameters.ParameterError,
            linearity.LinearityError, run.ModelError) as error:
        print(f"model.py: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in ("gain_in", "gain_dac"):
        print(f"{name} = {params[name]:.6g}")
    print(f"offset_in_mv = {1e3 * params['offset_in']:.6g}")
    print(f"offset_cmp_mv = {1e3 * params['offset_cmp']:.6g}")
    print(f"gain_zero_db = {-20 * math.log10(-params['curve1']):.6g}")
    print(f"transfer_fit_rms_mv = {1e3 * fit_rms:.6g}")
    for name, value in drifts.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
