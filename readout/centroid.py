"""Centroids of matched groups in a drawn cell."""

import math
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter, namedtuple
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
MAGIC_MINUTES = 10
# Magic gives an .ext file's length scale in units of 1e-8 um (500000 on the kit's 5 nm grid).
# A misread scale would double or halve every figure, so the extraction checks it against the grid
# that Magic itself reports.
SCALE_UNIT_UM = 1e-8
TOKEN = re.compile(r'"[^"]*"|\S+')

EXTRACT_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
box values 0 0 0 0
box size 1um 1um
puts "centroid grid [lindex [box values] 2]"
extract no all
extract all
quit -noprompt
"""

Device = namedtuple("Device", "line kind model x y weight terminals")
Member = namedtuple("Member", "name gate drain")
Group = namedtuple("Group", "title members")
String = namedtuple("String", "title prefix nets")
Result = namedtuple("Result", "label title centroids distance first second")

# Matched groups of ota_fd and gain_cell, by their nets in gain_cell
GROUPS = [
    Group("input pair", [Member("xm1", "ap", "c1n"), Member("xm2", "an", "c1p")]),
    Group("NMOS cascodes", [Member("xmc1", "bnc", "x1n"), Member("xmc2", "bnc", "x1p")]),
    Group("loads", [Member("xm3", "cmc", "l1n"), Member("xm4", "cmc", "l1p")]),
    Group("load cascodes", [Member("xm3c", "pcas", "x1n"), Member("xm4c", "pcas", "x1p")]),
    Group("second stage", [Member("xm5", "x1n", "outp"), Member("xm6", "x1p", "outn")]),
    Group("sinks", [Member("xm7", "ibn", "outp"), Member("xm8", "ibn", "outn")]),
    Group("error pair", [Member("xmes", "cms", "cmc"), Member("xmer", "vcm", "cmr")]),
    Group("loads and common-mode diode",
          [Member("xm3", "cmc", "l1n"), Member("xm4", "cmc", "l1p"), Member("xmps", "cmc", "cmd")]),
    Group("tail, error tails and reference",
          [Member("xmt1", "ibn", "tail"), Member("xme0", "ibn", "etp"), Member("xme1", "ibn", "etn"),
           Member("xmb0", "ibn", "ibn")]),
]
STRINGS = [
    String("p feedback string", "xrp", ("inp", "t1p", "t2p", "fbn")),
    String("n feedback string", "xrn", ("inn", "t1n", "t2n", "fbp")),
]


class CentroidError(ValueError):
    """A layout or netlist that cannot give the centroids."""


def read_ext(text):
    """Length unit in um and devices of a flat .ext file, placed in um."""
    scale = None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = TOKEN.findall(line)
        if words and words[0] == "scale":
            scale = _scale(number, words)
        elif words and words[0] == "device":
            lines.append((number, words))
    if scale is None:
        raise CentroidError("no scale line, so the lengths have no unit")
    if not lines:
        raise CentroidError("no device line")
    return scale, [_device(number, words, scale) for number, words in lines]


def _scale(number, words):
    try:
        value = float(words[3]) * SCALE_UNIT_UM
    except (IndexError, ValueError):
        value = 0.0
    if len(words) != 4 or not value > 0:
        raise CentroidError("line %d: expected 'scale R C D', got %r" % (number, " ".join(words)))
    return value


def _device(number, words, scale):
    """One device line: class, model, the corner of its body, parameters, substrate and terminals."""
    garbled = CentroidError("line %d: garbled device line %r" % (number, " ".join(words)[:120]))
    if len(words) < 8:
        raise garbled
    kind, model = words[1], words[2]
    if not kind.endswith("subckt"):
        raise CentroidError("line %d: device class %s is not read here" % (number, kind))
    try:
        corner = [int(word) * scale for word in words[3:7]]
    except ValueError:
        raise garbled from None
    x, y = corner[:2]

    # split parameters from the quoted substrate and terminals
    rest = words[7:]
    params = {}
    while rest and not rest[0].startswith('"'):
        key, equals, value = rest.pop(0).partition("=")
        if not equals:
            raise garbled
        if key in ("w", "l"):
            try:
                params[key] = float(value) * scale
            except ValueError:
                raise garbled from None
    if len(rest) < 7 or (len(rest) - 1) % 3:
        raise garbled
    names = rest[1::3]
    if not all(len(name) > 2 and name[0] == name[-1] == '"' for name in [rest[0]] + names):
        raise garbled
    if not all(length.isdigit() for length in rest[2::3]):
        raise garbled
    terminals = tuple(name[1:-1] for name in names)

    # Magic gives the lower left corner of the channel, and no orientation. Every transistor the
    # generators place here has its gate upright, so the channel runs w up and l across.
    if kind == "msubckt":
        if "w" not in params or "l" not in params or len(terminals) < 3:
            raise garbled
        return Device(number, kind, model, x + params["l"] / 2, y + params["w"] / 2, params["w"], terminals)
    if kind == "rsubckt":
        if "l" not in params or len(terminals) != 3:
            raise garbled
        return Device(number, kind, model, x, y, params["l"], terminals)
    return Device(number, kind, model, x, y, 1.0, terminals)


def read_netlist(text):
    """Count of device instances in a flat SPICE netlist, by model."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line)
    models = Counter()
    for card in cards:
        words = [word for word in card.split() if "=" not in word]
        if len(words) > 2 and words[0][0] in "xX":
            models[words[-1]] += 1
    if not models:
        raise CentroidError("no device instance in the netlist")
    return models


def centroid(devices):
    """Weighted centroid (x, y) of devices."""
    total = sum(device.weight for device in devices)
    if not total > 0:
        raise CentroidError("devices of no size on lines %s" % ", ".join(str(device.line) for device in devices))
    return (sum(device.x * device.weight for device in devices) / total,
            sum(device.y * device.weight for device in devices) / total)


def widest(label, title, named):
    """Largest distance between the centroids of named device lists, and its two names."""
    centroids = [(name, centroid(devices)) for name, devices in named]
    best = (-1.0, None, None)
    for i, (first, a) in enumerate(centroids):
        for second, b in centroids[i + 1:]:
            distance = math.hypot(a[0] - b[0], a[1] - b[1])
            if distance > best[0]:
                best = (distance, first, second)
    if best[1] is None:
        raise CentroidError("%s has fewer than two members" % label)
    return Result(label, title, centroids, *best)


def measure_group(devices, group):
    """Members' transistors of a group, matched by gate and by drain (either diffusion terminal)."""
    label = "/".join(member.name for member in group.members)
    found = []
    taken = {}
    for member in group.members:
        mine = [device for device in devices if device.kind == "msubckt" and device.terminals[0] == member.gate
                and member.drain in device.terminals[1:]]
        for device in mine:
            if device.line in taken:
                raise CentroidError("%s: the device on line %d is both %s and %s"
                                    % (label, device.line, taken[device.line], member.name))
            taken[device.line] = member.name
        found.append((member.name, mine))
    empty = [name for name, mine in found if not mine]
    if len(empty) == len(found):
        raise CentroidError("%s (%s): no device of the group in the layout" % (label, group.title))
    if empty:
        raise CentroidError("%s (%s): no device of %s" % (label, group.title, ", ".join(empty)))
    return widest(label, group.title, found)


def walk_string(devices, string):
    """Sections of a resistor string, each a list of units, from the first net through each tap to the last."""
    ends = {}
    for device in devices:
        if device.kind == "rsubckt":
            for net in set(device.terminals[1:]):
                ends.setdefault(net, []).append(device)
    used = set()
    node = string.nets[0]
    sections = []
    for target in string.nets[1:]:
        section = []
        while node != target:
            onward = [unit for unit in ends.get(node, []) if unit.line not in used]
            if len(onward) != 1:
                raise CentroidError("%s: %d resistor units lead on from %s towards %s, not one"
                                    % (string.title, len(onward), node, target))
            unit = onward[0]
            used.add(unit.line)
            section.append(unit)
            node = unit.terminals[2] if unit.terminals[1] == node else unit.terminals[1]
            if node in string.nets and node != target:
                raise CentroidError("%s: the units from %s reach %s before %s"
                                    % (string.title, section[0].terminals[1], node, target))
        sections.append(section)
    return sections


def measure_string(devices, string):
    """Largest distance between the centroids of a string's sections, named by the schematic's units."""
    named = []
    count = 0
    for section in walk_string(devices, string):
        first, count = count + 1, count + len(section)
        name = "%s%02d" % (string.prefix, first)
        if count > first:
            name += "-%s%02d" % (string.prefix, count)
        named.append((name, section))
    label = "/".join(name for name, _ in named)
    return widest(label, string.title, named)


def measure(devices, groups=GROUPS, strings=STRINGS):
    """Results of every group and string, and the worst of them."""
    results = [measure_group(devices, group) for group in groups]
    results += [measure_string(devices, string) for string in strings]
    worst = results[0]
    for result in results[1:]:
        if result.distance > worst.distance:
            worst = result
    return results, worst


def extract(gds, folder):
    """Flat .ext text of a GDS file's top cell, extracted by Magic in folder, and Magic's grid in um."""
    gds = gds.resolve()
    if not gds.is_file():
        raise CentroidError("%s: no such layout" % gds)
    cell = gds.stem
    (folder / "extract.tcl").write_text(EXTRACT_SCRIPT.format(gds=gds, cell=cell))
    log = folder / "magic.log"
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"],
                                  cwd=folder, stdin=subprocess.DEVNULL, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=MAGIC_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise CentroidError("Magic took over %d minutes; see %s" % (MAGIC_MINUTES, log)) from None
    grid = re.search(r"^centroid grid (\d+)$", log.read_text(errors="replace"), re.M)
    ext = folder / ("%s_flat.ext" % cell)
    if done.returncode or not grid or not ext.is_file():
        raise CentroidError("Magic did not extract %s from %s; see %s" % (cell, gds, log))
    return ext.read_text(errors="replace"), 1.0 / int(grid.group(1))


def run_folder():
    base = Path(os.environ.get("SIGNOFF_DIR") or "build/centroid")
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="centroid_", dir=base))


def main(arguments):
    if len(arguments) != 2:
        raise CentroidError("usage: python3 -m readout.centroid LAYOUT NETLIST, where LAYOUT is a .gds or a flat .ext")
    layout, netlist = map(Path, arguments)

    # read or extract the layout
    if layout.suffix == ".gds":
        folder = run_folder()
        print("centroid: extracting %s with Magic in %s" % (layout, folder), flush=True)
        text, grid = extract(layout, folder)
        scale, devices = read_ext(text)
        if abs(scale - grid) > 1e-6 * grid:
            raise CentroidError("the .ext file's unit of %g um is not Magic's grid of %g um" % (scale, grid))
    else:
        print("centroid: reading %s" % layout, flush=True)
        scale, devices = read_ext(layout.read_text(errors="replace"))
    print("centroid: %d devices, %g um a unit" % (len(devices), scale))

    # Compare the devices with signoff's extracted netlist, so that a GDS file other than the one
    # signoff judged fails here.
    drawn = Counter(device.model for device in devices)
    listed = read_netlist(netlist.read_text(errors="replace"))
    if drawn != listed:
        differ = sorted(model for model in drawn.keys() | listed.keys() if drawn[model] != listed[model])
        raise CentroidError("the layout and %s hold different devices: %s" % (netlist, ", ".join(
            "%d %s against %d" % (drawn[model], model, listed[model]) for model in differ)))
    print("centroid: the same devices by model as %s" % netlist)

    # measure every group
    results, worst = measure(devices)
    for result in results:
        print("centroid: %s (%s): %.3f um, %s against %s"
              % (result.label, result.title, result.distance, result.first, result.second))
        for name, (x, y) in result.centroids:
            print("centroid:     %-12s x %9.3f um  y %9.3f um" % (name, round(x, 3) + 0.0, round(y, 3) + 0.0))
    print("worst_um = %.3f" % worst.distance)
    print("worst group: %s (%s), %s against %s" % (worst.label, worst.title, worst.first, worst.second))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError, subprocess.SubprocessError) as error:
        print("centroid: %s" % error, file=sys.stderr)
        sys.exit(1)
