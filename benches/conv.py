#!/usr/bin/env python3
# ==============================================================================
# conv.py    the five function conversions, two sequences side by side
# ==============================================================================
"""The conv bench: five DC inputs converted on the whole circuit.

signoff runs this command once for each corner, from the project's root, with
SIGNOFF_HEADER (models, options, temperature, supplies), SIGNOFF_NETLIST (the
cells, the integrator extracted) and SIGNOFF_DIR (the run folder) set. The five
inputs are converted as two back-to-back sequences, each an ngspice run of
benches/conv.spice with its own folder and one thread, started side by side so
that the whole-circuit time is that of three frames, not five. The codes and
inputs are gathered under the input's number in the specification's order,
and the figures come from measure.conv.

A run that stops, prints an error or leaves out a value fails the bench: the
command prints why and exits non-zero, with no figure.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

DECK = os.path.join("benches", "conv.spice")
HARNESS = os.path.join("benches", "harness.spice")

# The function inputs in volts, in the order of the specification, split into
# back-to-back sequences. The first sequence also gives the summing nodes at
# the start of its first frame's cycle 1.
SEQUENCES = ((-0.39, -0.2, 10e-6), (0.2, 0.39))
FRAMES_MAX = 3

# A line of an ngspice log that makes the run's results worthless.
BAD_LINE = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*(error|fatal)\b(?!\s*=)"
                      r"|error:|failed!|no such command|unable to open|undefined parameter", re.I)


class BenchError(Exception):
    pass


def sequence_deck(root, folder, inputs):
    """The deck of one sequence: header, cells, its inputs, then conv.spice
    with the harness read in and $ROOT given relative to the run folder
    (ngspice lowers the case of a path in sim_args)."""
    if not 1 <= len(inputs) <= FRAMES_MAX:
        raise BenchError(f"a sequence holds 1 to {FRAMES_MAX} inputs, not {len(inputs)}")
    levels = list(inputs) + [inputs[-1]] * (FRAMES_MAX - len(inputs))
    with open(os.path.join(root, DECK)) as handle:
        body = handle.read().split("\n")[1:]
    with open(os.path.join(root, HARNESS)) as handle:
        harness = handle.read()
    include = re.compile(r"^\.include\s+" + re.escape(HARNESS) + r"\s*$")
    if sum(bool(include.match(line)) for line in body) != 1:
        raise BenchError(f"{DECK} must include {HARNESS} once")
    body = [harness if include.match(line) else line for line in body]
    text = "\n".join(body).replace("$ROOT", os.path.relpath(root, folder))
    params = " ".join(f"vi{k}={level:.9g}" for k, level in enumerate(levels, 1))
    return "\n".join([
        f"conv sequence of {len(inputs)} inputs",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f".param {params} frames={len(inputs)}",
        text,
    ])


def check_log(name, text):
    """The problems that void a run's log, as printable lines."""
    problems = [f"{name}: {line.strip()}" for line in text.splitlines() if BAD_LINE.search(line)]
    if "Simulation executed from .control section" not in text and not problems:
        problems.append(f"{name}: the run did not reach the end of its control section")
    return problems


def gather(logs):
    """The values of all sequences under the specification's input numbers.

    logs holds one log text for each sequence of SEQUENCES, in order."""
    if len(logs) != len(SEQUENCES):
        raise BenchError(f"{len(logs)} logs for {len(SEQUENCES)} sequences")
    values, number = {}, 0
    for index, (inputs, text) in enumerate(zip(SEQUENCES, logs)):
        own = measure.read_values(text)
        if index == 0:
            for name in ("sum_p_cycle1_v", "sum_n_cycle1_v", "vcmi_cycle1_v", "span_v"):
                values[name] = measure.need(own, name)
        elif abs(measure.need(own, "span_v") - values["span_v"]) > 1e-9:
            raise BenchError("the sequences ran with different reference spans")
        for k in range(1, len(inputs) + 1):
            number += 1
            for name in ("vin", "code", "raw"):
                values[f"{name}_{number}"] = measure.need(own, f"{name}_{k}")
    return values


def main():
    root = os.getcwd()
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("conv.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    runs = []
    try:
        for index, inputs in enumerate(SEQUENCES, 1):
            folder = os.path.join(run_dir, f"sequence_{index}")
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(sequence_deck(root, folder, inputs) + "\n")
            log = open(os.path.join(folder, "run.log"), "w")
            runs.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                                       stdout=log, stderr=subprocess.STDOUT)))
    except (OSError, BenchError) as error:
        print(f"conv.py: {error}", file=sys.stderr)
        for _, _, process in runs:
            process.kill()
        return 1

    problems, logs = [], []
    for folder, log, process in runs:
        status = process.wait()
        log.close()
        name = os.path.basename(folder)
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            text = handle.read()
        logs.append(text)
        if status != 0:
            problems.append(f"{name}: ngspice exited with {status}")
        problems += check_log(name, text)
    if problems:
        print("\n".join(["conv.py: a sequence failed, so no figure is given"] + problems))
        return 1

    try:
        values = gather(logs)
        figures = measure.conv(values, run_dir)
    except (BenchError, measure.MeasureError) as error:
        print(f"conv.py: {error}")
        return 1
    for name, value in list(values.items()) + list(figures.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
