"""Turns the model's block runs into the parameters of the real-number model."""

import argparse
import math
import re
import sys
from pathlib import Path

READS = ("one", "zero")
CROSSINGS = ("clock", "phase", "lines", "wlen", "wordline", "latch", "rd")
CHARGES = ("idle_pc", "write_pc", "read_pc")
LEAKAGES = ("cell_one_na", "cell_zero_na", "header_vdd_na")
CELLS = 256

LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


# LOG FIGURES

def figures(text, names):
    """The named figures of one run log. A missing, repeated or unreadable figure fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("missing from the log: " + ", ".join(missing))
    return found


def block_names():
    return [f"{read}_{crossing}_ns" for read in READS for crossing in CROSSINGS] + list(CHARGES) + [
        "vdd_v", "failures"]


# STAGES

def stage(values, read, start, end):
    delay = values[f"{read}_{end}_ns"] - values[f"{read}_{start}_ns"]
    if delay <= 0:
        raise ValueError(f"the read of {read}: {end} comes {-delay:.4f} ns before {start}")
    return delay


def shared_stage(values, start, end):
    """A stage on the path of both reads takes the slower of the two."""
    return max(stage(values, read, start, end) for read in READS)


def parameters(block, leakage):
    if block["failures"] != 0:
        raise ValueError(f"the block run counted {block['failures']:g} failures")
    supply = block["vdd_v"]
    result = {
        "CLOCK_NS": shared_stage(block, "clock", "phase"),
        "PREDECODE_NS": shared_stage(block, "phase", "lines"),
        "REPLICA_NS": shared_stage(block, "lines", "wlen"),
        "WORDLINE_NS": shared_stage(block, "wlen", "wordline"),
        "BITLINE_NS": shared_stage(block, "wordline", "latch"),
        "OUTPUT_RISE_NS": stage(block, "one", "latch", "rd"),
        "OUTPUT_FALL_NS": stage(block, "zero", "latch", "rd"),
    }

    # Energies above the idle cycle, in pJ from pC at the supply
    result["CLOCK_ENERGY_PJ"] = block["idle_pc"] * supply
    result["READ_ENERGY_PJ"] = (block["read_pc"] - block["idle_pc"]) * supply
    result["WRITE_ENERGY_PJ"] = (block["write_pc"] - block["idle_pc"]) * supply
    for name in ("CLOCK_ENERGY_PJ", "READ_ENERGY_PJ", "WRITE_ENERGY_PJ"):
        if result[name] <= 0:
            raise ValueError(f"{name} is not positive: {result[name]:.4f}")

    # An array holding as many ones as zeros
    result["ARRAY_LEAKAGE_NA"] = CELLS / 2 * (leakage["cell_one_na"] + leakage["cell_zero_na"])
    result["HEADER_LEAKAGE_NA"] = leakage["header_vdd_na"]
    for name in ("ARRAY_LEAKAGE_NA", "HEADER_LEAKAGE_NA"):
        if result[name] < 0:
            raise ValueError(f"{name} is negative: {result[name]:.4f}")
    return result


def access_ns(result, read):
    path = ("CLOCK_NS", "PREDECODE_NS", "REPLICA_NS", "WORDLINE_NS", "BITLINE_NS")
    output = "OUTPUT_RISE_NS" if read == "one" else "OUTPUT_FALL_NS"
    return sum(result[name] for name in path) + result[output]


def header(result, corner):
    lines = [f"// Written by scripts/model_parameters.py from the block runs at corner {corner}."]
    lines += [f"localparam real {name} = {value:.6g};" for name, value in result.items()]
    return "\n".join(lines) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the model's parameters from its block runs")
    parser.add_argument("block_log")
    parser.add_argument("leakage_log")
    parser.add_argument("output")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    try:
        block = figures(Path(arguments.block_log).read_text(), block_names())
        leakage = figures(Path(arguments.leakage_log).read_text(), list(LEAKAGES))
        result = parameters(block, leakage)
    except (OSError, ValueError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(header(result, arguments.corner))
    for name, value in result.items():
        print(f"{name.lower()} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
