#!/usr/bin/env python3
"""RUDI bench transmitter"""

import argparse
import os
import sys

PREAMBLE_BITS = 16
SOURCE_OHMS = 50.0


def fail(message):
    print(f"tx: error: {message}", file=sys.stderr)
    sys.exit(2)


def prbs7(state, count):
    bits = []
    for _ in range(count):
        new_bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new_bit) & 0x7F
        bits.append(new_bit)
    return bits


def pattern(seed, count):
    state = seed & 0x7F
    if state == 0:
        fail(f"seed {seed} gives an all-zero PRBS7 state; choose a seed whose low 7 bits are not all zero")
    preamble = [1 - (n % 2) for n in range(min(count, PREAMBLE_BITS))]
    return preamble + prbs7(state, max(0, count - PREAMBLE_BITS)), state


def breakpoints(bits, idle_ps, ui_ps, edge_ps, low, high):
    # Centre every edge on its UI boundary, so the zero crossing of the
    # wake edge falls exactly at the end of the idle time.
    points = [(0.0, low)]
    level = 0
    for n, bit in enumerate(bits + [0]):
        if bit == level:
            continue
        boundary = idle_ps + n * ui_ps
        old, new = (low, high) if bit else (high, low)
        points.append((boundary - edge_ps / 2, old))
        points.append((boundary + edge_ps / 2, new))
        level = bit
    return points


def pwl_source(name, node, points):
    pairs = [f"{time:.10g}p {volts:.6g}" for time, volts in points]
    lines = [f"{name} {node} vss pwl("]
    for k in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[k:k + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the bench transmitter as a PWL subcircuit.")
    parser.add_argument("--out-dir", required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--idle-ns", type=float, required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--ui-ps", type=float, default=500.0)
    parser.add_argument("--edge-ps", type=float, default=60.0)
    parser.add_argument("--amplitude", type=float, default=1.0)
    parser.add_argument("--vcm", type=float, default=1.2)
    args = parser.parse_args()

    # Check arguments
    if args.seed < 0:
        fail(f"seed must not be negative (got {args.seed})")
    if args.bits < 1:
        fail(f"bits must be at least 1 (got {args.bits})")
    if args.ui_ps <= 0:
        fail(f"ui-ps must be positive (got {args.ui_ps:g})")
    if not 0 < args.edge_ps < args.ui_ps:
        fail(f"edge-ps must lie between 0 and ui-ps (got {args.edge_ps:g})")
    if args.idle_ns < 0:
        fail(f"idle-ns must not be negative (got {args.idle_ns:g})")
    idle_ps = args.idle_ns * 1000.0
    if idle_ps <= args.edge_ps / 2:
        fail(f"idle-ns must exceed half an edge ({args.edge_ps / 2000:g} ns) so the wake edge starts after 0")
    if args.amplitude <= 0:
        fail(f"amplitude must be positive (got {args.amplitude:g})")
    if args.vcm - args.amplitude / 2 < 0:
        fail("vcm less half the amplitude must not be negative")
    if not os.path.isdir(args.out_dir):
        fail(f"output folder {args.out_dir} does not exist")

    # Build the bit pattern
    bits, state = pattern(args.seed, args.bits)
    print(f"tx: seed {args.seed} gives PRBS7 start state {state:07b}")
    print(f"tx: {len(bits)} bits, {min(len(bits), PREAMBLE_BITS)} of preamble, wake edge at {args.idle_ns:g} ns")

    # Set open-circuit levels, twice what a matched load sees
    low = args.vcm - args.amplitude / 2
    high = args.vcm + args.amplitude / 2
    positive = breakpoints(bits, idle_ps, args.ui_ps, args.edge_ps, low, high)
    negative = [(time, 2 * args.vcm - volts) for time, volts in positive]
    end_ns = (idle_ps + len(bits) * args.ui_ps) / 1000.0

    # Write the subcircuit
    deck = [
        "* RUDI bench transmitter",
        f"* seed {args.seed}, {len(bits)} bits of {args.ui_ps:g} ps, edges {args.edge_ps:g} ps,"
        f" wake edge crossing at {args.idle_ns:g} ns, last bit ends at {end_ns:g} ns",
        ".subckt tx outp outn vss",
        pwl_source("Vsrcp", "srcp", positive),
        pwl_source("Vsrcn", "srcn", negative),
        f"Rsrcp srcp outp {SOURCE_OHMS:g}",
        f"Rsrcn srcn outn {SOURCE_OHMS:g}",
        ".ends tx",
        "",
    ]
    deck_path = os.path.join(args.out_dir, "tx_pwl.sp")
    with open(deck_path, "w") as handle:
        handle.write("\n".join(deck))
    print(f"tx: wrote {deck_path} ({len(positive) - 1} breakpoints a side)")

    bits_path = os.path.join(args.out_dir, "sent_bits.txt")
    with open(bits_path, "w") as handle:
        handle.write("".join(str(bit) for bit in bits) + "\n")
    print(f"tx: wrote {bits_path}")


if __name__ == "__main__":
    main()
