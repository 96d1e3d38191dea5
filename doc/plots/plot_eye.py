#!/usr/bin/env python3
"""Eye plot of a lane run"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "build" / "bin" / "rudi_measure"
UI = 500e-12
IDLE = 12e-9
FIRST_BIT, LAST_BIT = 40, 127


def fail(message):
    print(f"plot_eye: error: {message}", file=sys.stderr)
    sys.exit(1)


def measure_eye(folder, sent):
    # Ask the product measurement for the delay and the figures
    command = [str(TOOL), "eye", "--wave", str(folder / "eye.txt"), "--sent", str(sent),
               "--t-wake", str(IDLE), "--ui", str(UI), "--first", str(FIRST_BIT),
               "--last", str(LAST_BIT), "--max-delay-ui", "16"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"rudi_measure eye exited with {result.returncode}: {result.stderr.strip()}")
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    for name in ("eye_height_mv", "eye_width_ui", "eye_delay_s", "eye_centre_ui"):
        if name not in figures:
            fail(f"rudi_measure eye printed no {name}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Plot the eye at the slicer inputs of a lane run")
    parser.add_argument("run", type=Path, help="run folder of lane_long (holds eye.txt)")
    parser.add_argument("--label", required=True, help="name of the run, printed in the title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "eye_long_tt.png")
    arguments = parser.parse_args()

    # Find the wave and the bits sent
    wave_file = arguments.run / "eye.txt"
    sent_files = [arguments.run / "tx_lane" / "sent_bits.txt"]
    if not wave_file.is_file():
        fail(f"{wave_file} is missing")
    if not sent_files[0].is_file():
        fail(f"{sent_files[0]} is missing")
    print(f"plot_eye: reading {wave_file}", flush=True)
    data = np.loadtxt(wave_file)
    if data.ndim != 2 or data.shape[1] < 2:
        fail(f"{wave_file} has no time and value columns")
    time, value = data[:, 0], data[:, 1]
    figures = measure_eye(arguments.run, sent_files[0])

    # Fold bits 40 to 127 over two UI around the eye centre
    start = IDLE + figures["eye_delay_s"] + (figures["eye_centre_ui"] - 1.0) * UI
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for bit in range(FIRST_BIT, LAST_BIT + 1):
        begin = start + bit * UI
        window = (time >= begin) & (time <= begin + 2 * UI)
        axes.plot((time[window] - begin) / UI, value[window] * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI), eye centre at 1 UI")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(f"Eye at the slicer inputs, bits {FIRST_BIT} to {LAST_BIT}, {arguments.label}", fontsize=9)
    axes.text(0.02, 0.95, f"height {figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI",
              transform=axes.transAxes, fontsize=9, va="top")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"plot_eye: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
