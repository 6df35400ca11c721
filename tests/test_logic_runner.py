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


def run_patched(tmp_path, name, old, new):
    """Run the logic runner on a copy of rtl/ with one replacement in one file."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    path = tmp_path / "rtl" / name
    path.write_text(path.read_text().replace(old, new))
    result = subprocess.run([sys.executable, "rtl/run_logic.py"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def test_broken_design_fails_the_run(tmp_path):
    print("running the logic runner on a design cut short")
    result = run_patched(tmp_path, "readout_ctrl.sv", "endmodule", "")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_reads_the_design_boost_count():
    text = (ROOT / "rtl" / "readout_ctrl.sv").read_text()
    assert run_logic.product_boost(text) == 16384
    assert run_logic.product_boost(text.replace("= 16384", "= 8192")) == 8192


def test_refuses_a_missing_or_second_boost_default():
    with pytest.raises(ValueError):
        run_logic.product_boost("module readout_ctrl #(parameter int COUNT = 16384) ();\n")
    with pytest.raises(ValueError):
        run_logic.product_boost("parameter int BOOST_CYCLES = 16384\nparameter int BOOST_CYCLES = 24\n")


def test_reads_the_boost_count_a_bench_ran():
    text = "reset test: BOOST_CYCLES = 16384\nlogic bench: BOOST_CYCLES = 24\n"
    assert run_logic.boost_run(text, "reset test") == 16384
    assert run_logic.boost_run(text, "logic bench") == 24
    with pytest.raises(ValueError):
        run_logic.boost_run("reset test: 33178 checks\n", "reset test")
    with pytest.raises(ValueError):
        run_logic.boost_run(text + "reset test: BOOST_CYCLES = 4096\n", "reset test")


def test_shortened_reset_test_fails_the_run(tmp_path):
    print("running the logic runner with the reset test at 4096 boost cycles")
    result = run_patched(tmp_path, "tb_readout_reset.sv", "readout_ctrl dut",
                         "readout_ctrl #(.BOOST_CYCLES(4096)) dut")
    assert result.returncode != 0
    assert "reset ran at BOOST_CYCLES 4096, not 16384" in result.stderr
    assert "unknown_outputs =" not in result.stdout
