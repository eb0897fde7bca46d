# ==============================================================================
# test_runs.py    the runner of the command benches
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import runs  # noqa: E402

LOG = "span_v = 0.4\ncode_1 = 11\nNote: " + runs.FINISHED + "\n"


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    return tmp_path


def test_a_clean_log_passes_and_a_stopped_one_fails():
    assert runs.check_log("one", LOG) == []
    stopped = LOG.replace("Note:", "doAnalyses: TRAN:  Timestep too small; time = 5.1e-06\nNote:")
    assert runs.check_log("one", stopped)
    failed = LOG + " meas tran code_k find v(code) when v(code_valid)=v(vhalf) fall=3 failed!\n"
    assert runs.check_log("one", failed)
    assert runs.check_log("one", LOG.replace(runs.FINISHED, ""))


def test_deck_text_sets_params_and_reads_the_harness(signoff_env):
    folder = signoff_env / "sequence_2"
    folder.mkdir()
    params = {"vi1": 0.2, "vi2": 0.39, "vi3": 0.39, "frames": 2}
    text = runs.deck_text(ROOT, str(folder), os.path.join("benches", "conv.spice"), params, "conv sequence 2")
    lines = text.split("\n")
    assert lines[:4] == ["conv sequence 2", '.include "/run/header.spice"', '.include "/run/cells.spice"',
                         ".param vi1=0.2 vi2=0.39 vi3=0.39 frames=2"]
    assert ".include benches/harness.spice" not in text
    assert "bquant quant" in text
    assert "$ROOT" not in text
    assert [line for line in lines if line.strip() == ".end"] == [".end"]


def test_deck_text_needs_the_signoff_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(runs.BenchError):
        runs.deck_text(ROOT, str(tmp_path), os.path.join("benches", "wake.spice"), {"trel": 1e-7}, "wake")


def test_a_deck_without_the_harness_is_refused(signoff_env):
    deck = signoff_env / "plain.spice"
    deck.write_text("plain\n.end\n")
    with pytest.raises(runs.BenchError):
        runs.deck_text(str(signoff_env), str(signoff_env), "plain.spice", {}, "plain")


def test_a_block_deck_goes_without_the_harness_and_its_params(signoff_env):
    deck = signoff_env / "block.spice"
    deck.write_text("block\nr1 a 0 1k\n.end\n")
    text = runs.deck_text(str(signoff_env), str(signoff_env), "block.spice", {}, "block", harness=False)
    assert text.split("\n")[:4] == ["block", '.include "/run/header.spice"', '.include "/run/cells.spice"',
                                    "r1 a 0 1k"]
    # a deck with the harness is refused where none is expected
    with pytest.raises(runs.BenchError):
        runs.deck_text(ROOT, str(signoff_env), os.path.join("benches", "conv.spice"), {}, "conv", harness=False)


def test_main_prints_values_and_figures(monkeypatch, capsys):
    monkeypatch.setattr(runs, "run_side_by_side", lambda root, deck, plan: (["/run/a"], [LOG]))
    status = runs.main("bench.py", "deck.spice", lambda: [("a", "a", {})],
                       lambda logs: {"code_1": 11.0}, lambda values, folders: {"error_lsb": 1.0})
    assert status == 0
    assert capsys.readouterr().out == "code_1 = 11\nerror_lsb = 1\n"


def test_main_prints_no_figure_on_a_failure(monkeypatch, capsys):
    def failed(root, deck, plan):
        raise runs.BenchError("a run failed, so no figure is given\none: Timestep too small")

    monkeypatch.setattr(runs, "run_side_by_side", failed)
    status = runs.main("bench.py", "deck.spice", lambda: [("one", "one", {})],
                       lambda logs: {"code_1": 11.0}, lambda values, folders: {"error_lsb": 1.0})
    out = capsys.readouterr().out
    assert status == 1
    assert "Timestep too small" in out and "error_lsb" not in out
