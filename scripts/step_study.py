"""Runs whole-circuit benches at several transient settings against a 20 ps largest step."""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REFERENCE = "trap_20ps"
PREVIOUS = "trap_100ps"
SETTINGS = {
    "trap_20ps": {"method": "trap", "max-step": "20p", "trtol": "7", "bypass": "0"},
    "trap_100ps": {"method": "trap", "max-step": "100p", "trtol": "7", "bypass": "0"},
    "timing": {"method": "trap", "max-step": "300p", "trtol": "3", "bypass": "1"},
    "function": {"method": "trap", "max-step": "300p", "trtol": "7", "bypass": "1"},
}
CORNERS = ["tt", "slow", "fast", "sf", "fs"]
MAIN_FIGURE = {"read_access": "access_ns", "wakeup": "wake_ns", "power": "active_mw"}
FIGURES = ["access_ns", "wake_ns", "active_mw", "failures", "cell_failures"]
RUN_MB = 3600
LOAD_SECONDS = 40
START_GATE = threading.Lock()
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def cases(settings, benches=None):
    """Each (bench, corner, setting) that the study runs, longest first.

    Delays are held to the reference at every corner. The march is run for its cell check
    and its CPU, since its 20 ps reference alone would take most of an hour.
    """
    runs = [("power", "tt", s) for s in (REFERENCE, PREVIOUS, "function")]
    runs += [("wakeup", c, s) for c in CORNERS for s in (REFERENCE, "timing")]
    runs += [("march", "tt", s) for s in (PREVIOUS, "function")]
    runs += [("read_access", c, s) for c in CORNERS for s in (REFERENCE, PREVIOUS, "timing", "function")]
    runs += [("smoke", "tt", s) for s in SETTINGS]
    return [run for run in runs if run[2] in settings and (benches is None or run[0] in benches)]


def figures(log_text):
    """The study's figures from a run log; a figure printed twice keeps the last value."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = float(match.group(2))
    if "failures" not in found or "cell_failures" not in found:
        raise ValueError("run log has no failures or cell_failures line")
    return found


def deviation_pct(value, reference):
    """Signed difference from the reference in percent; positive is slower or higher."""
    if reference <= 0:
        raise ValueError(f"reference figure {reference} is not positive")
    return 100.0 * (value - reference) / reference


# DECKS AND CONFIGURATIONS

def prepare(root, config, settings):
    text = Path(config).read_text()
    for name in settings:
        folder = root / name
        folder.mkdir(parents=True, exist_ok=True)
        options = [item for key, value in SETTINGS[name].items() for item in (f"--{key}", value)]
        subprocess.run([sys.executable, "scripts/make_benches.py", "--out", str(folder), *options],
                       check=True)
        (folder / "study.toml").write_text(text.replace('deck = "benches/', f'deck = "{folder}/'))


def available_mb():
    for line in Path("/proc/meminfo").read_text().splitlines():
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) // 1024
    raise RuntimeError("no MemAvailable in /proc/meminfo")


def run(root, bench, corner, setting):
    out = root / "out" / f"{setting}_{bench}_{corner}"
    command = ["signoff", "sim", str(root / setting / "study.toml"), bench, "--corner", corner,
               "--out", str(out)]

    # A run starts only with room for its 3 GB, and holds the gate while it loads, so that
    # runs started together cannot all see the same free memory.
    with START_GATE:
        while available_mb() < RUN_MB:
            time.sleep(10)
        log = open(root / "out" / f"{setting}_{bench}_{corner}.log", "w")
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        time.sleep(LOAD_SECONDS)
    _, _, usage = os.wait4(process.pid, 0)
    log.close()
    cpu = usage.ru_utime + usage.ru_stime

    # signoff exits non-zero when a row is missed, and a missed row is still a result here
    logs = list(out.glob(f"spec/{bench}/{corner}/run.log"))
    if len(logs) != 1:
        return bench, corner, setting, None, cpu
    try:
        return bench, corner, setting, figures(logs[0].read_text()), cpu
    except ValueError:
        return bench, corner, setting, None, cpu


def table(results):
    reference = {(b, c): f for b, c, s, f, _ in results if s == REFERENCE}
    lines = ["| bench | corner | setting | figure | from 20 ps (%) | failures | cell failures | CPU (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, corner, setting, found, cpu in results:
        if found is None:
            lines.append(f"| {bench} | {corner} | {setting} | run failed | | | | {cpu:.0f} |")
            continue
        name = MAIN_FIGURE.get(bench)
        value = found.get(name)
        base = (reference.get((bench, corner)) or {}).get(name)
        shift = "" if value is None or base is None else f"{deviation_pct(value, base):+.2f}"
        shown = "" if value is None else f"{name} {value:.4f}"
        lines.append(f"| {bench} | {corner} | {setting} | {shown} | {shift} | {found['failures']:.0f} "
                     f"| {found['cell_failures']:.0f} | {cpu:.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/abalone_file.toml")
    parser.add_argument("--out", default="build/step_study")
    parser.add_argument("-j", type=int, default=5, help="runs at once, each about 3 GB")
    parser.add_argument("--settings", nargs="*", default=list(SETTINGS))
    parser.add_argument("--benches", nargs="*", help="only these benches")
    arguments = parser.parse_args()
    root = Path(arguments.out)
    (root / "out").mkdir(parents=True, exist_ok=True)
    prepare(root, arguments.config, arguments.settings)
    with ThreadPoolExecutor(arguments.j) as pool:
        results = list(pool.map(lambda case: run(root, *case), cases(arguments.settings, arguments.benches)))
    report = table(results)
    (root / "table.md").write_text(report + "\n")
    print(report)
    if any(found is None for *_, found, _ in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
