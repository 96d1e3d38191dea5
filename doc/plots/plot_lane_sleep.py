#!/usr/bin/env python3
"""Waveforms of the lane started from SLEEP"""

import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def fail(message):
    print(f"plot_lane_sleep: error: {message}", file=sys.stderr)
    sys.exit(1)


def load(folder, name, columns):
    path = folder / name
    if not path.is_file():
        fail(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        fail(f"{path} holds {data.shape[1] // 2} vectors, not {columns}")
    return data[:, 0], data[:, 1::2]


def main():
    parser = argparse.ArgumentParser(description="Plot the waveforms of the lane started from SLEEP")
    parser.add_argument("run", type=Path, help="run folder of lane_sleep")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--label", required=True, help="name of the run, printed in the title")
    arguments = parser.parse_args()

    # read the run
    print(f"plot_lane_sleep: reading {arguments.run}", flush=True)
    time, nodes = load(arguments.run, "sleep_nodes.txt", 5)
    check_time, checks = load(arguments.run, "checks.txt", 4)
    eye_time, eye = load(arguments.run, "eye.txt", 1)
    clock_time, clocks = load(arguments.run, "clocks.txt", 4)

    # one panel a group of signals
    figure, axes = plt.subplots(5, 1, figsize=(11, 12), sharex=True)
    for column, name in enumerate(("en_bias, en_ctle", "en_clk", "arm")):
        axes[0].plot(time * 1e9, nodes[:, column], label=name)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="right")
    axes[1].plot(time * 1e9, nodes[:, 3], label="iout (ring supply node)")
    axes[1].plot(time * 1e9, nodes[:, 4], label="start")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="right")
    axes[2].plot(check_time * 1e9, checks[:, 0], label="rxp - rxn")
    axes[2].plot(eye_time * 1e9, eye[:, 0], label="ctlep - ctlen")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="right")
    axes[3].plot(check_time * 1e9, checks[:, 1], label="fire")
    axes[3].plot(check_time * 1e9, checks[:, 3], label="clk_div")
    axes[3].set_ylabel("V")
    axes[3].legend(loc="right")
    axes[4].plot(clock_time * 1e9, clocks[:, 0], label="ck_d0")
    axes[4].set_ylabel("V")
    axes[4].set_xlabel("time (ns)")
    axes[4].legend(loc="right")
    axes[0].set_title(arguments.label)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90)
    print(f"plot_lane_sleep: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
