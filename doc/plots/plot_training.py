#!/usr/bin/env python3
"""Training trace of the link model"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COLUMNS = ["time_s", "en_bias", "arm", "force", "cal", "dco_band", "dco_code", "sd_code"] + [f"trim{k}" for k in range(8)]


def fail(message):
    print(f"plot_training: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_trace(path):
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(rows)
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        fail(f"{path} has no column {' '.join(missing)}")
    trace = {name: [] for name in COLUMNS}
    for row in reader:
        for name in COLUMNS:
            trace[name].append(float(row[name]))
    if len(trace["time_s"]) < 2:
        fail(f"{path} holds fewer than two rows")
    return trace


def main():
    parser = argparse.ArgumentParser(description="Plot a training trace written by rudi_link train --trace")
    parser.add_argument("trace", type=Path)
    parser.add_argument("--label", required=True, help="name of the run, printed in the title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "training_tt.png")
    arguments = parser.parse_args()

    # Read the trace from the first wake, in microseconds
    trace = read_trace(arguments.trace)
    first = next((k for k, value in enumerate(trace["en_bias"]) if value), None)
    if first is None:
        fail(f"{arguments.trace} never shows en_bias high")
    trace = {name: values[first:] for name, values in trace.items()}
    time = [value * 1e6 for value in trace["time_s"]]
    calibrating = [t for t, cal in zip(time, trace["cal"]) if cal]
    if not calibrating:
        fail(f"{arguments.trace} never shows cal high")
    searching = [t for t, arm, force in zip(time, trace["arm"], trace["force"]) if arm and not force]
    if not searching:
        fail(f"{arguments.trace} holds no burst after calibration")

    # Draw each step over its own time span, step-wise as the logic holds the codes
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0))
    axes[0].step(time, trace["dco_code"], where="post", label="dco_code")
    band_axis = axes[0].twinx()
    band_axis.step(time, trace["dco_band"], where="post", color="tab:orange", label="dco_band")
    axes[0].set_ylabel("dco_code")
    band_axis.set_ylabel("dco_band", color="tab:orange")
    axes[0].set_title("FREQ, then the CDR on the training bursts", fontsize=8)
    for k in range(8):
        axes[1].step(time, trace[f"trim{k}"], where="post", linewidth=0.8)
    axes[1].set_xlim(calibrating[0] - 0.05, calibrating[-1] + 0.05)
    axes[1].set_ylabel("trim, 8 slicers")
    axes[1].set_title("OFFSET", fontsize=8)
    axes[2].step(time, trace["sd_code"], where="post", color="tab:green")
    axes[2].set_xlim(searching[0] - 0.2, time[-1] + 0.2)
    axes[2].set_ylabel("sd_code")
    axes[2].set_title("START over the training bursts", fontsize=8)
    for axis in axes:
        axis.set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Training trace, {arguments.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    print(f"plot_training: wrote {arguments.out}")


if __name__ == "__main__":
    main()
