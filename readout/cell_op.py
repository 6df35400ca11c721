"""Gain cell operating point with wire resistance."""

import collections
import math
import os
import re
import sys

from readout import schematic_op, trim_bench

CELL = "gain_cell"
SCHEMATIC = "cells/ota_fd.spice"
SCHEMATIC_CELL = "ota_fd"
SUPPLIES = ("vdd", "vss")
SWITCH_GATES = ("hi", "hib")
WIDTH_TOLERANCE = 0.01
SURROUNDINGS = (".include cells/bias.spice", ".include cells/ota_fd.spice",
                ".include cells/output_stage.spice", ".include benches/gain_loops.spice")
INSTANCE = "xg"
NODES = ("gp", "gn", "vcm")
LINE = re.compile(r"^cell_op_(node|device)\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s*$")

Device = collections.namedtuple("Device", "name model drain gate source body width")


def base_net(node):
    """The schematic net that an extracted piece belongs to."""
    return node.lower().split("__")[0]


def split_element(line):
    """Name, nodes and model of an X line, whose model is its last word without '='."""
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3:
        raise trim_bench.SimulationError("cannot read the element: %s" % line.strip())
    last = plain[-1]
    params = dict(word.lower().split("=", 1) for word in words[last + 1:] if "=" in word)
    return words[0], words[1:last], words[last].lower(), params


def cell_block(netlist_text, cell=CELL):
    """Start and end line indices of the one definition of the cell, and its ports."""
    lines = netlist_text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(r"\.subckt\s+%s(\s|$)" % re.escape(cell), line, re.I)]
    if len(starts) != 1:
        raise trim_bench.SimulationError("%d definitions of %s in the netlist, expected one"
                                         % (len(starts), cell))
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return start, end, [port.lower() for port in lines[start].split()[2:]]
    raise trim_bench.SimulationError("%s has no .ends" % cell)


def transistors(netlist_text, cell=CELL):
    """Every MOS device of a subcircuit, each finger on its own in an extracted one."""
    start, end, _ = cell_block(netlist_text, cell)
    found = []
    for line in netlist_text.splitlines()[start + 1:end]:
        if not line[:1].lower() == "x":
            continue
        name, nodes, model, params = split_element(line)
        if not re.search(r"__[np]fet_", model):
            continue
        if len(nodes) != 4 or "w" not in params:
            raise trim_bench.SimulationError("cannot read the transistor: %s" % line.strip())
        found.append(Device(name.lower(), model, *nodes, width=float(params["w"])))
    return found


def is_ota_device(device, prefix="xota_"):
    """True for a device of the OTA's signal path and bias, by the nets of its terminals."""
    nets = [base_net(node) for node in (device.drain, device.gate, device.source, device.body)]
    drain, gate, source = nets[:3]

    # leave out tap, capacitor and servo switches
    if gate in SWITCH_GATES:
        return False

    # leave out dummies
    if all(net in SUPPLIES for net in nets) or drain == source:
        return False

    # The start-up devices are off or in triode by design, so they are left out.
    return prefix + "nsu" not in nets


def ota_devices(netlist_text, cell=CELL):
    """The OTA's fingers in the extracted cell."""
    return [device for device in transistors(netlist_text, cell) if is_ota_device(device)]


def schematic_widths(schematic_text):
    """Total gate width for each model of the same devices in the OTA's schematic."""
    widths = collections.Counter()
    for device in transistors(schematic_text, SCHEMATIC_CELL):
        if is_ota_device(device, prefix=""):
            widths[device.model] += device.width
    return widths


def check_widths(devices, schematic_text):
    """Fail unless the selected fingers add up to the schematic's widths, model by model."""
    wanted = schematic_widths(schematic_text)
    if not wanted:
        raise trim_bench.SimulationError("no transistor in the OTA's schematic")
    found = collections.Counter()
    for device in devices:
        found[device.model] += device.width
    for model in sorted(set(wanted) | set(found)):
        if abs(found[model] - wanted[model]) > WIDTH_TOLERANCE * wanted[model]:
            raise trim_bench.SimulationError(
                "the OTA's %s fingers add up to %g um, its schematic to %g um"
                % (model, found[model], wanted[model]))


def short_wires(netlist_text, cell=CELL):
    """The netlist with each of the extraction's resistors shorted, its two nodes made one.

    The kit's poly resistors are subcircuit calls (X lines) and stay as they are.
    """
    start, end, ports = cell_block(netlist_text, cell)
    lines = netlist_text.splitlines()
    body = lines[start + 1:end]
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    # join the ends of every wire resistor
    for line in body:
        if line[:1].lower() == "r":
            words = line.split()
            if len(words) < 4:
                raise trim_bench.SimulationError("cannot read the resistor: %s" % line.strip())
            first, second = root(words[1].lower()), root(words[2].lower())
            if first != second:
                parent[max(first, second)] = min(first, second)

    # name each joined net after its port or its schematic net
    groups = collections.defaultdict(set)
    for node in parent:
        groups[root(node)].update((node, root(node)))
    rename = {}
    for members in groups.values():
        named = sorted(members & set(ports))
        if len(named) > 1:
            raise trim_bench.SimulationError("ports %s are joined by wires" % " and ".join(named))
        plain = sorted(member for member in members if "__" not in member)
        keep = (named or plain or sorted(members))[0]
        rename.update((member, keep) for member in members)

    # write the cell without wire resistors
    shorted = []
    for line in body:
        kind = line[:1].lower()
        if kind in ("", "*"):
            shorted.append(line)
        elif kind == "r":
            continue
        elif kind == "c":
            words = line.split()
            if len(words) < 4:
                raise trim_bench.SimulationError("cannot read the capacitor: %s" % line.strip())
            first = rename.get(words[1].lower(), words[1])
            second = rename.get(words[2].lower(), words[2])
            if first != second:
                shorted.append(" ".join([words[0], first, second] + words[3:]))
        elif kind == "x":
            name, nodes, _, _ = split_element(line)
            words = line.split()
            nodes = [rename.get(node.lower(), node) for node in nodes]
            shorted.append(" ".join([name] + nodes + words[1 + len(nodes):]))
        else:
            raise trim_bench.SimulationError("unexpected element in %s: %s" % (cell, line.strip()))
    return "\n".join(lines[:start + 1] + shorted + lines[end:]) + "\n"


def deck_body(devices, nodeset=(), dump=None):
    """The operating point of the gain loop bench, with every OTA finger's Vds and Vdsat.

    nodeset gives starting node voltages; dump names a file for every node's voltage.
    """
    lines = list(SURROUNDINGS)
    lines += [".nodeset v(%s)=%.9g" % (node, value) for node, value in nodeset]
    lines += [".control", "option klu", "set num_threads=1", "op"]
    if dump:
        lines += ["print all > %s" % dump]
    for node in NODES:
        lines += ["let value = v(%s)" % node, 'echo "cell_op_node %s $&value"' % node]
    for device in devices:
        inner = "@m.%s.%s.m%s" % (INSTANCE, device.name, device.model)
        lines += ["let vds = %s[vds]" % inner, "let vdsat = %s[vdsat]" % inner,
                  'echo "cell_op_device %s $&vds $&vdsat"' % device.name]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_voltages(dump_text):
    """Node voltages of a `print all` dump, as (node, volts); internal nodes of devices aside."""
    found = []
    for line in dump_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    if not found:
        raise trim_bench.SimulationError("the operating point dump holds no node voltage")
    return found


def read_run(log_text, devices):
    """Output common-mode error in volts, and each device's Vds - Vdsat, from one run's log."""
    nodes = {}
    margins = {}
    for line in log_text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        kind, name, first, second = match.groups()
        try:
            values = [float(word) for word in (first, second) if word is not None]
        except ValueError:
            values = []
        if not values or not all(math.isfinite(value) for value in values):
            raise trim_bench.SimulationError("cannot read the value of %s: %s" % (name, line.strip()))
        if kind == "node":
            nodes[name] = values[0]
        elif len(values) == 2:
            margins[name] = abs(values[0]) - abs(values[1])
        else:
            raise trim_bench.SimulationError("no Vdsat for %s: %s" % (name, line.strip()))
    missing = [node for node in NODES if node not in nodes]
    missing += [device.name for device in devices if device.name not in margins]
    if missing:
        raise trim_bench.SimulationError("the run printed nothing for %s" % ", ".join(missing[:5]))
    error = (nodes["gp"] + nodes["gn"]) / 2 - nodes["vcm"]
    return error, {device.name: margins[device.name] for device in devices}


def least_margin(margins):
    """The device with the least Vds - Vdsat, and that margin."""
    if not margins:
        raise trim_bench.SimulationError("no device to judge")
    name = min(margins, key=lambda key: (margins[key], key))
    return name, margins[name]


def cm_shift(error_c, error_rc):
    """Magnitude of the change in common-mode error that the wire resistance makes."""
    return abs(error_rc - error_c)


def describe(device):
    return "%s (%s, gate %s, channel between %s and %s)" % (
        device.name, device.model, base_net(device.gate), base_net(device.drain),
        base_net(device.source))


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(SCHEMATIC) as handle:
        schematic = handle.read()

    # pick the OTA's fingers and check that none is missing
    devices = ota_devices(netlist)
    check_widths(devices, schematic)
    by_name = {device.name: device for device in devices}
    print("cell_op: %d OTA fingers of %s at corner %s" % (len(devices), CELL, corner))

    # At DC every capacitor is open, so the netlist with its wire resistors shorted has the
    # operating point of the capacitance-only extraction, on the same devices and names.
    shorted = short_wires(netlist)
    print("cell_op: operating point with wire resistors shorted")
    dump = os.path.abspath(os.path.join(work, "c", "nodes.txt"))
    error_c, margins_c = read_run(trim_bench.simulate(
        deck_body(devices, dump=dump), os.path.join(work, "c"), netlist_text=shorted), devices)

    # The wire-resistance run starts from the shorted run's node voltages, which brings its
    # 70,000 wire pieces to the operating point in seconds instead of minutes of gmin stepping.
    print("cell_op: operating point with wire resistance")
    with open(dump) as handle:
        nodeset = node_voltages(handle.read())
    error_rc, margins_rc = read_run(
        trim_bench.simulate(deck_body(devices, nodeset), os.path.join(work, "rc")), devices)

    # report both runs
    least_rc, margin_rc = least_margin(margins_rc)
    least_c, margin_c = least_margin(margins_c)
    print("cell_op: least margin with wire resistance in %s" % describe(by_name[least_rc]))
    print("cell_op: least margin with wires shorted in %s" % describe(by_name[least_c]))
    print("ota_fingers = %d" % len(devices))
    print("cm_error_c_mv = %.3f" % (1000 * error_c))
    print("cm_error_rc_mv = %.3f" % (1000 * error_rc))
    print("cm_shift_mv = %.3f" % (1000 * cm_shift(error_c, error_rc)))
    print("headroom_c_mv = %.3f" % (1000 * margin_c))
    print("headroom_mv = %.3f" % (1000 * margin_rc))


def capacitance_only(deck):
    """Run a deck on the cell's netlist with its wire resistors shorted, and print its figures."""
    work = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        shorted = short_wires(handle.read())
    with open(deck) as handle:
        body = "\n".join(handle.read().splitlines()[1:]) + "\n"
    print("cell_op: %s on %s with its wire resistors shorted" % (deck, CELL))
    log = trim_bench.simulate(body, os.path.join(work, "ac"), netlist_text=shorted)
    found = schematic_op.figures(log)
    if not found:
        raise trim_bench.SimulationError("%s printed no figure" % deck)
    for name, value in found:
        print("%s = %.6g" % (name, value))


def run(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["ac"] and len(argv) == 2:
            capacitance_only(argv[1])
        elif argv:
            raise ValueError("usage: python3 -m readout.cell_op [ac DECK]")
        else:
            main()
    except (trim_bench.SimulationError, KeyError, OSError, ValueError) as error:
        print("cell_op: %s" % error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
