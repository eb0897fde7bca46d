#!/usr/bin/env python3
# ==============================================================================
# measure.py    figures of the whole-circuit and settling benches
# ==============================================================================
"""Figures computed from what a bench printed or wrote.

Each bench echoes its raw values as ``name = number`` lines into its log, or
writes a waveform with wrdata. This module turns them into the figures that
the specification's rows judge and prints them as ``name = number``. A
missing or unreadable value raises MeasureError, so no figure is printed.
"""

import math
import os
import re
import sys

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FULL_SCALE_CODES = 512


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return values


def need(values, name):
    if name not in values:
        raise MeasureError(f"{name} was not printed")
    value = values[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value


def read_waveform(path):
    times, levels = [], []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if not fields:
                    continue
                try:
                    time, level = float(fields[0]), float(fields[1])
                except (ValueError, IndexError):
                    if times:
                        raise MeasureError(f"unreadable line in {path}: {line.strip()}")
                    continue
                times.append(time)
                levels.append(level)
    except OSError as error:
        raise MeasureError(f"no waveform: {error}")
    if len(times) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return times, levels


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def ideal_code(vin, vr):
    """floor(512 Vin / VR + 512), the code of an ideal converter."""
    if vr <= 0:
        raise MeasureError("reference span must be positive")
    return math.floor(FULL_SCALE_CODES * vin / vr + FULL_SCALE_CODES)


def max_code_error(codes, inputs, vr):
    if not codes or len(codes) != len(inputs):
        raise MeasureError("codes and inputs do not pair up")
    return max(abs(code - ideal_code(vin, vr)) for code, vin in zip(codes, inputs))


def settle_time(times, levels, start, final, step, accuracy):
    """Time from start until the level stays within accuracy * |step| of final.

    The entry into the band is interpolated between the last sample outside it
    and the next one, because the simulator's steps grow as the error shrinks.
    """
    if step == 0:
        raise MeasureError("no step to settle")
    band = accuracy * abs(step)
    last_outside = None
    for index, (time, level) in enumerate(zip(times, levels)):
        if time >= start and abs(level - final) > band:
            last_outside = index
    if last_outside is None:
        return 0.0
    if last_outside + 1 == len(times):
        raise MeasureError("the level never enters the band")
    time_out, time_in = times[last_outside], times[last_outside + 1]
    error_out = abs(levels[last_outside] - final) - band
    error_in = abs(levels[last_outside + 1] - final) - band
    entry = time_out + (time_in - time_out) * error_out / (error_out - error_in)
    return entry - start


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def conv(values, run_dir):
    vr = need(values, "span_v")
    inputs = [need(values, f"vin_{k}") for k in range(1, 6)]
    codes = [need(values, f"code_{k}") for k in range(1, 6)]
    raws = [need(values, f"raw_{k}") for k in range(1, 6)]
    return {
        "max_error_lsb": max_code_error(codes, inputs, vr),
        "raw_max_error_lsb": max_code_error(raws, inputs, vr),
    }


def wake(values, run_dir):
    settled = need(values, "code_settled")
    errors = [abs(need(values, name) - settled) for name in ("code_first_a", "code_first_b")]
    starts = [need(values, name) for name in ("start_a_ns", "start_b_ns")]
    return {"first_error_lsb": max(errors), "start_ns": max(starts)}


def integ_settle(values, run_dir):
    start = need(values, "step_start_s")
    end = need(values, "final_s")
    final = need(values, "final_v")
    step = need(values, "step_v")
    times, levels = read_waveform(os.path.join(run_dir, "settle.txt"))
    if times[-1] < end or end <= start:
        raise MeasureError("waveform does not cover the step")
    kept = [(t, v) for t, v in zip(times, levels) if t <= end]
    times, levels = [t for t, _ in kept], [v for _, v in kept]
    return {"settle_ns": settle_time(times, levels, start, final, step, 0.0005) * 1e9}


BENCHES = {"conv": conv, "wake": wake, "integ_settle": integ_settle}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(run_dir, "run.log")) as handle:
            values = read_values(handle.read())
        figures = BENCHES[argv[1]](values, run_dir)
    except (OSError, MeasureError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
