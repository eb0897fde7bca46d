# ==============================================================================
# test_measure.py    known-answer tests of the bench measurements
# ==============================================================================

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

MEASURE = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_ideal_codes_of_the_five_inputs():
    inputs = [-0.39, -0.2, 10e-6, 0.2, 0.39]
    assert [measure.ideal_code(vin, 0.4) for vin in inputs] == [12, 256, 512, 768, 1011]


def test_code_error_catches_factor_two_and_sign():
    inputs = [-0.2, 0.2]
    assert measure.max_code_error([256, 768], inputs, 0.4) == 0
    assert measure.max_code_error([384, 640], inputs, 0.4) == 128
    assert measure.max_code_error([768, 256], inputs, 0.4) == 512


def test_code_error_picks_the_worst_in_either_order():
    inputs = [-0.2, 0.2]
    assert measure.max_code_error([250, 770], inputs, 0.4) == 6
    assert measure.max_code_error([254, 775], inputs, 0.4) == 7


def test_conv_figures_from_a_log():
    log = "\n".join(
        ["span_v = 0.4"]
        + [f"vin_{k} = {v}" for k, v in enumerate([-0.39, -0.2, 1e-05, 0.2, 0.39], 1)]
        + [f"code_{k} = {c}" for k, c in enumerate([12, 256, 512, 768, 1011], 1)]
        + [f"raw_{k} = {c}" for k, c in enumerate([12, 256, 544, 768, 1011], 1)]
    )
    figures = measure.conv(measure.read_values(log), ".")
    assert figures == {"max_error_lsb": 0, "raw_max_error_lsb": 32}


def test_conv_fails_on_a_missing_code():
    log = "span_v = 0.4\n" + "\n".join(f"vin_{k} = 0.1\ncode_{k} = 768\nraw_{k} = 768" for k in range(1, 5))
    with pytest.raises(measure.MeasureError):
        measure.conv(measure.read_values(log), ".")


def test_conv_fails_on_a_garbled_code():
    log = "span_v = 0.4\n" + "\n".join(f"vin_{k} = 0.1\ncode_{k} = 768\nraw_{k} = 768" for k in range(1, 6))
    log = log.replace("code_3 = 768", "code_3 = ")
    with pytest.raises(measure.MeasureError):
        measure.conv(measure.read_values(log), ".")


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def test_wake_takes_the_worse_release_in_either_order():
    base = {"code_settled": 600.0, "start_a_ns": 863.0, "start_b_ns": 800.5}
    first = measure.wake(dict(base, code_first_a=603.0, code_first_b=601.0), ".")
    second = measure.wake(dict(base, code_first_a=599.0, code_first_b=604.0,
                               start_a_ns=700.0, start_b_ns=900.0), ".")
    assert first == {"first_error_lsb": 3.0, "start_ns": 863.0}
    assert second == {"first_error_lsb": 4.0, "start_ns": 900.0}


def test_wake_fails_without_the_settled_code():
    with pytest.raises(measure.MeasureError):
        measure.wake({"code_first_a": 1.0, "code_first_b": 1.0, "start_a_ns": 1.0, "start_b_ns": 1.0}, ".")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def exponential(tau, step=0.2, start=1e-6, ringing=False):
    times = [start + k * 0.05e-9 for k in range(4000)]
    levels = []
    for time in times:
        decay = math.exp(-(time - start) / tau)
        sign = math.cos(2 * math.pi * (time - start) / (4 * tau)) if ringing else 1.0
        levels.append(step - step * decay * sign)
    return times, levels


def test_settling_of_a_known_time_constant():
    tau = 4e-9
    times, levels = exponential(tau)
    found = measure.settle_time(times, levels, 1e-6, 0.2, 0.2, 0.0005)
    assert found == pytest.approx(tau * math.log(2000), abs=0.1e-9)


def test_settling_tells_time_constants_apart():
    fast = measure.settle_time(*exponential(2e-9), 1e-6, 0.2, 0.2, 0.0005)
    slow = measure.settle_time(*exponential(4e-9), 1e-6, 0.2, 0.2, 0.0005)
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_settling_counts_the_last_excursion_of_ringing():
    tau = 4e-9
    monotonic = measure.settle_time(*exponential(tau), 1e-6, 0.2, 0.2, 0.0005)
    ringing = measure.settle_time(*exponential(tau, ringing=True), 1e-6, 0.2, 0.2, 0.0005)
    assert ringing <= monotonic
    assert ringing > 0.8 * monotonic


def test_settling_of_a_negative_step():
    times, levels = exponential(4e-9, step=-0.2)
    found = measure.settle_time(times, levels, 1e-6, -0.2, -0.2, 0.0005)
    assert found == pytest.approx(4e-9 * math.log(2000), abs=0.1e-9)


def test_settling_from_a_file(tmp_path):
    times, levels = exponential(4e-9)
    (tmp_path / "settle.txt").write_text("".join(f"{t:.12e} {v:.9e}\n" for t, v in zip(times, levels)))
    values = {"step_start_s": 1e-6, "final_s": 1.19e-6, "final_v": 0.2, "step_v": 0.2}
    figures = measure.integ_settle(values, str(tmp_path))
    assert figures["settle_ns"] == pytest.approx(4 * math.log(2000), abs=0.1)


def test_settling_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "settle.txt").write_text("1e-6 0.1\n2e-6 zero\n")
    with pytest.raises(measure.MeasureError):
        measure.integ_settle({"step_start_s": 1e-6, "final_s": 1.19e-6, "final_v": 0.2, "step_v": 0.2}, str(tmp_path))


def test_settling_fails_without_a_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.integ_settle({"step_start_s": 1e-6, "final_s": 1.19e-6, "final_v": 0.2, "step_v": 0.2}, str(tmp_path))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_nothing_and_fails_without_a_log(tmp_path):
    result = subprocess.run([sys.executable, MEASURE, "wake"], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(
        "code_first_a = 601\ncode_first_b = 598\ncode_settled = 600\nstart_a_ns = 863\nstart_b_ns = 800.5\n")
    result = subprocess.run([sys.executable, MEASURE, "wake"], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert "first_error_lsb = 2" in result.stdout
    assert "start_ns = 863" in result.stdout


def test_settling_interpolates_between_coarse_samples():
    tau = 4e-9
    times = [1e-6 + k * 2e-9 for k in range(60)]
    levels = [0.2 - 0.2 * math.exp(-(t - 1e-6) / tau) for t in times]
    found = measure.settle_time(times, levels, 1e-6, 0.2, 0.2, 0.0005)
    assert found == pytest.approx(tau * math.log(2000), abs=0.6e-9)


def test_settling_fails_when_the_band_is_never_reached():
    times, levels = exponential(4e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, levels, 1e-6, 0.25, 0.2, 0.0005)


def test_settling_ignores_what_follows_the_final_sample(tmp_path):
    times, levels = exponential(4e-9)
    levels = [v if t <= 1.19e-6 else v - 0.05 for t, v in zip(times, levels)]
    (tmp_path / "settle.txt").write_text("".join(f"{t:.12e} {v:.9e}\n" for t, v in zip(times, levels)))
    values = {"step_start_s": 1e-6, "final_s": 1.19e-6, "final_v": 0.2, "step_v": 0.2}
    figures = measure.integ_settle(values, str(tmp_path))
    assert figures["settle_ns"] == pytest.approx(4 * math.log(2000), abs=0.1)
