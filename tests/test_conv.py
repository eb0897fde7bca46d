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
import runs  # noqa: E402

END = "Note: " + runs.FINISHED + "\n"


def sequence_log(inputs, codes, raws, first=True):
    lines = ["span_v = 0.4"]
    if first:
        lines += ["sum_p_cycle1_v = 0.31", "sum_n_cycle1_v = 0.29", "vcmi_cycle1_v = 0.305"]
    lines += [f"vin_{k} = {v}" for k, v in enumerate(inputs, 1)]
    for k, (code, raw) in enumerate(zip(codes, raws), 1):
        lines += [f"code_k              =  {code:.6e}", f"code_{k} = {code}", f"raw_{k} = {raw}"]
    return "\n".join(lines) + "\n" + END


FIRST = sequence_log([-0.39, -0.39, -0.39], [11], [11])
SECOND = sequence_log([-0.2, 1e-05, 1e-05], [255, 510], [255, 510], first=False)
THIRD = sequence_log([0.2, 0.39, 0.39], [767, 1011], [769, 1011], first=False)


def test_gather_numbers_the_inputs_in_order():
    values = conv.gather([FIRST, SECOND, THIRD])
    assert [values[f"vin_{k}"] for k in range(1, 6)] == [-0.39, -0.2, 1e-05, 0.2, 0.39]
    assert [values[f"code_{k}"] for k in range(1, 6)] == [11, 255, 510, 767, 1011]
    assert [values[f"raw_{k}"] for k in range(1, 6)] == [11, 255, 510, 769, 1011]
    figures = measure.conv(values, ".")
    assert figures["max_error_lsb"] == 2
    assert figures["raw_max_error_lsb"] == 2
    assert figures["sum_cm_offset_mv"] == pytest.approx(-5.0)


def test_gather_fails_with_the_sequences_swapped():
    with pytest.raises(measure.MeasureError):
        conv.gather([SECOND, FIRST, THIRD])
    with pytest.raises(runs.BenchError):
        conv.gather([FIRST, THIRD, SECOND])


def test_gather_fails_on_a_missing_or_garbled_code():
    with pytest.raises(measure.MeasureError):
        conv.gather([FIRST, SECOND.replace("code_1 = 255\n", ""), THIRD])
    with pytest.raises(measure.MeasureError):
        conv.gather([FIRST, SECOND, THIRD.replace("code_2 = 1011", "code_2 = nan")])


def test_gather_fails_on_a_missing_sequence_or_span():
    with pytest.raises(runs.BenchError):
        conv.gather([FIRST, SECOND])
    with pytest.raises(runs.BenchError):
        conv.gather([FIRST, SECOND, THIRD.replace("span_v = 0.4", "span_v = 0.2")])


def test_sequence_params_repeat_the_last_input():
    assert conv.sequence_params((0.2, 0.39)) == {"vi1": 0.2, "vi2": 0.39, "vi3": 0.39, "frames": 2,
                                                 "trim": conv.TRIM}
    assert conv.sequence_params((-0.39, -0.2, 1e-05))["frames"] == 3


def test_sequence_params_take_one_to_three_inputs():
    for inputs in ((), (0.1, 0.2, 0.3, 0.4)):
        with pytest.raises(runs.BenchError):
            conv.sequence_params(inputs)


def test_plan_names_a_folder_for_each_sequence():
    assert [name for name, _, _ in conv.plan()] == ["sequence_1", "sequence_2", "sequence_3"]
    assert [params["frames"] for _, _, params in conv.plan()] == [1, 2, 2]


def test_model_diff_takes_the_largest_distance_either_way():
    values = {f"code_{k}": code for k, code in enumerate((11, 255, 510, 767, 1011), 1)}
    assert conv.model_diff([11, 255, 510, 767, 1011], values) == 0
    assert conv.model_diff([12, 255, 511, 770, 1011], values) == 3
    assert conv.model_diff([11, 252, 510, 768, 1011], values) == 3
    with pytest.raises(runs.BenchError):
        conv.model_diff([11, 255, 510, 767], values)
    del values["code_4"]
    with pytest.raises(measure.MeasureError):
        conv.model_diff([11, 255, 510, 767, 1011], values)
