# ==============================================================================
# test_logic.py    directed logic cases in Icarus
# ==============================================================================

import glob
import os
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_directed_logic_cases(tmp_path):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    bench = os.path.join(ROOT, "tests", "logic", "logic_directed.sv")
    image = str(tmp_path / "logic_directed.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, bench] + sources, check=True)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "logic_directed: 0 failures" in result.stdout
    assert "FAIL" not in result.stdout
    assert result.stdout.count("pass ") >= 10
