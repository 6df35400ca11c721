"""Committed generated files match their generators."""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_gain_op_deck_is_current():
    spec = importlib.util.spec_from_file_location("gain_op_deck", ROOT / "tools" / "gain_op_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    print("comparing benches/gain_op.sp with tools/gain_op_deck.py")
    assert (ROOT / module.OUTPUT).read_text() == module.deck()
