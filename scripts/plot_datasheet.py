"""Draws the datasheet's curves from a sign-off run's values.csv and the waveform runs."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "slow", "fast", "sf", "fs")


# INPUTS

def read_values(path):
    """Rows of values.csv as (row, where, value). A short line or a value that is no number fails."""
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise ValueError(f"{path}: not a values.csv")
    found = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) < 3:
            raise ValueError(f"{path}:{number}: short line")
        try:
            found.append((row[0], row[1], float(row[2])))
        except ValueError:
            raise ValueError(f"{path}:{number}: {row[2]!r} is not a number") from None
    return found


def row_values(values, name):
    found = [(where, value) for row, where, value in values if row == name]
    if not found:
        raise ValueError(f"no values of row {name}")
    return found


def per_corner(values, name):
    """One value of the row at each corner, in the order of CORNERS."""
    found = dict(row_values(values, name))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"row {name} has no value at " + ", ".join(missing))
    return [found[corner] for corner in CORNERS]


def read_wave(path, nets):
    """A wrdata file as the time in ns and one column for each net, in volts."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(nets) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(nets)} nets")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise ValueError(f"{path}: time does not increase")
    return time * 1e9, {net: data[:, 2 * i + 1] for i, net in enumerate(nets)}


def rises(time, wave, level):
    """The sample times at which wave has just risen through level."""
    return time[np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level)) + 1]


def read_window(time, waves, before=0.5, after=2.5):
    """The window around the first read of a 1, from the CLK rise that starts it.

    RD0 reads 0 from the release, so its first rise is that read. The window follows the
    bench's timing rather than a fixed time, which went stale once when the benches moved.
    """
    half = waves["clk"].max() / 2
    rd_rises = rises(time, waves["rd0"], half)
    if not rd_rises.size:
        raise ValueError("RD0 never rises, so the wave holds no read of a 1")
    edges = rises(time, waves["clk"], half)
    edges = edges[edges < rd_rises[0]]
    if not edges.size:
        raise ValueError("no CLK rise comes before RD0 rises")
    return (edges[-1] - before, edges[-1] + after)


def falls(time, wave, level):
    """The sample times at which wave has just fallen through level."""
    return time[np.flatnonzero((wave[:-1] >= level) & (wave[1:] < level)) + 1]


def wakeup_window(time, waves, before=10.0, after=10.0):
    """The window from PD's first rise to the first RD0 rise after PD falls again.

    That rise is the first read after the wake-up, so the window holds the entry, the
    collapse of VDDP and the release wherever the bench puts them.
    """
    half = waves["clk"].max() / 2
    pd_rises = rises(time, waves["pd"], half)
    if not pd_rises.size:
        raise ValueError("PD never rises, so the wave holds no power-down")
    pd_falls = falls(time, waves["pd"], half)
    pd_falls = pd_falls[pd_falls > pd_rises[0]]
    if not pd_falls.size:
        raise ValueError("PD never falls after it rises, so the wave holds no wake-up")
    rd_rises = rises(time, waves["rd0"], half)
    rd_rises = rd_rises[rd_rises > pd_falls[0]]
    if not rd_rises.size:
        raise ValueError("RD0 never rises after the release, so the wave holds no read")
    return (pd_rises[0] - before, rd_rises[0] + after)


# PLOTS

def figure(width=5.0, height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, plt.subplots(figsize=(width, height), dpi=100)


def access_plot(values, run, out):
    plt, (fig, axes) = figure()
    access = per_corner(values, "read_access")
    model = per_corner(values, "model_agreement")
    axes.bar(CORNERS, access, color="tab:blue", label="extracted array and decoder, whole circuit")
    axes.axhline(4.0, color="tab:red", linestyle="--", label="limit 4.0 ns")
    for i, (value, error) in enumerate(zip(access, model)):
        axes.annotate(f"{value:.2f} ns\nmodel {error:.1f}%", (i, value), ha="center", va="bottom", fontsize=7)
    axes.set_ylabel("read access (ns)")
    axes.set_ylim(0, 4.5)
    axes.set_title(f"Read access at each corner, {run}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def margin_plot(values, run, out):
    plt, (fig, axes) = figure()
    for name, limit, color in (("write_margin", 150, "tab:blue"), ("hold_margin", 350, "tab:green")):
        samples = np.array([value for _, value in row_values(values, name)])
        axes.hist(samples, bins=20, color=color, alpha=0.7,
                  label=f"{name.replace('_', ' ')}, {len(samples)} samples, least {samples.min():.0f} mV")
        axes.axvline(limit, color=color, linestyle="--")
    axes.set_xlabel("margin (mV), dashed lines are the limits")
    axes.set_ylabel("samples")
    axes.set_title(f"Cell margins under mismatch, {run}", fontsize=9)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def wave_plot(time, waves, labels, window, title, out, stacked=False):
    plt, (fig, axes) = figure(6.0, 4.0 if stacked else 3.4)
    inside = (time >= window[0]) & (time <= window[1])
    for i, (net, label) in enumerate(labels.items()):
        # Stacked traces sit 2.5 V apart, first at the top, so each level reads on its own.
        offset = 2.5 * (len(labels) - 1 - i) if stacked else 0.0
        axes.plot(time[inside], waves[net][inside] + offset, label=label, linewidth=1)
    axes.set_xlabel("time (ns)")
    if stacked:
        axes.set_yticks([2.5 * (len(labels) - 1 - i) for i in range(len(labels))], list(labels.values()),
                        fontsize=7)
    else:
        axes.set_ylabel("V")
        axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's curves")
    parser.add_argument("values", help="spec/values.csv of a whole sign-off run")
    parser.add_argument("--run", required=True, help="the run that made values.csv, for the titles")
    parser.add_argument("--read-wave", required=True)
    parser.add_argument("--wakeup-wave", required=True)
    parser.add_argument("--waves-run", required=True, help="the run that made the waveforms")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        values = read_values(arguments.values)
        access_plot(values, arguments.run, out / "datasheet_access.png")
        margin_plot(values, arguments.run, out / "datasheet_margins.png")

        nets = ["clk", "rph", "wlen", "rwl0", "rwl15", "rbl0", "sle", "rd0"]
        time, waves = read_wave(arguments.read_wave, nets)
        labels = {"clk": "CLK", "rph": "read phase", "wlen": "WLEN", "rwl0": "RWL0", "rbl0": "RBL0",
                  "sle": "latch enable", "rd0": "RD0"}
        wave_plot(time, waves, labels, read_window(time, waves),
                  f"Read of a 1 after 0 at tt, {arguments.waves_run}",
                  out / "datasheet_read.png")

        nets = ["clk", "pd", "vddp", "ready", "hdr_weak_n", "hdr_n", "clamp", "guard", "rd0"]
        time, waves = read_wave(arguments.wakeup_wave, nets)
        labels = {"clk": "CLK", "pd": "PD", "hdr_weak_n": "HDR_WEAK_N", "hdr_n": "HDR_N", "vddp": "VDDP",
                  "clamp": "CLAMP", "guard": "GUARD", "ready": "READY", "rd0": "RD0"}
        wave_plot(time, waves, labels, wakeup_window(time, waves),
                  f"Power-down and wake-up at tt, {arguments.waves_run}", out / "datasheet_wakeup.png",
                  stacked=True)
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
