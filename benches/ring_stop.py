# Ring stop bench

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import dco_path as path
from lane_decks import BenchError, cpu_seconds

STOPS = 16
FIRST_START = 2e-9
# The stop is timed by the ring alone, so the shortest start delay keeps the run short.
SD_CODE = 0
# force high covers start_delay and about half a ring period of running before the earliest stop
START_HIGH = 2.5e-9
# the first start runs three periods longer, and the nominal half period is read from its cycles
FREQUENCY_PERIODS = 3
FREQUENCY_SETTLE = 1.5e-9
# the ring runs on for start_delay and at least three quarters of a period after force falls
FREQUENCY_AFTER = 1.8e-9
# A stop ends within 1.75 ring periods and a set-path delay of start's fall, and the stages settle within
# another quarter period. The gap allows for a ring up to a tenth slower than its parameter file's record.
GAP_PERIODS = 2.25
GAP_EXTRA = 0.6e-9
EN_CLK_DELAY = 8e-9
AFTER_EN_CLK = 2e-9
HELD_LEAD = 0.05e-9
EDGE_GUARD = 0.1e-9
MIN_RATIO = 0.9

CLOCKS = [f"ck_d{k}" for k in range(4)] + [f"ck_e{k}" for k in range(4)] + ["ck_ret0", "ck_ret1"]
PHASES = [f"p{k}" for k in range(8)]
FAST = CLOCKS + PHASES
NAMES = FAST + ["clk_div"]


def log(message):
    print(f"ring_stop: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


# band and code of the corner's parameter file, or of its process corner for a crossed corner
def running_point(root, corner):
    names = [corner]
    process = os.environ.get("SIGNOFF_PROCESS")
    if process and process != corner:
        names.append(process)
    for name in names:
        params = os.path.join(root, "model", "params", f"{name}.txt")
        if not os.path.exists(params):
            continue
        with open(params) as handle:
            for line in handle:
                words = line.split()
                if words[:1] == ["dco"]:
                    if name != corner:
                        log(f"no parameter file for {corner}, so the band and code come from model/params/{name}.txt")
                    return int(words[1]), int(words[2]), float(words[3])
        raise BenchError(f"model/params/{name}.txt holds no dco record")
    raise BenchError(f"model/params/{corner}.txt is missing, so the bench has no band for 500 MHz")


def stop_times(period, highs, frequency_periods=FREQUENCY_PERIODS):
    """Rise and fall of force for each start, force high for each of highs.

    The first start runs whole periods longer, so its stop keeps its place among the others.
    """
    rises, falls = [], []
    rise = FIRST_START
    gap = GAP_PERIODS * period + GAP_EXTRA
    for index, high in enumerate(highs):
        rises.append(rise)
        falls.append(rise + high + (frequency_periods * period if index == 0 else 0))
        rise = falls[-1] + gap
    return rises, falls, falls[-1] + EN_CLK_DELAY


def stop_plan(bench, band, code, rises, falls, en_clk_low):
    plan = bench.plan([(0, band)], [(0, code)], en_clk_low + AFTER_EN_CLK, [])
    plan["levels"]["arm"] = [(0, 0)]
    plan["levels"]["en_clk"] = [(0, 0), (path.EN_CLK_TIME, 1), (en_clk_low, 0)]
    force = [(0, 0)]
    for rise, fall in zip(rises, falls):
        force += [(rise, 1), (fall, 0)]
    plan["levels"]["force"] = force
    plan["wake"] = None
    plan["sd_code"] = [(0, SD_CODE)]
    plan["writes"] = [("stop_clocks.txt", [f"v({name})" for name in CLOCKS]),
                      ("stop_phases.txt", [f"v({name})" for name in PHASES]),
                      ("stop_divided.txt", ["v(clk_div)"]),
                      ("stop_force.txt", ["v(force)"]),
                      ("stop_start.txt", ["v(start)"]),
                      ("stop_en_clk.txt", ["v(en_clk)"])]
    return plan


def locate(bench, band, code, period):
    """Force high time at which start falls on the first flop's clock edge, from one start of its own."""
    high = START_HIGH + period / 2
    rises, falls, _ = stop_times(period, [high], frequency_periods=0)
    end = falls[0] + GAP_PERIODS * period + GAP_EXTRA
    plan = stop_plan(bench, band, code, rises, falls, end)
    plan["writes"] = [("locate_start.txt", ["v(vdd_a,start)"]), ("locate_clock.txt", ["v(xring.sck1)"])]
    bench.run("locate", plan, f"RUDI ring stopped once to find the first flop's clock edge, band {band} code {code}")
    edge = bench.measure("latency", "--input", "locate_start.txt", "--input-threshold", bench.vdd / 2,
                         "--clock", "locate_clock.txt", "--after", falls[0], "--threshold", bench.vdd / 2)
    log(f"start falls {(edge['crossing_s'] - falls[0]) * 1e12:.1f} ps after force and "
        f"{edge['latency_s'] * 1e12:.1f} ps before the first flop's clock edge")
    return high + edge["latency_s"]


def main():
    parser = argparse.ArgumentParser(description="RUDI ring stopped at spread phases in one run")
    parser.add_argument("--stops", type=int, default=STOPS)
    parser.add_argument("--sweep", type=float, metavar="STEP_PS",
                        help="sweep the stop in steps of STEP_PS across the first flop's clock edge, after a start "
                             "of its own that finds the edge, in place of a spread over a period")
    arguments = parser.parse_args()
    try:
        bench = path.PathBench(path.PATH_BLOCKS)
        band, code, frequency = running_point(bench.root, bench.corner)
        period = 1 / frequency
        if arguments.sweep:
            centre = locate(bench, band, code, period)
            step = arguments.sweep * 1e-12
            offsets = [(index - (arguments.stops - 1) // 2) * step for index in range(arguments.stops)]
            highs = [START_HIGH] + [centre + offset for offset in offsets]
            log(f"sweep of {arguments.stops} stops in {arguments.sweep:g} ps steps around force high for "
                f"{centre * 1e12:.1f} ps, after a first start for the frequency")
        else:
            highs = [START_HIGH + index * period / arguments.stops for index in range(arguments.stops)]
        rises, falls, en_clk_low = stop_times(period, highs)
        log(f"{bench.corner}: band {band} code {code} ({frequency / 1e6:.3f} MHz in the parameter file), "
            f"{len(falls)} stops in one run of {(en_clk_low + AFTER_EN_CLK) * 1e9:.1f} ns")

        # starts and stops through force, with arm low and the wake input idle
        plan = stop_plan(bench, band, code, rises, falls, en_clk_low)
        bench.run("stops", plan, f"RUDI ring stopped {len(falls)} times, band {band} code {code}")
        tstop = plan["tstop"]

        # nominal half period from the first start's steady cycles
        running = bench.measure("frequency", "--clock", "stop_phases.txt", "--windows",
                                f"{rises[0] + FREQUENCY_SETTLE:.6g}:{falls[0] + FREQUENCY_AFTER:.6g}", "--vector", 0,
                                "--threshold", bench.vdd / 2)
        ring = running["frequency_hz_0"]
        half = 0.5 / ring
        log(f"ring at {ring / 1e6:.3f} MHz over the first start, nominal half period {half * 1e12:.1f} ps")

        # held levels just before each later start, before en_clk falls and at the end
        held = []
        for rise in rises[1:]:
            start = bench.measure("latency", "--input", "stop_force.txt", "--input-threshold", bench.vdd / 2,
                                  "--clock", "stop_start.txt", "--after", rise - EDGE_GUARD,
                                  "--threshold", bench.vdd / 2)
            held.append(start["edge_s"] - HELD_LEAD)
        held += [en_clk_low - HELD_LEAD, tstop - HELD_LEAD]

        # each stop on its own, without clk_div, because one start holds too few of its pulses
        waves = "stop_clocks.txt,stop_phases.txt"
        reference = None
        for index, (rise, fall, instant) in enumerate(zip(rises, falls, held)):
            if index == len(falls) - 1:
                instant = held[-2]
            stop = bench.measure("pulse-widths", "--wave", waves, "--vectors", "all", "--supply", bench.vdd,
                                 "--from", rise, "--to", instant, "--half-periods", half, "--held-at", instant)
            state = format(int(stop["held_state_0"]), f"0{len(FAST)}b")
            reference = reference or state
            place = (f"{(highs[index] - centre) * 1e12:+.0f} ps from the edge" if arguments.sweep and index
                     else f"{((fall - rises[0]) * ring) % 1:.3f} of a period")
            log(f"stop {index}: force high {(fall - rise) * 1e12:.1f} ps ({place}), shortest ring-rate pulse "
                f"{stop['narrowest_pulse_s'] * 1e12:.1f} ps on {FAST[int(stop['nominal_ratio_item'])]} "
                f"({stop['nominal_ratio']:.3f}), held "
                f"{'alike' if state == reference else 'otherwise'} ({state})")

        # every clock and phase over the whole run, clk_div at twice the ring's half period
        halves = ",".join(f"{2 * half if name == 'clk_div' else half:.6g}" for name in NAMES)
        widths = bench.measure("pulse-widths", "--wave", waves + ",stop_divided.txt", "--vectors", "all",
                               "--supply", bench.vdd, "--from", rises[0], "--to", tstop, "--half-periods", halves,
                               "--held-at", ",".join(f"{instant:.6g}" for instant in held))
        worst = NAMES[int(widths["nominal_ratio_item"])]
        log(f"shortest pulse {widths['narrowest_pulse_s'] * 1e12:.1f} ps on {NAMES[int(widths['narrowest_item'])]}, "
            f"lowest against its nominal half period on {worst}")

        figure("min_clock_pulse_ratio", f"{widths['nominal_ratio']:.3f}")
        figure("shortest_pulse_ps", f"{widths['narrowest_pulse_s'] * 1e12:.1f}")
        figure("nominal_half_period_ps", f"{half * 1e12:.1f}")
        figure("runts", int(widths["runts"]))
        figure("held_states", int(widths["held_states"]))
        figure("stops", len(falls))
        figure("cpu_s", f"{cpu_seconds():.0f}")

        failures = []
        if widths["nominal_ratio"] < MIN_RATIO:
            failures.append(f"a pulse on {worst} is shorter than {MIN_RATIO:g} of its nominal half period")
        if widths["runts"]:
            failures.append("runt pulses on the clocks")
        if widths["held_states"] != 1:
            failures.append("the ring is held in different states after different stops")
        for failure in failures:
            log(f"FAIL: {failure}")
        return 1 if failures else 0
    except (BenchError, OSError, ValueError, KeyError) as error:
        log(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
