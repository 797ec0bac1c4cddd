"""Figures of the routed sequencer from the stock flow's reports and the OpenSTA sessions."""

import argparse
import math
import re
import sys
from pathlib import Path

DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = |congestion information:|comment:)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
TOOL_MESSAGE = re.compile(r"^(Error|Warning)\b")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is {text}")
    return value


def violations(drc_text, route_log_text):
    """Routing DRC violations left after detailed routing, plus the nets that break the antenna rule."""
    entries = 0
    for line_number, line in enumerate(drc_text.splitlines(), 1):
        if not line.strip() or DRC_DETAIL.match(line):
            continue
        if not DRC_ENTRY.match(line):
            raise ValueError(f"routing DRC report line {line_number} is no violation entry: {line.strip()!r}")
        entries += 1

    # The report is empty when routing is clean, so the router's own last count must agree with it.
    counts = ROUTE_COUNT.findall(route_log_text)
    if not counts:
        raise ValueError("route log has no count of violations from detailed routing")
    if int(counts[-1]) != entries:
        raise ValueError(f"route log counts {counts[-1]} violations, the DRC report lists {entries}")

    antennas = ANTENNA_NETS.findall(route_log_text)
    if not antennas:
        raise ValueError("route log has no antenna check")
    return entries + int(antennas[-1])


def check_messages(sta_text):
    for line in sta_text.splitlines():
        if TOOL_MESSAGE.match(line.strip()):
            raise ValueError(f"OpenSTA reported: {line.strip()}")


def worst_slack_ns(sta_text):
    """The worse of the setup (max) and hold (min) worst slacks of one OpenSTA session."""
    check_messages(sta_text)
    slacks = {}
    for line in sta_text.splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        side = match.group(1)
        if side in slacks:
            raise ValueError(f"two worst {side} slacks in one session")
        slacks[side] = number(match.group(2), f"worst {side} slack")
    for side in ("max", "min"):
        if side not in slacks:
            raise ValueError(f"no worst {side} slack")
    return min(slacks.values())


def leakage_nw(sta_text):
    """Leakage of the whole design from the Total row of report_power, in nW."""
    check_messages(sta_text)
    lines = [line.split() for line in sta_text.splitlines()]
    headers = [i for i, words in enumerate(lines) if words[:1] == ["Group"] and "Leakage" in words]
    if len(headers) != 1:
        raise ValueError("no single report_power table")
    header = headers[0]
    column = lines[header].index("Leakage")
    if header + 1 >= len(lines) or "(Watts)" not in lines[header + 1]:
        raise ValueError("report_power table is not in watts")
    totals = [words for words in lines[header:] if words[:1] == ["Total"]]
    if len(totals) != 1 or len(totals[0]) <= column:
        raise ValueError("report_power table has no single Total row")
    watts = number(totals[0][column], "total leakage")
    if watts < 0:
        raise ValueError(f"total leakage {watts} W is negative")
    return watts * 1e9


def figures(drc, route_log, slow, fast):
    slow_text = Path(slow).read_text()
    fast_text = Path(fast).read_text()
    return [
        ("violations", str(violations(Path(drc).read_text(), Path(route_log).read_text()))),
        ("slack_slow_ns", f"{worst_slack_ns(slow_text):.4f}"),
        ("slack_fast_ns", f"{worst_slack_ns(fast_text):.4f}"),
        ("sequencer_leakage_nw", f"{leakage_nw(fast_text):.2f}"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="routing DRC report of detailed routing")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("--slow", required=True, help="OpenSTA report at the slow Liberty")
    parser.add_argument("--fast", required=True, help="OpenSTA report at the fast Liberty, with report_power")
    args = parser.parse_args(argv)
    try:
        found = figures(args.drc, args.route_log, args.slow, args.fast)
    except (OSError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
