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


SUMMING_NODES = "sum_p_cycle1_v = 0.42\nsum_n_cycle1_v = 0.40\nvcmi_cycle1_v = 0.38\n"


def test_conv_figures_from_a_log():
    log = SUMMING_NODES + "\n".join(
        ["span_v = 0.4"]
        + [f"vin_{k} = {v}" for k, v in enumerate([-0.39, -0.2, 1e-05, 0.2, 0.39], 1)]
        + [f"code_{k} = {c}" for k, c in enumerate([12, 256, 512, 768, 1011], 1)]
        + [f"raw_{k} = {c}" for k, c in enumerate([12, 256, 544, 768, 1011], 1)]
    )
    figures = measure.conv(measure.read_values(log), ".")
    assert figures["max_error_lsb"] == 0
    assert figures["raw_max_error_lsb"] == 32
    assert figures["sum_cm_cycle1_v"] == pytest.approx(0.41)
    assert figures["sum_cm_offset_mv"] == pytest.approx(30.0)


def test_conv_summing_node_offset_keeps_its_sign():
    log = SUMMING_NODES.replace("vcmi_cycle1_v = 0.38", "vcmi_cycle1_v = 0.44") + "\n".join(
        ["span_v = 0.4"] + [f"vin_{k} = 0.2\ncode_{k} = 768\nraw_{k} = 768" for k in range(1, 6)]
    )
    figures = measure.conv(measure.read_values(log), ".")
    assert figures["sum_cm_offset_mv"] == pytest.approx(-30.0)


def test_conv_fails_on_a_missing_code():
    log = SUMMING_NODES + "span_v = 0.4\n" + "\n".join(
        f"vin_{k} = 0.1\ncode_{k} = 768\nraw_{k} = 768" for k in range(1, 5))
    with pytest.raises(measure.MeasureError):
        measure.conv(measure.read_values(log), ".")


def test_conv_fails_on_a_garbled_code():
    log = SUMMING_NODES + "span_v = 0.4\n" + "\n".join(
        f"vin_{k} = 0.1\ncode_{k} = 768\nraw_{k} = 768" for k in range(1, 6))
    log = log.replace("code_3 = 768", "code_3 = ")
    with pytest.raises(measure.MeasureError):
        measure.conv(measure.read_values(log), ".")


def test_conv_fails_without_the_summing_nodes():
    log = "span_v = 0.4\n" + "\n".join(
        f"vin_{k} = 0.2\ncode_{k} = 768\nraw_{k} = 768" for k in range(1, 6))
    with pytest.raises(measure.MeasureError):
        measure.conv(measure.read_values(log), ".")
    with pytest.raises(measure.MeasureError):
        measure.conv(measure.read_values(log + "\nsum_p_cycle1_v = 0.4\nsum_n_cycle1_v = 0.4"), ".")


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

RELEASE_S = 137e-9
FRAME_START_S = 1000e-9


def steady(level):
    return lambda t: level


def decaying(final, step, tau):
    return lambda t: final + (step * math.exp(-(t - RELEASE_S) / tau) if t > RELEASE_S else step)


def write_common_mode(folder, vcmo, vcmi, outcm, end=8e-6):
    lines = []
    for k in range(int(end / 1e-9) + 1):
        t = k * 1e-9
        lines.append(f"{t:.9e} {vcmo(t):.9e} {vcmi(t):.9e} {outcm(t) + 0.1:.9e} {outcm(t) - 0.1:.9e}")
    (folder / "cm.txt").write_text("\n".join(lines) + "\n")


WAKE_TIMES = {"release_a_s": RELEASE_S, "busy_a_s": FRAME_START_S}


def test_wake_takes_the_worse_release_in_either_order(tmp_path):
    write_common_mode(tmp_path, steady(0.54), steady(0.3), steady(0.55))
    base = dict(WAKE_TIMES, code_settled=600.0, start_a_ns=863.0, start_b_ns=800.5)
    first = measure.wake(dict(base, code_first_a=603.0, code_first_b=601.0), tmp_path)
    second = measure.wake(dict(base, code_first_a=599.0, code_first_b=604.0,
                               start_a_ns=700.0, start_b_ns=900.0), tmp_path)
    # steady levels count from the first cycle end after release, 199 ns
    assert first == {"first_error_lsb": 3.0, "start_ns": 863.0, "cm_settle_ns": pytest.approx(62.0)}
    assert second == {"first_error_lsb": 4.0, "start_ns": 900.0, "cm_settle_ns": pytest.approx(62.0)}


def test_wake_fails_without_the_settled_code(tmp_path):
    write_common_mode(tmp_path, steady(0.54), steady(0.3), steady(0.55))
    with pytest.raises(measure.MeasureError):
        measure.wake(dict(WAKE_TIMES, code_first_a=1.0, code_first_b=1.0,
                          start_a_ns=1.0, start_b_ns=1.0), tmp_path)


def test_common_mode_settling_known_answer(tmp_path):
    # 50 mV decaying with 100 ns is within 5 mV 230 ns after release, so from
    # the cycle end at 399 ns on
    write_common_mode(tmp_path, decaying(0.54, 0.05, 100e-9), steady(0.3), steady(0.55))
    assert measure.wake_common_mode(WAKE_TIMES, tmp_path) == pytest.approx(262.0)


def test_common_mode_settling_takes_the_worst_in_either_order(tmp_path):
    write_common_mode(tmp_path, decaying(0.54, 0.05, 100e-9), decaying(0.3, -0.05, 50e-9), steady(0.55))
    assert measure.wake_common_mode(WAKE_TIMES, tmp_path) == pytest.approx(262.0)
    write_common_mode(tmp_path, decaying(0.54, -0.05, 50e-9), decaying(0.3, 0.05, 100e-9), steady(0.55))
    assert measure.wake_common_mode(WAKE_TIMES, tmp_path) == pytest.approx(262.0)


def test_output_common_mode_counts(tmp_path):
    # 20 mV decaying with 300 ns is within 5 mV 416 ns after release
    write_common_mode(tmp_path, steady(0.54), steady(0.3), decaying(0.55, 0.02, 300e-9))
    assert measure.wake_common_mode(WAKE_TIMES, tmp_path) == pytest.approx(462.0)


def test_common_mode_not_settled_counts_as_the_frame_start(tmp_path):
    write_common_mode(tmp_path, steady(0.54), decaying(0.3, 0.05, 10e-6), steady(0.55))
    assert measure.wake_common_mode(WAKE_TIMES, tmp_path) == pytest.approx(863.0)


def test_common_mode_fails_on_a_missing_or_garbled_waveform(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.wake_common_mode(WAKE_TIMES, tmp_path)
    write_common_mode(tmp_path, steady(0.54), steady(0.3), steady(0.55))
    text = (tmp_path / "cm.txt").read_text().replace("5.400000000e-01", "0.54x", 1)
    (tmp_path / "cm.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.wake_common_mode(WAKE_TIMES, tmp_path)


def test_common_mode_fails_on_a_short_waveform(tmp_path):
    write_common_mode(tmp_path, steady(0.54), steady(0.3), steady(0.55), end=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_common_mode(WAKE_TIMES, tmp_path)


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
    (tmp_path / "run.log").write_text("")
    sleep_run(tmp_path)
    result = subprocess.run([sys.executable, MEASURE, "pd"], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert result.stdout == "vdda_ua = 0.598\n"


def test_command_refuses_the_command_benches(tmp_path):
    (tmp_path / "run.log").write_text("")
    for bench in ("conv", "wake"):
        result = subprocess.run([sys.executable, MEASURE, bench], capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
        assert result.returncode == 2
        assert result.stdout == ""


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


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def write_columns(path, times_ns, *columns):
    rows = zip([ns * 1e-9 for ns in times_ns], *columns)
    path.write_text("".join(" ".join(f"{value: .8e}" for value in row) + " \n" for row in rows))


def damage(path, broken):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    time, *levels = lines[middle].split()
    fields = {
        "word": [time, "zero", *levels[1:]],
        "short": [time, *levels[1:]],
        "nan": [time, "nan", *levels[1:]],
        "backwards": [lines[0].split()[0], *levels],
    }[broken]
    lines[middle] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def assert_fails(bench, run_dir, monkeypatch, capsys):
    with pytest.raises(measure.MeasureError):
        measure.BENCHES[bench]({}, str(run_dir))
    (run_dir / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    assert measure.main(["measure.py", bench]) != 0
    assert capsys.readouterr().out == ""


def test_time_average_weights_by_time():
    times = [0.0, 1.0, 2.0, 3.0, 10.0]
    levels = [1.0, 1.0, 1.0, 1.0, 1.0]
    assert measure.time_average(times, levels, 0.0, 10.0) == pytest.approx(1.0)
    levels = [1.0, 1.0, 1.0, 3.0, 3.0]
    assert measure.time_average(times, levels, 0.0, 10.0) == pytest.approx((2 + 2 + 21) / 10)
    assert measure.window_mean(times, levels, 0.0, 10.0) == pytest.approx(9 / 5)


def test_window_fails_outside_the_waveform():
    with pytest.raises(measure.MeasureError):
        measure.time_average([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 3.0)


def test_first_rise_interpolates_and_skips_falls():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.first_rise(times, [0.0, 0.0, 1.0, 1.0, 1.0], [0.5] * 5) == pytest.approx(1.5)
    assert measure.first_rise(times, [1.0, 0.0, 0.0, 0.0, 1.0], [0.5] * 5) == pytest.approx(3.5)
    assert measure.first_rise(times, [1.0, 1.0, 0.0, 0.0, 0.0], [0.5] * 5) is None


# ------------------------------------------------------------------------------
# Bias start-up
# ------------------------------------------------------------------------------

BIAS_FINALS = (0.70, 0.50, 0.45, 0.65, 0.55, 0.60)
STARTUP_NS = range(2251)


def output_levels(final, settled_ns, offsets=()):
    """Off until settled_ns, then final, shifted by (from_ns, to_ns, volts) offsets."""
    levels = []
    for ns in STARTUP_NS:
        level = final if ns > settled_ns else 0.0
        for first, last, offset in offsets:
            if first <= ns <= last:
                level = final + offset
        levels.append(level)
    return levels


def startup_run(run_dir, settled_ns=(600, 420, 500, 450, 380, 560), offsets=None,
                released=True, unit_current=10e-6):
    supply = 1.2
    offsets = offsets or {}
    outputs = [output_levels(final, settled, offsets.get(index, ()))
               for index, (final, settled) in enumerate(zip(BIAS_FINALS, settled_ns))]
    running = [ns >= 250 for ns in STARTUP_NS]
    power_down = [0.0 if released and on else supply for on in running]
    bias_current = [40e-6 if on else 5e-9 for on in running]
    unit = [unit_current if on else 0.0 for on in running]
    write_columns(run_dir / "startup.txt", STARTUP_NS, [supply] * len(STARTUP_NS), power_down,
                  *outputs, bias_current, unit)
    return run_dir


def test_bias_start_known_answer(tmp_path):
    figures = measure.bias_start({}, str(startup_run(tmp_path)))
    assert figures["startup_ns"] == pytest.approx(350, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(40)
    assert figures["ipd_na"] == pytest.approx(5)
    assert figures["iunit_ua"] == pytest.approx(10)
    assert [figures[f"{name}_v"] for name in measure.BIAS_OUTPUTS] == pytest.approx(BIAS_FINALS)


def test_bias_start_takes_the_last_output_in_either_order(tmp_path):
    first = measure.bias_start({}, str(startup_run(tmp_path, settled_ns=(600, 300, 300, 300, 300, 500))))
    second = measure.bias_start({}, str(startup_run(tmp_path, settled_ns=(500, 300, 300, 300, 300, 640))))
    assert first["startup_ns"] == pytest.approx(350, abs=1e-6)
    assert second["startup_ns"] == pytest.approx(390, abs=1e-6)


def test_bias_start_counts_a_late_excursion(tmp_path):
    run_dir = startup_run(tmp_path, settled_ns=(300,) * 6, offsets={5: [(500, 520, 0.05)]})
    assert measure.bias_start({}, str(run_dir))["startup_ns"] == pytest.approx(270, abs=1e-6)


def test_bias_start_band_is_one_percent_of_the_supply(tmp_path):
    # vbp stays 15 mV off until 650 ns, then 10 mV off until 700 ns, against a 12 mV band
    run_dir = startup_run(tmp_path, offsets={0: [(601, 650, 0.015), (651, 700, 0.010)]})
    assert measure.bias_start({}, str(run_dir))["startup_ns"] == pytest.approx(400, abs=1e-6)


@pytest.mark.parametrize("options", [
    {"released": False},
    {"unit_current": 0.0},
    {"settled_ns": (600, 420, 500, 2200, 380, 560)},
])
def test_bias_start_guards(tmp_path, monkeypatch, capsys, options):
    assert_fails("bias_start", startup_run(tmp_path, **options), monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Power-down current
# ------------------------------------------------------------------------------

def sleep_run(run_dir, ready_high_ns=None):
    times_ns = list(range(0, 1501, 2)) + list(range(1510, 2001, 10))
    current = [-100e-6 if ns < 1000 else -0.4e-6 if ns <= 1500 else -0.8e-6 for ns in times_ns]
    ready = [1.2 if ns == ready_high_ns else 0.0 for ns in times_ns]
    write_columns(run_dir / "sleep.txt", times_ns, current, ready)
    return run_dir


def test_pd_known_answer_weights_by_time(tmp_path):
    # 0.4 uA for 500 ns, a 10 ns step to 0.8 uA, then 0.8 uA for 490 ns
    figures = measure.pd({}, str(sleep_run(tmp_path)))
    assert figures == {"vdda_ua": pytest.approx((200 + 6 + 392) / 1000)}


def test_pd_ignores_ready_before_the_window(tmp_path):
    assert measure.pd({}, str(sleep_run(tmp_path, ready_high_ns=50)))["vdda_ua"] > 0


def test_pd_guard(tmp_path, monkeypatch, capsys):
    assert_fails("pd", sleep_run(tmp_path, ready_high_ns=500), monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Analog power
# ------------------------------------------------------------------------------

def supply_run(run_dir, busy_edges_ns=(1000,)):
    times_ns = range(0, 4501, 2)
    inside = [1000 <= ns <= 4400 for ns in times_ns]
    current = [-200e-6 if frame else -1e-3 for frame in inside]
    supply = [1.2 if frame else 1.1 for frame in inside]
    half = [0.6 * min(ns / 20, 1.0) for ns in times_ns]
    busy = [1.2 * (sum(ns >= edge for edge in busy_edges_ns) % 2) for ns in times_ns]
    write_columns(run_dir / "supply.txt", times_ns, current, supply, busy, half)
    return run_dir


def test_power_known_answer(tmp_path):
    assert measure.power({}, str(supply_run(tmp_path))) == {"vdda_uw": pytest.approx(240)}


@pytest.mark.parametrize("edges", [(1200,), (), (0, 500, 1500)])
def test_power_guards(tmp_path, monkeypatch, capsys, edges):
    # late, never, and high from the start with a fall at 0.5 us before a late rise
    assert_fails("power", supply_run(tmp_path, busy_edges_ns=edges), monkeypatch, capsys)


# ------------------------------------------------------------------------------
# OTA gain
# ------------------------------------------------------------------------------

def stairs(gains, span=0.4375):
    step = 2 * span / len(gains)
    vout = [-span + k * step for k in range(len(gains) + 1)]
    vin = [0.0]
    for gain in gains:
        vin.append(vin[-1] + step / gain)
    return vout, vin


def gains(changed=None):
    values = [2000.0] * 35
    for index, gain in (changed or {}).items():
        values[index] = gain
    return values


def test_staircase_gain_known_answer():
    figures = measure.staircase_gain(*stairs(gains({17: 3000.0})))
    assert figures["gain_min_db"] == pytest.approx(66.0206, abs=1e-4)
    assert figures["gain_zero_db"] == pytest.approx(69.5424, abs=1e-4)


def test_staircase_gain_picks_the_worst_in_either_order():
    first = measure.staircase_gain(*stairs(gains({3: 1000.0, 31: 1500.0})))
    second = measure.staircase_gain(*stairs(gains({3: 1500.0, 31: 1000.0})))
    assert first["gain_min_db"] == pytest.approx(60.0, abs=1e-6)
    assert second["gain_min_db"] == pytest.approx(60.0, abs=1e-6)


def test_staircase_gain_ignores_pairs_beyond_the_range():
    figures = measure.staircase_gain(*stairs(gains({0: 10.0, 34: 10.0})))
    assert figures["gain_min_db"] == pytest.approx(66.0206, abs=1e-4)


def test_staircase_gain_of_a_reversed_input_is_no_gain():
    vout, vin = stairs(gains())
    figures = measure.staircase_gain(vout, [-level for level in vin])
    assert figures["gain_min_db"] == pytest.approx(-100)


@pytest.mark.parametrize("span", [0.3, 0.6])
def test_staircase_gain_fails_on_a_short_or_sparse_walk(span):
    with pytest.raises(measure.MeasureError):
        measure.staircase_gain(*stairs(gains(), span=span))


def staircase_run(run_dir, vid_sign=1.0, span=0.4375):
    vout, vin = stairs(gains({17: 3000.0}), span=span)
    times_ns = [index / 5 for index in range(26501)]
    vod, vid = [], []
    for ns in times_ns:
        # stair k holds from 1700 + 100 k ns, with a kick in its first 50 ns
        k = min(max(math.floor((ns - 1700) / 100), 0), 35)
        kick = 1e-3 * (k % 2) if ns - 1700 - 100 * k < 50 else 0.0
        vod.append(vout[k])
        vid.append(vid_sign * (vin[k] + kick))
    write_columns(run_dir / "staircase.txt", times_ns, vod, vid)
    return run_dir


def test_ota_dc_known_answer(tmp_path):
    figures = measure.ota_dc({}, str(staircase_run(tmp_path)))
    assert figures["gain_min_db"] == pytest.approx(66.0206, abs=1e-3)
    assert figures["gain_zero_db"] == pytest.approx(69.5424, abs=1e-3)


def test_ota_dc_of_a_swapped_input_sign(tmp_path):
    figures = measure.ota_dc({}, str(staircase_run(tmp_path, vid_sign=-1.0)))
    assert figures["gain_min_db"] == pytest.approx(-100)


def test_ota_dc_guard(tmp_path, monkeypatch, capsys):
    assert_fails("ota_dc", staircase_run(tmp_path, span=0.3), monkeypatch, capsys)


# ------------------------------------------------------------------------------
# OTA and CMFB loops
# ------------------------------------------------------------------------------

AC_FREQS = [10 ** (3 + k / 20) for k in range(141)]


def write_table(path, *columns):
    path.write_text("".join(" ".join(f"{value: .8e}" for value in row) + " \n" for row in zip(*columns)))


def loop_gain(gain, poles):
    """Real and imaginary parts of gain / prod(1 + jf/pole) on the AC grid."""
    values = []
    for freq in AC_FREQS:
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * freq / pole
        values.append(value)
    return [value.real for value in values], [value.imag for value in values]


def two_pole(ugf, margin, first=10e3):
    """Gain and poles of a two-pole loop with a known crossing and phase margin."""
    rest = 180 - margin - math.degrees(math.atan(ugf / first))
    second = ugf / math.tan(math.radians(rest))
    return abs(1 + 1j * ugf / first) * abs(1 + 1j * ugf / second), (first, second)


def test_unity_crossing_of_a_two_pole_loop():
    gain, poles = two_pole(20e6, 60)
    found = measure.unity_crossing(AC_FREQS, *loop_gain(gain, poles))
    low = gain / abs((1 + 1e3j / poles[0]) * (1 + 1e3j / poles[1]))
    assert found["pm_deg"] == pytest.approx(60, abs=0.05)
    assert found["ugf_hz"] == pytest.approx(20e6, rel=1e-3)
    assert found["low_gain_db"] == pytest.approx(20 * math.log10(low), abs=1e-6)


def test_unity_crossing_unwraps_the_phase_past_180_degrees():
    # three poles at 1 MHz, each 200/3 degrees at the crossing
    ratio = math.tan(math.radians(200 / 3))
    found = measure.unity_crossing(AC_FREQS, *loop_gain((1 + ratio ** 2) ** 1.5, (1e6,) * 3))
    assert found["pm_deg"] == pytest.approx(-20, abs=0.1)
    assert found["ugf_hz"] == pytest.approx(ratio * 1e6, rel=1e-3)


def test_unity_crossing_of_a_positive_feedback_loop_fails():
    gain, poles = two_pole(20e6, 60)
    real, imag = loop_gain(gain, poles)
    with pytest.raises(measure.MeasureError):
        measure.unity_crossing(AC_FREQS, [-value for value in real], [-value for value in imag])


@pytest.mark.parametrize("gain", [0.5, 1e9])
def test_unity_crossing_fails_without_a_crossing(gain):
    # below 0 dB from the start, or above it up to 10 GHz
    poles = (10e3,) if gain < 1 else (1e12,)
    with pytest.raises(measure.MeasureError):
        measure.unity_crossing(AC_FREQS, *loop_gain(gain, poles))


LOOPS = {("dm", 1): (130e6, 75), ("dm", 2): (45e6, 85), ("cm", 1): (60e6, 50), ("cm", 2): (30e6, 65)}


def loop_run(run_dir, loops=LOOPS, offsets=(0.0, 0.0, 0.0)):
    """Both phases, with the outputs and summing nodes shifted by (cm, dm, sum) volts."""
    output_cm, output_dm, sum_cm = offsets
    for phase in (1, 2):
        levels = [0.6 + output_cm + output_dm / 2, 0.6 + output_cm - output_dm / 2, 0.6,
                  0.3 + sum_cm, 0.3 + sum_cm, 0.3]
        write_table(run_dir / f"levels_ph{phase}.txt", [0.6], *([level] for level in levels))
        for kind in ("dm", "cm"):
            gain, poles = two_pole(*loops[kind, phase])
            write_table(run_dir / f"loop_{kind}_ph{phase}.txt", AC_FREQS, *loop_gain(gain, poles))
    return run_dir


def test_ota_loop_known_answer(tmp_path):
    figures = measure.ota_loop({}, str(loop_run(tmp_path)))
    expected = {"dm_pm_deg": 75, "cm_pm_deg": 50, "dm_pm_ph1_deg": 75, "dm_pm_ph2_deg": 85,
                "cm_pm_ph1_deg": 50, "cm_pm_ph2_deg": 65}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(45, rel=1e-3)
    assert figures["ugf_ph1_mhz"] == pytest.approx(130, rel=1e-3)
    assert figures["cm_ugf_mhz"] == pytest.approx(30, rel=1e-3)
    gain, _ = two_pole(45e6, 85)
    assert figures["dm_loop_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)


def test_ota_loop_takes_the_worse_phase_in_either_order(tmp_path):
    swapped = {("dm", 1): LOOPS["dm", 2], ("dm", 2): LOOPS["dm", 1],
               ("cm", 1): LOOPS["cm", 2], ("cm", 2): LOOPS["cm", 1]}
    first = measure.ota_loop({}, str(loop_run(tmp_path)))
    second = measure.ota_loop({}, str(loop_run(tmp_path, loops=swapped)))
    for figures in (first, second):
        assert figures["dm_pm_deg"] == pytest.approx(75, abs=0.05)
        assert figures["cm_pm_deg"] == pytest.approx(50, abs=0.05)
    assert second["ugf_mhz"] == pytest.approx(130, rel=1e-3)
    assert second["cm_ugf_mhz"] == pytest.approx(60, rel=1e-3)


def test_ota_loop_passes_inside_the_operating_point_bands(tmp_path):
    figures = measure.ota_loop({}, str(loop_run(tmp_path, offsets=(-0.04, 0.008, 0.04))))
    assert figures["dm_pm_deg"] == pytest.approx(75, abs=0.05)


@pytest.mark.parametrize("offsets", [(0.06, 0.0, 0.0), (0.0, -0.012, 0.0), (0.0, 0.0, -0.06)])
def test_ota_loop_operating_point_guards(tmp_path, monkeypatch, capsys, offsets):
    assert_fails("ota_loop", loop_run(tmp_path, offsets=offsets), monkeypatch, capsys)


def test_ota_loop_guard_on_a_missing_crossing(tmp_path, monkeypatch, capsys):
    loop_run(tmp_path)
    write_table(tmp_path / "loop_cm_ph1.txt", AC_FREQS, *loop_gain(0.5, (10e3,)))
    assert_fails("ota_loop", tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Switch on-resistance
# ------------------------------------------------------------------------------

SWITCH_OHMS = {"samp": 540, "bottom": 550, "output": 530, "vrh": 600, "vrl": 190,
               "top_vcmi": 980, "top_sum": 240, "reset": 990}


def switch_run(run_dir, ohms=SWITCH_OHMS, changed=None, end_ns=700):
    """Each switch passes 0.5 V with a 0.6 V force, at ohms[class] or changed[(cycle, reading)]."""
    times_ns = range(end_ns + 1)
    levels = {name: [0.5] * len(times_ns) for name in measure.SWITCH_NODES}
    for cycle in range(7):
        for index, (offset, name, force, driven, fed) in enumerate(measure.SWITCH_READINGS):
            point = cycle * 100 + offset
            if point > end_ns:
                continue
            resistance = (changed or {}).get((cycle, index), ohms[name])
            levels[force][point] = 0.6
            levels[driven][point] = 0.5
            if math.isinf(resistance):
                levels[fed][point] = 0.6
            else:
                levels[fed][point] = (0.5 * 20e3 + 0.6 * resistance) / (20e3 + resistance)
    write_columns(run_dir / "levels.txt", times_ns, *(levels[name] for name in measure.SWITCH_NODES))
    return run_dir


def test_switch_ron_known_answer(tmp_path):
    figures = measure.switch_ron({}, str(switch_run(tmp_path)))
    for name, ohms in SWITCH_OHMS.items():
        assert figures[f"ron_{name}_kohm"] == pytest.approx(ohms / 1e3, rel=1e-5)
    assert figures["ron_max_kohm"] == pytest.approx(0.55, rel=1e-5)


def test_switch_ron_takes_the_worst_mid_rail_class_in_either_order(tmp_path):
    first = measure.switch_ron({}, str(switch_run(tmp_path, dict(SWITCH_OHMS, samp=800, output=600))))
    second = measure.switch_ron({}, str(switch_run(tmp_path, dict(SWITCH_OHMS, samp=600, output=800))))
    assert first["ron_max_kohm"] == pytest.approx(0.8, rel=1e-5)
    assert second["ron_max_kohm"] == pytest.approx(0.8, rel=1e-5)


def test_switch_ron_takes_the_worst_level_and_reading_in_either_order(tmp_path):
    # reading 1 is the second sampling switch, reading 14 the bottom short in the second phase
    first = measure.switch_ron({}, str(switch_run(tmp_path, changed={(0, 1): 900, (6, 14): 700})))
    second = measure.switch_ron({}, str(switch_run(tmp_path, changed={(0, 14): 700, (6, 1): 900})))
    for figures in (first, second):
        assert figures["ron_samp_kohm"] == pytest.approx(0.9, rel=1e-5)
        assert figures["ron_bottom_kohm"] == pytest.approx(0.7, rel=1e-5)
        assert figures["ron_max_kohm"] == pytest.approx(0.9, rel=1e-5)


def test_switch_ron_of_an_open_switch_is_capped(tmp_path):
    figures = measure.switch_ron({}, str(switch_run(tmp_path, changed={(3, 7): math.inf})))
    assert figures["ron_output_kohm"] == 1e6
    assert figures["ron_max_kohm"] == 1e6


def test_switch_ron_ignores_other_classes_in_the_worst(tmp_path):
    figures = measure.switch_ron({}, str(switch_run(tmp_path, dict(SWITCH_OHMS, top_vcmi=3000))))
    assert figures["ron_top_vcmi_kohm"] == pytest.approx(3, rel=1e-5)
    assert figures["ron_max_kohm"] == pytest.approx(0.55, rel=1e-5)


@pytest.mark.parametrize("options", [{"changed": {(4, 9): -100}}, {"end_ns": 650}])
def test_switch_ron_guards(tmp_path, monkeypatch, capsys, options):
    # a reading that is negative, and a run cut short
    assert_fails("switch_ron", switch_run(tmp_path, **options), monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def ramp_level(k):
    """Input at strobe k, 0.8 mV a strobe from -39.6 mV at strobe 2, in volts."""
    return min(max(-39.6e-3 + 0.8e-3 * (k - 2), -39.6e-3), 39.6e-3)


def ramp_run(run_dir, trip=2.3e-3, end_ns=10250, inverted=False):
    """The input steps 30 ns ahead of each strobe, and q follows it 0.5 ns after the edge."""
    times_ns, strobe, q, vid = [], [], [], []
    decided = 0.0
    for k in range(103):
        edge = 100 + 100 * k
        for offset in (0, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, *range(5, 100, 5)):
            time = edge + offset
            if time > end_ns:
                break
            if offset == 0.6:
                decided = 1.2 if ramp_level(k) > trip else 0.0
            times_ns.append(time)
            strobe.append(1.2 if 0.15 <= offset < 45 else 0.0)
            q.append(1.2 - decided if inverted else decided)
            vid.append(ramp_level(k + 1 if offset >= 70 else k))
    write_columns(run_dir / "ramp.txt", times_ns, [1.2] * len(times_ns), strobe, q, vid)
    return run_dir


def ramp_trip(run_dir):
    return measure.trip_level(*measure.read_columns(str(run_dir / "ramp.txt"), 5))


def test_trip_level_known_answer(tmp_path):
    # q rises at the first strobe above 2.3 mV, which sees 2.8 mV after 2.0 mV
    assert ramp_trip(ramp_run(tmp_path)) == pytest.approx(2.4e-3, abs=1e-9)


def test_trip_level_of_a_negative_offset(tmp_path):
    assert ramp_trip(ramp_run(tmp_path, trip=-7.1e-3)) == pytest.approx(-7.2e-3, abs=1e-9)


@pytest.mark.parametrize("options", [{"trip": 45e-3}, {"trip": -45e-3}, {"end_ns": 10000},
                                     {"inverted": True}])
def test_trip_level_guards(tmp_path, options):
    # never trips, trips from the start, cut short, and q of the wrong sign
    with pytest.raises(measure.MeasureError):
        ramp_trip(ramp_run(tmp_path, **options))


LARGE_NS = (0.5, 0.7, 0.6, 0.9, 0.55, 0.65)
SPLIT_NS = (0.8, 1.0, 0.9, 1.1, 0.85, 0.95)
VALID_NS = (1.05, 0.9, 1.3, 1.0, 0.9, 0.9)


def decision_levels(time, large_ns, split_ns, valid_ns):
    """q, qb and the latch split at a time in ns, for the delays of pattern_run."""
    q, split, reset = 0.0, 0.0, False
    for index, k in enumerate(range(2, 14)):
        start = 100 * k + 100.125
        decided = 1.2 if k % 2 == 0 else 0.0
        if k < 8:
            if large_ns[index] is not None and time >= start + large_ns[index]:
                q = decided
        elif time >= start:
            small = index - 6
            reset = time < start + valid_ns[small]
            if not reset:
                q = decided
            split = 1.2 if start + split_ns[small] <= time < start + 44.875 else 0.0
    if reset:
        return 0.0, 0.0, split
    return q, 1.2 - q, split


def pattern_run(run_dir, centre=2.4e-3, large_ns=LARGE_NS, split_ns=SPLIT_NS, valid_ns=VALID_NS,
                end_ns=1500):
    """Strobes 2 to 7 at +/-1 mV and 8 to 13 at +/-10 uV about centre, on a 0.05 ns grid.

    Each delay counts from the first sample with the strobe high, 0.15 ns after
    its edge. A large-strobe delay of None leaves q where it was, and a
    negative one moves q ahead of the strobe.
    """
    kicks = {500: (2e-3, -1e-3), 820: (1.5e-3, 1e-3), 900: (10e-3, 0.0)}
    columns = [[] for _ in range(11)]
    times_ns = [index / 20 for index in range(20 * end_ns + 1)]
    for time in times_ns:
        k = min(math.floor((time - 70) / 100), 13)
        if k < 2:
            vid = centre - 1e-3
        else:
            vid = centre + (1 if k % 2 == 0 else -1) * (1e-3 if k < 8 else 1e-5)
        strobe = 1.2 if time >= 100 and 0.125 <= (time - 100) % 100 < 45 else 0.0
        q, qb, split = decision_levels(time, large_ns, split_ns, valid_ns)
        kick_p, kick_n = kicks.get(time, (0.0, 0.0))
        current = -1.0 if time < 250 or time > 850 else -200e-6 if time in (250, 850) else -100e-6
        row = [1.2, strobe, q, qb, 1.2, 1.2 - split, 0.6 + vid / 2, 0.6 - vid / 2,
               0.6 + vid / 2 + kick_p, 0.6 - vid / 2 + kick_n, current]
        for column, value in zip(columns, row):
            column.append(value)
    write_columns(run_dir / "pattern.txt", times_ns, *columns)
    return run_dir


def comparator_run(run_dir, **options):
    ramp_run(run_dir)
    return pattern_run(run_dir, **options)


def test_comp_offset_known_answer(tmp_path):
    figures = measure.comp_offset({}, str(comparator_run(tmp_path)))
    assert figures["offset_mv"] == pytest.approx(2.4, abs=1e-6)
    assert figures["decide_ns"] == pytest.approx(0.9, abs=1e-6)
    assert figures["decide_10uv_ns"] == pytest.approx(1.25, abs=1e-6)
    # 12001 samples from 250 ns to 850 ns, both ends at 200 uA
    assert figures["power_uw"] == pytest.approx(1.2e6 * (11999 * 100e-6 + 2 * 200e-6) / 12001, rel=1e-7)
    assert figures["kickback_mv"] == pytest.approx(3, rel=1e-5)
    assert figures["kickback_cm_mv"] == pytest.approx(1.25, rel=1e-5)


def test_comp_offset_takes_the_slowest_decision_in_either_order(tmp_path):
    first = measure.comp_offset({}, str(comparator_run(tmp_path, large_ns=(1.2, 0.7, 0.6, 0.9, 0.55, 0.65))))
    second = measure.comp_offset({}, str(comparator_run(tmp_path, large_ns=(0.5, 0.7, 0.6, 0.9, 0.55, 1.2))))
    assert first["decide_ns"] == pytest.approx(1.2, abs=1e-6)
    assert second["decide_ns"] == pytest.approx(1.2, abs=1e-6)


def test_comp_offset_takes_the_later_of_split_and_valid_outputs(tmp_path):
    late_split = measure.comp_offset({}, str(comparator_run(tmp_path, split_ns=(1.6, 1.0, 0.9, 1.1, 0.85, 0.95))))
    late_valid = measure.comp_offset({}, str(comparator_run(tmp_path, valid_ns=(1.05, 0.9, 1.3, 1.0, 0.9, 1.8))))
    assert late_split["decide_10uv_ns"] == pytest.approx(1.6, abs=1e-6)
    assert late_valid["decide_10uv_ns"] == pytest.approx(1.75, abs=1e-6)


@pytest.mark.parametrize("options", [
    {"large_ns": (0.5, 0.7, None, 0.9, 0.55, 0.65)},
    {"large_ns": (0.5, 0.7, -3.0, 0.9, 0.55, 0.65)},
    {"large_ns": (0.5, 0.7, 0.6, 21.0, 0.55, 0.65)},
    {"split_ns": (0.8, 1.0, 50.0, 1.1, 0.85, 0.95)},
    {"valid_ns": (1.05, 0.9, 1.3, 1.0, 21.0, 0.9)},
    {"centre": 2.41e-3},
    {"end_ns": 1450},
])
def test_comp_offset_guards(tmp_path, monkeypatch, capsys, options):
    # q stuck, q ahead of the strobe, q late, no split, outputs late, pattern off
    # the trip level, run cut short
    assert_fails("comp_offset", comparator_run(tmp_path, **options), monkeypatch, capsys)


def test_comp_offset_fails_on_a_ramp_that_never_trips(tmp_path, monkeypatch, capsys):
    comparator_run(tmp_path)
    ramp_run(tmp_path, trip=45e-3)
    assert_fails("comp_offset", tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Broken waveform files
# ------------------------------------------------------------------------------

RUNS = {
    "bias_start": (startup_run, "startup.txt", ["startup_ns", "idd_ua", "ipd_na", "iunit_ua", "vbp_v", "vcmo_v"]),
    "pd": (sleep_run, "sleep.txt", ["vdda_ua"]),
    "power": (supply_run, "supply.txt", ["vdda_uw"]),
    "ota_dc": (staircase_run, "staircase.txt", ["gain_min_db", "gain_zero_db"]),
    "ota_loop": (loop_run, "loop_dm_ph2.txt", ["dm_pm_deg", "cm_pm_deg", "ugf_mhz", "dm_loop_gain_db"]),
    "switch_ron": (switch_run, "levels.txt", ["ron_max_kohm", "ron_samp_kohm", "ron_reset_kohm"]),
    "comp_offset": (comparator_run, "ramp.txt", ["offset_mv", "decide_ns", "power_uw", "kickback_cm_mv"]),
}


@pytest.mark.parametrize("bench", RUNS)
def test_command_prints_each_figure_once(tmp_path, monkeypatch, capsys, bench):
    make, _, names = RUNS[bench]
    make(tmp_path)
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", bench]) == 0
    lines = capsys.readouterr().out.splitlines()
    for name in names:
        assert sum(line.startswith(f"{name} = ") for line in lines) == 1


@pytest.mark.parametrize("bench", RUNS)
@pytest.mark.parametrize("broken", ["missing", "word", "short", "nan", "backwards"])
def test_broken_waveforms_fail(tmp_path, monkeypatch, capsys, bench, broken):
    make, name, _ = RUNS[bench]
    path = make(tmp_path) / name
    if broken == "missing":
        path.unlink()
    else:
        damage(path, broken)
    assert_fails(bench, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("bench, name", [("ota_loop", "levels_ph1.txt"), ("comp_offset", "pattern.txt")])
@pytest.mark.parametrize("broken", ["missing", "word", "short", "nan"])
def test_broken_second_files_fail(tmp_path, monkeypatch, capsys, bench, name, broken):
    path = RUNS[bench][0](tmp_path) / name
    if broken == "missing":
        path.unlink()
    else:
        damage(path, broken)
    assert_fails(bench, tmp_path, monkeypatch, capsys)
