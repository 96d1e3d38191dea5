#!/usr/bin/env python3
"""Jitter tolerance of the link model"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COLUMNS = ["ppm", "amplitude_uipp", "bits", "bit_errors", "ber", "pass"]


def fail(message):
    print(f"plot_jtol: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_points(path):
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(rows)
    missing = [name for name in ["figure"] + COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        fail(f"{path} has no column {' '.join(missing)}")

    # The settled figure alone, one burst a point; the in-burst rows are one a jitter phase
    points = [{name: float(row[name]) for name in COLUMNS} for row in reader if row["figure"] == "settled"]
    if not points:
        fail(f"{path} holds no settled point")
    return points


def main():
    parser = argparse.ArgumentParser(description="Plot the points written by rudi_link jtol --points")
    parser.add_argument("points", type=Path)
    parser.add_argument("--label", required=True, help="name of the run, printed in the title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "jtol_tt.png")
    arguments = parser.parse_args()

    # Sort each offset's points by amplitude and floor the estimate for the log axis
    points = read_points(arguments.points)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for ppm, colour in ((200.0, "tab:blue"), (-200.0, "tab:red")):
        chosen = sorted((p for p in points if p["ppm"] == ppm), key=lambda p: p["amplitude_uipp"])
        if not chosen:
            fail(f"{arguments.points} holds no point at {ppm:+.0f} ppm")
        amplitude = [p["amplitude_uipp"] for p in chosen]
        ber = [max(p["ber"], 1e-30) for p in chosen]
        axis.semilogy(amplitude, ber, marker="o", color=colour, label=f"{ppm:+.0f} ppm")
    axis.axhline(1e-12, color="grey", linestyle="--", linewidth=1, label="1e-12")
    axis.axvline(0.3, color="black", linestyle=":", linewidth=1, label="limit 0.3 UIpp")
    axis.set_ylim(1e-30, 1)
    axis.set_xlabel("sinusoidal jitter at 1 MHz (UIpp)")
    axis.set_ylabel("BER estimate, 0.02 UI rms RJ")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Jitter tolerance, {arguments.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    print(f"plot_jtol: wrote {arguments.out}")


if __name__ == "__main__":
    main()
