# ==============================================================================
# runs.py    one whole-circuit deck run several times side by side
# ==============================================================================
"""The runner of the command benches conv and wake.

signoff runs a command bench once for each corner, from the project's root,
with SIGNOFF_HEADER (models, options, temperature, supplies), SIGNOFF_NETLIST
(the cells, the integrator extracted) and SIGNOFF_DIR (the run folder) set.
run_side_by_side writes one deck for each run into a folder of its own under
SIGNOFF_DIR: the header, the cells, the run's .param line, then the bench's
deck with the harness read in. It starts the runs together, one ngspice
process with one thread each, and returns their logs once all have ended. A
run that stops, prints an error or does not reach the end of its control
section raises BenchError, which lists every problem found.
"""

import os
import re
import subprocess

import measure

HARNESS = os.path.join("benches", "harness.spice")

# A line of an ngspice log that makes the run's results worthless.
BAD_LINE = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*(error|fatal)\b(?!\s*=)"
                      r"|error:|failed!|no such command|unable to open|undefined parameter", re.I)
FINISHED = "Simulation executed from .control section"


class BenchError(Exception):
    pass


def environment():
    """The run folder, header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    return [os.environ[name] for name in names]


def deck_text(root, folder, deck, params, title, harness=True):
    """The deck of one run: header, cells, params, then deck with the harness
    read in (where harness is true) and $ROOT given relative to the run folder
    (ngspice lowers the case of a path in sim_args)."""
    _, header, netlist = environment()
    with open(os.path.join(root, deck)) as handle:
        body = handle.read().split("\n")[1:]
    include = re.compile(r"^\.include\s+" + re.escape(HARNESS) + r"\s*$")
    if sum(bool(include.match(line)) for line in body) != (1 if harness else 0):
        raise BenchError(f"{deck} must include {HARNESS} {'once' if harness else 'nowhere'}")
    if harness:
        with open(os.path.join(root, HARNESS)) as handle:
            harness_text = handle.read()
        body = [harness_text if include.match(line) else line for line in body]
    text = "\n".join(body).replace("$ROOT", os.path.relpath(root, folder))
    values = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    lines = [title, f'.include "{header}"', f'.include "{netlist}"'] + ([f".param {values}"] if params else [])
    return "\n".join(lines + [text])


def check_log(name, text):
    """The problems that void a run's log, as printable lines."""
    problems = [f"{name}: {line.strip()}" for line in text.splitlines() if BAD_LINE.search(line)]
    if FINISHED not in text and not problems:
        problems.append(f"{name}: the run did not reach the end of its control section")
    return problems


def start(root, deck, runs, harness=True):
    """Start deck once for each (name, title, params) of runs, each in its own
    folder. Returns what finish() needs."""
    run_dir, _, _ = environment()
    started = []
    try:
        for name, title, params in runs:
            folder = os.path.join(run_dir, name)
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(deck_text(root, folder, deck, params, title, harness) + "\n")
            log = open(os.path.join(folder, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            started.append((name, folder, log, process))
    except (OSError, BenchError):
        for _, _, log, process in started:
            process.kill()
            log.close()
        raise
    return started


def stop(started):
    """End the runs that start() began, without their results."""
    for _, _, log, process in started:
        process.kill()
        process.wait()
        log.close()


def finish(started):
    """Wait for the runs that start() began. Returns the folders and the log
    texts, in the order of its runs, or raises BenchError with every problem
    found."""
    problems, folders, logs = [], [], []
    for name, folder, log, process in started:
        status = process.wait()
        log.close()
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            text = handle.read()
        if status != 0:
            problems.append(f"{name}: ngspice exited with {status}")
        problems += check_log(name, text)
        folders.append(folder)
        logs.append(text)
    if problems:
        raise BenchError("\n".join(["a run failed, so no figure is given"] + problems))
    return folders, logs


def run_side_by_side(root, deck, runs):
    """Run deck once for each (name, title, params) of runs, side by side.

    Returns the folders and the log texts, in the order of runs."""
    return finish(start(root, deck, runs))


def main(program, deck, plan, gather, figures):
    """The whole command of a bench: run deck for each entry of plan(), gather
    the values from the logs, compute the figures from the values and the run
    folders, and print both as name = number. On any failure it prints why,
    and no figure, and returns 1."""
    try:
        folders, logs = run_side_by_side(os.getcwd(), deck, plan())
        values = gather(logs)
        result = figures(values, folders)
    except (OSError, BenchError, measure.MeasureError) as error:
        print(f"{program}: {error}")
        return 1
    for name, value in list(values.items()) + list(result.items()):
        print(f"{name} = {value:.6g}")
    return 0
