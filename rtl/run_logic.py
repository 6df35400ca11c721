#!/usr/bin/env python3
# readout_ctrl logic bench and reset test
import re
import subprocess
import sys
from pathlib import Path

WORK = Path("build/logic")
DESIGN = "rtl/readout_ctrl.sv"

SHORT_BOOST = 24

# bench, source, parameter overrides, figure, boost count line
# The bench's own BOOST_CYCLES default is the short count, so the product count is always passed.
RUNS = [
    ("bench_short_boost", "rtl/tb_readout_ctrl.sv", {"BOOST_CYCLES": SHORT_BOOST}, "failures",
     "logic bench"),
    ("bench_product_boost", "rtl/tb_readout_ctrl.sv", {"BOOST_CYCLES": None}, "failures", "logic bench"),
    ("reset", "rtl/tb_readout_reset.sv", {}, "unknown_outputs", "reset test"),
]


def product_boost(text):
    """Return the BOOST_CYCLES default of the design's source, or raise."""
    found = re.findall(r"\bparameter\s+int\s+BOOST_CYCLES\s*=\s*(\d+)\b", text)
    if len(found) != 1:
        raise ValueError(f"expected one BOOST_CYCLES default in {DESIGN}, found {len(found)}")
    return int(found[0])


def boost_run(text, prefix):
    """Return the boost count that a bench says it ran, or raise."""
    found = re.findall(rf"^{re.escape(prefix)}: BOOST_CYCLES = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{prefix}: BOOST_CYCLES = N' line, found {len(found)}")
    return int(found[0])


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
    product = product_boost(Path(DESIGN).read_text())
    print(f"run_logic: the design's BOOST_CYCLES is {product}", flush=True)
    totals = {}
    for label, source, parameters, name, prefix in RUNS:
        parameters = {key: product if value is None else value for key, value in parameters.items()}
        expected = parameters.get("BOOST_CYCLES", product)
        print(f"run_logic: {label} at BOOST_CYCLES {expected}", flush=True)
        text = simulate(label, source, parameters)

        # check the count the bench ran at
        ran = boost_run(text, prefix)
        if ran != expected:
            raise ValueError(f"{label} ran at BOOST_CYCLES {ran}, not {expected}")

        value = figure(text, name)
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
