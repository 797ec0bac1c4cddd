import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["model/abalone_file.sv", "rtl/sequencer.sv"]
BENCHES = {"logic_bench": "failures", "reset_test": "reset_unknowns"}

# LOG PATTERNS
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=(.*)")
COUNT = re.compile(r"\d+")
STOPPED = re.compile(r"\s*(FATAL|ERROR|VVP error|internal error)\b", re.I)


class BenchError(Exception):
    pass


# PARSING

def count(log_text, name):
    """The count that a bench printed once as 'name = N'."""
    for line in log_text.splitlines():
        if STOPPED.match(line):
            raise ValueError(f"the run stopped: {line.strip()}")
    printed = [match[2].strip() for match in map(FIGURE_LINE.fullmatch, log_text.splitlines())
               if match and match[1] == name]
    if not printed:
        raise ValueError(f"no line '{name} = N' was printed")
    if len(printed) > 1:
        raise ValueError(f"'{name}' was printed {len(printed)} times")
    if not COUNT.fullmatch(printed[0]):
        raise ValueError(f"'{name} = {printed[0]}' is not a count")
    return int(printed[0])


# RUNS

def run(command, log, work):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not finish: {error}") from None
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}".rstrip())
    return result.stdout + result.stderr


def bench(name, figure, work):
    program = work / f"{name}.vvp"
    sources = [str(ROOT / "benches" / f"{name}.sv")] + [str(ROOT / path) for path in DESIGN]
    with open(work / f"{name}.log", "w") as log:
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program)] + sources, log, work)
        output = run(["vvp", "-n", str(program)], log, work)
    try:
        return count(output, figure)
    except ValueError as error:
        raise BenchError(str(error)) from None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    failed = False
    for name, figure in BENCHES.items():
        try:
            value = bench(name, figure, work)
        except BenchError as error:
            print(f"run_logic: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure} = {value}", flush=True)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
