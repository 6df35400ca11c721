"""Capacitance balance of paired nets."""

import os
import re
import sys
from collections import defaultdict

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
FEMTO = 1e-15


class BalanceError(ValueError):
    """A netlist or pair list that cannot give a balance."""


def spice_number(word):
    """Value of a SPICE number such as 4.2e-15, 4.2f or 4.2fF."""
    match = NUMBER.fullmatch(word)
    if not match:
        raise BalanceError("%r is not a number" % word)
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """(line number, text) of each card, with continuation lines joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise BalanceError("line %d: continuation with nothing before it" % number)
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))
    return cards


class Netlist:
    """Nets, couplings and resistor units of a flat extracted netlist."""

    def __init__(self, text):
        self.nets = set()
        self.coupling = defaultdict(float)
        self.resistors = []
        self.capacitors = 0
        for number, card in logical_lines(text):
            words = card.lower().split()
            kind = words[0][0]
            if kind == "c":
                self._capacitor(number, words)
            elif kind == "x":
                self._instance(number, words)
            elif kind == "r":
                # Refuse an RC netlist: its nets are split into pieces, and a piece's total is not the net's.
                raise BalanceError("line %d: resistor %s, so this is not a capacitance-only netlist" % (number, words[0]))
            elif words[0] == ".subckt":
                self.nets.update(words[2:])
        if not self.capacitors:
            raise BalanceError("no capacitor in the netlist")

    def _capacitor(self, number, words):
        if len(words) != 4:
            raise BalanceError("line %d: expected 'C name node node value', got %r" % (number, " ".join(words)))
        try:
            value = spice_number(words[3])
        except BalanceError as error:
            raise BalanceError("line %d: %s" % (number, error)) from None
        if value < 0:
            raise BalanceError("line %d: negative capacitance %s" % (number, words[3]))
        first, second = words[1], words[2]
        self.nets.update((first, second))
        self.capacitors += 1
        if first != second:
            self.coupling[first, second] += value
            self.coupling[second, first] += value

    def _instance(self, number, words):
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise BalanceError("line %d: instance %s has no nodes" % (number, words[0]))
        self.nets.update(nodes[:-1])
        if "res_" in nodes[-1] and len(nodes) >= 3:
            self.resistors.append((words[0], nodes[0], nodes[1]))

    def total(self, net):
        return sum(value for (first, _), value in self.coupling.items() if first == net)

    def neighbours(self, net):
        return {second: value for (first, second), value in self.coupling.items() if first == net}


def read_pairs(text):
    """Pairs and resistor chains of a pair file."""
    pairs = []
    chains = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].lower().split()
        if not words:
            continue
        if words[0] == "chain":
            if len(words) < 4:
                raise BalanceError("pair file line %d: a chain needs its two ends and a node between" % number)
            chains.append(words[1:])
        elif len(words) == 2 and words[0] != words[1]:
            pairs.append((words[0], words[1]))
        else:
            raise BalanceError("pair file line %d: expected two different net names, got %r" % (number, line.strip()))
    if not pairs:
        raise BalanceError("the pair file lists no pair")

    # check that every net has one twin
    seen = set()
    for pair in pairs:
        for net in pair:
            if net in seen:
                raise BalanceError("%s is in more than one pair" % net)
            seen.add(net)
    return pairs, chains


def walk_chain(netlist, chain):
    """Extracted names of a chain's nodes, from the one path of len(chain) - 1 resistor units between its ends."""
    units = defaultdict(list)
    for name, first, second in netlist.resistors:
        units[first].append((name, second))
        units[second].append((name, first))
    steps = len(chain) - 1
    for end in (chain[0], chain[-1]):
        if end not in netlist.nets:
            raise BalanceError("chain end %s is not in the netlist" % end)

    # search every simple path of exactly that many units
    found = []

    def extend(path, used):
        if len(path) == steps + 1:
            if path[-1] == chain[-1]:
                found.append(list(path))
            return
        for name, node in units[path[-1]]:
            if name not in used and node not in path:
                extend(path + [node], used | {name})

    extend([chain[0]], frozenset())
    if len(found) != 1:
        raise BalanceError("%d paths of %d resistor units from %s to %s, expected one"
                           % (len(found), steps, chain[0], chain[-1]))

    # check the named nodes that the layout labels
    path = found[0]
    for position, (name, node) in enumerate(zip(chain, path)):
        if name in netlist.nets and name != node:
            raise BalanceError("%s is not at place %d from %s along the chain, where %s is" % (name, position, chain[0], node))
    return dict(zip(chain, path))


def resolve(netlist, pairs, chains):
    """Map each net name of the pair file to its extracted name."""
    names = {}
    for chain in chains:
        names.update(walk_chain(netlist, chain))
    for pair in pairs:
        for net in pair:
            if net in names:
                continue
            if net not in netlist.nets:
                raise BalanceError("net %s is not in the netlist" % net)
            names[net] = net
    return names


def percent(first, second):
    mean = (first + second) / 2
    if mean <= 0:
        raise BalanceError("both halves of the pair have no capacitance")
    return abs(first - second) / mean * 100


def balance(netlist, pairs, names):
    """(rows, worst row), a row being (net, twin, total, twin's total, difference in percent)."""
    rows = []
    for net, twin in pairs:
        first = netlist.total(names[net])
        second = netlist.total(names[twin])
        rows.append((net, twin, first, second, percent(first, second)))
    return rows, max(rows, key=lambda row: row[4])


def worst_coupling(netlist, pairs, names):
    """Largest difference between a paired net's coupling to a net and its twin's coupling to that net's twin.

    Returns (difference, net, other, coupling, twin, other's twin, twin's coupling), names as extracted,
    with the larger coupling first.
    """
    twins = {}
    for net, twin in pairs:
        twins[names[net]] = names[twin]
        twins[names[twin]] = names[net]
    worst = (0.0, "", "", 0.0, "", "", 0.0)
    for net, twin in sorted(twins.items()):
        mine = netlist.neighbours(net)
        theirs = netlist.neighbours(twin)
        others = set(mine) | {twins.get(other, other) for other in theirs}
        for other in sorted(others):
            mirror = twins.get(other, other)
            difference = mine.get(other, 0.0) - theirs.get(mirror, 0.0)
            if difference > worst[0]:
                worst = (difference, net, other, mine.get(other, 0.0), twin, mirror, theirs.get(mirror, 0.0))
    return worst


def label(net, names):
    return net if names[net] == net else "%s (%s)" % (net, names[net])


def schematic_name(net, names):
    for name, extracted in names.items():
        if extracted == net and name != net:
            return "%s (%s)" % (name, net)
    return net


def main(arguments):
    if len(arguments) != 1:
        raise BalanceError("usage: python3 -m readout.pair_balance PAIR_FILE, with $SIGNOFF_NETLIST and $SIGNOFF_DIR set")
    pair_file = arguments[0]
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    if not netlist_path or not work:
        raise BalanceError("$SIGNOFF_NETLIST and $SIGNOFF_DIR must both be set")

    # read both inputs
    with open(pair_file) as handle:
        pairs, chains = read_pairs(handle.read())
    with open(netlist_path) as handle:
        netlist = Netlist(handle.read())
    print("pair_balance: %d pairs and %d chains from %s" % (len(pairs), len(chains), pair_file))
    print("pair_balance: %d capacitors on %d nets in %s" % (netlist.capacitors, len(netlist.nets), netlist_path))
    names = resolve(netlist, pairs, chains)

    # tabulate each pair
    rows, worst = balance(netlist, pairs, names)
    lines = ["net,twin,net_ff,twin_ff,difference_pct"]
    print("%-12s %-12s %10s %10s %8s" % ("net", "twin", "net fF", "twin fF", "diff %"))
    for net, twin, first, second, difference in rows:
        print("%-12s %-12s %10.2f %10.2f %8.2f" % (net, twin, first / FEMTO, second / FEMTO, difference))
        lines.append("%s,%s,%.4f,%.4f,%.4f" % (net, twin, first / FEMTO, second / FEMTO, difference))
    with open(os.path.join(work, "pair_balance.csv"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # report both worst figures
    print("worst_pct = %.4f" % worst[4])
    print("worst pair: %s and %s, %.2f against %.2f fF" % (label(worst[0], names), label(worst[1], names),
                                                          worst[2] / FEMTO, worst[3] / FEMTO))
    difference, net, other, coupling, twin, mirror, twin_coupling = worst_coupling(netlist, pairs, names)
    print("worst_coupling_ff = %.4f" % (difference / FEMTO))
    print("worst coupling: %s to %s %.2f fF, %s to %s %.2f fF"
          % (schematic_name(net, names), schematic_name(other, names), coupling / FEMTO,
             schematic_name(twin, names), schematic_name(mirror, names), twin_coupling / FEMTO))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BalanceError, OSError) as error:
        print("pair_balance: %s" % error, file=sys.stderr)
        sys.exit(1)
