#!/usr/bin/env python3
"""Channel loss plot"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "channels.sp"
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"
RUN_NAME = "ngspice ac, benches/channels.sp (schematic)"


def fail(message):
    print(f"plot_channels: error: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(folder):
    # Point sourcepath at the project so the deck finds its include
    folder = Path(folder)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    print(f"plot_channels: running {RUN_NAME}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}")

    # Collect the 1 GHz figures that the deck prints
    figures = {}
    for name in ("long_loss_db", "short_loss_db"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if match is None:
            fail(f"the deck printed no {name}")
        figures[name] = float(match.group(1))

    table_path = folder / "channels_sdd21.dat"
    if not table_path.is_file():
        fail("the deck wrote no channels_sdd21.dat")
    lines = table_path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "sdd21_long_db", "sdd21_short_db"]:
        fail("channels_sdd21.dat has an unexpected header")
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != 3 or len(table) < 100 or not np.all(np.isfinite(table)):
        fail("channels_sdd21.dat is incomplete")
    return table, figures


def plot(table, figures):
    freq_ghz = table[:, 0] / 1e9
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for column, key, label, colour in ((1, "long_loss_db", "long channel (board trace)", "tab:blue"),
                                       (2, "short_loss_db", "short channel (package path)", "tab:orange")):
        axes.semilogx(freq_ghz, table[:, column], color=colour, label=label)
        axes.plot([1.0], [-figures[key]], "o", color=colour)
        axes.annotate(f"{-figures[key]:.2f} dB at 1 GHz", (1.0, -figures[key]), textcoords="offset points",
                      xytext=(8, 6), color=colour)
    axes.set_xlim(0.01, 5)
    ticks = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 5]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB), 100 ohm differential, pads included")
    axes.set_title(f"Channel insertion loss, {RUN_NAME}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"plot_channels: wrote {OUTPUT.relative_to(ROOT)}")


def main():
    with tempfile.TemporaryDirectory(prefix="plot_channels_") as folder:
        table, figures = simulate(folder)
    print(f"plot_channels: long {figures['long_loss_db']:.2f} dB, short {figures['short_loss_db']:.2f} dB at 1 GHz")
    plot(table, figures)


if __name__ == "__main__":
    main()
