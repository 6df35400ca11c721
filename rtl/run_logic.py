#!/usr/bin/env python3
# readout_ctrl logic bench and reset test
import re
import subprocess
import sys
from pathlib import Path

WORK = Path("build/logic")
DESIGN = "rtl/readout_ctrl.sv"

# bench, source, parameter overrides, figure
RUNS = [
    ("bench_short_boost", "rtl/tb_readout_ctrl.sv", {"BOOST_CYCLES": 24}, "failures"),
    ("bench_product_boost", "rtl/tb_readout_ctrl.sv", {}, "failures"),
    ("reset", "rtl/tb_readout_reset.sv", {}, "unknown_outputs"),
]


def figure(text, name):
    """Return the one integer printed as 'name = N', or raise."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"'{name}' is not a count: {found[0]!r}")
    return int(found[0])


def simulate(label, source, parameters):
    top = Path(source).stem
    image = WORK / f"{label}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [DESIGN, source]
    subprocess.run(command, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (WORK / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"{label}: vvp exited with {result.returncode}")
    return result.stdout


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    totals = {}
    for label, source, parameters, name in RUNS:
        print(f"run_logic: {label}", flush=True)
        value = figure(simulate(label, source, parameters), name)
        print(f"run_logic: {label} {name} {value}", flush=True)
        totals[name] = totals.get(name, 0) + value
    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"run_logic: {error}", file=sys.stderr)
        sys.exit(1)
