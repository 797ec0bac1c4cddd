"""The model bench: block runs, the model's parameters, the model's read in Icarus and the transistor read."""

import os
import re
import subprocess
import sys
from pathlib import Path

import model_parameters

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"blocks": "benches/model_blocks.sp", "leakage": "benches/model_leakage.sp",
         "reference": "benches/model_reference.sp"}
MODEL_SOURCES = ["benches/model_read.sv", "model/abalone_file.sv", "rtl/sequencer.sv"]
ACCESS_NAMES = ["access_one_ns", "access_zero_ns", "access_ns"]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$")


class BenchError(Exception):
    pass


# DECKS

def wrapped(deck, header, netlist):
    """The deck with the corner's header and the listed cells, and its own includes made absolute."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        body.append(f".include {ROOT / match.group(1)}" if match else line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(wrapped(ROOT / DECKS[name], header, netlist))
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", text):
        raise BenchError(f"ngspice failed on {name}, see {log}")
    return log


# MODEL IN ICARUS

def model_read(folder):
    binary = folder / "model_read.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)]
                              + [str(ROOT / source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed: " + compiled.stderr.strip())
    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "model_read.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "model_read error" in ran.stdout:
        raise BenchError("the model's read failed, see model_read.log")
    return model_parameters.figures(ran.stdout, ACCESS_NAMES)


def error_pct(model, reference):
    """The model's read access against the transistors', in percent either way."""
    if reference <= 0:
        raise ValueError(f"reference access {reference} ns is not positive")
    return 100.0 * abs(model - reference) / reference


# MAIN

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model_bench: {missing} is not set; run it through signoff", file=sys.stderr)
        return 1
    try:
        logs = {name: simulate(name, folder, header, netlist) for name in DECKS}
        block = model_parameters.figures(logs["blocks"].read_text(), model_parameters.block_names())
        leakage = model_parameters.figures(logs["leakage"].read_text(), list(model_parameters.LEAKAGES))
        parameters = model_parameters.parameters(block, leakage)
        (folder / "model_parameters.svh").write_text(model_parameters.header(parameters, corner))
        model = model_read(folder)
        reference = model_parameters.figures(logs["reference"].read_text(), ACCESS_NAMES + ["failures"])
        if reference["failures"] != 0:
            raise BenchError(f"the transistor read counted {reference['failures']:g} failures")
        deviation = error_pct(model["access_ns"], reference["access_ns"])
    except (OSError, ValueError, BenchError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    for name in ACCESS_NAMES:
        print(f"{name} = {model[name]:.4f}")
        print(f"reference_{name} = {reference[name]:.4f}")
    print(f"access_error_pct = {deviation:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
