"""Trim search on the chain bench: find the code at 1.8 V and 27 C, then measure at the corner."""

import os
import re
import subprocess
import sys

from readout import measure, trim

CHAIN_DECK = "benches/chain.sp"
# first rising clock edge of the chain bench's chop, and its input step
FIRST_EDGE = 0.105e-6
STEP = 0.4e-3
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
             "setcs sourcepath = ( $sourcepath '%s' )\n")


class SimulationError(RuntimeError):
    """ngspice did not finish a run."""


def kit_cells(texts):
    """Subcircuits of the kit's logic cells that the texts use and do not define."""
    used = set()
    defined = set()
    for text in texts:
        used.update(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, re.IGNORECASE))
        defined.update(m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.I | re.M))
    wanted = {name.lower() for name in used} - defined
    if not wanted:
        return ""
    with open(KIT_CELLS) as handle:
        library = handle.read()
    pieces = []
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", library, re.I | re.M | re.S):
        if match.group(1).lower() in wanted:
            pieces.append(match.group(0))
    found = {re.match(r"\.subckt\s+(\S+)", p, re.I).group(1).lower() for p in pieces}
    missing = wanted - found
    if missing:
        raise SimulationError("kit cells not found: %s" % ", ".join(sorted(missing)))
    return "\n".join(pieces) + "\n"


def absolute_includes(text, root):
    """Make the project's relative .include paths absolute."""
    return re.sub(r"^\.include\s+([^/\s]\S*)", lambda m: ".include %s" % os.path.join(root, m.group(1)),
                  text, flags=re.M)


def chain_body(code):
    """The chain deck without its title, at one trim code."""
    with open(CHAIN_DECK) as handle:
        lines = handle.read().splitlines()[1:]
    body = "\n".join(lines)
    body, count = re.subn(r"^\.param trimcode=\d+$", ".param trimcode=%d" % code, body, flags=re.M)
    if count != 1:
        raise SimulationError("%s has no single .param trimcode line" % CHAIN_DECK)
    return body + "\n"


def simulate(body, folder, preamble=(), netlist_text=None, init=()):
    """Run one deck body after the corner's header and netlist; return the ngspice log's text.

    init adds lines to the run's .spiceinit, such as an osdi line for a compiled model.
    """
    os.makedirs(folder, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    body = absolute_includes(body, root)
    netlist_line = ".include %s" % netlist
    if netlist_text is None:
        netlist_text = open(netlist).read()
    else:
        netlist_line = netlist_text

    # gather every text that may use a kit cell
    texts = [body, netlist_text]
    pending = re.findall(r"^\.include\s+(\S+)", body, re.M)
    while pending:
        with open(pending.pop()) as handle:
            text = absolute_includes(handle.read(), root)
        texts.append(text)
        pending += re.findall(r"^\.include\s+(\S+)", text, re.M)

    lines = ["* %s" % os.path.basename(folder), ".include %s" % header]
    lines += list(preamble)
    lines += [netlist_line, kit_cells(texts), body]
    deck = os.path.join(folder, "chain.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT % root + "".join(line + "\n" for line in init))

    # run ngspice in its own folder
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    log_text = open(os.path.join(folder, "ngspice.log")).read()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", log_text, re.M):
        raise SimulationError("ngspice failed, see %s" % folder)
    return log_text


def run_chain(code, folder, search):
    """Simulate the chain at one code and return its settled gain."""
    preamble = [".temp %g" % SEARCH_TEMP, ".param vdd=%g" % SEARCH_VDD] if search else []
    simulate(chain_body(code), folder, preamble)
    time, value = measure.read_wrdata(os.path.join(folder, "chain.txt"))
    return measure.record_gain(time, value, FIRST_EDGE, STEP)


def at_search_conditions():
    """True when the corner's supply and temperature are the search's."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        return False
    return abs(vdd - SEARCH_VDD) < 1e-9 and abs(temp - SEARCH_TEMP) < 1e-9


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print("trim: searching at %g V and %g C for corner %s" % (SEARCH_VDD, SEARCH_TEMP, corner))
    code, gain, _ = trim.search(
        lambda c: run_chain(c, os.path.join(work, "search_%02d" % c), search=True))
    print("search_code = %d" % code)
    print("search_gain = %.3f" % gain)

    # measure at the corner's own supply and temperature
    # A corner at the search's own supply and temperature would repeat the search's last record.
    if at_search_conditions():
        print("trim: the corner runs at %g V and %g C, so the search's record of code %d stands"
              % (SEARCH_VDD, SEARCH_TEMP, code))
        final = gain
    else:
        print("trim: measuring code %d at the corner" % code)
        final = run_chain(code, os.path.join(work, "final"), search=False)
    print("gain = %.3f" % final)


def main_curve():
    """The held-step gain that the procedure reads at every trim code, at the corner."""
    work = os.environ.get("SIGNOFF_DIR", ".")
    for code in range(2 ** trim.BITS):
        gain = run_chain(code, os.path.join(work, "code_%02d" % code), search=False)
        print("trim_code %d gain %.4f" % (code, gain))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["curve"]:
            main_curve()
        else:
            main()
    except (measure.MeasurementError, trim.TrimError, SimulationError, KeyError, OSError) as error:
        print("trim: %s" % error)
        sys.exit(1)
