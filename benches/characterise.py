# ==============================================================================
# characterise.py    the model's block simulations at one corner
# ==============================================================================
"""The block simulations that give the model its parameters at a corner.

Two decks run side by side through the corner's SIGNOFF_HEADER and
SIGNOFF_NETLIST: benches/transfer.spice (a frame of the analog core with set
decisions, and one capacitor unit) and benches/comp_offset.spice (the
comparator's trip level on a slow ramp). start() launches them, so that a
command bench can run its own decks beside them, and finish() waits and
writes the parameter file. Both need the integrator, bias, clock generator
and comparator in the netlist.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import measure  # noqa: E402
import parameters  # noqa: E402
import runs  # noqa: E402

TRANSFER = os.path.join("benches", "transfer.spice")
COMPARATOR = os.path.join("benches", "comp_offset.spice")
PARAMS = "model_params.txt"


def start(root):
    return (runs.start(root, TRANSFER, [("model_transfer", "model transfer", {})], harness=False)
            + runs.start(root, COMPARATOR, [("model_comparator", "model comparator offset", {})], harness=False))


def finish(started):
    """The corner's parameters, also written to PARAMS in the run folder, the
    rms residue of the transfer fit in volts, and the transfer deck's values
    of each cycle."""
    folders, logs = runs.finish(started)
    values = measure.read_values(logs[0])
    span = measure.need(values, "span_v")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        caps = parameters.capacitances(handle.read(), measure.need(values, "unit_f"))
    cycles = parameters.cycle_values(values)
    curve = parameters.curve_fit(cycles["vo1"], cycles["vs1"])
    fit = parameters.transfer_fit(cycles, caps, span, curve)
    offset = measure.comp_offset(measure.read_values(logs[1]), folders[1])["offset_mv"] / 1e3

    params = dict(caps, span=span, offset_cmp=offset)
    params.update({name: value for name, value in fit.items() if name in parameters.NAMES})
    params.update({f"curve{k}": float(value) for k, value in enumerate(curve)})
    parameters.write(os.path.join(os.environ["SIGNOFF_DIR"], PARAMS), params)
    return params, fit["fit_rms_v"], cycles
