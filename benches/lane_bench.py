# Lane bench

import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

import lane_decks as decks
from lane_decks import UI

CTLE_CODES = {"long": [15, 13, 11, 9], "short": [9, 7, 5, 3]}
AC_STEP = 62.5e6
AC_POINTS = 192
LINEAR_EYE_BINS = 128
EDGE = 60e-12
TARGET_HZ = 500e6
MAIN_SEED = 1
SEARCH_SEED = 3
IDLE = 12e-9
EN_CLK_TIME = 3e-9
ARM_TIME = 5e-9
FIRST_BIT, LAST_BIT = 40, 127
CENTRE_BIT = (FIRST_BIT + LAST_BIT) // 2


class BenchError(Exception):
    pass


def log(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Lane:
    def __init__(self, channel):
        self.channel = channel
        self.root = os.getcwd()
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        self.workdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or self.header_vdd())
        self.tool = os.environ.get("RUDI_MEASURE") or os.path.join(self.root, "build/bin/rudi_measure")
        if not os.access(self.tool, os.X_OK):
            raise BenchError(f"{self.tool} is missing; build it with make first")
        os.makedirs(self.workdir, exist_ok=True)
        with open(os.path.join(self.workdir, ".spiceinit"), "w") as handle:
            handle.write(decks.spiceinit(self.root))
        self.setup = {"header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
                      "stdcells": decks.stdcell_path(),
                      "netlist": self.prepare_netlist(),
                      "channel": os.path.join(self.root, "benches/channel.sp")}
        self.setup["hierarchy"] = self.hierarchy()
        self.failures = []

    # corner supply from the header when SIGNOFF_VDD is absent
    def header_vdd(self):
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
        if not match:
            raise BenchError("no vdd in SIGNOFF_HEADER and SIGNOFF_VDD is not set")
        return match.group(1)

    # netlist, with behavioural blocks in place of the listed ones
    def prepare_netlist(self):
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        with open(netlist) as handle:
            text = handle.read()
        requested = os.environ.get("RUDI_BEHAVIOURAL", "").split()
        if requested == ["all"]:
            requested = list(decks.LEAF_BLOCKS)
        unknown = [name for name in requested if name not in decks.LEAF_BLOCKS]
        if unknown:
            raise BenchError(f"RUDI_BEHAVIOURAL names unknown blocks: {' '.join(unknown)}")

        if requested:
            log(f"behavioural blocks: {' '.join(requested)}")
            text = remove_subckts(text, requested)
            for name in requested:
                with open(os.path.join(self.root, "benches/behavioural", f"{name}.sp")) as handle:
                    text += "\n" + handle.read()
            netlist = os.path.join(self.workdir, "netlist_behavioural.sp")
            with open(netlist, "w") as handle:
                handle.write(text)

        self.defined = set(subckt_names(text))
        missing = [name for name in decks.LEAF_BLOCKS if name not in self.defined]
        if missing:
            raise BenchError(f"the netlist defines no {' '.join(missing)}")
        return netlist

    # hierarchy files, included through the project root
    def hierarchy(self):
        files = []
        for name in ("slicer_bank", "rudi_rx"):
            path = f"spice/{name}.sp"
            if os.path.exists(os.path.join(self.root, path)):
                files.append(path)
            elif name not in self.defined:
                raise BenchError(f"{path} is missing")
        return files

    # one ngspice run
    def simulate(self, deck, name, outputs):
        path = os.path.join(self.workdir, f"{name}.sp")
        deck.write(path)
        for output in outputs:
            if os.path.exists(os.path.join(self.workdir, output)):
                os.remove(os.path.join(self.workdir, output))
        before = cpu_seconds()
        result = subprocess.run(["ngspice", "-b", path], cwd=self.workdir,
                                capture_output=True, text=True)
        with open(os.path.join(self.workdir, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        spent = cpu_seconds() - before
        trouble = re.search(r"^.*(error|timestep too small|aborted|singular matrix).*$",
                            result.stdout + result.stderr, re.I | re.M)
        if result.returncode != 0 or trouble:
            detail = trouble.group(0).strip() if trouble else f"exit code {result.returncode}"
            raise BenchError(f"{name}: ngspice failed ({detail}), see {name}.log")
        for output in outputs:
            if not os.path.exists(os.path.join(self.workdir, output)):
                raise BenchError(f"{name}: ngspice wrote no {output}")
        log(f"{name}: {spent:.1f} s CPU")

    def wave(self, filename, tstop):
        path = os.path.join(self.workdir, filename)
        data = np.loadtxt(path, ndmin=2)
        if data.shape[0] < 10 or data[-1, 0] < 0.999 * tstop:
            raise BenchError(f"{filename} stops at {data[-1, 0]:.4g} s, before {tstop:.4g} s")
        return data[:, 0], data[:, 1::2]

    def measure(self, *arguments):
        result = subprocess.run([self.tool] + [str(item) for item in arguments], cwd=self.workdir,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"rudi_measure {arguments[0]} failed: {result.stderr.strip()}")
        values = {}
        for line in result.stdout.splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
        return values

    def transmitter(self, name, seed, idle, bits):
        folder = os.path.join(self.workdir, name)
        os.makedirs(folder, exist_ok=True)
        result = subprocess.run([sys.executable, os.path.join(self.root, "benches/tx.py"),
                                 "--out-dir", folder, "--seed", str(seed),
                                 "--idle-ns", f"{idle * 1e9:g}", "--bits", str(bits)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"tx.py failed: {result.stderr.strip()}")
        return os.path.join(folder, "tx_pwl.sp"), os.path.join(folder, "sent_bits.txt")

    # CTLE code with the best linear eye at the slicer inputs
    def choose_ctle_code(self):
        codes = CTLE_CODES[self.channel]
        deck = decks.ctle_deck(self.setup, self.channel, codes, AC_POINTS, AC_STEP)
        self.simulate(deck, "ctle_search", ["ctle_ac.txt"])

        # The AC source is 1 V open-circuit differential and a transmitted 1 moves it by 2 V.
        best = None
        for index, code in enumerate(codes):
            pulse_file = f"ctle_pulse_c{code}.txt"
            pulse = self.measure("pulse", "--ac", "ctle_ac.txt", "--pair", index, "--ui", UI, "--edge", EDGE,
                                 "--amplitude", 2, "--step", UI / LINEAR_EYE_BINS, "--out", pulse_file)
            eye = self.measure("linear-eye", "--pulse", pulse_file, "--ui", UI, "--bins", LINEAR_EYE_BINS)
            height, width, centre = eye["eye_height_v"], eye["eye_width_ui"], eye["eye_centre_s"]
            log(f"ctle code {code}: pulse peak {pulse['pulse_peak_v'] * 1e3:.1f} mV, linear eye {height * 1e3:.1f} mV, "
                f"{width:.3f} UI, centre of bit 0 at {centre * 1e9:.3f} ns")
            if best is None or (height, width) > best[0]:
                best = ((height, width), code, centre)
        return best[1], best[2]

    # DCO frequency at one band and code, from ck_d0
    def dco_frequency(self, band, code):
        start, tstop = 2e-9, 12e-9
        name = f"dco_b{band}_c{code}"
        self.simulate(decks.dco_deck(self.setup, band, code, start, tstop), name, ["dco.txt"])
        self.wave("dco.txt", tstop)
        fit = self.measure("frequency", "--clock", "dco.txt", "--windows", f"{start + 3e-9:.6g}:{tstop:.6g}",
                           "--threshold", self.vdd / 2)
        frequency = fit["frequency_hz_0"]
        log(f"dco band {band} code {code}: {frequency / 1e6:.3f} MHz")
        return frequency

    # band whose centre is nearest 500 MHz, then the fine code by secant steps
    def choose_dco_codes(self):
        centre = {}
        low, high = 0, 15
        while low < high:
            middle = (low + high) // 2
            centre[middle] = self.dco_frequency(middle, 512)
            if centre[middle] < TARGET_HZ:
                low = middle + 1
            else:
                high = middle
        band = low
        if band not in centre:
            centre[band] = self.dco_frequency(band, 512)
        if band > 0 and centre[band] >= TARGET_HZ:
            if band - 1 not in centre:
                centre[band - 1] = self.dco_frequency(band - 1, 512)
            if abs(centre[band - 1] - TARGET_HZ) < abs(centre[band] - TARGET_HZ):
                band -= 1

        measured = {512: centre[band]}
        other = 768 if measured[512] < TARGET_HZ else 256
        measured[other] = self.dco_frequency(band, other)
        for _ in range(2):
            nearest = sorted(measured, key=lambda code: abs(measured[code] - TARGET_HZ))[:2]
            slope = (measured[nearest[0]] - measured[nearest[1]]) / (nearest[0] - nearest[1])
            if slope <= 0:
                raise BenchError(f"DCO frequency does not rise with code in band {band}")
            code = int(round(nearest[0] + (TARGET_HZ - measured[nearest[0]]) / slope))
            code = min(max(code, 0), 1023)
            if code in measured:
                break
            measured[code] = self.dco_frequency(band, code)
        code = min(measured, key=lambda value: abs(measured[value] - TARGET_HZ))
        error = measured[code] / TARGET_HZ - 1
        if abs(error) > 0.002:
            raise BenchError(f"DCO reaches no closer than {error * 1e6:.0f} ppm of 500 MHz")
        return band, code, measured[code]

    # slicer offset and trim step on one slicer, which stands for all eight
    def choose_trim(self):
        trims, ramp, tstop, period = [0, 3], 24e-3, 96e-9, 2e-9
        outputs = ["slicer0.txt", "slicer1.txt", "slicer_clk.txt"]
        self.simulate(decks.slicer_deck(self.setup, trims, ramp, tstop, period), "slicer_trim", outputs)
        result = self.measure("trim", "--clock", "slicer_clk.txt", "--slicers", "slicer0.txt,slicer1.txt",
                              "--trims", ",".join(str(trim) for trim in trims),
                              "--ramp", f"{-ramp / 2:g},{ramp / 2:g}", "--tstop", f"{tstop:g}",
                              "--read-delay", f"{0.45 * period:g}", "--threshold", self.vdd / 2)
        offset, step, trim = result["offset_mv"] * 1e-3, result["step_mv"] * 1e-3, int(result["trim"])
        log(f"slicer offset {offset * 1e3:.2f} mV, trim step {step * 1e3:.2f} mV, trim {trim}")
        return trim, offset, step

    # data clock edges for one start-delay code
    def start_phase(self, codes, centre):
        tstop = IDLE + centre + 12e-9
        name = f"start_sd{codes['sd_code']}"
        writes = [("start_clocks.txt", [f"v(xrx.ck_d{k})" for k in range(4)])]
        deck = decks.lane_deck(self.setup, self.channel, codes, tstop, writes,
                               {"en_clk": EN_CLK_TIME, "arm": ARM_TIME})
        self.simulate(deck, name, ["start_clocks.txt"])

        # fit the data clock edges after the first ring cycle
        self.wave("start_clocks.txt", tstop)
        fit = self.measure("edgefit", "--clock", "start_clocks.txt", "--after", IDLE, "--skip", 4,
                           "--threshold", self.vdd / 2)
        if fit["edges"] < 6:
            raise BenchError(f"{name}: the data clocks give {fit['edges']:.0f} edges after the first ring cycle")
        first, slope, residual = fit["first_edge_s"], fit["spacing_s"], fit["residual_s"]
        if residual > 50e-12:
            raise BenchError(f"{name}: data clock edges stray {residual * 1e12:.0f} ps from even spacing")
        return first, slope

    # start-delay code that puts the data clocks at the eye centre
    def choose_start_code(self, codes, centre):
        low, high = 32, 96
        phases = {}
        for code in (low, high):
            first, spacing = self.start_phase(dict(codes, sd_code=code), centre)
            phases[code] = (first - IDLE - centre) / UI + CENTRE_BIT * (spacing / UI - 1)
            log(f"start delay code {code}: data clocks {(first - IDLE) * 1e9:.3f} ns after the wake edge, "
                f"ring period {4 * spacing * 1e9:.4f} ns, phase {phases[code]:.3f} UI at bit {CENTRE_BIT}")
        slope = (phases[high] - phases[low]) / (high - low)
        if slope <= 0:
            raise BenchError("start delay does not grow with its code")
        options = []
        for whole in range(-20, 21):
            code = low + (whole - phases[low]) / slope
            if 0 <= code <= 127:
                options.append(int(round(code)))
        if not options:
            raise BenchError("no start-delay code reaches the eye centre")
        code = min(options, key=lambda value: abs(value - 64))
        log(f"start delay {slope * UI * 1e12:.1f} ps a step, code {code}")
        return code

    # whole lane
    def run_lane(self, codes, centre):
        tstop = IDLE + centre + (LAST_BIT + 27) * UI
        sent = self.sent
        writes = [("checks.txt", ["v(rxp,rxn)", "v(fire)", "v(xrx.p0)", "v(clk_div)"]),
                  ("words_clock.txt", ["v(clk_div)"]),
                  ("words_data.txt", [f"v(dat{k})" for k in range(8)]),
                  ("eye.txt", ["v(xrx.ctlep,xrx.ctlen)"]),
                  ("clocks.txt", [f"v(xrx.ck_d{k})" for k in range(4)])]
        deck = decks.lane_deck(self.setup, self.channel, codes, tstop, writes,
                               {"en_clk": EN_CLK_TIME, "arm": ARM_TIME})
        self.simulate(deck, "lane", [name for name, _ in writes] + ["power.txt"])

        # arrival of the wake edge and quiet start-up
        time, values = self.wave("checks.txt", tstop)
        differential = values[:, 0]
        idle_level = np.interp(IDLE - 0.1e-9, time, differential)
        after = np.where((time > IDLE - 0.1e-9) & (differential > idle_level + 0.1 * abs(idle_level)))[0]
        if len(after) == 0:
            raise BenchError("the wake edge never reaches the receiver")
        arrival = time[after[0]]
        log(f"wake edge reaches the receiver at {arrival * 1e9:.3f} ns")
        if ARM_TIME > arrival - 5e-9:
            self.failures.append(f"arm rises {(arrival - ARM_TIME) * 1e9:.2f} ns before the wake edge")
        before = time <= arrival
        for column, name in ((1, "fire"), (2, "p0"), (3, "clk_div")):
            swing = np.ptp(values[before, column])
            if swing > self.vdd / 2:
                self.failures.append(f"{name} moves before the wake edge arrives")
            log(f"{name} swings {swing * 1e3:.0f} mV before the wake edge")
        if values[-1, 1] < self.vdd / 2:
            self.failures.append("fire never rises")

        # words, alignment, eye and phase
        words = self.measure("words", "--clock", "words_clock.txt", "--data", "words_data.txt",
                             "--threshold", self.vdd / 2, "--out", "received_bits.txt")
        log(f"{words['words']:.0f} words captured")
        aligned = self.measure("align", "--sent", sent, "--received", "received_bits.txt",
                               "--first", FIRST_BIT, "--last", LAST_BIT)
        log(f"latency {aligned['latency_bits']:.0f} bits, {aligned['bit_errors']:.0f} errors")
        figure("bits_matched", int(aligned["bits_matched"]))
        figure("first_good_ui", int(aligned["first_good_ui"]))

        lane_eye = self.measure("eye", "--wave", "eye.txt", "--sent", sent, "--t-wake", IDLE,
                                "--ui", UI, "--first", FIRST_BIT, "--last", LAST_BIT,
                                "--max-delay-ui", 16)
        figure("eye_height_mv", f"{lane_eye['eye_height_mv']:.2f}")
        figure("eye_width_ui", f"{lane_eye['eye_width_ui']:.3f}")

        supply_time, power = self.wave("power.txt", tstop)
        window = supply_time >= arrival
        average = np.trapezoid(power[window, 0], supply_time[window]) / (tstop - arrival)
        log(f"average supply power {average * 1e3:.2f} mW after the wake edge")
        figure("energy_pj_per_bit", f"{average * UI * 1e12:.3f}")
        figure("simulated_ui", f"{(tstop - IDLE) / UI:.1f}")

        phase = self.measure("phase", "--clock", "clocks.txt", "--t-wake", IDLE, "--ui", UI,
                             "--delay", lane_eye["eye_delay_s"], "--centre", lane_eye["eye_centre_ui"],
                             "--bits", f"{FIRST_BIT},{LAST_BIT}", "--threshold", self.vdd / 2)
        for bit in (FIRST_BIT, LAST_BIT):
            figure(f"sampling_phase_bit{bit}_ui", f"{phase[f'sampling_phase_bit{bit}_ui']:.3f}")


def subckt_names(text):
    return [match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)]


def remove_subckts(text, names):
    kept, depth, dropping = [], 0, False
    for line in text.splitlines(keepends=True):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if depth == 0:
                dropping = len(words) > 1 and words[1].lower() in names
            depth += 1
        if not dropping:
            kept.append(line)
        if keyword == ".ends":
            depth -= 1
            if depth == 0:
                dropping = False
    return "".join(kept)


def rising_edges(time, values, threshold):
    index = np.where((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    return time[index] + (threshold - values[index]) * (time[index + 1] - time[index]) / (
        values[index + 1] - values[index])


def main():
    parser = argparse.ArgumentParser(description="RUDI lane bench")
    parser.add_argument("--channel", choices=sorted(decks.CHANNELS), required=True)
    arguments = parser.parse_args()
    try:
        lane = Lane(arguments.channel)
        log(f"{lane.corner} corner, {lane.vdd:g} V, {arguments.channel} channel, work in {lane.workdir}")

        ctle_code, centre = lane.choose_ctle_code()
        log(f"chose ctle code {ctle_code}")
        band, code, frequency = lane.choose_dco_codes()
        log(f"chose dco band {band} code {code} ({frequency / 1e6:.3f} MHz)")
        trim, _, _ = lane.choose_trim()
        log(f"chose slicer trim {trim} for all eight slicers")
        codes = {"ctle_code": ctle_code, "dco_band": band, "dco_code": code, "trim": trim}
        lane.setup["tx"], lane.sent = lane.transmitter("tx_lane", MAIN_SEED, IDLE, LAST_BIT + 40)
        codes["sd_code"] = lane.choose_start_code(codes, centre)
        log(f"chose start delay code {codes['sd_code']}")

        for name in ("ctle_code", "dco_band", "dco_code", "sd_code"):
            figure(name, codes[name])
        figure("slicer_trim", trim)

        lane.run_lane(codes, centre)
    except (BenchError, OSError, ValueError, KeyError) as error:
        log(f"FAIL: {error}")
        return 1
    log(f"ngspice CPU time {cpu_seconds():.0f} s in all")
    if lane.failures:
        for failure in lane.failures:
            log(f"FAIL: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
