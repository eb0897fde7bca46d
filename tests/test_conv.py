# ==============================================================================
# test_conv.py    known-answer tests of the conv bench's command
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import conv  # noqa: E402
import measure  # noqa: E402

END = "Note: Simulation executed from .control section\n"


def sequence_log(inputs, codes, raws, first=True):
    lines = ["span_v = 0.4"]
    if first:
        lines += ["sum_p_cycle1_v = 0.31", "sum_n_cycle1_v = 0.29", "vcmi_cycle1_v = 0.305"]
    lines += [f"vin_{k} = {v}" for k, v in enumerate(inputs, 1)]
    for k, (code, raw) in enumerate(zip(codes, raws), 1):
        lines += [f"code_k              =  {code:.6e}", f"code_{k} = {code}", f"raw_{k} = {raw}"]
    return "\n".join(lines) + "\n" + END


FIRST = sequence_log([-0.39, -0.2, 1e-05], [11, 255, 510], [11, 255, 510])
SECOND = sequence_log([0.2, 0.39, 0.39], [767, 1011], [769, 1011], first=False)


def test_gather_numbers_the_inputs_in_order():
    values = conv.gather([FIRST, SECOND])
    assert [values[f"vin_{k}"] for k in range(1, 6)] == [-0.39, -0.2, 1e-05, 0.2, 0.39]
    assert [values[f"code_{k}"] for k in range(1, 6)] == [11, 255, 510, 767, 1011]
    assert [values[f"raw_{k}"] for k in range(1, 6)] == [11, 255, 510, 769, 1011]
    figures = measure.conv(values, ".")
    assert figures["max_error_lsb"] == 2
    assert figures["raw_max_error_lsb"] == 2
    assert figures["sum_cm_offset_mv"] == pytest.approx(-5.0)


def test_gather_fails_with_the_sequences_swapped():
    with pytest.raises(measure.MeasureError):
        conv.gather([SECOND, FIRST])


def test_gather_fails_on_a_missing_or_garbled_code():
    with pytest.raises(measure.MeasureError):
        conv.gather([FIRST.replace("code_2 = 255\n", ""), SECOND])
    with pytest.raises(measure.MeasureError):
        conv.gather([FIRST, SECOND.replace("code_2 = 1011", "code_2 = nan")])


def test_gather_fails_on_a_missing_sequence_or_span():
    with pytest.raises(conv.BenchError):
        conv.gather([FIRST])
    with pytest.raises(conv.BenchError):
        conv.gather([FIRST, SECOND.replace("span_v = 0.4", "span_v = 0.2")])


def test_a_clean_log_passes_and_a_stopped_one_fails():
    assert conv.check_log("sequence_1", FIRST) == []
    stopped = FIRST.replace(END, "doAnalyses: TRAN:  Timestep too small; time = 5.1e-06\n" + END)
    assert conv.check_log("sequence_1", stopped)
    failed = FIRST + " meas tran code_k find v(code) when v(code_valid)=v(vhalf) fall=3 failed!\n"
    assert conv.check_log("sequence_1", failed)
    assert conv.check_log("sequence_1", FIRST.replace(END, ""))


def test_sequence_deck_sets_inputs_and_reads_the_harness(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    folder = tmp_path / "sequence_2"
    folder.mkdir()
    text = conv.sequence_deck(os.path.abspath(ROOT), str(folder), (0.2, 0.39))
    lines = text.split("\n")
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "/run/cells.spice"'
    assert lines[3] == ".param vi1=0.2 vi2=0.39 vi3=0.39 frames=2"
    assert ".include benches/harness.spice" not in text
    assert "bquant quant" in text
    assert "$ROOT" not in text
    assert [line for line in lines if line.strip() == ".end"] == [".end"]


def test_sequence_deck_takes_one_to_three_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    for inputs in ((), (0.1, 0.2, 0.3, 0.4)):
        with pytest.raises(conv.BenchError):
            conv.sequence_deck(os.path.abspath(ROOT), str(tmp_path), inputs)
