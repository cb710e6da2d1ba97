"""Sequencer tests in Icarus"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def run_bench(tmp_path, bench):
    if not KIT.is_dir():
        pytest.fail(f"the kit's cell models are missing under {KIT}")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(binary),
                    str(KIT / "primitives.v"), str(KIT / "sky130_fd_sc_hd.v"),
                    str(ROOT / "rtl/ctdsm_seq.sv"), str(bench)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    print(result.stdout)
    return result.stdout


def test_sequence_and_clear(tmp_path):
    output = run_bench(tmp_path, ROOT / "tests/cases/seq_tb.sv")
    assert re.search(r"^0 failures$", output, re.M)
    assert "FAIL" not in output
    assert output.count("ok   ") == 13
