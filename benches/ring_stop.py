# Ring stop bench

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import dco_path as path
from lane_decks import BenchError, cpu_seconds

STOPS = 8
RUN_BEFORE_STOP = 12e-9
EN_CLK_DELAY = 8e-9
AFTER_EN_CLK = 2e-9
HELD_QUIET = 4e-9
# A clk_div pulse shorter than this share of its median counts as cut. The slicer and retimer clocks are
# reported, and their waveforms must be read, because a short last pulse after clk_div has stopped is harmless.
CUT_RATIO = 0.9
CLOCKS = [f"ck_d{k}" for k in range(4)] + [f"ck_e{k}" for k in range(4)] + ["ck_ret0", "ck_ret1", "clk_div"]


def log(message):
    print(f"ring_stop: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


# band and code of the corner's parameter file, at the first DCO record
def running_point(root, corner):
    params = os.path.join(root, "model", "params", f"{corner}.txt")
    if not os.path.exists(params):
        raise BenchError(f"model/params/{corner}.txt is missing, so the bench has no band for 500 MHz")
    with open(params) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["dco"]:
                return int(words[1]), int(words[2]), float(words[3])
    raise BenchError(f"model/params/{corner}.txt holds no dco record")


# one start, then arm low at the given time and en_clk low one reference cycle later
def stop_plan(bench, band, code, stop):
    en_clk_low = stop + EN_CLK_DELAY
    tstop = en_clk_low + AFTER_EN_CLK
    plan = bench.plan([(0, band)], [(0, code)], tstop, [])
    plan["levels"]["arm"] = [(0, 0), (path.ARM_TIME, 1), (stop, 0)]
    plan["levels"]["en_clk"] = [(0, 0), (path.EN_CLK_TIME, 1), (en_clk_low, 0)]
    return plan, en_clk_low, plan["tstop"]


def run_stop(bench, index, band, code, stop):
    name = f"stop{index}"
    plan, en_clk_low, tstop = stop_plan(bench, band, code, stop)
    plan["writes"] = [(f"{name}_clocks.txt", [f"v({clock})" for clock in CLOCKS]),
                      (f"{name}_ring.txt", ["v(p0)", "v(start)", "v(arm)"])]
    bench.run(name, plan, f"RUDI ring stop, band {band} code {code}, arm low at {stop * 1e9:.3f} ns")

    # the ring must be held well before en_clk falls
    edges = bench.measure("frequency", "--clock", f"{name}_ring.txt", "--windows",
                          f"{en_clk_low - HELD_QUIET:.6g}:{tstop:.6g}", "--allow-stopped",
                          "--threshold", bench.vdd / 2)
    clk_div = bench.measure("pulse-widths", "--wave", f"{name}_clocks.txt", "--vectors", CLOCKS.index("clk_div"),
                            "--supply", bench.vdd, "--from", plan["wake"], "--to", tstop)
    log(f"stop {index} at {stop * 1e9:.3f} ns: clk_div narrowest high {clk_div['narrowest_high_s'] * 1e12:.1f} ps "
        f"and low {clk_div['narrowest_low_s'] * 1e12:.1f} ps, {int(edges['edges_0'])} p0 edges in the last "
        f"{HELD_QUIET * 1e9:g} ns before en_clk falls")
    return f"{name}_clocks.txt", f"{name}_ring.txt", plan["wake"], int(edges["edges_0"])


def main():
    try:
        bench = path.PathBench(path.PATH_BLOCKS)
        band, code, frequency = running_point(bench.root, bench.corner)
        period = 1 / frequency
        log(f"{bench.corner}: band {band} code {code} ({frequency / 1e6:.3f} MHz in the parameter file), "
            f"{STOPS} stops over one ring period")

        failures = []
        clocks, rings = [], []
        for index in range(STOPS):
            stop = path.WAKE_TIME + RUN_BEFORE_STOP + index * period / STOPS
            clock_file, ring_file, wake, late_edges = run_stop(bench, index, band, code, stop)
            clocks.append(clock_file)
            rings.append(ring_file)
            if late_edges:
                failures.append(f"stop {index}: the ring still ran {HELD_QUIET * 1e9:g} ns before en_clk fell")

        # worst over every stop, clk_div and the slicer and retimer clocks apart
        window = ["--supply", bench.vdd, "--from", wake, "--to", 1.0]
        others = ",".join(str(k) for k, clock in enumerate(CLOCKS) if clock != "clk_div")
        divided = bench.measure("pulse-widths", "--wave", ",".join(clocks), "--vectors", CLOCKS.index("clk_div"),
                                *window)
        fast = bench.measure("pulse-widths", "--wave", ",".join(clocks), "--vectors", others, *window)
        held = bench.measure("pulse-widths", "--wave", ",".join(rings), "--vectors", 0, *window)
        item = int(fast["narrowest_ratio_item"])
        per_stop = len(CLOCKS) - 1
        fast_names = [clock for clock in CLOCKS if clock != "clk_div"]
        log(f"narrowest slicer or retimer clock pulse against its median: {fast_names[item % per_stop]} at stop "
            f"{item // per_stop}")

        figure("narrowest_clk_div_pulse_ps", f"{divided['narrowest_pulse_s'] * 1e12:.1f}")
        figure("clk_div_pulse_ratio", f"{divided['narrowest_ratio']:.3f}")
        figure("narrowest_clock_pulse_ratio", f"{fast['narrowest_ratio']:.3f}")
        figure("runts", int(divided["runts"] + fast["runts"]))
        figure("held_states", int(held["final_levels"]))
        figure("cpu_s", f"{cpu_seconds():.0f}")

        if divided["narrowest_ratio"] < CUT_RATIO:
            failures.append(f"a clk_div pulse is cut below {CUT_RATIO:g} of its median width")
        if divided["runts"] + fast["runts"]:
            failures.append("runt pulses on the clocks")
        if held["final_levels"] != 1:
            failures.append("the ring is held in different states after different stops")
        for failure in failures:
            log(f"FAIL: {failure}")
        return 1 if failures else 0
    except (BenchError, OSError, ValueError, KeyError) as error:
        log(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
