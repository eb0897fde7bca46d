#!/usr/bin/env python3
# ==============================================================================
# measure.py    bench figures from logs and waveforms
# ==============================================================================
"""Figures computed from what a bench printed or wrote.

Each bench echoes its raw values as ``name = number`` lines into its log, or
writes waveforms, loop gains or operating points with wrdata. This module turns them into the figures that
the specification's rows judge and prints them as ``name = number``. A
missing or unreadable value raises MeasureError, so no figure is printed.
"""

import bisect
import math
import os
import re
import sys

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FULL_SCALE_CODES     = 512

# bias start-up
SETTLE_BAND          = 0.01        # of the supply
RUNNING_WINDOW_S     = 200e-9      # before the end
SHUTDOWN_WINDOW_S    = (150e-9, 245e-9)
QUIET_END_S          = 100e-9
UNIT_CURRENT_MIN_UA  = 1
BIAS_OUTPUTS         = ("vbp", "vbpc", "vbn", "vbnc", "vcmi", "vcmo")

# supply currents
SLEEP_WINDOW_S       = (1000e-9, 2000e-9)
READY_WINDOW_S       = (100e-9, 2000e-9)
READY_LOW_V          = 0.1
FRAME_WINDOW_S       = (1000e-9, 4400e-9)
CLOCK_PERIOD_S       = 100e-9
CYCLE_END_BEFORE_S   = 1e-9        # before the rising clock edge
SETTLED_FRAME_END_S  = 6.7e-6      # second frame's cycle 32, from the first's start
SETTLED_WINDOW_S     = 1e-6
CM_BAND_V            = 5e-3
BUSY_BY_S            = 1.1e-6

# OTA staircase
STAIRS               = 36
STAIR_END_S          = 1794e-9     # end of the first stair window
STAIR_PERIOD_S       = 100e-9
STAIR_WINDOW_S       = 10e-9
GRID_STEP_S          = 0.2e-9
WALK_SPAN_V          = 0.4
GAIN_RANGE_V         = 0.41
STAIRS_COUNTED_MIN   = 32
NO_GAIN              = 1e-5

# OTA and CMFB loops
LOOP_PHASES          = (1, 2)
LOOP_KINDS           = ("dm", "cm")
OUTPUT_CM_MAX_V      = 0.05        # output common mode from vcmo
OUTPUT_DM_MAX_V      = 0.01
SUM_CM_MAX_V         = 0.05        # summing nodes from vcmi
LOW_PHASE_MAX_DEG    = 45          # loop phase at the lowest frequency

# switch on-resistance
SWITCH_NODES         = ("mid_force", "cmi_force", "rh_force", "rl_force",
                        "sample_vinp", "sample_vinn", "sample_vcmi", "sample_outp", "sample_outn",
                        "sample_c1pb", "sample_c1nb", "sample_c1pt", "sample_c1nt",
                        "sample_sump", "sample_sumn",
                        "transfer_sump", "transfer_sumn", "transfer_vrh", "transfer_vrl",
                        "transfer_c1pt", "transfer_c1nt", "transfer_c1pb", "transfer_c1nb",
                        "dac_vrh", "dac_vrl", "dac_c1pb", "dac_c1nb", "short_c1pb", "short_c1nb")
SWITCH_CLASSES       = ("samp", "bottom", "output", "vrh", "vrl", "top_vcmi", "top_sum", "reset")
MID_RAIL_CLASSES     = ("samp", "bottom", "output")
SWITCH_CYCLES        = 7
SWITCH_CYCLE_POINTS  = 100         # of the 1 ns grid
SWITCH_GRID_S        = 1e-9
SWITCH_END_S         = 700e-9
FORCE_OHM            = 20e3
FORCE_DROP_MIN_V     = 1e-6
RON_CAP_KOHM         = 1e6

# Each reading is (grid point in the cycle, class, force node, node driven
# through 100 ohm, node fed from the force resistor).
SWITCH_READINGS = (
    (45, "samp",     "mid_force", "sample_vinp",   "sample_c1pb"),
    (45, "samp",     "mid_force", "sample_vinn",   "sample_c1nb"),
    (45, "top_vcmi", "cmi_force", "sample_vcmi",   "sample_c1pt"),
    (45, "top_vcmi", "cmi_force", "sample_vcmi",   "sample_c1nt"),
    (45, "bottom",   "mid_force", "short_c1pb",    "short_c1nb"),
    (95, "reset",    "cmi_force", "sample_vcmi",   "sample_sump"),
    (95, "reset",    "cmi_force", "sample_vcmi",   "sample_sumn"),
    (95, "output",   "mid_force", "sample_outp",   "sample_outn"),
    (95, "top_sum",  "cmi_force", "transfer_sump", "transfer_c1pt"),
    (95, "top_sum",  "cmi_force", "transfer_sumn", "transfer_c1nt"),
    (95, "vrh",      "rh_force",  "transfer_vrh",  "transfer_c1pb"),
    (95, "vrh",      "rh_force",  "dac_vrh",       "dac_c1nb"),
    (95, "vrl",      "rl_force",  "transfer_vrl",  "transfer_c1nb"),
    (95, "vrl",      "rl_force",  "dac_vrl",       "dac_c1pb"),
    (95, "bottom",   "mid_force", "short_c1pb",    "short_c1nb"),
)

# comparator
STROBE_FIRST_S       = 100e-9        # rising edge k at 100 ns + k x 100 ns
STROBE_PERIOD_S      = 100e-9
RAMP_START_S         = 350e-9
RAMP_END_S           = 10240e-9
TRIP_STROBES         = (3, 101)
EDGE_WINDOW_S        = 0.5e-9
PATTERN_END_S        = 1499e-9
LARGE_STROBES        = range(2, 8)   # +/-1 mV, q rises at even strobes
SMALL_STROBES        = range(8, 14)  # +/-10 uV
HOLD_WINDOW_S        = (2e-9, 1e-9)  # before the strobe edge
VALID_WINDOW_S       = 44e-9
VALID_LEVEL          = 0.8           # of the supply
DECIDE_MAX_S         = 20e-9
TOGGLE_WINDOW_S      = (250e-9, 850e-9)
PATTERN_CENTRE_V     = 1e-6          # pattern centre from the ramp's trip level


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


def read_columns(path, count, least=2):
    columns = [[] for _ in range(count)]
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if not fields:
                    continue
                try:
                    row = [float(field) for field in fields]
                except ValueError:
                    row = []
                if len(row) != count or not all(math.isfinite(value) for value in row):
                    raise MeasureError(f"unreadable line in {path}: {line.strip()}")
                if columns[0] and row[0] < columns[0][-1]:
                    raise MeasureError(f"time runs backwards in {path}: {line.strip()}")
                for column, value in zip(columns, row):
                    column.append(value)
    except OSError as error:
        raise MeasureError(f"no waveform: {error}")
    if len(columns[0]) < least:
        raise MeasureError(f"{path} holds no waveform")
    return columns


def read_waveform(path):
    return read_columns(path, 2)


def read_levels(path, count):
    """The one row that wrdata writes after an operating point."""
    columns = read_columns(path, count, least=1)
    if len(columns[0]) != 1:
        raise MeasureError(f"{path} holds more than one operating point")
    return [column[0] for column in columns]


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def window(times, levels, start, end):
    """The samples from start to end, both included."""
    if times[0] > start or times[-1] < end:
        raise MeasureError(f"waveform does not cover {start:.4g} s to {end:.4g} s")
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, end)
    if first == last:
        raise MeasureError(f"no sample from {start:.4g} s to {end:.4g} s")
    return times[first:last], levels[first:last]


def window_mean(times, levels, start, end):
    """Mean of the samples in the window, unweighted as ngspice's mean()."""
    _, inside = window(times, levels, start, end)
    return sum(inside) / len(inside)


def time_average(times, levels, start, end):
    """Trapezoidal average over the samples in the window, as meas avg."""
    times, levels = window(times, levels, start, end)
    if times[-1] <= times[0]:
        raise MeasureError(f"no span from {start:.4g} s to {end:.4g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2
               for t0, t1, v0, v1 in zip(times, times[1:], levels, levels[1:]))
    return area / (times[-1] - times[0])


def first_time(times, levels, start, test):
    """First sample time from start on at which test(level) holds, or None."""
    for index in range(bisect.bisect_left(times, start), len(times)):
        if test(levels[index]):
            return times[index]
    return None


def first_rise(times, levels, thresholds):
    """Interpolated time at which levels first rise through thresholds."""
    above = [level - threshold for level, threshold in zip(levels, thresholds)]
    for index in range(1, len(times)):
        if above[index - 1] < 0 <= above[index]:
            step = times[index] - times[index - 1]
            return times[index - 1] + step * -above[index - 1] / (above[index] - above[index - 1])
    return None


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


def last_excursion(times, traces, band):
    """Last sample time at which any trace is more than band from its final level."""
    last = 0.0
    for index, time in enumerate(times):
        if any(abs(trace[index] - trace[-1]) > band for trace in traces):
            last = time
    return last


def staircase_gain(vout, vin):
    """Worst incremental gain between adjacent stairs, and the gain at zero.

    A pair that does not rise at both ends counts as NO_GAIN, so a flat or
    reversed stair fails the row instead of dropping out of it.
    """
    if vout[0] > -WALK_SPAN_V or vout[-1] < WALK_SPAN_V:
        raise MeasureError("the staircase does not cover the output range")
    pairs = []
    for k in range(len(vout) - 1):
        dvout = vout[k + 1] - vout[k]
        dvin = vin[k + 1] - vin[k]
        gain = dvout / dvin if dvout > 0 and dvin > 0 else NO_GAIN
        pairs.append(((vout[k + 1] + vout[k]) / 2, gain))
    counted = [gain for mid, gain in pairs if abs(mid) <= GAIN_RANGE_V]
    if len(counted) < STAIRS_COUNTED_MIN:
        raise MeasureError(f"only {len(counted)} stairs within the output range")
    _, gain_zero = min(pairs, key=lambda pair: abs(pair[0]))
    return {
        "gain_min_db": 20 * math.log10(min(counted)),
        "gain_zero_db": 20 * math.log10(gain_zero),
    }


def continuous_phase(real, imag):
    """Phase in degrees, unwrapped point to point as ngspice's cph()."""
    phases = []
    for re_part, im_part in zip(real, imag):
        phase = math.atan2(im_part, re_part)
        if phases:
            phase -= 2 * math.pi * math.floor((phase - phases[-1]) / (2 * math.pi) + 0.5)
        phases.append(phase)
    return [math.degrees(phase) for phase in phases]


def unity_crossing(freqs, real, imag):
    """Unity-gain frequency, phase margin and low-frequency gain of a loop.

    The first fall through 0 dB is interpolated linearly in dB, and that
    fraction is applied to log frequency and to phase.
    """
    if any(re_part == 0 and im_part == 0 for re_part, im_part in zip(real, imag)):
        raise MeasureError("the loop gain is zero")
    gains = [20 * math.log10(math.hypot(re_part, im_part)) for re_part, im_part in zip(real, imag)]
    phases = continuous_phase(real, imag)
    if abs(phases[0]) > LOW_PHASE_MAX_DEG:
        raise MeasureError(f"loop phase {phases[0]:.1f} deg at {freqs[0]:.4g} Hz, not a negative feedback loop")
    for k in range(len(freqs) - 1):
        if gains[k] >= 0 > gains[k + 1]:
            fraction = gains[k] / (gains[k] - gains[k + 1])
            return {
                "ugf_hz": freqs[k] * (freqs[k + 1] / freqs[k]) ** fraction,
                "pm_deg": 180 + phases[k] + fraction * (phases[k + 1] - phases[k]),
                "low_gain_db": gains[0],
            }
    raise MeasureError("the loop gain never falls through 0 dB")


def check_operating_point(outp, outn, vcmo, sump, sumn, vcmi):
    if abs((outp + outn) / 2 - vcmo) > OUTPUT_CM_MAX_V:
        raise MeasureError("output common mode is off vcmo")
    if abs(outp - outn) > OUTPUT_DM_MAX_V:
        raise MeasureError("differential output is off zero")
    if abs((sump + sumn) / 2 - vcmi) > SUM_CM_MAX_V:
        raise MeasureError("summing nodes are off vcmi")


def switch_resistances(times, levels):
    """Worst on-resistance of each switch class in kohm, over every cycle."""
    points = SWITCH_CYCLES * SWITCH_CYCLE_POINTS + 1
    if len(times) < points or times[-1] < SWITCH_END_S - SWITCH_GRID_S / 2:
        raise MeasureError("the transient was cut short")
    worst = dict.fromkeys(SWITCH_CLASSES, 0.0)
    for cycle in range(SWITCH_CYCLES):
        for offset, name, force, driven, fed in SWITCH_READINGS:
            point = cycle * SWITCH_CYCLE_POINTS + offset
            if abs(times[point] - point * SWITCH_GRID_S) > SWITCH_GRID_S / 4:
                raise MeasureError(f"no 1 ns grid point at {point} ns")
            drop = max(levels[force][point] - levels[fed][point], FORCE_DROP_MIN_V)
            ohms = FORCE_OHM * (levels[fed][point] - levels[driven][point]) / drop
            if ohms < 0:
                raise MeasureError(f"negative {name} reading at {point} ns")
            worst[name] = max(worst[name], ohms)
    return {name: min(ohms / 1e3, RON_CAP_KOHM) for name, ohms in worst.items()}


def strobe_edge(times, strobe, half, k):
    """First sample with strobe k high."""
    edge = first_time(times, strobe, STROBE_FIRST_S + k * STROBE_PERIOD_S, lambda level: level > half)
    if edge is None:
        raise MeasureError(f"strobe {k} never rises")
    return edge


def strobe_level(times, strobe, half, k, levels):
    """Mean of levels over the first 0.5 ns of strobe k."""
    edge = strobe_edge(times, strobe, half, k)
    return window_mean(times, levels, edge, edge + EDGE_WINDOW_S)


def trip_level(times, supply, strobe, q, vid):
    """Input level halfway between the last strobe with q low and the first with q high."""
    if times[-1] < RAMP_END_S:
        raise MeasureError("the ramp run was cut short")
    half = supply[0] / 2
    rise = next((time for time, level in zip(times, q) if time > RAMP_START_S and level > half), None)
    if rise is None:
        raise MeasureError("the comparator never trips on the ramp")
    k = math.floor((rise - STROBE_FIRST_S) / STROBE_PERIOD_S)
    if not TRIP_STROBES[0] <= k <= TRIP_STROBES[1]:
        raise MeasureError(f"the comparator trips at strobe {k}, outside the ramp")
    return (strobe_level(times, strobe, half, k, vid) + strobe_level(times, strobe, half, k - 1, vid)) / 2


def decision_times(times, supply, strobe, q, qb, outp, outn):
    """Slowest strobe to q at +/-1 mV and slowest strobe to valid outputs at +/-10 uV."""
    half = supply[0] / 2
    settled = VALID_LEVEL * supply[0]

    decide = 0.0
    for k in LARGE_STROBES:
        edge = strobe_edge(times, strobe, half, k)
        before = window_mean(times, q, edge - HOLD_WINDOW_S[0], edge - HOLD_WINDOW_S[1])
        rising = k % 2 == 0
        if (before > half) if rising else (before < half):
            raise MeasureError(f"q is already at its new level before strobe {k}")
        if rising:
            change = first_time(times, q, edge, lambda level: level > half)
        else:
            change = first_time(times, q, edge, lambda level: level < half)
        if change is None or change - edge > DECIDE_MAX_S:
            raise MeasureError(f"q does not follow strobe {k}")
        decide = max(decide, change - edge)

    # Only the outputs' separation is checked here, because the trip level
    # is known to 0.2 mV and the sign of a 10 uV decision is not.
    decide_small = 0.0
    for k in SMALL_STROBES:
        edge = strobe_edge(times, strobe, half, k)
        first, last = bisect.bisect_left(times, edge), bisect.bisect_right(times, edge + VALID_WINDOW_S)
        split = next((times[i] for i in range(first, last) if abs(outp[i] - outn[i]) > settled), None)
        if split is None:
            raise MeasureError(f"the latch does not split after strobe {k}")
        invalid = [times[i] for i in range(first, last) if abs(q[i] - qb[i]) < settled]
        valid = max([split] + invalid)
        if valid - edge > DECIDE_MAX_S:
            raise MeasureError(f"outputs not valid in time after strobe {k}")
        decide_small = max(decide_small, valid - edge)
    return decide, decide_small


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def conv(values, run_dir):
    vr = need(values, "span_v")
    inputs = [need(values, f"vin_{k}") for k in range(1, 6)]
    codes = [need(values, f"code_{k}") for k in range(1, 6)]
    raws = [need(values, f"raw_{k}") for k in range(1, 6)]
    sum_cm = (need(values, "sum_p_cycle1_v") + need(values, "sum_n_cycle1_v")) / 2
    return {
        "max_error_lsb": max_code_error(codes, inputs, vr),
        "raw_max_error_lsb": max_code_error(raws, inputs, vr),
        "sum_cm_cycle1_v": sum_cm,
        "sum_cm_offset_mv": (sum_cm - need(values, "vcmi_cycle1_v")) * 1e3,
    }


def wake(values, run_dir):
    settled = need(values, "code_settled")
    errors = [abs(need(values, name) - settled) for name in ("code_first_a", "code_first_b")]
    starts = [need(values, name) for name in ("start_a_ns", "start_b_ns")]
    return {"first_error_lsb": max(errors), "start_ns": max(starts),
            "cm_settle_ns": wake_common_mode(values, run_dir)}


def cycle_ends(times, levels, start, end):
    """Levels just before each rising clock edge after start, up to end."""
    first = math.floor(start / CLOCK_PERIOD_S) + 1
    last = math.floor((end + CYCLE_END_BEFORE_S) / CLOCK_PERIOD_S)
    if last < first:
        raise MeasureError(f"no clock edge from {start:.4g} s to {end:.4g} s")
    if times[0] > first * CLOCK_PERIOD_S - CYCLE_END_BEFORE_S or times[-1] < end:
        raise MeasureError(f"waveform does not cover {start:.4g} s to {end:.4g} s")
    ends = [k * CLOCK_PERIOD_S - CYCLE_END_BEFORE_S for k in range(first, last + 1)]
    samples = []
    for time in ends:
        index = bisect.bisect_left(times, time)
        if times[index] == time:
            samples.append(levels[index])
            continue
        t0, t1 = times[index - 1], times[index]
        v0, v1 = levels[index - 1], levels[index]
        samples.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return ends, samples


def settled_from(ends, samples, final, band):
    """First cycle end from which every later sample lies within band of final.

    None when the last sample is still outside the band.
    """
    found = ends[0]
    for time, level in zip(ends, samples):
        if abs(level - final) > band:
            found = None
        elif found is None:
            found = time
    return found


def wake_common_mode(values, run_dir):
    """Time from release A until VCMO, VCMI and the output common mode settle.

    Each is read at the end of every clock cycle up to the first frame's start
    and held against its mean over the settled frame's last cycles. One that
    has not settled by the frame start counts as the frame start.
    """
    release = need(values, "release_a_s")
    begin = need(values, "busy_a_s")
    if begin <= release:
        raise MeasureError("the first frame starts before its release")
    times, vcmo, vcmi, outp, outn = read_columns(os.path.join(run_dir, "cm.txt"), 5)
    outcm = [(p + n) / 2 for p, n in zip(outp, outn)]
    reference = (begin + SETTLED_FRAME_END_S - SETTLED_WINDOW_S, begin + SETTLED_FRAME_END_S)
    latest = release
    for levels in (vcmo, vcmi, outcm):
        _, settled = cycle_ends(times, levels, *reference)
        final = sum(settled) / len(settled)
        ends, samples = cycle_ends(times, levels, release, begin)
        found = settled_from(ends, samples, final, CM_BAND_V)
        latest = max(latest, begin if found is None else found)
    return (latest - release) * 1e9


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


def bias_start(values, run_dir):
    path = os.path.join(run_dir, "startup.txt")
    times, supply, power_down, *outputs, bias_current, unit_current = read_columns(path, 11)
    end = times[-1]

    release = next((time for time, level in zip(times, power_down) if level <= supply[0] / 2), None)
    if release is None:
        raise MeasureError("PD was never released")

    # A dead core leaves every output at its off level, which would pass as
    # settled at once, so the figure needs the unit current.
    iunit_ua = 1e6 * window_mean(times, unit_current, end - RUNNING_WINDOW_S, end)
    if iunit_ua < UNIT_CURRENT_MIN_UA:
        raise MeasureError(f"unit current {iunit_ua:.3g} uA, the core did not start")

    settled = last_excursion(times, outputs, SETTLE_BAND * supply[0])
    if settled > end - QUIET_END_S:
        raise MeasureError("an output is still moving at the end")

    figures = {
        "startup_ns": (settled - release) * 1e9,
        "idd_ua": 1e6 * window_mean(times, bias_current, end - RUNNING_WINDOW_S, end),
        "ipd_na": 1e9 * window_mean(times, bias_current, *SHUTDOWN_WINDOW_S),
        "iunit_ua": iunit_ua,
    }
    for name, levels in zip(BIAS_OUTPUTS, outputs):
        figures[f"{name}_v"] = levels[-1]
    return figures


def pd(values, run_dir):
    times, supply_current, ready = read_columns(os.path.join(run_dir, "sleep.txt"), 3)
    if max(window(times, ready, *READY_WINDOW_S)[1]) >= READY_LOW_V:
        raise MeasureError("READY rose while powered down")
    return {"vdda_ua": -1e6 * time_average(times, supply_current, *SLEEP_WINDOW_S)}


def power(values, run_dir):
    times, supply_current, supply, busy, half = read_columns(os.path.join(run_dir, "supply.txt"), 5)
    busy_rise = first_rise(times, busy, half)
    if busy_rise is None or busy_rise >= BUSY_BY_S:
        raise MeasureError("BUSY did not rise in time, the frame is not a conversion")
    current = time_average(times, supply_current, *FRAME_WINDOW_S)
    voltage = time_average(times, supply, *FRAME_WINDOW_S)
    return {"vdda_uw": -1e6 * current * voltage}


def ota_dc(values, run_dir):
    times, vod, vid = read_columns(os.path.join(run_dir, "staircase.txt"), 3)

    # Each window reaches half a grid step past its end samples, so that the
    # rounding of the written times cannot drop one of them.
    vout, vin = [], []
    for k in range(STAIRS):
        end = STAIR_END_S + k * STAIR_PERIOD_S + GRID_STEP_S / 2
        start = end - STAIR_WINDOW_S - GRID_STEP_S
        vout.append(window_mean(times, vod, start, end))
        vin.append(window_mean(times, vid, start, end))
    return staircase_gain(vout, vin)


def ota_loop(values, run_dir):
    margins = {}
    for phase in LOOP_PHASES:
        # wrdata puts a scale column first, even after an operating point
        levels = read_levels(os.path.join(run_dir, f"levels_ph{phase}.txt"), 7)
        check_operating_point(*levels[1:])
        for kind in LOOP_KINDS:
            path = os.path.join(run_dir, f"loop_{kind}_ph{phase}.txt")
            margins[kind, phase] = unity_crossing(*read_columns(path, 3))
    return {
        "dm_pm_deg": min(margins["dm", 1]["pm_deg"], margins["dm", 2]["pm_deg"]),
        "cm_pm_deg": min(margins["cm", 1]["pm_deg"], margins["cm", 2]["pm_deg"]),
        "dm_pm_ph1_deg": margins["dm", 1]["pm_deg"],
        "dm_pm_ph2_deg": margins["dm", 2]["pm_deg"],
        "cm_pm_ph1_deg": margins["cm", 1]["pm_deg"],
        "cm_pm_ph2_deg": margins["cm", 2]["pm_deg"],
        "ugf_mhz": margins["dm", 2]["ugf_hz"] / 1e6,
        "ugf_ph1_mhz": margins["dm", 1]["ugf_hz"] / 1e6,
        "cm_ugf_mhz": margins["cm", 2]["ugf_hz"] / 1e6,
        "dm_loop_gain_db": margins["dm", 2]["low_gain_db"],
    }


def switch_ron(values, run_dir):
    times, *columns = read_columns(os.path.join(run_dir, "levels.txt"), len(SWITCH_NODES) + 1)
    resistances = switch_resistances(times, dict(zip(SWITCH_NODES, columns)))
    figures = {f"ron_{name}_kohm": resistances[name] for name in SWITCH_CLASSES}
    figures["ron_max_kohm"] = max(resistances[name] for name in MID_RAIL_CLASSES)
    return figures


def comp_offset(values, run_dir):
    times, supply, strobe, q, vid = read_columns(os.path.join(run_dir, "ramp.txt"), 5)
    trip = trip_level(times, supply, strobe, q, vid)

    path = os.path.join(run_dir, "pattern.txt")
    times, supply, strobe, q, qb, outp, outn, srcp, srcn, inp, inn, current = read_columns(path, 12)
    if times[-1] < PATTERN_END_S:
        raise MeasureError("the pattern run was cut short")
    vid = [positive - negative for positive, negative in zip(srcp, srcn)]

    # The deck places the pattern at its own reading of the trip level, which
    # must agree with this one or the decision times are taken elsewhere.
    half = supply[0] / 2
    levels = [strobe_level(times, strobe, half, k, vid) for k in (*LARGE_STROBES, *SMALL_STROBES)]
    centre = sum(levels) / len(levels)
    if abs(centre - trip) > PATTERN_CENTRE_V:
        raise MeasureError(f"the pattern is centred at {1e3 * centre:.4f} mV, not at the trip level")

    decide, decide_small = decision_times(times, supply, strobe, q, qb, outp, outn)

    # supply and kickback over the six toggling decisions
    kick = [abs(inp[i] - inn[i] - vid[i]) for i in range(len(times))]
    kick_cm = [abs(inp[i] + inn[i] - srcp[i] - srcn[i]) / 2 for i in range(len(times))]
    return {
        "offset_mv": 1e3 * trip,
        "decide_ns": 1e9 * decide,
        "decide_10uv_ns": 1e9 * decide_small,
        "power_uw": -1e6 * supply[0] * window_mean(times, current, *TOGGLE_WINDOW_S),
        "kickback_mv": 1e3 * max(window(times, kick, *TOGGLE_WINDOW_S)[1]),
        "kickback_cm_mv": 1e3 * max(window(times, kick_cm, *TOGGLE_WINDOW_S)[1]),
    }


# conv and wake are command benches: benches/conv.py and benches/wake.py
# gather their runs and call conv() and wake() themselves.
BENCHES = {
    "integ_settle": integ_settle,
    "bias_start": bias_start,
    "pd": pd,
    "power": power,
    "ota_dc": ota_dc,
    "ota_loop": ota_loop,
    "switch_ron": switch_ron,
    "comp_offset": comp_offset,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(run_dir, "run.log")) as handle:
            values = read_values(handle.read())
        figures = BENCHES[argv[1]](values, run_dir)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a number")
    except (OSError, MeasureError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
