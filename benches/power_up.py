# Power-up bench

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import lane_decks as decks
from lane_decks import BenchError, Workspace, cpu_seconds, figure

BLOCKS = ["bias", "ctle", "wakedet", "dco_dac", "dco_ring"]
RAMPS = [100e-9, 10e-6, 100e-6]
RAMP_DELAY = 10e-9
SOURCE_OHMS = 5
BAND = 0.01
LIMIT = 1e-6
AFTER_RAMP = 3e-6
# The final value is the mean of the last microsecond, which must itself be flat to a tenth of the band,
# so that a current still drifting or ringing at the end of the run never reads as settled.
HOLD = 1e-6
HOLD_SPREAD = 0.1
# The settled current must agree with the operating point at the full supply, which shows that the core
# came up in its only running state.
OP_AGREEMENT = 1e-3
MIN_SAMPLES = 20
CTLE_CODE = 11
DCO_BAND, DCO_CODE = 7, 512
# core current, in the body of XRref
CORE = "@r.xbias.xrref.rbody[i]"
STEPS = {100e-9: 2e-9, 10e-6: 50e-9, 100e-6: 200e-9}


def log(message):
    decks.log(message, "power_up")


def read_wave(path, columns):
    """Time and the given number of value columns of a wrdata file, checked line by line."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise BenchError(f"{path} line {number} is not numeric: {line.strip()[:60]}")
            if len(values) != 2 * columns or not np.all(np.isfinite(values)):
                raise BenchError(f"{path} line {number} holds {len(values)} values, not {2 * columns} finite ones")
            rows.append(values)
    if len(rows) < MIN_SAMPLES:
        raise BenchError(f"{path} holds {len(rows)} samples, fewer than {MIN_SAMPLES}")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not increase")
    for column in range(1, columns):
        if not np.array_equal(data[:, 2 * column], time):
            raise BenchError(f"{path}: column {2 * column + 1} holds another time scale")
    return time, data[:, 1::2]


def settling_time(time, value, supply_up, band=BAND, hold=HOLD):
    """Time from supply_up until value stays within band of its final value, and that value.

    The final value is the mean over the last hold of the run, and the run must be flat there to
    HOLD_SPREAD of the band. The band crossing is interpolated between samples.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < MIN_SAMPLES:
        raise BenchError("the waveform is too short or its columns differ in length")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise BenchError("the waveform holds a non-finite value or a time that does not increase")
    if not time[0] <= supply_up < time[-1] - hold:
        raise BenchError(f"the run ends {time[-1] - supply_up:.4g} s after the supply is up, "
                         f"within the {hold:.4g} s that hold the final value")

    # final value from the last hold
    last = time >= time[-1] - hold
    final = np.mean(value[last])
    if not abs(final) > 0:
        raise BenchError("the final value is zero")
    error = value / final - 1
    spread = np.max(np.abs(error[last]))
    if spread > HOLD_SPREAD * band:
        raise BenchError(f"the value still moves by {spread * 100:.3g}% of its mean over the last "
                         f"{hold * 1e6:.3g} us, so it has not settled within the run")

    # last sample outside the band, then its crossing
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0, final
    return max(0.0, band_crossing(time, error, outside[-1], band) - supply_up), final


def band_crossing(time, error, index, band):
    edge = band if error[index] > 0 else -band
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


class PowerUpBench(Workspace):
    """Run folder and netlist of the power-up bench."""

    def __init__(self):
        super().__init__("power_up")

    def blocks_needed(self):
        return BLOCKS

    def hierarchy(self):
        return []

    # port list of a leaf block in the netlist
    def ports(self, name):
        with open(self.setup["netlist"]) as handle:
            ports = decks.subckt_ports(handle.read(), name)
        if ports is None:
            raise BenchError(f"the netlist defines no {name}")
        return ports


def ring_line(ports):
    """The ring on iout, its pins named as in the top, en (where it has one) from en_clk."""
    nets = {"vdd": "vdd_a", "vss": "0", "en": "en_clk", "iout": "iout", "start": "start"}
    nets.update({f"p{k}": f"p{k}" for k in range(8)})
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"dco_ring has ports that the bench does not know: {' '.join(unknown)}")
    return decks.wrap(["Xring"] + [nets[port] for port in ports] + ["dco_ring"])


def power_up_deck(bench, name, ramp, maxstep):
    """Bias, its loads, the DAC and the ring from 0 V, the supply rising over ramp through a source resistance."""
    deck = decks.Deck(f"RUDI power-up, {ramp_name(ramp).removeprefix('ramp_')} supply ramp", bench.setup)
    up = RAMP_DELAY + ramp
    tstop = up + AFTER_RAMP

    # The logic cells ramp with the analog blocks, so the shared line's fixed logic supply is replaced.
    fixed = "Vlogic vlogic 0 {vdd}"
    if fixed not in deck.lines:
        raise BenchError("the deck writer no longer holds the fixed logic supply line")
    deck.lines[deck.lines.index(fixed)] = f"Rlogic vdd_src vlogic {SOURCE_OHMS} $ source and package"

    # The operating point reads the dc value at the full supply, and the transient starts from the
    # ramp's 0 V.
    deck.add("* supply from 0 V through the source and package resistance",
             f"Vsupply vdd_src 0 dc {{vdd}} pwl(0 0 {RAMP_DELAY:.6g} 0 {up:.6g} {{vdd}})",
             f"Rsupply vdd_src vdd_a {SOURCE_OHMS} $ source and package",
             "")

    # Every enable is low after reset, as in SLEEP.
    deck.add("* enables, codes and start from kit cells, as after reset")
    for net in ("en_bias", "en_ctle", "en_clk", "arm", "force", "cal", "start"):
        deck.add(f"X{net} 0 0 vlogic vlogic {net}_hi {net} sky130_fd_sc_hd__conb_1")
    bits = decks.tie(decks.code_bits(CTLE_CODE, 4) + decks.code_bits(DCO_BAND, 4) + decks.code_bits(DCO_CODE, 10))
    deck.add("")

    deck.add("* CTLE and wakedet on ib_ctle and ib_det, the CTLE inputs at the transmitter's idle level",
             "Vrxcm rxcm 0 1.2",
             "Rrxp rxcm rxp 50 $ transmitter source",
             "Rrxn rxcm rxn 50 $ transmitter source",
             decks.wrap(["Xctle vdd_a 0 rxp rxn ctlep ctlen en_ctle cal"] + bits[:4] + ["ib_ctle ctle"]),
             "Xdet vdd_a 0 ctlep ctlen arm force fire ib_det wakedet",
             "Ccw_ctlep ctlep 0 22.5f $ 150 um, as in the top",
             "Ccw_ctlen ctlen 0 22.5f $ 150 um, as in the top",
             "Ccw_fire fire 0 9f $ 60 um, wakedet to start_delay",
             "Cload_fire fire 0 2.5f $ one standard-cell input",
             "")

    deck.add("* bias, DAC and ring as in the top",
             "Xbias vdd_a 0 en_bias ib_ctle ib_det ib_dac bias",
             decks.wrap(["Xdac vdd_a 0 en_bias"] + bits[4:] + ["ib_dac iout dco_dac"]),
             ring_line(bench.ports("dco_ring")),
             "Ccw_start start 0 15f $ 100 um, start_delay to ring",
             "Ccw_iout iout 0 6f $ 40 um, DAC to ring")
    for k in range(8):
        deck.add(f"Ccw_p{k} p{k} 0 9f $ 60 um, ring to clkbuf")
    bias_ports = bench.ports("bias")
    deck.add("", ".probe " + " ".join(f"i(xbias,{bias_ports.index(port) + 1})" for port in ("ib_ctle", "ib_det", "ib_dac")))

    writes = [(f"{name}_core.txt", ["v(vdd_a)", CORE, "v(xbias.start)", "v(xbias.core_n)", "v(xbias.core_c)",
                            "xbias:ib_ctle#branch", "xbias:ib_det#branch", "xbias:ib_dac#branch"])]
    first = [f"save all {CORE}", "op", f"print {CORE} > {name}_op.txt"]
    deck.control(tstop, maxstep, writes, options="reltol=1e-4", first=first)
    return deck, up, tstop


def op_current(path):
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise BenchError(f"{path} holds no operating-point current")
    return float(match.group(1))


def ramp_name(ramp):
    return f"ramp_{ramp * 1e9:.0f}ns" if ramp < 1e-6 else f"ramp_{ramp * 1e6:.0f}us"


def worst_settle(settles):
    """Name and time of the slowest ramp, from (name, time) pairs."""
    if not settles:
        raise BenchError("no ramp was measured")
    return max(settles, key=lambda item: item[1])


def main():
    parser = argparse.ArgumentParser(description="bias core settling after supply ramps from 0 V")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="factor on every largest time step, to show that the reading is converged")
    arguments = parser.parse_args()
    if not 0 < arguments.step_scale <= 1:
        log("FAIL: --step-scale must lie in (0, 1]")
        return 1
    try:
        bench = PowerUpBench()
        log(f"{bench.corner}: {bench.vdd:g} V, {bench.temp:g} C, supply ramps of "
            f"{', '.join(ramp_name(ramp).removeprefix('ramp_') for ramp in RAMPS)} from 0 V, largest steps "
            f"{', '.join(f'{STEPS[ramp] * arguments.step_scale * 1e9:g}' for ramp in RAMPS)} ns")

        jobs, plans = [], []
        for ramp in RAMPS:
            name = ramp_name(ramp)
            deck, up, tstop = power_up_deck(bench, name, ramp, STEPS[ramp] * arguments.step_scale)
            jobs.append((deck, name, [f"{name}_core.txt", f"{name}_op.txt"]))
            plans.append((name, ramp, up, tstop))
        bench.simulate_all(jobs, max_runs=1)

        settles = []
        for name, ramp, up, tstop in plans:
            time, values = read_wave(os.path.join(bench.workdir, f"{name}_core.txt"), 8)
            if time[-1] < 0.999 * tstop:
                raise BenchError(f"{name}_core.txt stops at {time[-1]:.4g} s, before {tstop:.4g} s")
            settle, final = settling_time(time, values[:, 1], up)
            at_op = op_current(os.path.join(bench.workdir, f"{name}_op.txt"))
            after = time >= up
            log(f"{name.removeprefix('ramp_')} ramp: core {abs(final) * 1e6:.4f} uA settled, {abs(at_op) * 1e6:.4f} uA in the "
                f"operating point, {np.max(np.abs(values[after, 1] / final - 1)) * 100:.2f}% off at most after the "
                f"supply is up and within 1% {settle * 1e9:.1f} ns after it; start node {values[-1, 2] * 1e3:.1f} mV "
                f"and ib_dac {abs(values[-1, 7]) * 1e6:.3f} uA at the end")
            if abs(final / at_op - 1) > OP_AGREEMENT:
                raise BenchError(f"{name}: the core settled at {final:.6g} A, not at the operating point's {at_op:.6g} A")
            figure(f"settle_{name.removeprefix('ramp_')}_us", f"{settle * 1e6:.4f}")
            settles.append((name, settle))

        slowest, worst = worst_settle(settles)
        figure("power_up_us", f"{worst * 1e6:.4f}")
        figure("cpu_s", f"{cpu_seconds():.0f}")
        if worst > LIMIT:
            log(f"FAIL: after the {slowest.removeprefix('ramp_')} ramp the core takes {worst * 1e6:.3f} us to settle, more than "
                f"{LIMIT * 1e6:g} us")
        return 0
    except (BenchError, OSError, ValueError) as error:
        log(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
