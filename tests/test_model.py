# ==============================================================================
# test_model.py    model, its parameters, linearity and trim
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import linearity  # noqa: E402
import parameters  # noqa: E402
import run  # noqa: E402

SPAN = 0.4
LSB = SPAN / 512

IDEAL = {"c1": 0.4e-12, "c2": 0.8e-12, "cs": 0.0, "cc": 0.0, "span": SPAN, "gain_in": 1.0,
         "gain_dac": 1.0, "offset_in": 0.0, "offset_cmp": 0.0,
         **{f"curve{k}": 0.0 for k in range(parameters.POLY_ORDER + 1)},
         **{f"leak{k}": 0.0 for k in range(1, parameters.LEAK_ORDER + 1)}}


def ideal_code(level):
    return min(max(math.floor(512 * level / SPAN + 512), 0), 1023)


# ------------------------------------------------------------------------------
# A first-order modulator with a leak, written from the architecture's
# recursion Y(t) = (1 - e) Y(t - 1) + (X - D) / 2, for reference
# ------------------------------------------------------------------------------

def textbook_frame(x, leak):
    y, decisions = 0.0, []
    for t in range(1, 34):
        feedback = 0 if t == 1 else decisions[-1]
        y = (1 - leak) * y + ((x if t <= 32 else 0.0) - feedback) / 2
        if t <= 32:
            decisions.append(1 if y > 0 else -1)
    count = sum(d > 0 for d in decisions)
    weighted = sum((32 - i) * d for i, d in enumerate(decisions, 1))
    residue = min(max(math.floor(32 * y) + 32, 0), 63)
    return count, weighted, residue


# ------------------------------------------------------------------------------
# Output code
# ------------------------------------------------------------------------------

def test_output_codes_known_answers():
    # D(9) negative and every other decision positive: N = 31, S = 450
    assert linearity.output_codes([31], [450], [51], 66)[0] == 1012
    assert linearity.output_codes([31], [450], [32], 0)[0] == 992
    assert linearity.output_codes([0], [-496], [0], 0)[0] == 0
    assert linearity.output_codes([32], [496], [63], 0)[0] == 1023
    with pytest.raises(linearity.LinearityError):
        linearity.output_codes([16], [0], [32], 1024)


def test_textbook_frames_give_the_ideal_code_without_leak():
    for level in (-0.39, -0.2, 10e-6, 0.2, 0.39):
        count, weighted, residue = textbook_frame(level / SPAN, 0.0)
        assert linearity.output_codes([count], [weighted], [residue], 0)[0] == ideal_code(level)


# ------------------------------------------------------------------------------
# INL
# ------------------------------------------------------------------------------

def bowed_codes(levels, bow_lsb):
    """Codes of a converter whose transitions bow by bow_lsb (1 - x^2) about
    the ideal, x the input over VR."""
    x = levels / SPAN
    return numpy.clip(numpy.floor(512 * x + bow_lsb * (1 - x ** 2) + 512), 0, 1023).astype(int)


def test_ideal_ramp_has_no_inl():
    levels = run.ramp(SPAN)
    codes = numpy.array([ideal_code(level) for level in levels])
    ks, errors, steps = linearity.inl(levels, codes, SPAN)
    assert steps == pytest.approx(16)
    assert ks[0] == 1 and ks[-1] == 1023
    assert numpy.max(numpy.abs(errors)) < 1.1 / 16  # one ramp step
    assert linearity.missing_codes(codes) == 0
    assert linearity.backward_steps(codes) == 0


@pytest.mark.parametrize("bow", [3.0, -3.0])
def test_a_known_bow_gives_its_inl(bow):
    # the best-fit line of -a x^2 on [-1, 1] is -a/3, so the worst INL is 2a/3
    levels = run.ramp(SPAN)
    assert linearity.max_inl(levels, bowed_codes(levels, bow), SPAN) == pytest.approx(2.0, abs=0.07)


def moved(levels, codes, code, lsb):
    """codes with the transition to code moved by lsb (later when positive)."""
    edge = levels[numpy.argmax(codes == code)]
    out = codes.copy()
    if lsb > 0:
        out[(codes == code) & (levels < edge + lsb * LSB)] = code - 1
    else:
        out[(codes == code - 1) & (levels >= edge + lsb * LSB)] = code
    return out


@pytest.mark.parametrize("early, late", [(1.0, 0.75), (0.75, 1.0)])
def test_the_worst_transition_is_kept_whichever_side_it_is_on(early, late):
    levels = run.ramp(SPAN)
    codes = numpy.array([ideal_code(level) for level in levels])
    codes = moved(levels, moved(levels, codes, 300, -early), 700, late)
    ks, errors, _ = linearity.inl(levels, codes, SPAN)
    assert errors[ks == 300][0] == pytest.approx(-early, abs=0.07)
    assert errors[ks == 700][0] == pytest.approx(late, abs=0.07)
    assert linearity.max_inl(levels, codes, SPAN) == pytest.approx(1.0, abs=0.07)


def test_missing_codes_and_backward_steps_are_counted():
    assert linearity.missing_codes([0, 1, 3, 4, 1023]) == 1022 - 3
    assert linearity.backward_steps([0, 1, 3, 2, 4, 3, 5]) == 2


def test_bad_ramps_fail():
    levels = run.ramp(SPAN)
    codes = numpy.array([ideal_code(level) for level in levels])
    with pytest.raises(linearity.LinearityError):
        linearity.inl(levels[::-1], codes[::-1], SPAN)
    with pytest.raises(linearity.LinearityError):
        linearity.inl(levels[::2], codes[::2], SPAN)
    with pytest.raises(linearity.LinearityError):
        linearity.inl(levels, codes[:-1], SPAN)
    with pytest.raises(linearity.LinearityError):
        linearity.inl(levels, codes + 1, SPAN)
    with pytest.raises(linearity.LinearityError):
        linearity.inl(levels, 1023 - codes, SPAN)


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def test_trim_search_finds_a_known_leak():
    # 34 dB: e = C1 / (C2 A) = 0.01, beyond the trim's range (T = 2^17 e = 1311),
    # so the search goes to its top and halves the INL
    levels = run.ramp(SPAN)
    frames = numpy.array([textbook_frame(level / SPAN, 0.01) for level in levels])
    count, weighted, residue = frames.T
    untrimmed = linearity.max_inl(levels, linearity.output_codes(count, weighted, residue, 0), SPAN)
    trim, trimmed = linearity.trim_search(levels, count, weighted, residue, SPAN, trims=range(0, 1024, 4))
    assert 2.0 < untrimmed < 2.5
    assert trimmed < untrimmed / 2
    assert trim >= 900


def test_trim_search_keeps_the_least_mean_square():
    # at 40 dB (e = 0.005) the analytic T = 655 lowers the worst INL but adds
    # backward steps, and the mean square is least at T = 0
    levels = run.ramp(SPAN)
    frames = numpy.array([textbook_frame(level / SPAN, 0.005) for level in levels])
    count, weighted, residue = frames.T
    trim, trimmed = linearity.trim_search(levels, count, weighted, residue, SPAN, trims=(655, 0, 400))
    assert trim == 0
    assert trimmed == pytest.approx(linearity.max_inl(levels, linearity.output_codes(count, weighted, residue, 0),
                                                      SPAN))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

NETLIST = """* extracted
.subckt other a b
C9 sump vssa 1p
.ends other
.subckt integrator vinp vinn
X1 c1pt c1pb cap_cmim l=8u w=8u
X2 c1pb c1pt cap_cmim l=8u
+ w=8u
X3 sump outp cap_cmim l=8u w=8u
X4 outp sump cap_cmim l=8u w=8u
X5 outp sump cap_cmim l=8u w=8u
X6 c1nt c1nb cap_cmim l=8u w=8u
X7 vcmfb outn cap_cmim l=4.85u w=4.85u
Cw1 c1pt c1pb 5f
Cw2 sump outp 20f
Cw3 c1pb sump 4e-15
Cw4 c1nb sump 1e-15
Cw5 sump vssa 30f
Cw6 c1pt sump 25f
Cw7 sump xota_tail 2.5e-15
.ends integrator
"""


def test_capacitances_from_a_netlist():
    caps = parameters.capacitances(NETLIST, 0.1e-12)
    assert caps["c1"] == pytest.approx(0.205e-12)
    assert caps["c2"] == pytest.approx(0.32e-12)
    assert caps["cc"] == pytest.approx(3e-15)
    assert caps["cs"] == pytest.approx(32.5e-15)


def test_capacitances_refuse_other_units_and_missing_cells():
    with pytest.raises(parameters.ParameterError):
        parameters.capacitances(NETLIST.replace("X3 sump outp cap_cmim l=8u w=8u", "X3 sump outp cap_cmim l=7u w=8u"),
                                0.1e-12)
    with pytest.raises(parameters.ParameterError):
        parameters.capacitances(NETLIST.replace("integrator", "core"), 0.1e-12)
    with pytest.raises(parameters.ParameterError):
        parameters.capacitances(NETLIST.replace("Cw5 sump vssa 30f", "Cw5 sump vssa x30f"), 0.1e-12)


def synthetic_cycles(caps, gains, curve, leak=(0.0, 0.0, 0.0)):
    """The transfer deck's values for a circuit that follows the model's
    equations exactly, with the deck's inputs and decisions."""
    c1, c2, cs, cc = caps["c1"], caps["c2"], caps["cs"], caps["cc"]
    xs = ([0.975, 0.5, -0.5, -0.975, 0, 0.975, 0.975, 0.975, -0.975, -0.5, 0.5, 0, -0.5, -0.975, -0.5, -0.975]
          + [0.75] * 2 + [0] * 23)
    ds = [0, 1, 1, -1, 1, -1, 1, -1, 1, -1, 1, -1, -1, 1, -1, 1] + [-1] * 2 + [0] * 10 + [1] * 3 + [0] * 10
    last = parameters.CYCLES

    def settle(ctotal, charge):
        return float(numpy.real([r for r in numpy.roots(list(reversed(
            [-charge + ctotal * curve[0], -c2 + ctotal * curve[1]] + [ctotal * c for c in curve[2:]])))
            if abs(r.imag) < 1e-12 and abs(r) < 1][0]))

    values, island = {}, 0.0
    for k in range(1, last + 2):
        vin = SPAN * xs[min(k, last) - 1]
        vo1 = settle(c2 + cs + cc, island + cc * vin)
        values[f"vo1_{k}"], values[f"vs1_{k}"] = vo1, parameters.curve_value(curve, vo1)
        if k == last + 1:
            break
        vd = SPAN * ds[k - 1]
        charge = island - c1 * (gains["gain_in"] * vin + gains["offset_in"])
        vo2 = settle(c1 + c2 + cs + cc, charge + (c1 * gains["gain_dac"] + cc) * vd)
        opening = parameters.curve_value(curve, vo2) + parameters.curve_value([0.0, *leak], vo2)
        island = charge - c1 * (opening - gains["gain_dac"] * vd)
        values.update({f"vo2_{k}": vo2, f"vs2_{k}": parameters.curve_value(curve, vo2),
                       f"vin_{k}": vin, f"d_{k}": ds[k - 1]})
    return values


def test_transfer_fit_recovers_known_gains_and_offset():
    caps = {"c1": 0.41e-12, "c2": 0.83e-12, "cs": 60e-15, "cc": 4e-15}
    curve = [40e-6, -1 / 3000, 0.0, 0.004, 0.0, 0.0]
    gains = {"gain_in": 1.002, "gain_dac": 0.996, "offset_in": -0.3e-3}
    cycles = parameters.cycle_values(synthetic_cycles(caps, gains, curve))
    fitted_curve = parameters.curve_fit(cycles["vo1"], cycles["vs1"])
    assert parameters.curve_value(fitted_curve, 0.3) == pytest.approx(parameters.curve_value(curve, 0.3), abs=1e-8)
    fit = parameters.transfer_fit(cycles, caps, SPAN, fitted_curve)
    for name, value in gains.items():
        assert fit[name] == pytest.approx(value, abs=1e-7)
    assert fit["fit_rms_v"] < 1e-8

    assert [fit[f"leak{k}"] for k in (1, 2, 3)] == pytest.approx([0, 0, 0], abs=1e-7)

    # the same circuit with the input and DAC gains swapped
    swapped = {"gain_in": 0.996, "gain_dac": 1.002, "offset_in": 0.3e-3}
    fit = parameters.transfer_fit(parameters.cycle_values(synthetic_cycles(caps, swapped, curve)), caps, SPAN,
                                  fitted_curve)
    for name, value in swapped.items():
        assert fit[name] == pytest.approx(value, abs=1e-7)


@pytest.mark.parametrize("leak", [(-4e-3, 0.0, 0.0), (-5e-3, -1e-3, 0.01), (2e-3, 0.0, -0.01)])
def test_transfer_fit_recovers_a_known_leak(leak):
    # the summing nodes stand l(vo) beyond the OTA's curve when C1 leaves;
    # -4e-3 V/V is a leak of 2e-3 a cycle, 20 times the curve's
    caps = {"c1": 0.41e-12, "c2": 0.83e-12, "cs": 60e-15, "cc": 4e-15}
    curve = [40e-6, -2e-4, 0.0, -4e-5, 0.0, 0.0]
    gains = {"gain_in": 1.002, "gain_dac": 0.996, "offset_in": -0.3e-3}
    cycles = parameters.cycle_values(synthetic_cycles(caps, gains, curve, leak))
    fit = parameters.transfer_fit(cycles, caps, SPAN, parameters.curve_fit(cycles["vo1"], cycles["vs1"]))
    assert [fit[f"leak{k}"] for k in (1, 2, 3)] == pytest.approx(leak, abs=1e-6)
    for name, value in gains.items():
        assert fit[name] == pytest.approx(value, abs=1e-7)
    assert fit["fit_rms_v"] < 1e-8


def test_transfer_values_must_be_whole():
    caps = {"c1": 0.41e-12, "c2": 0.83e-12, "cs": 60e-15, "cc": 4e-15}
    values = synthetic_cycles(caps, {"gain_in": 1, "gain_dac": 1, "offset_in": 0}, [0, -1e-3, 0, 0, 0, 0])
    del values[f"vs1_{parameters.CYCLES + 1}"]
    with pytest.raises(parameters.ParameterError):
        parameters.cycle_values(values)
    values = synthetic_cycles(caps, {"gain_in": 1, "gain_dac": 1, "offset_in": 0}, [0, -1e-3, 0, 0, 0, 0])
    values["d_5"] = 0.5
    with pytest.raises(parameters.ParameterError):
        parameters.cycle_values(values)
    with pytest.raises(parameters.ParameterError):
        parameters.curve_fit([-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.35], [1e-4] * 8)
    with pytest.raises(parameters.ParameterError):
        parameters.curve_fit([-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.35],
                             [3e-4 * v for v in (-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.35)])


def held_cycles(levels_and_drifts, length=10):
    """Cycles of the transfer deck's shape: a DAC transfer, then a held run
    at each level with its drift in volts a cycle."""
    vo2, vin, d = [0.1], [0.3], [-1]
    for level, drift in levels_and_drifts:
        vo2 += [level + drift * (k - (length - 1) / 2) for k in range(length)]
        vin += [0.0] * length
        d += [0] * length
        vo2, vin, d = vo2 + [0.0], vin + [0.0], d + [1]
    return {"vo2": numpy.array(vo2), "vin": numpy.array(vin), "d": numpy.array(d)}


@pytest.mark.parametrize("first, second", [(-0.8e-3, 0.35e-3), (0.35e-3, -0.8e-3)])
def test_held_drift_known_answers(first, second):
    runs = parameters.held_drift(held_cycles([(0.29, first), (-0.30, second)]))
    assert [level for level, _ in runs] == pytest.approx([0.29, -0.30], abs=1e-12)
    assert [drift for _, drift in runs] == pytest.approx([first, second], abs=1e-12)
    # the larger distance is kept, whichever run it is in
    modelled = [(0.29, first + 0.05e-3), (-0.30, second - 0.2e-3)]
    assert parameters.drift_error(runs, modelled) == pytest.approx(0.2e-3, abs=1e-12)
    assert parameters.drift_error(runs[::-1], modelled[::-1]) == pytest.approx(0.2e-3, abs=1e-12)


def test_held_drift_needs_held_runs():
    # too short a run, and a run broken by a cycle with an input and one with
    # the DAC
    cycles = held_cycles([(0.29, -0.8e-3)], length=4)
    with pytest.raises(parameters.ParameterError):
        parameters.held_drift(cycles)
    cycles = held_cycles([(0.29, -0.8e-3)])
    cycles["vin"][4] = 0.1
    cycles["d"][8] = 1
    with pytest.raises(parameters.ParameterError):
        parameters.held_drift(cycles)
    with pytest.raises(parameters.ParameterError):
        parameters.drift_error([(0.29, -0.8e-3)], [(0.29, -0.8e-3), (-0.3, 0.4e-3)])


def test_parameter_files_must_be_complete(tmp_path):
    path = tmp_path / "params.txt"
    parameters.write(path, IDEAL)
    assert parameters.read(path) == pytest.approx(IDEAL)
    with pytest.raises(parameters.ParameterError):
        parameters.write(path, {name: value for name, value in IDEAL.items() if name != "cc"})
    path.write_text(path.read_text() + "extra 1\n")
    with pytest.raises(parameters.ParameterError):
        parameters.read(path)


# ------------------------------------------------------------------------------
# The SystemVerilog model
# ------------------------------------------------------------------------------

@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"


def model_codes(tmp_path, params, inputs, trim=0):
    path = tmp_path / "params.txt"
    parameters.write(path, params)
    return run.convert(str(tmp_path), str(path), inputs, trim)


def test_an_ideal_model_gives_the_ideal_codes(tmp_path, icarus):
    inputs = [-0.399, -0.39, -0.2003, 10e-6, 0.1234, 0.2003, 0.39, 0.3995]
    rows = model_codes(tmp_path, IDEAL, inputs)
    assert [row[4] for row in rows] == [ideal_code(level) for level in inputs]
    assert [row[1] for row in rows][:2] == [0, 0]


def test_a_leaky_model_follows_the_recursion(tmp_path, icarus):
    # a straight OTA curve of 40 dB leaks e = C1 / (C2 A) = 0.005 a cycle
    params = dict(IDEAL, curve1=-0.01)
    inputs = [-0.37, -0.21, -0.05, 0.07, 0.19, 0.33]
    rows = model_codes(tmp_path, params, inputs)
    for (level, count, weighted, residue, code) in rows:
        expected = textbook_frame(level / SPAN, 0.005)
        assert abs(code - linearity.output_codes(*[[value] for value in expected], 0)[0]) <= 1
    # the leak lowers the gain, by 2 LSB at -0.37 V
    assert rows[0][4] - ideal_code(rows[0][0]) >= 2


@pytest.mark.parametrize("frame", [(64, 1, 5), (32, 2, 6)])
def test_other_frames_give_the_ideal_codes(tmp_path, icarus, frame):
    # M = 64 with a 5-bit residue, and two cycles without DAC
    inputs = [-0.399, -0.39, -0.2003, 10e-6, 0.1234, 0.2003, 0.39, 0.3995]
    path = tmp_path / "params.txt"
    parameters.write(path, IDEAL)
    rows = run.convert(str(tmp_path), str(path), inputs, 0, frame=frame)
    assert [row[4] for row in rows] == [ideal_code(level) for level in inputs]
    # the decisions number M - DAC_FREE + 1, so a full-scale input counts them all
    assert rows[-1][1] == frame[0] - frame[1] + 1
    codes = linearity.output_codes(*zip(*[row[1:4] for row in rows]), 517, frame=frame)
    trimmed = run.convert(str(tmp_path), str(path), inputs, 517, frame=frame)
    assert list(codes) == [row[4] for row in trimmed]


def test_a_frame_without_a_datapath_is_refused(tmp_path, icarus):
    with pytest.raises(run.ModelError):
        run.build(str(tmp_path), frame=(48, 1, 6))
    with pytest.raises(linearity.LinearityError):
        linearity.output_codes([0], [0], [0], 0, frame=(48, 1, 6))


def test_dac_gain_and_offset_move_the_codes(tmp_path, icarus):
    # a DAC 0.4% short reads the input 0.4% large: +0.39 V gives 1013, not 1011
    rows = model_codes(tmp_path, dict(IDEAL, gain_dac=0.996), [-0.39, 0.39])
    assert [row[4] for row in rows] == [10, 1013]
    # an input-referred offset of +1.5 LSB
    rows = model_codes(tmp_path, dict(IDEAL, offset_in=1.5 * LSB), [10e-6])
    assert rows[0][4] == 513


def test_held_cycles_of_the_analog_model(tmp_path, icarus):
    # a straight OTA curve of 60 dB leaks C1 / (C2 A) = 5e-4 a cycle, so a
    # held output of +0.3 V falls by 0.15 mV a cycle and one of -0.3 V rises
    path = tmp_path / "params.txt"
    parameters.write(path, dict(IDEAL, curve1=-1e-3))
    cycles = {"vin": numpy.array([0.3] + [0.0] * 10 + [0.0] * 3 + [0.0] * 10),
              "d": numpy.array([0] + [0] * 10 + [1] * 3 + [0] * 10)}
    vo1, vo2 = run.transfer_outputs(str(tmp_path), str(path), cycles)
    assert vo1[0] == pytest.approx(0.0, abs=1e-12)
    assert vo2[0] == pytest.approx(0.15 / (1 + 1.5e-3), rel=1e-6)
    runs = parameters.held_drift(dict(cycles, vo2=vo2))
    assert runs[0][1] == pytest.approx(-5e-4 * runs[0][0], rel=0.01)
    assert runs[1][1] == pytest.approx(-5e-4 * runs[1][0], rel=0.01)
    assert runs[1][0] < -0.4

    # a leak beyond the curve of -4e-3 V/V at the top plate's opening loses
    # 2e-3 more a cycle, whichever the sign of the output
    parameters.write(path, dict(IDEAL, curve1=-1e-3, leak1=-4e-3))
    _, vo2 = run.transfer_outputs(str(tmp_path), str(path), cycles)
    leaky = parameters.held_drift(dict(cycles, vo2=vo2))
    assert leaky[0][1] == pytest.approx(-2.5e-3 * leaky[0][0], rel=0.01)
    assert leaky[1][1] == pytest.approx(-2.5e-3 * leaky[1][0], rel=0.01)

    # a decision outside -1 to 1 is refused
    cycles["d"][3] = 2
    with pytest.raises(run.ModelError):
        run.transfer_outputs(str(tmp_path), str(path), cycles)


def test_the_model_refuses_a_bad_parameter_file(tmp_path, icarus):
    path = tmp_path / "params.txt"
    parameters.write(path, IDEAL)
    good = path.read_text()
    path.write_text(good.replace("gain_in", "gain_input"))
    with pytest.raises(parameters.ParameterError):
        run.convert(str(tmp_path), str(path), [0.1], 0)

    # the model itself refuses an unknown name and a missing one
    compiled = run.build(str(tmp_path))
    (tmp_path / "inputs.txt").write_text("0.1\n")
    for text in (good.replace("gain_in", "gain_input"), "\n".join(good.splitlines()[:-2]) + "\n"):
        path.write_text(text)
        result = subprocess.run(["vvp", "-n", compiled, f"+params={path}", f"+inputs={tmp_path / 'inputs.txt'}",
                                 "+trim=0", f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True)
        assert result.returncode != 0 and "assira_analog:" in result.stdout
