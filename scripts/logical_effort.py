import argparse
import math
import re
import sys

import numpy as np

GATES = ("inv", "nand3", "dynamic")

# UNIT CELLS
# Widths in um of cells/sizing_inv.sp, sizing_nand3.sp and sizing_dynamic.sp.
UNIT_WIDTHS = {
    "inv": {"nmos": 0.42, "pmos": 0.84},
    "nand3": {"nmos": 1.26, "pmos": 0.84},
    "dynamic": {"nmos": 0.84, "foot": 0.84, "precharge": 0.42},
}
MINIMUM_WIDTH = 0.42

# LOADS
# Wire loads inside the read decoder come from its extracted layout, rounded up. Each read
# wordline meets the read access gates of 16 cells and the replica stack, and carries
# 21.8 fF of wire in the extraction of the abutted decoder and array, read_core, 2.1 fF
# of it in the decoder and 7.4 fF of it to the write wordline beside it in the array.
WORDLINE_WIRE_FF = 21.8
LINE_WIRE_FF = 19.0
WLEN_WIRE_FF = 34.0
DONE_WIRE_FF = 5.0
WLEN_N_WIRE_FF = 8.0
ROW_WIRE_FF = 4.0
READ_GATES = (17, 0.42)
ROWS = 16
LINE_FANOUT = 4

# The data gate is held at twice the unit to keep the nine feet small on the phase
# clock, which also carries the drawn ph line.
DYNAMIC_SIZE = 2.0

# The replica sense inverter loads the replica line, whose wire and four row gates hold
# about 35 fF, so twice the unit adds only a few percent to it.
SENSE_SIZE = 2.0

KEEPER_GATE_UM2 = 0.42 * 1.0

TABLE_LINE = re.compile(r"^\s*([a-z0-9]+)_h(\d+)_ps\s*=\s*(\S*)\s*$")
CIN_LINE = re.compile(r"^\s*([a-z0-9]+)_cin_ff\s*=\s*(\S*)\s*$")
FAILURES_LINE = re.compile(r"^\s*measure_failures\s*=\s*(\S*)\s*$")


class FitError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{what}: {text} is not a positive finite number")
    return value


def read_table(path):
    try:
        with open(path) as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None

    delays = {gate: {} for gate in GATES}
    inputs = {}
    for line in lines:
        if match := FAILURES_LINE.match(line):
            if match[1] not in ("0", "0.0"):
                raise FitError(f"{path}: the bench reports {match[1]} failed measures")
        elif match := TABLE_LINE.match(line):
            gate, fanout = match[1], int(match[2])
            if gate in delays:
                delays[gate][fanout] = number(match[3], f"{gate}_h{fanout}_ps")
        elif match := CIN_LINE.match(line):
            if match[1] in GATES:
                inputs[match[1]] = number(match[2], f"{match[1]}_cin_ff")

    for gate in GATES:
        if len(delays[gate]) < 3:
            raise FitError(f"{path}: {gate} has {len(delays[gate])} fanouts in its table, at least 3 needed")
        if gate not in inputs:
            raise FitError(f"{path}: no {gate}_cin_ff")
    return delays, inputs


def fit(delays):
    """Slope and intercept per gate, then tau from the inverter, whose g is 1 by definition."""
    lines = {}
    for gate, table in delays.items():
        fanouts = np.array(sorted(table), dtype=float)
        values = np.array([table[int(h)] for h in fanouts])
        design = np.column_stack([fanouts, np.ones_like(fanouts)])
        (slope, intercept), *_ = np.linalg.lstsq(design, values, rcond=None)
        spread = np.sqrt(np.mean((design @ [slope, intercept] - values) ** 2))
        if spread > 0.1 * np.mean(values):
            raise FitError(f"{gate}: delays are not linear in fanout (rms error {spread:.1f} ps)")
        lines[gate] = (slope, intercept)

    tau = lines["inv"][0]
    if tau <= 0:
        raise FitError(f"tau is {tau:.2f} ps, which makes no sense")
    parameters = {}
    for gate, (slope, intercept) in lines.items():
        g, p = slope / tau, intercept / tau
        if g <= 0:
            raise FitError(f"{gate}: g is {g:.3f}, which makes no sense")
        if p < 0:
            raise FitError(f"{gate}: p is {p:.3f}, which makes no sense")
        parameters[gate] = (g, p)
    return tau, parameters


def size_path(stages, first_cin, load, parameters):
    """Equal stage effort, with branches and fixed side loads, by bisection on the stage effort.

    stages: list of (gate, branch, side load in fF) from input to output.
    Returns input capacitance (fF) and electrical effort per stage.
    """

    def backward(effort):
        cins, efforts, out = [], [], load
        for gate, branch, side in reversed(stages):
            g = parameters[gate][0]
            total = branch * out + side
            cin = g * total / effort
            cins.append(cin)
            efforts.append(total / cin)
            out = cin
        return cins[::-1], efforts[::-1]

    low, high = 1.0, 1e3
    if backward(low)[0][0] < first_cin:
        raise FitError("the path needs a stage effort below 1, so it has too many stages")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if backward(middle)[0][0] > first_cin:
            low = middle
        else:
            high = middle
    return backward(math.sqrt(low * high))


def widths(gate, cin, unit_cin):
    size = cin / unit_cin[gate]
    return size, {name: max(MINIMUM_WIDTH, round(size * width, 2)) for name, width in UNIT_WIDTHS[gate].items()}


def report_path(title, names, stages, cins, efforts, tau, parameters, unit_cin):
    print(f"\n{title}")
    print(f"{'stage':<14}{'gate':<9}{'cin_ff':>8}{'size':>7}{'h':>7}{'delay_ps':>10}  widths_um")
    total = 0.0
    for name, (gate, branch, _), cin, h in zip(names, stages, cins, efforts):
        g, p = parameters[gate]
        delay = tau * (g * h + p)
        total += delay
        size, width = widths(gate, cin, unit_cin)
        listed = " ".join(f"{key}={value:.2f}" for key, value in width.items())
        print(f"{name:<14}{gate:<9}{cin:8.2f}{size:7.2f}{h:7.2f}{delay:10.1f}  {listed}")
    print(f"{'path':<14}{'':<9}{'':>8}{'':>7}{'':>7}{total:10.1f}")
    return total


def decoder_sizes(tau, parameters, unit_cin):
    gate_ff_per_um = unit_cin["dynamic"] / UNIT_WIDTHS["dynamic"]["nmos"]
    keeper_ff = gate_ff_per_um * KEEPER_GATE_UM2 / 0.15
    count, width = READ_GATES
    wordline = count * width * gate_ff_per_um + WORDLINE_WIRE_FF

    # WLEN TO WORDLINE
    enable_names = ["replica_sense", "wlen_nand3", "wlen_driver", "row_nand3", "row_driver"]
    enable_stages = [("inv", 1, DONE_WIRE_FF), ("nand3", 1, WLEN_N_WIRE_FF), ("inv", ROWS, WLEN_WIRE_FF),
                     ("nand3", 1, ROW_WIRE_FF), ("inv", 1, 0.0)]
    cins, efforts = size_path(enable_stages, SENSE_SIZE * unit_cin["inv"], wordline, parameters)
    print(f"\nread port, wordline load {wordline:.1f} fF ({count} gates of {width} um and {WORDLINE_WIRE_FF:.0f} fF wire)")
    enable_delay = report_path("replica sense to wordline", enable_names, enable_stages, cins, efforts, tau, parameters, unit_cin)
    row_cin = cins[3]

    # LITERAL TO PREDECODE LINE
    line_names = ["line_dynamic", "line_buffer", "line_driver"]
    line_stages = [("dynamic", 1, 0.0), ("inv", 1, keeper_ff), ("inv", LINE_FANOUT, LINE_WIRE_FF)]
    line_cins, line_efforts = size_path(line_stages, DYNAMIC_SIZE * unit_cin["dynamic"], row_cin, parameters)
    line_delay = report_path("literal to predecode line", line_names, line_stages, line_cins, line_efforts, tau, parameters, unit_cin)
    print(f"replica line to wordline at tt, estimated: {line_delay + enable_delay:.0f} ps")

    # The write port evaluates through the whole low phase, so its lines and rows are
    # kept near minimum for active power, and only its row enable keeps these sizes.
    print("\nwrite port, not sized for delay: near-minimum lines and rows, row enable for 16 row gates and 6 fF")
    return cins, line_cins


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit logical effort to the gate_delay tables and size the decoder paths.")
    parser.add_argument("log", help="run log of the gate_delay bench")
    arguments = parser.parse_args(argv)
    try:
        delays, unit_cin = read_table(arguments.log)
        tau, parameters = fit(delays)
        print("Generated by scripts/logical_effort.py from the gate_delay run at tt (make sizes).")
        print(f"tau_ps = {tau:.2f}")
        for gate in GATES:
            g, p = parameters[gate]
            print(f"{gate}_g = {g:.3f}")
            print(f"{gate}_p = {p:.3f}")
            print(f"{gate}_cin_ff = {unit_cin[gate]:.3f}")
        decoder_sizes(tau, parameters, unit_cin)
    except FitError as error:
        print(f"logical_effort: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
