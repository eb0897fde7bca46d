# ==============================================================================
# test_wake.py    known-answer tests of the wake bench's command
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import runs  # noqa: E402
import wake  # noqa: E402

A = "start_ns = 863.5\nrelease_s = 1.37e-07\nbusy_s = 1.0006e-06\ncode_1 = 830\ncode_2 = 831\n"
B = "start_ns = 801.1\nrelease_s = 9.995e-07\nbusy_s = 1.8006e-06\ncode_1 = 833\n"


def test_gather_reads_each_release_in_its_place():
    values = wake.gather([A, B])
    assert values == {"code_first_a": 830, "code_settled": 831, "start_a_ns": 863.5,
                      "release_a_s": 1.37e-07, "busy_a_s": 1.0006e-06,
                      "code_first_b": 833, "start_b_ns": 801.1}


def test_gather_fails_with_the_releases_swapped_or_a_code_missing():
    with pytest.raises(measure.MeasureError):
        wake.gather([B, A])
    with pytest.raises(measure.MeasureError):
        wake.gather([A, B.replace("code_1 = 833\n", "")])
    with pytest.raises(measure.MeasureError):
        wake.gather([A.replace("busy_s = 1.0006e-06", "busy_s = nan"), B])
    with pytest.raises(runs.BenchError):
        wake.gather([A])


def test_release_b_falls_just_before_a_clock_edge():
    period = 100e-9
    (_, release_a, _, _), (_, release_b, _, _) = wake.RELEASES
    assert release_b % period == pytest.approx(period - 0.5e-9)
    assert release_a % period == pytest.approx(37e-9)


def test_plan_reads_two_codes_after_release_a_and_one_after_b():
    assert [(name, params["codes"]) for name, _, params in wake.plan()] == [("release_a", 2), ("release_b", 1)]
