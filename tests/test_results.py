"""Tests of the results table's labels."""

import pytest

from tools import results

ROWS = {"60 dB gain": ("chain", "chain"), "setup slack at the slow corner": ("flow_setup_slow", "flow"),
        "hold slack at the fast corner": ("flow_hold_fast", "flow"), "model error": ("model_gain", "model"),
        "routing violations": ("flow_violations", "flow")}
HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n")


def line(about, where="tt", status="met on the schematic"):
    return "| %s | at least 0 | 1 |  | %s | 1 | 1 | %s |\n" % (about, where, status)


def test_each_row_names_its_view_and_the_flow_its_corner():
    print("relabelling a table of four rows")
    table = HEAD + "".join(line(about) for about in ROWS)
    out = results.relabel(table, ROWS).splitlines()
    assert out[0].endswith("| Status | Simulated on |")
    assert out[2].endswith("| tt | 1 | 1 | met | %s |" % results.VIEWS["chain"])
    assert "| ss_100C_1v60 |" in out[3] and "| tt |" not in out[3]
    assert "| ff_n40C_1v95 |" in out[4]
    assert out[5].endswith("| %s |" % results.VIEWS["model"])
    assert "| ss_100C_1v60 and ff_n40C_1v95 |" in out[6]


def test_missed_rows_keep_their_status():
    out = results.relabel(HEAD + line("60 dB gain", status="missed on the schematic (stretch)"), ROWS)
    assert "| missed (stretch) |" in out


@pytest.mark.parametrize("table", [
    "",
    HEAD.replace("| Status |", "| State |") + line("60 dB gain"),
    HEAD + line("a row that no configuration has"),
    HEAD + "| 60 dB gain | at least 0 | 1 | tt |\n",
])
def test_unreadable_tables_fail(table):
    with pytest.raises(results.ResultsError):
        results.relabel(table, ROWS)


def test_every_configured_row_has_a_view():
    rows = results.rows_by_about()
    missing = sorted({bench for _, bench in rows.values()} - set(results.VIEWS))
    assert missing == []
