"""Runs the model reference read and the wake-up bench at typical with their waveforms, and the reset in flight."""

import argparse
import subprocess
import sys
from pathlib import Path

import make_benches

ROOT = Path(__file__).resolve().parent.parent
WAVES = {
    "read_wave": (make_benches.model_reference,
                  ["clk", "xdut.rph", "xdut.xrdecoder.wlen", "xdut.rwl0", "xdut.rwl15", "xdut.rbl0",
                   "xdut.sle", "rd0"]),
    "wakeup_wave": (make_benches.wakeup,
                    ["clk", "pd", "vddp", "ready", "xdut.hdr_weak_n", "xdut.hdr_n", "xdut.clamp",
                     "xdut.guard", "rd0"]),
}
CONFIG = """include = "signoff/abalone_file.toml"
name = "datasheet_waves"
"""


def with_waves(deck, name, nets):
    """The deck with the nets saved and written to NAME.txt, one time and value column pair each."""
    vectors = " ".join(f"v({net})" for net in nets)
    lines = []
    for line in deck.splitlines():
        if line.startswith(".save "):
            line = f"{line} {vectors}"
        lines.append(line)
        if line.startswith("tran "):
            lines.append(f"wrdata {name}.txt {vectors}")
    text = "\n".join(lines) + "\n"
    if f"wrdata {name}.txt" not in text or vectors not in text.split("wrdata")[0]:
        raise ValueError(f"{name}: the deck has no .save or tran line to extend")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the datasheet's benches at typical")
    parser.add_argument("--out", default="build/waves")
    arguments = parser.parse_args(argv)
    folder = ROOT / arguments.out
    folder.mkdir(parents=True, exist_ok=True)
    config = CONFIG
    for name, (bench, nets) in WAVES.items():
        (folder / f"{name}.sp").write_text(with_waves(bench(), name, nets))
        config += f'\n[[bench]]\nname = "{name}"\ndeck = "{arguments.out}/{name}.sp"\n'
    (folder / "waves.toml").write_text(config)
    done = subprocess.run(["signoff", "sim", f"{arguments.out}/waves.toml", *WAVES, "reset_in_flight",
                           "--corner", "tt", "-j", "3"], cwd=ROOT)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
