#!/usr/bin/env python3
# ==============================================================================
# conv.py    the five function conversions, three sequences side by side
# ==============================================================================
"""The conv bench: five DC inputs converted on the whole circuit.

The five inputs are converted in three sequences, each a run of
benches/conv.spice with its inputs back to back, started side by side by
runs.run_side_by_side, so that the whole-circuit time is that of two frames,
not five. The codes and inputs are gathered under the input's number in the
specification's order, and the figures come from measure.conv. Any failed run, or a value left out, prints
why and exits non-zero, with no figure.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import runs  # noqa: E402

DECK = os.path.join("benches", "conv.spice")

# The function inputs in volts, in the order of the specification, split into
# back-to-back sequences of at most two, so that no run is longer than wake's
# release A. The first sequence also gives the summing nodes at the start of
# its first frame's cycle 1.
SEQUENCES = ((-0.39,), (-0.2, 10e-6), (0.2, 0.39))
FRAMES_MAX = 3


def sequence_params(inputs):
    """The deck's parameters for one sequence: its inputs, the unused ones
    repeating the last, and its number of frames."""
    if not 1 <= len(inputs) <= FRAMES_MAX:
        raise runs.BenchError(f"a sequence holds 1 to {FRAMES_MAX} inputs, not {len(inputs)}")
    levels = list(inputs) + [inputs[-1]] * (FRAMES_MAX - len(inputs))
    params = {f"vi{k}": level for k, level in enumerate(levels, 1)}
    params["frames"] = len(inputs)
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


if __name__ == "__main__":
    sys.exit(runs.main("conv.py", DECK, plan, gather,
                       lambda values, folders: measure.conv(values, os.path.dirname(folders[0]))))
