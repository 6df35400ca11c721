"""Tests of the pair balance bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_bench(pairs, netlist, work):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(work))
    done = subprocess.run([sys.executable, "-m", "readout.pair_balance", str(pairs)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def figures(done):
    assert done.returncode == 0
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


@pytest.mark.parametrize("pairs", ["pair_balance_known.pairs", "pair_balance_reversed.pairs"])
def test_known_answer_in_both_orders(pairs, tmp_path):
    done = run_bench(CASES / pairs, CASES / "pair_balance_known.spice", tmp_path)
    found = figures(done)
    assert found["worst_pct"] == pytest.approx(3 / 101.5 * 100, abs=0.01)
    assert found["worst_coupling_ff"] == pytest.approx(6.0, abs=0.01)
    assert re.search(r"^worst pair: [ab] and [ab], ", done.stdout, re.M)
    assert "b to 0 61.00 fF, a to 0 55.00 fF" in done.stdout
    assert (tmp_path / "pair_balance.csv").read_text().count("\n") == 3


def test_chain_names_unlabelled_taps(tmp_path):
    done = run_bench(CASES / "pair_balance_chain.pairs", CASES / "pair_balance_chain.spice", tmp_path)
    found = figures(done)
    assert found["worst_pct"] == pytest.approx(1 / 4.5 * 100, abs=0.01)
    assert "worst pair: s1 (net_a) and n1 (net_c)" in done.stdout
    assert found["worst_coupling_ff"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("pairs, netlist", [
    ("pair_balance_missing_net.pairs", "pair_balance_known.spice"),
    ("pair_balance_empty.pairs", "pair_balance_known.spice"),
    ("pair_balance_known.pairs", "pair_balance_garbled.spice"),
    ("pair_balance_known.pairs", "pair_balance_absent.spice"),
    ("pair_balance_absent.pairs", "pair_balance_known.spice"),
    ("pair_balance_chain_misplaced.pairs", "pair_balance_chain.spice"),
])
def test_bad_input_fails(pairs, netlist, tmp_path):
    done = run_bench(CASES / pairs, CASES / netlist, tmp_path)
    assert done.returncode != 0
    assert "worst_pct" not in done.stdout
    assert done.stderr.startswith("pair_balance: ")


def test_unset_netlist_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "readout.pair_balance", str(CASES / "pair_balance_known.pairs")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0 and "worst_pct" not in done.stdout
