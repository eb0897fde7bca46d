# ==============================================================================
# test_logic_bench.py    the logic bench's runner and a run of both benches
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402


def bench_text(failed_case=None, failures=0):
    lines = []
    for index, name in enumerate(logic.CASES):
        failed = failures if name == failed_case else 0
        lines += [f"FAIL {name}: check {k}" for k in range(failed)]
        lines.append(f"case {name}: {10 + index} checks, {failed} failures")
    checks = sum(10 + index for index in range(len(logic.CASES)))
    lines.append(f"logic_bench: {checks} checks, {failures} failures")
    return "\n".join(lines) + "\n"


RESET = ("UNKNOWN samp at 6.0 ns with PD high in reset\n"
         "UNKNOWN samp at 6.0 ns with PD low in reset\n"
         "UNKNOWN OVERRUN at 6.0 ns with PD low in reset\n"
         "logic_reset: 0 failures, 2 unknown outputs\n")


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_bench_failures_known_answers():
    assert logic.bench_failures(bench_text()) == 0
    assert logic.bench_failures(bench_text("ramp", 3)) == 3
    assert logic.bench_failures(bench_text("enables", 12)) == 12


def test_bench_output_that_must_fail():
    text = bench_text("ramp", 3)
    garbled = [
        text.replace("3 failures\n", "3 failure\n", 1),
        text.replace("logic_bench: 231 checks, 3 failures", "logic_bench: 231 checks, 2 failures"),
        text.replace("logic_bench: 231 checks", "logic_bench: 23I checks"),
        text.replace("FAIL ramp: check 2\n", ""),
        text.replace("case ramp: 22 checks", "case ramp: 0 checks"),
        text.replace("case enables: 23 checks, 0 failures\n", ""),
        text.replace("case enables:", "case enable:"),
        text + "case ramp: 22 checks, 3 failures\n",
        text + "logic_bench: 231 checks, 3 failures\n",
        text.replace("logic_bench: 231 checks, 3 failures\n", "logic_bench: time-out after 400000 edges\n"),
        text.replace("logic_bench: 231 checks, 3 failures\n", ""),
        "",
    ]
    assert "logic_bench: 231 checks, 3 failures" in text
    for case in garbled:
        with pytest.raises(logic.LogicError):
            logic.bench_failures(case)


def test_reset_figures_known_answer_and_bad_output():
    assert logic.reset_figures(RESET) == (0, 2)
    assert logic.reset_figures("logic_reset: 0 failures, 0 unknown outputs\n") == (0, 0)
    assert logic.reset_figures("FAIL PD low in reset: the frame gave no code\n"
                               "logic_reset: 1 failures, 0 unknown outputs\n") == (1, 0)
    for case in [RESET.replace("2 unknown", "4 unknown"),
                 RESET.replace("0 failures", "1 failures"),
                 RESET.replace("2 unknown outputs", "two unknown outputs"),
                 "logic_reset: 0 failures, 1 unknown outputs\n",
                 "UNKNOWN trk at 6.0 ns with PD low in reset\nlogic_reset: 0 failures, 0 unknown outputs\n",
                 RESET.replace("logic_reset:", "logic reset:"),
                 "logic_reset: time-out\n",
                 ""]:
        with pytest.raises(logic.LogicError):
            logic.reset_figures(case)


# ------------------------------------------------------------------------------
# Both benches on the RTL
# ------------------------------------------------------------------------------

def test_logic_bench_and_reset_test_pass(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
