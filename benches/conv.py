#!/usr/bin/env python3
# ==============================================================================
# conv.py    the five function conversions, three sequences side by side
# ==============================================================================
"""The conv bench: five DC inputs converted on the whole circuit and by the
model.

The five inputs are converted in three sequences, each a run of
benches/conv.spice with its inputs back to back, started side by side by
runs.start, so that the whole-circuit time is that of two frames, not five.
The codes and inputs are gathered under the input's number in the
specification's order, and the figures come from measure.conv. Any failed
run, or a value left out, prints why and exits non-zero, with no figure.

The model's block simulations run beside the sequences. The model then
converts the same inputs with the same trim, and model_diff_lsb is the
largest distance between its codes and the transistors'. A failure there
prints why and leaves model_diff_lsb out, which fails its row, while the
conversion's own figures stand.
"""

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

DECK = os.path.join("benches", "conv.spice")

# Trim as a tester would program it, T = round(2^17 C1 / (C2 A)). A is the
# gain at zero output that ota_dc printed at tt, 72.82 dB at 1.08 V and
# 74.88 dB at 1.32 V (clean-clone CI run of commit d3e32fe), taken as their
# mean, 73.85 dB or 4926, which gives T = 13.
TRIM = 13

# The function inputs in volts, in the order of the specification, split into
# back-to-back sequences of at most two, so that no run is longer than wake's
# release A. The first sequence also gives the summing nodes at the start of
# its first frame's cycle 1.
SEQUENCES = ((-0.39,), (-0.2, 10e-6), (0.2, 0.39))
FRAMES_MAX = 3


def sequence_params(inputs):
    """The deck's parameters for one sequence: its inputs, the unused ones
    repeating the last, its number of frames and the trim."""
    if not 1 <= len(inputs) <= FRAMES_MAX:
        raise runs.BenchError(f"a sequence holds 1 to {FRAMES_MAX} inputs, not {len(inputs)}")
    levels = list(inputs) + [inputs[-1]] * (FRAMES_MAX - len(inputs))
    params = {f"vi{k}": level for k, level in enumerate(levels, 1)}
    params["frames"] = len(inputs)
    params["trim"] = TRIM
    return params


def gather(logs):
    """The values of all sequences under the specification's input numbers.

    logs holds one log text for each sequence of SEQUENCES, in order."""
    if len(logs) != len(SEQUENCES):
        raise runs.BenchError(f"{len(logs)} logs for {len(SEQUENCES)} sequences")
    values, number = {}, 0
    for index, (inputs, text) in enumerate(zip(SEQUENCES, logs)):
        own = measure.read_values(text)
        if index == 0:
            for name in ("sum_p_cycle1_v", "sum_n_cycle1_v", "vcmi_cycle1_v", "span_v"):
                values[name] = measure.need(own, name)
        elif abs(measure.need(own, "span_v") - values["span_v"]) > 1e-9:
            raise runs.BenchError("the sequences ran with different reference spans")
        for k, planned in enumerate(inputs, 1):
            number += 1
            for name in ("vin", "code", "raw"):
                values[f"{name}_{number}"] = measure.need(own, f"{name}_{k}")
            if abs(values[f"vin_{number}"] - planned) > 1e-9:
                raise runs.BenchError(f"sequence {index + 1} converted {values[f'vin_{number}']} V "
                                      f"where {planned} V was planned")
    return values


def plan():
    return [(f"sequence_{index}", f"conv sequence {index} of {len(SEQUENCES)}", sequence_params(inputs))
            for index, inputs in enumerate(SEQUENCES, 1)]


def model_figures(blocks, values):
    """The model's codes of the five inputs, converted in the same sequences
    from a power-down release, and their largest distance from the
    transistors' codes."""
    characterise.finish(blocks)
    folder = os.environ["SIGNOFF_DIR"]
    rows = []
    for index, inputs in enumerate(SEQUENCES, 1):
        rows += run.convert(folder, os.path.join(folder, characterise.PARAMS), inputs, TRIM, f"sequence_{index}")
    figures = {f"model_code_{k}": code for k, (*_, code) in enumerate(rows, 1)}
    figures["model_diff_lsb"] = model_diff([code for *_, code in rows], values)
    return figures


def model_diff(model_codes, values):
    """The largest distance between the model's codes and the transistors'
    codes code_1 to code_5 of values, whichever is the larger."""
    if len(model_codes) != len(run.FIVE):
        raise runs.BenchError(f"{len(model_codes)} model codes for {len(run.FIVE)} inputs")
    return max(abs(code - measure.need(values, f"code_{k}")) for k, code in enumerate(model_codes, 1))


def main():
    root = os.getcwd()
    blocks = []
    try:
        blocks = characterise.start(root)
        model_problem = None
    except (OSError, runs.BenchError) as error:
        model_problem = str(error)
    try:
        folders, logs = runs.finish(runs.start(root, DECK, plan()))
        values = gather(logs)
        result = measure.conv(values, os.path.dirname(folders[0]))
    except (OSError, runs.BenchError, measure.MeasureError) as error:
        runs.stop(blocks)
        print(f"conv.py: {error}")
        return 1
    for name, value in list(values.items()) + list(result.items()):
        print(f"{name} = {value:.6g}")

    if model_problem is None:
        try:
            for name, value in model_figures(blocks, values).items():
                print(f"{name} = {value:.6g}")
        except (OSError, KeyError, runs.BenchError, measure.MeasureError, parameters.ParameterError,
                linearity.LinearityError, run.ModelError) as error:
            model_problem = str(error)
    if model_problem is not None:
        print(f"conv.py: the model gave no codes, so model_diff_lsb is not given: {model_problem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
