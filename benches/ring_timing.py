# Ring timing against integration method and step

import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

UI = 500e-12
IDLE = 12e-9
ARM_TIME = 5e-9
FIRST_BIT, LAST_BIT = 40, 127
SLICERS = ("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3")
METHODS = {"gear": "gear", "trap": "trap"}
MAX_JOBS = 4

# The slicer decides on its input a little after the clock edge. The delay is fitted as the one, from -20 to
# 60 ps in 2 ps steps, at which the fewest decisions disagree with the input's sign.
APERTURE_DELAYS = np.arange(-20, 61, 2) * 1e-12
SMALL_INPUT = 10e-3

# ring period read over the last part of each run
LANE_PERIOD_SPAN = 40e-9
START_PERIOD_SPAN = 10e-9

LANE_OUTPUTS = ["checks.txt", "words_clock.txt", "words_data.txt", "eye.txt", "clocks.txt", "power.txt",
                "slicers.txt", "slicer_clocks.txt"]
EXTRA_WRITES = [("slicers.txt", [f"v(xrx.q{name})" for name in SLICERS]),
                ("slicer_clocks.txt", [f"v(xrx.ck_{name})" for name in SLICERS])]


class TimingError(Exception):
    pass


def log(message):
    print(f"ring_timing: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def parse_setting(text):
    match = re.fullmatch(r"(gear|trap):(\d+(?:\.\d+)?)", text.strip())
    if not match:
        raise TimingError(f"setting '{text}' is not METHOD:STEP_PS with METHOD gear or trap")
    step = float(match.group(2)) * 1e-12
    if not step > 0:
        raise TimingError(f"setting '{text}' has no positive step")
    return match.group(1), step


def setting_name(method, step):
    return f"{method}_{step * 1e12:g}ps"


# deck text with the method, the largest step and the stop time replaced
def rewrite_deck(text, method, step, tstop=None, extra_writes=()):
    lines = text.splitlines()
    options = [k for k, line in enumerate(lines) if re.match(r"^\s*\.options?\s.*\bmethod\s*=", line, re.I)]
    if len(options) != 1:
        raise TimingError(f"the deck holds {len(options)} option lines with a method, not one")
    lines[options[0]] = re.sub(r"\bmethod\s*=\s*\w+", f"method={METHODS[method]}", lines[options[0]], flags=re.I)

    trans = [k for k, line in enumerate(lines) if re.match(r"^\s*tran\s", line, re.I)]
    if len(trans) != 1:
        raise TimingError(f"the deck holds {len(trans)} tran lines, not one")
    words = lines[trans[0]].split()
    if len(words) != 5:
        raise TimingError(f"'{lines[trans[0]]}' is not 'tran TSTEP TSTOP TSTART TMAX'")
    old_tstop = spice_number(words[2])
    if tstop is not None:
        if tstop > old_tstop:
            raise TimingError(f"a stop at {tstop:.4g} s would run past the deck's own {old_tstop:.4g} s")
        words[2] = f"{tstop:.6g}"
    words[4] = f"{step:.3g}"
    lines[trans[0]] = " ".join(words)

    quits = [k for k, line in enumerate(lines) if line.strip().lower() == "quit"]
    if len(quits) != 1:
        raise TimingError(f"the deck holds {len(quits)} quit lines, not one")
    added = [" ".join([f"wrdata {name}"] + vectors) for name, vectors in extra_writes]
    lines[quits[0]:quits[0]] = added
    return "\n".join(lines) + "\n", (tstop if tstop is not None else old_tstop)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(f|p|n|u|m|k|meg|g)?", text.strip().lower())
    if not match:
        raise TimingError(f"'{text}' is not a number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


# rising edge of a pulse source's pwl, as the deck writer drives a logic step
def rise_time(text, net):
    match = re.search(rf"^V{net}\s+{net}_in\s+0\s+pwl\(0\s+0\s+(\S+)\s+0\s", text, re.I | re.M)
    if not match:
        raise TimingError(f"the deck has no rising pwl step on {net}")
    return spice_number(match.group(1))


def header_vdd(text):
    includes = re.findall(r"^\s*\.include\s+(\S+)", text, re.I | re.M)
    for path in includes:
        if os.path.basename(path) != "header.spice":
            continue
        with open(path) as handle:
            match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
        if match:
            return float(match.group(1))
    raise TimingError("no included header.spice gives .param vdd")


def read_wave(path, vectors):
    if not os.path.exists(path):
        raise TimingError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TimingError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        raise TimingError(f"{path} holds {data.shape[1]} columns in {data.shape[0]} lines, not {2 * vectors} "
                          "columns of a wave")
    if not np.all(np.isfinite(data)):
        raise TimingError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise TimingError(f"{path}: time does not increase")
    return time, data[:, 1::2]


def rising_edges(time, values, threshold):
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# one decision per clock edge, read at the slicer's next rising edge before the next decision reaches q
def decisions(time, clock, output, threshold):
    edges = rising_edges(time, clock, threshold)
    if len(edges) < 2:
        return edges[:0], np.zeros(0, dtype=int)
    levels = np.interp(edges[1:], time, output)
    return edges[:-1], (levels > threshold).astype(int)


# decisions against the sign of the input at the fitted delay after each edge, and the largest input among them
def aperture_fit(time, wave, slicers):
    best = None
    for delay in APERTURE_DELAYS:
        wrong, largest = 0, 0.0
        for edges, bits in slicers:
            if len(edges) and (edges[0] + delay < time[0] or edges[-1] + delay > time[-1]):
                raise TimingError(f"a clock edge {delay * 1e12:+.0f} ps lies outside the input wave")
            values = np.interp(edges + delay, time, wave)
            against = (values > 0) != (bits == 1)
            wrong += int(np.count_nonzero(against))
            if against.any():
                largest = max(largest, float(np.abs(values[against]).max()))
        if best is None or (wrong, largest) < best[:2]:
            best = (wrong, largest, delay)
    small = sum(int(np.count_nonzero(np.abs(np.interp(edges + best[2], time, wave)) < SMALL_INPUT))
                for edges, _ in slicers)
    return best[2], best[0], best[1], small


def count_differences(first, second):
    first, second = np.asarray(first), np.asarray(second)
    common = min(len(first), len(second))
    return int(np.count_nonzero(first[:common] != second[:common])), common, len(first) - len(second)


def read_bits(path):
    if not os.path.exists(path):
        raise TimingError(f"{path} is missing")
    with open(path) as handle:
        text = "".join(handle.read().split())
    if not text or set(text) - {"0", "1"}:
        raise TimingError(f"{path} is not a bit file")
    return np.array([int(bit) for bit in text])


class Tools:
    def __init__(self, root):
        self.measure_tool = os.path.join(root, "build/bin/rudi_measure")
        if not os.access(self.measure_tool, os.X_OK):
            raise TimingError(f"{self.measure_tool} is missing; build it with make first")

    def measure(self, folder, *arguments):
        result = subprocess.run([self.measure_tool] + [str(item) for item in arguments], cwd=folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise TimingError(f"rudi_measure {arguments[0]} failed in {folder}: {result.stderr.strip()}")
        values = {}
        for line in result.stdout.splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
        return values


# copy of a run's deck, its .spiceinit and the transmitter files it includes from the run folder
def prepare(run, deck_name, folder, method, step, tstop, extra_writes):
    source = os.path.join(run, deck_name)
    if not os.path.exists(source):
        raise TimingError(f"{source} is missing")
    if not os.path.exists(os.path.join(run, ".spiceinit")):
        raise TimingError(f"{run} holds no .spiceinit")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(run, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(source) as handle:
        text = handle.read()

    # Move the run's own includes into the copy, so the copy never reads the run folder.
    run_path = os.path.abspath(run)
    for path in re.findall(r"^\s*\.include\s+(\S+)", text, re.I | re.M):
        if not path.startswith(run_path + os.sep):
            continue
        relative = os.path.relpath(path, run_path)
        target = os.path.join(os.path.abspath(folder), relative)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy(path, target)
        text = text.replace(path, target)

    text, tstop = rewrite_deck(text, method, step, tstop, extra_writes)
    with open(os.path.join(folder, deck_name), "w") as handle:
        handle.write(text)
    return text, tstop


# an earlier copy, which must hold this setting and a finished run
def read_copy(run, folder, method, step):
    path = os.path.join(folder, "lane.sp")
    if not os.path.exists(path):
        raise TimingError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    with open(os.path.join(run, "lane.sp")) as handle:
        expected, tstop = rewrite_deck(handle.read(), method, step, None, EXTRA_WRITES)
    if text != expected.replace(os.path.abspath(run), os.path.abspath(folder)):
        raise TimingError(f"{path} is not the copy of {run} at {method} {step * 1e12:g} ps")
    failure = check_run(folder, LANE_OUTPUTS, 0)
    if failure:
        raise TimingError(failure)
    return text, tstop


# ngspice runs, up to jobs at once, each with its CPU seconds
def simulate(runs, jobs):
    pending = list(runs)
    running = {}
    spent = {}
    failures = []
    while pending or running:
        while pending and len(running) < jobs:
            folder, deck_name, outputs = pending.pop(0)
            for output in outputs:
                if os.path.exists(os.path.join(folder, output)):
                    os.remove(os.path.join(folder, output))
            handle = open(os.path.join(folder, "ngspice.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            running[process.pid] = (folder, outputs, handle)
            log(f"{folder}: ngspice started")
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        folder, outputs, handle = running.pop(pid)
        handle.close()
        spent[folder] = usage.ru_utime + usage.ru_stime
        log(f"{folder}: {spent[folder]:.1f} s CPU")
        failure = check_run(folder, outputs, os.waitstatus_to_exitcode(status))
        if failure:
            failures.append(failure)
    if failures:
        raise TimingError("; ".join(failures))
    return spent


def check_run(folder, outputs, code):
    with open(os.path.join(folder, "ngspice.log")) as handle:
        text = handle.read()
    trouble = re.search(r"^.*(error|timestep too small|aborted|singular matrix).*$", text, re.I | re.M)
    if code != 0 or trouble:
        detail = trouble.group(0).strip() if trouble else f"exit code {code}"
        return f"{folder}: ngspice failed ({detail})"
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            return f"{folder}: ngspice wrote no {output}"
    return None


# figures of one lane copy, as the lane bench reads them
def lane_figures(tools, folder, sent, tstop, vdd):
    figures = {}
    checks = tools.measure(folder, "arrival", "--wave", "checks.txt", "--idle-end", IDLE - 0.1e-9,
                           "--swing-vectors", "1,2,3")
    arrival = checks["arrival_s"]
    tools.measure(folder, "words", "--clock", "words_clock.txt", "--data", "words_data.txt",
                  "--threshold", vdd / 2, "--out", "received_bits.txt")
    aligned = tools.measure(folder, "align", "--sent", sent, "--received", "received_bits.txt",
                            "--first", FIRST_BIT, "--last", LAST_BIT)
    figures["bits_matched"] = int(aligned["bits_matched"])
    figures["first_good_ui"] = int(aligned["first_good_ui"])
    figures["latency_bits"] = int(aligned["latency_bits"])

    eye = tools.measure(folder, "eye", "--wave", "eye.txt", "--sent", sent, "--t-wake", IDLE, "--ui", UI,
                        "--first", FIRST_BIT, "--last", LAST_BIT, "--max-delay-ui", 16)
    figures["eye_height_mv"] = eye["eye_height_mv"]
    figures["eye_width_ui"] = eye["eye_width_ui"]

    phase = tools.measure(folder, "phase", "--clock", "clocks.txt", "--t-wake", IDLE, "--ui", UI,
                          "--delay", eye["eye_delay_s"], "--centre", eye["eye_centre_ui"],
                          "--bits", f"{FIRST_BIT},{LAST_BIT}", "--threshold", vdd / 2)
    for bit in (FIRST_BIT, LAST_BIT):
        figures[f"sampling_phase_bit{bit}_ui"] = phase[f"sampling_phase_bit{bit}_ui"]

    end = 0.999 * tstop
    energy = tools.measure(folder, "average", "--wave", "power.txt", "--from", arrival, "--to", end,
                           "--scale", UI * 1e12)
    figures["energy_pj_per_bit"] = energy["average"]

    ring = tools.measure(folder, "phase-frequency", "--clock", "clocks.txt", "--windows",
                         f"{end - LANE_PERIOD_SPAN:.6g}:{end:.6g}", "--phases", 4, "--threshold", vdd / 2)
    figures["ring_mhz"] = ring["frequency_hz_0"] / 1e6
    return figures


# decisions of every slicer, each read once per its own clock
def slicer_decisions(folder, vdd):
    time, outputs = read_wave(os.path.join(folder, "slicers.txt"), len(SLICERS))
    clock_time, clocks = read_wave(os.path.join(folder, "slicer_clocks.txt"), len(SLICERS))
    if len(time) != len(clock_time) or np.any(np.abs(time - clock_time) > 1e-12 * np.abs(time).max()):
        raise TimingError(f"{folder}: slicers.txt and slicer_clocks.txt have different time points")
    found = {}
    for k, name in enumerate(SLICERS):
        edges, bits = decisions(time, clocks[:, k], outputs[:, k], vdd / 2)
        if len(bits) == 0:
            raise TimingError(f"{folder}: slicer {name} saw fewer than two clock edges")
        found[name] = (edges, bits)
    return found


def lane(arguments, tools):
    run = os.path.abspath(arguments.run)
    sent = os.path.join(run, "tx_lane/sent_bits.txt")
    read_bits(sent)
    settings = [parse_setting(text) for text in arguments.settings.split(",")]
    names = [setting_name(*setting) for setting in settings]
    if len(set(names)) != len(names):
        raise TimingError("a setting is listed twice")
    out = os.path.abspath(arguments.out)
    log(f"lane copies of {run} in {out}: {' '.join(names)}, the first is the reference")

    # copies and runs
    runs, tstops, vdd = [], {}, None
    for (method, step), name in zip(settings, names):
        folder = os.path.join(out, name)
        if arguments.measure_only:
            text, tstops[name] = read_copy(run, folder, method, step)
        else:
            text, tstops[name] = prepare(run, "lane.sp", folder, method, step, None, EXTRA_WRITES)
        vdd = header_vdd(text)
        if abs(rise_time(text, "arm") - ARM_TIME) > 1e-12:
            raise TimingError(f"{run} is not a lane run started with the bias settled (arm at {ARM_TIME:g} s)")
        runs.append((folder, "lane.sp", LANE_OUTPUTS))
    if arguments.measure_only:
        log("measuring the copies of an earlier call, so no CPU time is known")
        spent = {folder: float("nan") for folder, _, _ in runs}
    else:
        spent = simulate(runs, arguments.jobs)

    # original run's received bits
    tools.measure(run, "words", "--clock", "words_clock.txt", "--data", "words_data.txt",
                  "--threshold", vdd / 2, "--out", os.path.join(out, "original_bits.txt"))
    original = read_bits(os.path.join(out, "original_bits.txt"))

    # figures of each copy
    results = {}
    for name in names:
        folder = os.path.join(out, name)
        figures = lane_figures(tools, folder, sent, tstops[name], vdd)
        slicers = slicer_decisions(folder, vdd)
        time, wave = read_wave(os.path.join(folder, "eye.txt"), 1)
        aperture = aperture_fit(time, wave[:, 0], [slicers[slicer] for slicer in SLICERS])
        results[name] = (figures, slicers, read_bits(os.path.join(folder, "received_bits.txt")))

        log(f"{name}:")
        for key, value in figures.items():
            figure(f"{name}.{key}", f"{value:.6g}")
        figure(f"{name}.first_ck_d0_ns", f"{slicers['d0'][0][0] * 1e9:.5f}")
        figure(f"{name}.cpu_s", f"{spent[folder]:.0f}")
        figure(f"{name}.simulated_ui", int(round((tstops[name] - IDLE) / UI)))
        figure(f"{name}.bits_received", len(results[name][2]))
        figure(f"{name}.decisions", sum(len(slicers[slicer][1]) for slicer in SLICERS))
        figure(f"{name}.aperture_delay_ps", f"{aperture[0] * 1e12:.0f}")
        figure(f"{name}.decisions_against_input", aperture[1])
        figure(f"{name}.largest_input_against_mv", f"{aperture[2] * 1e3:.2f}")
        figure(f"{name}.decisions_below_{SMALL_INPUT * 1e3:g}mv", aperture[3])
        differ, common, extra = count_differences(results[name][2], original)
        log(f"{name}: {differ} of {common} received bits differ from the original run, {extra:+d} bits in length")
        figure(f"{name}.received_bits_differing_from_original", differ)

    # against the reference copy
    reference = names[0]
    for name in names[1:]:
        figures, slicers, received = results[name]
        differ, common, extra = count_differences(received, results[reference][2])
        figure(f"{name}.received_bits_differing", differ)
        log(f"{name}: {differ} of {common} received bits differ from {reference}, {extra:+d} bits in length")
        total = 0
        for slicer in SLICERS:
            differ, common, extra = count_differences(slicers[slicer][1], results[reference][1][slicer][1])
            shift = slicers[slicer][0][0] - results[reference][1][slicer][0][0]
            log(f"{name}: slicer {slicer}: {differ} of {common} decisions differ, {extra:+d} decisions, first edge "
                f"{shift * 1e12:+.2f} ps")
            total += differ
        figure(f"{name}.slicer_decisions_differing", total)

    # ring timing against the last setting, which should be the finest
    finest = names[-1]
    for name in names[:-1]:
        ppm = (results[name][0]["ring_mhz"] / results[finest][0]["ring_mhz"] - 1) * 1e6
        late = results[name][1]["d0"][0][0] - results[finest][1]["d0"][0][0]
        figure(f"{name}.ring_error_ppm", f"{ppm:.0f}")
        figure(f"{name}.first_ck_d0_late_ps", f"{late * 1e12:.2f}")
    return 0


def start(arguments, tools):
    deck = os.path.abspath(arguments.deck)
    run, deck_name = os.path.dirname(deck), os.path.basename(deck)
    settings = [parse_setting(text) for text in arguments.settings.split(",")]
    names = [setting_name(*setting) for setting in settings]
    if len(set(names)) != len(names):
        raise TimingError("a setting is listed twice")
    out = os.path.abspath(arguments.out)
    log(f"copies of {deck} in {out}: {' '.join(names)}")

    # copies and runs
    runs, texts = [], {}
    for (method, step), name in zip(settings, names):
        folder = os.path.join(out, name)
        texts[name], tstop = prepare(run, deck_name, folder, method, step, arguments.tstop, ())
        outputs = re.findall(r"^wrdata\s+(\S+)", texts[name], re.M)
        if not outputs:
            raise TimingError(f"{deck_name} writes no waves")
        runs.append((folder, deck_name, outputs))
    spent = simulate(runs, arguments.jobs)

    # first edge, settled period and latency of each copy
    results = {}
    for name in names:
        folder = os.path.join(out, name)
        text = texts[name]
        vdd = header_vdd(text)
        wave = re.search(r"^wrdata\s+(start_input_\S+)", text, re.M)
        clock = re.search(r"^wrdata\s+(start_clock_\S+)", text, re.M)
        if not wave or not clock:
            raise TimingError(f"{deck_name} writes no start_input or start_clock wave")
        after = rise_time(text, "arm") + 1e-9
        latency = tools.measure(folder, "start-latency", "--wave", wave.group(1), "--clock", clock.group(1),
                                "--after", after, "--threshold", vdd / 2)
        end = 0.999 * tstop
        ring = tools.measure(folder, "frequency", "--clock", clock.group(1), "--windows",
                             f"{end - START_PERIOD_SPAN:.6g}:{end:.6g}", "--threshold", vdd / 2)
        if end - START_PERIOD_SPAN < latency["clock_edge_s"] + 16e-9:
            raise TimingError(f"{name}: the period window starts less than 16 ns after the first edge; run longer")
        results[name] = (latency["clock_edge_s"], 1 / ring["frequency_hz_0"], latency["start_latency_s"])
        figure(f"{name}.tstop_ns", f"{tstop * 1e9:.3f}")
        figure(f"{name}.first_ck_d0_ns", f"{latency['clock_edge_s'] * 1e9:.5f}")
        figure(f"{name}.start_latency_ps", f"{latency['start_latency_s'] * 1e12:.2f}")
        figure(f"{name}.settled_period_ps", f"{1e12 / ring['frequency_hz_0']:.4f}")
        figure(f"{name}.cpu_s", f"{spent[folder]:.0f}")

    # against the last setting, which should be the finest
    finest = names[-1]
    for name in names[:-1]:
        figure(f"{name}.first_ck_d0_late_ps", f"{(results[name][0] - results[finest][0]) * 1e12:.2f}")
        figure(f"{name}.period_error_ppm", f"{(results[name][1] / results[finest][1] - 1) * 1e6:.0f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="RUDI ring timing against integration method and step")
    commands = parser.add_subparsers(dest="command", required=True)
    lane_parser = commands.add_parser("lane", help="copies of a finished lane run")
    lane_parser.add_argument("--run", required=True, help="lane run folder with lane.sp and tx_lane")
    lane_parser.add_argument("--measure-only", action="store_true",
                             help="measure the finished copies in --out again without running ngspice")
    start_parser = commands.add_parser("start", help="copies of a start-path deck")
    start_parser.add_argument("--deck", required=True, help="start-path deck in its run folder")
    start_parser.add_argument("--tstop", type=float, help="shorter stop time, in seconds")
    for sub in (lane_parser, start_parser):
        sub.add_argument("--out", required=True, help="folder for the copies")
        sub.add_argument("--settings", required=True,
                         help="comma-separated METHOD:STEP_PS, reference first and the finest last")
        sub.add_argument("--jobs", type=int, default=1, help=f"ngspice runs at once, at most {MAX_JOBS}")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie from 1 to {MAX_JOBS}")
    try:
        tools = Tools(os.getcwd())
        if arguments.command == "lane":
            return lane(arguments, tools)
        return start(arguments, tools)
    except (TimingError, OSError) as error:
        log(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
