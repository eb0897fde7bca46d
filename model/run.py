#!/usr/bin/env python3
# ==============================================================================
# run.py    the converter model in Icarus
# ==============================================================================
"""Runs the SystemVerilog model of the converter on a list of inputs.

convert() builds model/*.sv with the logic's RTL, converts the inputs back to
back with a parameter file and a trim code, and returns one row for each
input: the input, N, S, R and the output code. Run as a program it gives the
five function codes, the tester trim or the INL against OTA gain on a
parameter file:

    python3 model/run.py five PARAMS [--trim T]
    python3 model/run.py trim PARAMS
    python3 model/run.py sweep PARAMS OUT.csv
    python3 model/run.py keep PARAMS OUT --corner NAME

keep copies a parameter file that the model bench wrote to a committed file
with a line that names its generator.
"""

import argparse
import concurrent.futures
import glob
import math
import os
import re
import subprocess
import sys

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import linearity  # noqa: E402
import parameters  # noqa: E402

FIVE = (-0.39, -0.2, 10e-6, 0.2, 0.39)
DEFAULT_FRAME = (32, 1, 6)
SWEEP_GAINS_DB = (30, 35, 40, 45, 50, 55, 60, 65, 70)


# what the model's modules print before they stop
REFUSAL = re.compile(r"^assira_(analog|convert|transfer):", re.M)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def build(folder, frame=DEFAULT_FRAME, top="assira_convert"):
    """The compiled model in folder, for frame (M, cycles without DAC,
    residue bits), with assira_convert or assira_transfer as its top."""
    sources = sorted(glob.glob(os.path.join(HERE, "*.sv"))) + sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    target = os.path.join(folder, f"{top}.vvp")
    settings = []
    if top == "assira_convert":
        for name, value in zip(("M", "DAC_FREE", "RESIDUE_BITS"), frame):
            settings += ["-P", f"{top}.{name}={value}"]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top] + settings
                            + ["-o", target] + sources, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"iverilog: {result.stderr.strip() or result.returncode}")
    return target


def convert(folder, params_path, inputs, trim, name="model", frame=DEFAULT_FRAME):
    """Rows (vin, N, S, R, code) of the model's conversion of inputs."""
    folder = os.path.abspath(folder)
    compiled = build(folder, frame)
    # the model reads a copy without comments
    clean_path = os.path.join(folder, f"{name}_params.txt")
    parameters.write(clean_path, parameters.read(params_path))
    inputs_path = os.path.join(folder, f"{name}_inputs.txt")
    out_path = os.path.join(folder, f"{name}_codes.txt")
    with open(inputs_path, "w") as handle:
        handle.writelines(f"{level:.9g}\n" for level in inputs)
    result = subprocess.run(["vvp", "-n", compiled, f"+params={clean_path}", f"+inputs={inputs_path}",
                             f"+trim={trim}", f"+out={out_path}"], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or REFUSAL.search(result.stdout):
        raise ModelError(f"vvp: {result.stdout.strip()} {result.stderr.strip()}")
    rows = []
    with open(out_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 5:
                raise ModelError(f"unreadable line in {out_path}: {line.strip()}")
            rows.append((float(words[0]),) + tuple(int(w) for w in words[1:]))
    if len(rows) != len(inputs):
        raise ModelError(f"{len(rows)} codes for {len(inputs)} inputs")
    for (level, *_), planned in zip(rows, inputs):
        if abs(level - planned) > 1e-12 + 1e-8 * abs(planned):
            raise ModelError(f"a code of {level} V came where {planned} V was planned")
    return rows


def transfer_outputs(folder, params_path, cycles, name="transfer"):
    """The analog model's outputs at the end of each phase 1 and phase 2,
    as arrays vo1 and vo2, through the inputs cycles["vin"] and decisions
    cycles["d"] of the transfer deck."""
    folder = os.path.abspath(folder)
    compiled = build(folder, top="assira_transfer")
    clean_path = os.path.join(folder, f"{name}_params.txt")
    parameters.write(clean_path, parameters.read(params_path))
    sequence_path = os.path.join(folder, f"{name}_sequence.txt")
    with open(sequence_path, "w") as handle:
        handle.writelines(f"{level:.9g} {int(decision)}\n" for level, decision in zip(cycles["vin"], cycles["d"]))
    out_path = os.path.join(folder, f"{name}_outputs.txt")
    result = subprocess.run(["vvp", "-n", compiled, f"+params={clean_path}", f"+sequence={sequence_path}",
                             f"+out={out_path}"], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or REFUSAL.search(result.stdout):
        raise ModelError(f"vvp: {result.stdout.strip()} {result.stderr.strip()}")
    rows = []
    with open(out_path) as handle:
        for line in handle:
            words = line.split()
            try:
                if len(words) != 3 or int(words[0]) != len(rows) + 1:
                    raise ValueError
                rows.append((float(words[1]), float(words[2])))
            except ValueError:
                raise ModelError(f"unreadable line in {out_path}: {line.strip()}") from None
    if len(rows) != len(cycles["vin"]):
        raise ModelError(f"{len(rows)} cycles written for {len(cycles['vin'])}")
    vo1, vo2 = (numpy.array(column) for column in zip(*rows))
    return vo1, vo2


# ------------------------------------------------------------------------------
# Ramp, INL and trim
# ------------------------------------------------------------------------------

def ramp(span, steps_per_lsb=linearity.STEPS_PER_LSB_MIN):
    """Full scale, -VR up to one step short of +VR, at steps_per_lsb."""
    count = 1024 * steps_per_lsb
    return -span + numpy.arange(count) * 2 * span / count


def linearity_figures(folder, params_path):
    """Untrimmed and trimmed INL of the model, with the trim, missing codes
    and backward steps. Where the search picks a trim other than zero, the
    ramp is converted again through the RTL at that trim, whose codes must
    equal the search's."""
    span = parameters.read(params_path)["span"]
    levels = ramp(span)
    rows = numpy.array(convert(folder, params_path, levels, 0, "ramp_untrimmed"))
    count, weighted, residue, codes = (rows[:, k].astype(int) for k in (1, 2, 3, 4))
    if not numpy.array_equal(codes, linearity.output_codes(count, weighted, residue, 0)):
        raise ModelError("the RTL's raw codes differ from the output formula")
    trim, trimmed = linearity.trim_search(levels, count, weighted, residue, span)
    codes_trimmed = codes
    if trim != 0:
        rows_trimmed = numpy.array(convert(folder, params_path, levels, trim, "ramp_trimmed"))
        if not numpy.array_equal(rows_trimmed[:, 1:4], rows[:, 1:4]):
            raise ModelError("the trim changed N, S or R")
        codes_trimmed = rows_trimmed[:, 4].astype(int)
        if not numpy.array_equal(codes_trimmed, linearity.output_codes(count, weighted, residue, trim)):
            raise ModelError("the RTL's trimmed codes differ from the output formula")
    return {"inl_untrimmed_lsb": linearity.max_inl(levels, codes, span),
            "inl_trimmed_lsb": linearity.max_inl(levels, codes_trimmed, span),
            "trim": trim,
            "missing_codes_untrimmed": linearity.missing_codes(codes),
            "missing_codes_trimmed": linearity.missing_codes(codes_trimmed),
            "backward_steps_trimmed": linearity.backward_steps(codes_trimmed)}, levels, codes, codes_trimmed


def with_gain(params, gain_db):
    """params with the OTA curve replaced by a straight line of gain_db,
    keeping its offset, and no leak beyond it."""
    changed = dict(params)
    for k in range(1, parameters.POLY_ORDER + 1):
        changed[f"curve{k}"] = 0.0
    for k in range(1, parameters.LEAK_ORDER + 1):
        changed[f"leak{k}"] = 0.0
    changed["curve1"] = -10 ** (-gain_db / 20)
    return changed


def sweep_point(job):
    folder, path = job
    return linearity_figures(folder, path)[0]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="model/run.py")
    parser.add_argument("action", choices=("five", "trim", "sweep", "keep"))
    parser.add_argument("params")
    parser.add_argument("out", nargs="?")
    parser.add_argument("--trim", type=int, default=13)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model"))
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)
    try:
        if args.action == "five":
            for level, count, weighted, residue, code in convert(args.folder, args.params, FIVE, args.trim, "five"):
                ideal = math.floor(512 * level / parameters.read(args.params)["span"] + 512)
                print(f"vin = {level:+.6f} V  N = {count:2d}  S = {weighted:4d}  R = {residue:2d}  "
                      f"code = {code:4d}  ideal = {ideal:4d}")
        elif args.action == "keep":
            if not args.out:
                parser.error("keep needs OUT")
            kept = parameters.read(args.params)
            parameters.write(args.out, kept)
            with open(args.out) as handle:
                body = handle.read()
            with open(args.out, "w") as handle:
                handle.write(f"# Generated by `python3 model/run.py keep` (make params) from the parameter file\n"
                             f"# that the model bench wrote at the {args.corner} corner.\n" + body)
        elif args.action == "trim":
            figures = linearity_figures(args.folder, args.params)[0]
            print(f"trim T = {figures['trim']}")
            print(f"INL before trim = {figures['inl_untrimmed_lsb']:.3f} LSB")
            print(f"INL after trim = {figures['inl_trimmed_lsb']:.3f} LSB")
        else:
            if not args.out:
                parser.error("sweep needs OUT.csv")
            base = parameters.read(args.params)
            jobs = []
            for gain_db in SWEEP_GAINS_DB:
                folder = os.path.join(args.folder, f"{gain_db}db")
                os.makedirs(folder, exist_ok=True)
                path = os.path.join(folder, "params.txt")
                parameters.write(path, with_gain(base, gain_db))
                jobs.append((folder, path))
            with concurrent.futures.ProcessPoolExecutor(max_workers=4) as pool:
                results = list(pool.map(sweep_point, jobs))
            with open(args.out, "w") as handle:
                handle.write(f"# Generated by `make sweep` (model/run.py sweep) from {args.params}\n")
                handle.write("gain_db,trim,inl_untrimmed_lsb,inl_trimmed_lsb,missing_codes_untrimmed,"
                             "missing_codes_trimmed,backward_steps_trimmed\n")
                for gain_db, figures in zip(SWEEP_GAINS_DB, results):
                    line = (f"{gain_db},{figures['trim']},{figures['inl_untrimmed_lsb']:.4f},"
                            f"{figures['inl_trimmed_lsb']:.4f},{figures['missing_codes_untrimmed']},"
                            f"{figures['missing_codes_trimmed']},{figures['backward_steps_trimmed']}")
                    handle.write(line + "\n")
                    print(line)
    except (OSError, ModelError, parameters.ParameterError, linearity.LinearityError) as error:
        print(f"model/run.py: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
