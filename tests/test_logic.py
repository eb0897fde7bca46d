# ==============================================================================
# test_logic.py    directed and random logic cases in Icarus
# ==============================================================================

import functools
import glob
import math
import os
import re
import shutil
import subprocess
import tempfile
from fractions import Fraction

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCH = os.path.join(ROOT, "tests", "logic", "logic_directed.sv")

RANDOM_FRAMES = 200
DIRECTED_PASSES = 37

FRAME_LINE = re.compile(
    r"frame (\d+) decisions ([0-9a-f]{8}) residue (\d+) trim (\d+) "
    r"count (\d+) sum (-?\d+) code (\d+)")


# ------------------------------------------------------------------------------
# Conversion formula
# ------------------------------------------------------------------------------

def expected_frame(decisions, residue, trim):
    """N, S and CODE of one frame, with D(i) in bit i - 1 of the word."""
    levels = [(decisions >> (i - 1)) & 1 for i in range(1, 33)]
    count = sum(levels)
    weighted = sum((32 - i) * (1 if level else -1) for i, level in enumerate(levels, 1))

    raw_offset = 32 * count + residue - 544 - Fraction(trim * weighted, 8192)
    gain = 1 - Fraction(33, 2) * trim / 131072
    value = 512 + raw_offset / gain
    code = min(max(math.floor(value + Fraction(1, 2)), 0), 1023)
    return count, weighted, code


def test_formula_known_answers():
    # D(9) negative and every other decision positive: N = 31, S = 450
    decisions = 0xFFFFFFFF & ~(1 << 8)
    assert expected_frame(decisions, 51, 66) == (31, 450, 1012)
    assert expected_frame(decisions, 32, 0) == (31, 450, 992)

    # the same frame with the gain term's sign flipped
    offset = 32 * 31 + 51 - 544 - Fraction(66 * 450, 8192)
    flipped = 512 + offset / (1 + Fraction(33, 2) * 66 / 131072)
    assert math.floor(flipped + Fraction(1, 2)) == 1003


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_bench(rtl_dir, work_dir):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    sources = sorted(glob.glob(os.path.join(rtl_dir, "*.sv")))
    assert sources, f"no RTL in {rtl_dir}"
    image = os.path.join(work_dir, "logic_directed.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, BENCH] + sources, check=True)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
    return result.stdout


def frame_mismatches(output):
    """Random frames that disagree with the formula, and the count of frames."""
    frames = [line for line in output.splitlines() if line.startswith("frame ")]
    mismatches = []
    for index, line in enumerate(frames):
        match = FRAME_LINE.fullmatch(line.strip())
        if not match or int(match.group(1)) != index:
            mismatches.append(f"unreadable: {line}")
            continue
        _, decisions, residue, trim, count, weighted, code = match.groups()
        seen = (int(count), int(weighted), int(code))
        expected = expected_frame(int(decisions, 16), int(residue), int(trim))
        if seen != expected:
            mismatches.append(f"{line} (expected N, S, CODE {expected})")
    return mismatches, len(frames)


@functools.lru_cache(maxsize=None)
def bench_output():
    with tempfile.TemporaryDirectory() as work_dir:
        return run_bench(os.path.join(ROOT, "rtl"), work_dir)


def directed_failures(output):
    """Failure counts given by the bench's summary lines."""
    return [int(value) for value in
            re.findall(r"^logic_directed: (\d+) failures$", output, re.MULTILINE)]


def test_checks_reject_bad_output():
    line = "frame 0 decisions fffffeff residue 51 trim 66 count 31 sum 450 code 1012"
    assert frame_mismatches(line) == ([], 1)
    assert frame_mismatches(line.replace("code 1012", "code 1003"))[0]
    assert frame_mismatches(line.replace("sum 450", "sum 45O"))[0]
    assert frame_mismatches(line.replace("frame 0", "frame 1"))[0]
    assert frame_mismatches("")[1] == 0
    assert directed_failures("logic_directed: 0 failures\n") == [0]
    assert directed_failures("logic_directed: 0 failure") == []
    assert directed_failures("") == []


def test_directed_logic_cases():
    output = bench_output()
    print(output)
    assert directed_failures(output) == [0]
    assert "FAIL" not in output
    assert output.count("pass ") >= DIRECTED_PASSES


def test_random_frames():
    output = bench_output()
    mismatches, frames = frame_mismatches(output)
    assert frames == RANDOM_FRAMES
    assert not mismatches, "\n".join(mismatches)

    # the draw must reach both clamps and both ends of the trim range
    values = [FRAME_LINE.fullmatch(line.strip()).groups()
              for line in output.splitlines() if line.startswith("frame ")]
    codes = [int(value[6]) for value in values]
    trims = [int(value[3]) for value in values]
    assert 0 in codes and 1023 in codes
    assert min(trims) < 100 and max(trims) > 900
