import argparse
import collections
import concurrent.futures
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "corners/crossings.toml"
OUT = "build/crossings"
NOTE = "doc/corners.rst"

# BENCHES
# Listed longest first, so that a whole-circuit run never starts last and runs alone.
BENCHES = ["march", "read_access", "smoke", "decoder_mismatch", "cell_margin", "decoder_block", "sequencer_block", "cell_leakage"]
SAMPLED = {"decoder_mismatch", "cell_margin"}

# The march runs only where the two rails part, since elsewhere read_access and smoke reach the same paths.
SPLIT_RAILS = ("ss_supply_low_always_on_high", "ss_supply_high_always_on_low")
ONLY_AT = {"march": SPLIT_RAILS}
WHOLE_CIRCUIT_GB = 3.0

# LOG PATTERNS
# These follow the lines that signoff itself takes as figures and as failed measures.
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

Value = collections.namedtuple("Value", VALUES_HEADER)


class ParseError(Exception):
    pass


# PARSING

def read_values(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ParseError(f"{path}: {error.strerror}") from None
    table = list(csv.reader(lines))
    if not table or table[0] != VALUES_HEADER:
        raise ParseError(f"{path}: the first line is not the header {','.join(VALUES_HEADER)}")
    found = []
    for number, fields in enumerate(table[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ParseError(f"{path}, line {number}: {len(fields)} fields where {len(VALUES_HEADER)} are expected")
        if not re.fullmatch(NUMBER, fields[2]):
            raise ParseError(f"{path}, line {number}: the value {fields[2]!r} is not a number")
        found.append(Value(fields[0], fields[1], float(fields[2]), fields[3], fields[4]))
    return found


def read_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ParseError(f"{path}: {error.strerror}") from None
    printed = {}
    for line in text.splitlines():
        if match := FIGURE.fullmatch(line):
            if match[3].strip() != "bytes.":
                value = float(match[2]) if re.fullmatch(NUMBER, match[2]) else math.nan
                printed.setdefault(match[1].lower(), []).append(value)
        elif match := FAILED_MEASURE.match(line):
            printed.setdefault((match[1] or match[2]).lower(), []).append(math.nan)

    # A name printed more than once in one run is a working measure, such as an edge time, not a figure.
    figures = {name: values[0] for name, values in printed.items() if len(values) == 1}
    if not figures:
        raise ParseError(f"{path}: no line 'name = number' was printed")
    return figures


def describe(values):
    if not values or not all(map(math.isfinite, values)):
        return "failed"
    if min(values) == max(values):
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def spec_rows(path):
    data = tomllib.loads((ROOT / path).read_text())
    included = data.get("include", [])
    rows = {}
    for other in [included] if isinstance(included, str) else included:
        rows |= spec_rows(other)
    return rows | {row["name"]: row for row in data.get("spec", [])}


def margin(row, value):
    bars = [value - row["min"] if bound == "min" else row["max"] - value for bound in ("min", "max") if bound in row]
    return min(bars, default=0.0)


def limit_text(row):
    words = [f"at {'least' if bound == 'min' else 'most'} {row[bound]:g}" for bound in ("min", "max") if bound in row]
    return " and ".join(words) + f" {row.get('unit', '')}".rstrip() if words else "reported"


# CROSSINGS

def crossings(config):
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / config).read_text()).get("corner", [])}


def planned(bench, name):
    return name in ONLY_AT.get(bench, (name,))


def commit(note):
    # The note is this script's own output, so an earlier copy of it does not make the runs' tree differ.
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", f":(exclude){note}"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{head} with uncommitted changes" if changed else head


def default_jobs():
    try:
        available = int(re.search(r"MemAvailable:\s+(\d+)", Path("/proc/meminfo").read_text())[1]) / 1e6
    except (OSError, TypeError):
        return 1
    return max(1, min(os.cpu_count() or 1, int(available // WHOLE_CIRCUIT_GB)))


# RUNS

def command(config, bench, name, corner, out, samples, rows):
    words = ["signoff", "sim", config, bench, "--corner", name, "-j", "1", "--out", str(out)]

    # A row's own conditions (hold_margin holds 1.62 V) would move its run off the crossing, so they are set
    # back to the crossing's. Only those are given, since signoff refuses a parameter that the deck never uses.
    conditions = {"vdd": corner["vdd"], "temp": corner["temp"], **corner.get("params", {})}
    pinned = {key for row in rows.values() if row.get("figure", "").rpartition(".")[0] == bench for key in row.get("at", {})}
    for key in sorted(pinned & set(conditions)):
        words += ["--at", f"{key}={conditions[key]:g}"]
    return words + ["--samples", str(samples if bench in SAMPLED else 0)]


def run(config, bench, name, corner, out, samples, rows, revision):
    folder = out / bench / name
    record, console = folder.with_suffix(".json"), folder.with_suffix(".log")
    folder.parent.mkdir(parents=True, exist_ok=True)
    record.unlink(missing_ok=True)
    words = command(config, bench, name, corner, folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder, samples, rows)
    start = time.monotonic()
    with open(console, "w") as stream:
        done = subprocess.run(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    record.write_text(json.dumps({"command": " ".join(words), "commit": revision, "returncode": done.returncode,
                                  "seconds": round(seconds, 1)}, indent=1) + "\n")
    return bench, name, done.returncode, seconds


# RESULTS

def collect(out, bench, name, rows):
    folder = out / bench / name
    result = {"bench": bench, "crossing": name, "figures": {}, "rows": {}, "failures": [], "missed": [], "netlist": "", "record": None}
    try:
        result["record"] = json.loads(folder.with_suffix(".json").read_text())
        console = folder.with_suffix(".log").read_text(errors="replace")
    except (OSError, ValueError):
        result["failures"].append("not run")
        return result
    code = result["record"]["returncode"]
    lines = [line for line in console.splitlines() if line.strip()]
    if netlist := re.search(r"Not a sign-off\. (.*?); runs in", console):
        result["netlist"] = netlist[1][0].lower() + netlist[1][1:]
    if code not in (0, 1) or "SIGNOFF ERROR" in console:
        result["failures"].append(lines[-1] if lines else f"signoff sim exited {code} and printed nothing")
        return result

    # Figures
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if not logs:
        result["failures"].append("no run.log was written")
    for log in logs:
        try:
            for figure, value in read_log(log).items():
                result["figures"].setdefault(figure, []).append(value)
        except ParseError as error:
            result["failures"].append(str(error.args[0]).replace(str(ROOT) + "/", ""))
    for figure, values in result["figures"].items():
        if len(values) != len(logs) or describe(values) == "failed":
            result["failures"].append(f"{figure} is not a number in every run")

    # Specification rows
    try:
        for value in read_values(folder / "spec" / "values.csv"):
            result["rows"].setdefault(value.row, []).append(value)
    except ParseError as error:
        result["failures"].append(str(error.args[0]).replace(str(ROOT) + "/", ""))
    result["missed"] = [row for row, values in result["rows"].items()
                        if not rows.get(row, {}).get("stretch") and min(margin(rows.get(row, {}), value.value) for value in values) < 0]
    summaries = [line.split(": ", 1)[1] for line in lines if line.startswith(f"{bench} {name}") and ": " in line]
    faults = [summary for summary in summaries if "runs failed:" in summary or re.search(r"; see \S+$|no line 'name = number'", summary)]
    if not faults and code == 1 and not result["missed"] and not result["failures"]:
        faults = summaries[:1] or ["signoff sim exited 1"]
    result["failures"] += [fault.replace(str(ROOT) + "/", "") for fault in faults]
    return result


# NOTE

def table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for cells in [header, *body]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def note(results, corners, benches, rows):
    names = list(corners)
    by_run = {(result["bench"], result["crossing"]): result for result in results}
    lines = heading("Crossings of the specified ranges", "=")
    lines += [
        "The register file is specified from 1.62 to 1.98 V and from -20 to 85 C on each of its two",
        "supplies, which may come from separate regulators. CI runs the specification's rows at tt, slow,",
        "fast, sf and fs, with the always-on rail at the supply, where the slow and fast corners pair",
        "their process with the matching end of both ranges and of the parasitics. The crossings below",
        "pair an extreme process with the other end of one range, with the opposite parasitics, or with",
        "the two supplies at opposite ends. We run each block's shortest bench once at each of them,",
        "outside CI, with ``make crossings``, and the march too where the supplies part.",
        "",
    ]

    # Crossing table
    lines += heading("Crossings", "-")
    lines += table(["Crossing", "Process", "Supply (V)", "Always-on rail (V)", "Temperature (C)", "Res and cap"],
                   [[f"``{name}``", corner["process"], f"{corner['vdd']:g}", f"{corner.get('params', {}).get('vddao', corner['vdd']):g}",
                     f"{corner['temp']:g}", corner.get("res", "typ")]
                    for name, corner in corners.items()])
    lines += [
        "All but the two parasitic crossings keep typical res and cap, as sf and fs do. The res and cap",
        "corners move only the kit's resistor and capacitor models. The netlists hold neither, and their",
        "wire loads, estimated or extracted from the drawn array and read decoder, are plain capacitors,",
        "so the two parasitic crossings give the figures of the slow and fast corners.",
        "",
    ]

    # Runs
    lines += heading("Runs", "-")
    lines += [
        f"``{CONFIG}`` includes ``signoff/abalone_file.toml`` and adds the crossings as corners, so the",
        "cells, benches and rows are the ones that CI runs. It stays outside ``signoff/`` because CI runs",
        "every configuration there whole. ``scripts/crossings.py`` runs ``signoff sim`` once for each bench",
        "and crossing, each in its own folder under ``build/crossings`` with one ngspice thread. Where a",
        "row fixes its own conditions, as hold_margin holds 1.62 V, the script gives the crossing's values",
        "again with ``--at``, so that the run stays on the crossing. The mismatch benches, cell_margin and",
        "decoder_mismatch, run the samples that their command gives, and every other bench runs once.",
        "The Netlist column repeats what signoff names as schematic. Every bench that holds the array or",
        "the read decoder simulates its extracted netlist.",
        "",
    ]
    body = []
    for bench in benches:
        done = [by_run[bench, name] for name in names if planned(bench, name) and by_run[bench, name]["record"]]
        if not done:
            body.append([bench, "not run", "none", "none", "none"])
            continue
        pattern = re.sub(r"(\w+)=[-\d.]+", lambda match: f"{match[1]}={match[1].upper()}",
                         done[0]["record"]["command"].replace(done[0]["crossing"], "CROSSING"))
        revisions = ", ".join(dict.fromkeys(result["record"]["commit"] for result in done))
        netlists = "; ".join(dict.fromkeys(result["netlist"] for result in done if result["netlist"])) or "none"
        longest = max(result["record"]["seconds"] for result in done)
        body.append([bench, f"``{pattern}``", revisions, netlists, f"{longest:.0f}"])
    lines += table(["Bench", "Command", "Commit", "Netlist", "Longest run (s)"], body, [12, 48, 14, 18, 8])

    # Figures
    lines += heading("Figures", "-")
    netlists = {result["netlist"].split(" ")[0] for result in results if result["netlist"]}
    source = "the schematic netlists" if netlists == {"schematic"} else "the netlists named under Runs"
    lines += [
        f"Every figure comes from {source}, in the runs listed above, as the bench printed",
        "it. A range gives the least and the greatest of the mismatch samples. A run that failed, or",
        "printed no figure, reads failed, and a run not made reads not run.",
        "",
    ]
    for bench in benches:
        lines += heading(bench, "~")
        figures = list(dict.fromkeys(figure for name in names if planned(bench, name)
                                     for figure in by_run[bench, name]["figures"]))
        body = []
        for figure in figures or ["(no figure)"]:
            cells = []
            for name in names:
                result = by_run.get((bench, name))
                if not result:
                    cells.append("not planned")
                elif not result["record"]:
                    cells.append("not run")
                elif result["failures"]:
                    cells.append("failed")
                else:
                    cells.append(describe(result["figures"].get(figure, [])))
            body.append([figure, *cells])
        lines += table(["Figure", *[f"``{name}``" for name in names]], body)

    # Rows
    judged = list(dict.fromkeys((result["bench"], row) for result in results for row in result["rows"]))
    if judged:
        lines += heading("Specification rows", "-")
        lines += [
            "Each row that a bench above holds, with its worst value at each crossing against the",
            "limit that CI applies at its own corners. A stretch row gates nothing.",
            "",
        ]
        body = []
        for bench, row in judged:
            limits = rows.get(row, {})
            cells = []
            for name in names:
                if not planned(bench, name):
                    cells.append("not planned")
                    continue
                values = by_run[bench, name]["rows"].get(row, [])
                if not values:
                    cells.append("not run" if not by_run[bench, name]["record"] else "failed")
                    continue
                worst = min(values, key=lambda value: margin(limits, value.value))
                word = "met" if margin(limits, worst.value) >= 0 else "missed"
                cells.append(f"{worst.value:.4g} {word}")
            body.append([row, limit_text(limits) + " (stretch)" * bool(limits.get("stretch")), *cells])
        lines += table(["Row", "Limit", *[f"``{name}``" for name in names]], body)

    # Failures
    lines += heading("Benches that could not run", "-")
    reasons = {}
    for result in results:
        for failure in result["failures"]:
            reasons.setdefault((result["bench"], failure), []).append(result["crossing"])
    if not reasons:
        lines += ["Every bench ran and printed its figures at every crossing.", ""]
    for (bench, failure), where in reasons.items():
        place = "every crossing" if len(where) == len(names) else ", ".join(f"``{name}``" for name in where)
        lines.append(f"- ``{bench}`` at {place}: {failure.rstrip('.')}.")
    return "\n".join(lines).rstrip() + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings of the specified ranges.")
    parser.add_argument("-j", "--jobs", type=int, default=default_jobs(), help="runs at once (default: one per 3 GB available)")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", help="run only at this crossing (repeatable)")
    parser.add_argument("--samples", type=int, default=5, help="mismatch samples of the sampled benches")
    parser.add_argument("--collect", action="store_true", help="run nothing, and write the note from the folders")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--note", default=NOTE)
    args = parser.parse_args(argv)

    corners = crossings(args.config)
    if unknown := set(args.crossing or ()) - set(corners):
        parser.error(f"no crossing {', '.join(sorted(unknown))} in {args.config}; there are {', '.join(corners)}")
    if args.samples < 2:
        parser.error("--samples takes 2 or more")
    out = ROOT / args.out
    rows = spec_rows(args.config)

    # Runs
    if not args.collect:
        chosen = [(bench, name) for bench in BENCHES if bench in (args.bench or BENCHES)
                  for name in corners if name in (args.crossing or corners) and planned(bench, name)]
        revision = commit(args.note)
        print(f"{len(chosen)} runs, {args.jobs} at once, on {revision}", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            started = [pool.submit(run, args.config, bench, name, corners[name], out, args.samples, rows, revision)
                       for bench, name in chosen]
            for future in concurrent.futures.as_completed(started):
                bench, name, code, seconds = future.result()
                print(f"{bench} at {name}: exit {code} after {seconds:.0f} s", flush=True)

    # Note
    results = [collect(out, bench, name, rows) for bench in BENCHES for name in corners if planned(bench, name)]
    (ROOT / args.note).write_text(note(results, corners, BENCHES, rows))
    failed = [result for result in results if result["failures"] or result["missed"]]
    for result in failed:
        words = result["failures"] + [f"row {row} missed" for row in result["missed"]]
        print(f"{result['bench']} at {result['crossing']}: {'; '.join(words)}")
    print(f"{len(results) - len(failed)} of {len(results)} runs gave their figures within the rows' limits; see {args.note}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
