"""Operating-point bench of the whole chain with one drawn cell's schematic in place of its layout."""

import os
import re
import sys

from readout import trim_bench

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def with_schematic(netlist_text, cell, schematic_text):
    """Replace the one definition of `cell` in a netlist with its schematic."""
    pattern = re.compile(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*\n?" % re.escape(cell), re.I | re.M | re.S)
    found = pattern.findall(netlist_text)
    if len(found) != 1:
        raise trim_bench.SimulationError(
            "%d definitions of %s in the netlist, expected one" % (len(found), cell))
    schematic = pattern.findall(schematic_text)
    if len(schematic) != 1:
        raise trim_bench.SimulationError("no single definition of %s in its schematic" % cell)
    return pattern.sub(lambda match: schematic[0], netlist_text)


def figures(log_text):
    """The 'name = number' lines of an ngspice log, in order."""
    return [(m.group(1), float(m.group(2))) for m in map(FIGURE.match, log_text.splitlines()) if m]


def main(deck, cell):
    work = os.environ.get("SIGNOFF_DIR", ".")
    print("schematic_op: %s with %s as its schematic" % (deck, cell))
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(os.path.join("cells", "%s.spice" % cell)) as handle:
        netlist = with_schematic(netlist, cell, handle.read())
    with open(deck) as handle:
        body = "\n".join(handle.read().splitlines()[1:]) + "\n"
    log = trim_bench.simulate(body, os.path.join(work, "op"), netlist_text=netlist)
    found = figures(log)
    if not found:
        raise trim_bench.SimulationError("%s printed no figure" % deck)
    for name, value in found:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (trim_bench.SimulationError, KeyError, OSError, TypeError) as error:
        print("schematic_op: %s" % error)
        sys.exit(1)
