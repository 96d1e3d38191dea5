# DCO path decks, benches and table

import argparse
import os
import re
import sys

import lane_decks as decks
from lane_bench import BenchError, Lane, cpu_seconds, figure, remove_subckts, subckt_names  # noqa: F401

PATH_BLOCKS = ["bias", "ctle", "wakedet", "start_delay", "dco_dac", "dco_ring", "clkbuf"]
TARGET_HZ = 500e6
EDGE = 50e-12
WAKE_CM = 1.45
WAKE_IDLE = -0.06
WAKE_HIGH = 0.04
WAKE_RAMP = 100e-12
WAKE_SOURCE = 500
CTLE_CODE = 11
SD_MID = 64
SUPPLY_STEP = 0.01
TEMP_STEP = 10.0
WARMUP = 24e-9


def log(message):
    print(f"dco: {message}", file=sys.stderr, flush=True)


def pwl_text(points):
    """PWL of logic levels, each change a linear edge of EDGE that starts at its time."""
    words, level = [], None
    for time, value in points:
        if level is None:
            words += ["0", value]
        elif value != level:
            words += [f"{time:.6g}", level, f"{time + EDGE:.6g}", value]
        level = value
    return "pwl(" + " ".join(words) + ")"


def drive(deck, net, levels):
    """Drive net from a kit buffer whose input follows levels, a list of (time, 0 or 1)."""
    points = [(time, "{vdd}" if bit else "0") for time, bit in levels]
    deck.add(f"V{net} {net}_in 0 {pwl_text(points)}",
             f"X{net} {net}_in 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2")


def drive_bus(deck, name, width, schedule):
    """Drive name{width-1}..name0 from buffers; schedule is a list of (time, value)."""
    for bit in range(width):
        levels = [(time, (value >> bit) & 1) for time, value in schedule]
        drive(deck, f"{name}{bit}", levels)
    for time, value in schedule:
        decks.code_bits(value, width)


def path_deck(setup, title, plan):
    """Bias, CTLE, wakedet, start_delay, DAC, ring and clkbuf as in the top, from one supply.

    plan holds the enable levels, the band, code and start-delay schedules, the supply offsets,
    the wake edge time (None for none), tstop, maxstep, the wrdata writes and the extra
    control lines (temperature, probes).
    """
    deck = decks.Deck(title, setup)
    supply = plan.get("supply", [(0.0, 0.0)])
    words = []
    for time, offset in supply:
        level = "{vdd}" if offset == 0 else f"{{vdd+{offset:.6g}}}"
        words += [f"{time:.6g}", level]
    deck.add("* analog supply, one rail for every block of the path",
             f"Vdd_a vdd_a 0 pwl({' '.join(words)})",
             "")

    deck.add("* enables and codes through kit buffers")
    for net in ("en_bias", "en_ctle", "en_clk", "arm", "force"):
        drive(deck, net, plan["levels"][net])
    drive_bus(deck, "dco_band", 4, plan["band"])
    drive_bus(deck, "dco_code", 10, plan["code"])
    drive_bus(deck, "sd_code", 7, plan["sd_code"])
    deck.add("")

    # wake edge at the wakedet inputs, through about the CTLE's output resistance
    wake = plan.get("wake")
    deck.add("* wake edge at the wakedet inputs, about the CTLE's output resistance behind it")
    for side, sign in (("p", 1), ("n", -1)):
        idle = WAKE_CM + sign * WAKE_IDLE / 2
        high = WAKE_CM + sign * WAKE_HIGH / 2
        if wake is None:
            source = f"dc {idle:.6g}"
        else:
            source = f"pwl(0 {idle:.6g} {wake:.6g} {idle:.6g} {wake + WAKE_RAMP:.6g} {high:.6g})"
        deck.add(f"Vwake{side} wake{side} 0 {source}",
                 f"Rwake{side} wake{side} det{side} {WAKE_SOURCE}",
                 f"Ccw_det{side} det{side} 0 22.5f $ 150 um, as ctlep and ctlen in the top")
    deck.add("")

    deck.add("* CTLE as the load on ib_ctle, its inputs at the transmitter's idle common mode",
             "Vrxcm rxcm 0 1.2",
             "Rrxp rxcm rxp 50 $ transmitter source",
             "Rrxn rxcm rxn 50 $ transmitter source",
             decks.wrap(["Xctle vdd_a 0 rxp rxn ctlep ctlen en_ctle tie_lo"]
                        + decks.tie(decks.code_bits(CTLE_CODE, 4)) + ["ib_ctle ctle"]),
             "Ccw_ctlep ctlep 0 22.5f $ 150 um, as in the top",
             "Ccw_ctlen ctlen 0 22.5f $ 150 um, as in the top",
             "")

    deck.add("* bias, start path, oscillator and clock buffers as in the top",
             "Xbias vdd_a 0 en_bias ib_ctle ib_det ib_dac bias",
             "Xdet vdd_a 0 detp detn arm force fire ib_det wakedet",
             decks.wrap(["Xsd vdd_a 0 fire start"] + decks.bus("sd_code", 6) + ["en_clk start_delay"]),
             decks.wrap(["Xdac vdd_a 0 en_bias"] + decks.bus("dco_band", 3) + decks.bus("dco_code", 9)
                        + ["ib_dac iout dco_dac"]),
             "Xring vdd_a 0 iout start p7 p6 p5 p4 p3 p2 p1 p0 dco_ring",
             decks.wrap(["Xclk vdd_a 0 p7 p6 p5 p4 p3 p2 p1 p0 en_clk"]
                        + [f"ck_d{k}" for k in (3, 2, 1, 0)] + [f"ck_e{k}" for k in (3, 2, 1, 0)]
                        + ["ck_ret1 ck_ret0 clk_div clkbuf"]),
             "")

    deck.add("* wires of the top",
             "Ccw_fire fire 0 9f $ 60 um, wakedet to start_delay",
             "Ccw_start start 0 15f $ 100 um, start_delay to ring",
             "Ccw_iout iout 0 6f $ 40 um, DAC to ring")
    for k in range(8):
        deck.add(f"Ccw_p{k} p{k} 0 9f $ 60 um, ring to clkbuf")
    decks.clock_loads(deck)
    deck.add("Cload_fire_logic fire 0 2.5f $ one standard-cell input")

    deck.add(*plan.get("before", []))
    deck.control(plan["tstop"], plan["maxstep"], plan["writes"], extra=plan.get("extra", []))
    return deck
