#!/usr/bin/env python3
# ==============================================================================
# logic.py    logic bench and reset test in Icarus
# ==============================================================================

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BENCH_SOURCES = ["tb/logic_bench.sv", "model/assira_analog.sv", "model/assira_sar.sv"]
RESET_SOURCES = ["tb/logic_reset.sv"]

# Every case of the bench, each reporting once
CASES = ("power-on", "known answers", "SAR_VALID late", "SAR_VALID early", "SAR_VALID missing",
         "START while BUSY", "START in the hold cycle", "RST_N mid-frame", "PD in a frame",
         "PD after the hold cycle", "READY after PD", "START before READY", "ramp", "enables")

BENCH_SUMMARY = re.compile(r"logic_bench: (\d+) checks, (\d+) failures")
CASE_LINE = re.compile(r"case (.+): (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(r"logic_reset: (\d+) failures, (\d+) unknown outputs")


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def build(folder, top, sources):
    """The compiled image of top from sources and the RTL, in folder."""
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        raise LogicError("no RTL in rtl/")
    image = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image]
    command += [os.path.join(ROOT, source) for source in sources] + rtl
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"iverilog: {error}")
    if result.returncode != 0 or result.stderr.strip():
        raise LogicError(f"iverilog, {top}: {result.stderr.strip() or result.returncode}")
    return image


def run(folder, image, name):
    """The output of one run, also left in folder as NAME.log."""
    try:
        result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise LogicError(f"vvp: {error}")
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp, {name}: exit status {result.returncode}")
    return result.stdout


# ------------------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------------------

def summary(lines, prefix, pattern):
    """The match of the one summary line, which must be the last line that
    begins with prefix."""
    own = [line for line in lines if line.startswith(prefix)]
    if not own:
        raise LogicError(f"no '{prefix}' summary; the run did not reach its end")
    if len(own) > 1:
        raise LogicError(f"{len(own)} '{prefix}' lines where one summary is due")
    match = pattern.fullmatch(own[0])
    if not match:
        raise LogicError(f"unreadable summary: {own[0]}")
    return match


def bench_failures(text):
    """Failed checks of the logic bench. Every case must report once, and the
    case counts, the summary and the FAIL lines must agree."""
    lines = [line.strip() for line in text.splitlines()]
    checks, failures = (int(value) for value in summary(lines, "logic_bench:", BENCH_SUMMARY).groups())
    reported = {}
    for line in lines:
        if line.startswith("case "):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise LogicError(f"unreadable case line: {line}")
            name = match.group(1)
            if name in reported:
                raise LogicError(f"case '{name}' reported twice")
            reported[name] = (int(match.group(2)), int(match.group(3)))
    missing = [name for name in CASES if name not in reported]
    if missing:
        raise LogicError(f"case(s) not reported: {', '.join(missing)}")
    unknown = [name for name in reported if name not in CASES]
    if unknown:
        raise LogicError(f"unknown case(s): {', '.join(unknown)}")
    if any(count == 0 for count, _ in reported.values()):
        raise LogicError("a case made no check")
    if sum(count for count, _ in reported.values()) != checks:
        raise LogicError("the cases' checks do not add up to the summary")
    if sum(failed for _, failed in reported.values()) != failures:
        raise LogicError("the cases' failures do not add up to the summary")
    listed = sum(line.startswith("FAIL ") for line in lines)
    if listed != failures:
        raise LogicError(f"{listed} FAIL lines for {failures} failures")
    return failures


def reset_figures(text):
    """Failed checks and unknown output bits of the reset test."""
    lines = [line.strip() for line in text.splitlines()]
    failures, unknown = (int(value) for value in summary(lines, "logic_reset:", RESET_SUMMARY).groups())
    listed = sum(line.startswith("FAIL ") for line in lines)
    if listed != failures:
        raise LogicError(f"{listed} FAIL lines for {failures} reset failures")
    marked = sum(line.startswith("UNKNOWN ") for line in lines)
    if (marked == 0) != (unknown == 0) or unknown > marked or unknown > 21:
        raise LogicError(f"{marked} UNKNOWN lines for {unknown} unknown outputs")
    return failures, unknown


def failed_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        os.makedirs(folder, exist_ok=True)
        bench = run(folder, build(folder, "logic_bench", BENCH_SOURCES), "logic_bench")
        reset = run(folder, build(folder, "logic_reset", RESET_SOURCES), "logic_reset")
        failures = bench_failures(bench)
        reset_failures, unknown = reset_figures(reset)
    except (OSError, LogicError) as error:
        print(f"logic.py: {error}")
        return 1
    for line in failed_lines(bench) + failed_lines(reset):
        print(line, file=sys.stderr)
    print(f"failures = {failures + reset_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
