"""Tests of the logic bench runner."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_logic", ROOT / "rtl" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


def test_reads_failure_count():
    assert run_logic.figure((CASES / "logic_bench.log").read_text(), "failures") == 3


def test_refuses_cut_log():
    with pytest.raises(ValueError):
        run_logic.figure((CASES / "logic_bench_cut.log").read_text(), "failures")


def test_refuses_second_count():
    text = (CASES / "logic_bench.log").read_text() + "failures = 0\n"
    with pytest.raises(ValueError):
        run_logic.figure(text, "failures")


def test_refuses_garbled_count():
    with pytest.raises(ValueError):
        run_logic.figure("failures = x\n", "failures")
    with pytest.raises(ValueError):
        run_logic.figure("failures = -1\n", "failures")


def test_broken_design_fails_the_run(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    design = tmp_path / "rtl" / "readout_ctrl.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    print("running the logic runner on a design cut short")
    result = subprocess.run([sys.executable, "rtl/run_logic.py"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
