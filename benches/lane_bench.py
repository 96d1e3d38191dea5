# Lane bench

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

import charac_cache
import lane_decks as decks
from lane_decks import UI

MAIN_SEED = 1
IDLE = 12e-9
EN_CLK_TIME = 3e-9
ARM_TIME = 5e-9
FIRST_BIT, LAST_BIT = 40, 127

# wake from SLEEP: the enables at SLEEP_EN, arm after the default warm-up, the wake edge after arm
SLEEP_EN = 1e-9
WARMUP = 24e-9
SLEEP_IDLE = 31e-9

# DCO points on the DCO path, each started from its own operating point and read in a settled window.
# From 16 ns after the ring starts every period lies within 100 ppm of the one 100 ns after it (tt, band 8).
SETTLED_WINDOW = (24e-9, 32e-9)
TABLE_ROUNDS = 4
START_PATH_ROUNDS = 2
JTOL_CHANNEL = "long"
RESET_BAND, RESET_CODE = 7, 512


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

    # DCO codes for the characterisation's start path: the anchor of the DCO records
    def choose_dco_codes(self):
        if not getattr(self, "dco_anchor", None):
            raise BenchError("the DCO records are not measured yet, so the start path has no DCO codes")
        return self.dco_anchor

    # run a model tool and read its figures
    def model_tool(self, tool, *arguments):
        path = os.path.join(self.root, "build/bin", tool)
        if not os.access(path, os.X_OK):
            raise BenchError(f"{path} is missing; build it with make first")
        before = cpu_seconds()
        result = subprocess.run([path] + [str(item) for item in arguments], cwd=self.workdir,
                                capture_output=True, text=True)
        with open(os.path.join(self.workdir, f"{tool}_{arguments[0]}.log"), "a") as handle:
            handle.write(result.stderr + result.stdout)
        if result.returncode != 0:
            raise BenchError(f"{tool} {arguments[0]} failed: {result.stderr.strip()}")
        log(f"{tool} {arguments[0]}: {cpu_seconds() - before:.1f} s CPU")
        values = {}
        for line in result.stdout.splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
        return values, result.stdout


    # whole lane, from the CTLE biased or from SLEEP
    def run_lane(self, codes, from_sleep=False):
        if from_sleep:
            idle = SLEEP_IDLE
            timing = {"enables": SLEEP_EN, "en_clk": SLEEP_EN, "arm": SLEEP_EN + WARMUP, "vdd": float(self.vdd)}
        else:
            idle = IDLE
            timing = {"en_clk": EN_CLK_TIME, "arm": ARM_TIME}
        self.setup["tx"], sent = self.transmitter("tx_lane", MAIN_SEED, idle, LAST_BIT + 40)
        tstop = idle + self.flight_allowance + (LAST_BIT + 27) * UI
        writes = [("checks.txt", ["v(rxp,rxn)", "v(fire)", "v(xrx.p0)", "v(clk_div)"]),
                  ("words_clock.txt", ["v(clk_div)"]),
                  ("words_data.txt", [f"v(dat{k})" for k in range(8)]),
                  ("eye.txt", ["v(xrx.ctlep,xrx.ctlen)"]),
                  ("clocks.txt", [f"v(xrx.ck_d{k})" for k in range(4)])]
        if from_sleep:
            writes.append(("sleep_nodes.txt", ["v(en_bias)", "v(en_clk)", "v(arm)", "v(xrx.iout)", "v(xrx.start)"]))
        deck = decks.lane_deck(self.setup, self.channel, codes, tstop, writes, timing)
        self.simulate(deck, "lane", [name for name, _ in writes] + ["power.txt"])

        # arrival of the wake edge and quiet start-up
        self.wave("checks.txt", tstop)
        checks = self.measure("arrival", "--wave", "checks.txt", "--idle-end", idle - 0.1e-9,
                              "--swing-vectors", "1,2,3")
        arrival = checks["arrival_s"]
        log(f"wake edge reaches the receiver at {arrival * 1e9:.3f} ns")
        if timing["arm"] > arrival - 5e-9:
            self.failures.append(f"arm rises {(arrival - timing['arm']) * 1e9:.2f} ns before the wake edge")
        for column, name in ((1, "fire"), (2, "p0"), (3, "clk_div")):
            swing = checks[f"swing_{column}_v"]
            if swing > self.vdd / 2:
                self.failures.append(f"{name} moves before the wake edge arrives")
            log(f"{name} swings {swing * 1e3:.0f} mV before the wake edge")
        # ngspice may end its last step just short of tstop, as wave() allows
        fire = self.measure("average", "--wave", "checks.txt", "--vector", 1, "--from", 0.999 * tstop - 0.1e-9,
                            "--to", 0.999 * tstop)
        if fire["average"] < self.vdd / 2:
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

        lane_eye = self.measure("eye", "--wave", "eye.txt", "--sent", sent, "--t-wake", idle,
                                "--ui", UI, "--first", FIRST_BIT, "--last", LAST_BIT,
                                "--max-delay-ui", 16)
        figure("eye_height_mv", f"{lane_eye['eye_height_mv']:.2f}")
        figure("eye_width_ui", f"{lane_eye['eye_width_ui']:.3f}")

        # power from the wake edge's arrival, as the summed supply power of the analog top, to the end that
        # wave() accepts, because the run from SLEEP once ended its last step just short of tstop
        end = 0.999 * tstop
        supply = self.measure("average", "--wave", "power.txt", "--from", arrival, "--to", end)
        log(f"average supply power {supply['average'] * 1e3:.2f} mW after the wake edge")
        energy = self.measure("average", "--wave", "power.txt", "--from", arrival, "--to", end,
                              "--scale", UI * 1e12)
        figure("energy_pj_per_bit", f"{energy['average']:.3f}")
        figure("simulated_ui", int(round((tstop - idle) / UI)))

        phase = self.measure("phase", "--clock", "clocks.txt", "--t-wake", idle, "--ui", UI,
                             "--delay", lane_eye["eye_delay_s"], "--centre", lane_eye["eye_centre_ui"],
                             "--bits", f"{FIRST_BIT},{LAST_BIT}", "--threshold", self.vdd / 2)
        lane_phases = [phase[f"sampling_phase_bit{bit}_ui"] for bit in (FIRST_BIT, LAST_BIT)]
        for bit, value in zip((FIRST_BIT, LAST_BIT), lane_phases):
            figure(f"sampling_phase_bit{bit}_ui", f"{value:.3f}")
        return lane_eye, lane_phases

    # model eye and sampling phase at the same codes, against the lane's
    def compare_model(self, params, codes, lane_eye, lane_phases):
        model, _ = self.model_tool("rudi_link", "eye", "--params", params, "--channel", self.channel,
                                   "--ctle-code", codes["ctle_code"], "--dco-band", codes["dco_band"],
                                   "--dco-code", codes["dco_code"], "--sd-code", codes["sd_code"])
        names = [f"model_sampling_phase_bit{bit}_ui" for bit in (FIRST_BIT, LAST_BIT)]
        missing = [name for name in ["model_eye_height_mv", "model_eye_width_ui"] + names if name not in model]
        if missing:
            raise BenchError(f"rudi_link eye gave no {' '.join(missing)}")
        figure("model_eye_height_mv", f"{model['model_eye_height_mv']:.2f}")
        figure("model_eye_width_ui", f"{model['model_eye_width_ui']:.3f}")
        for bit, name in zip((FIRST_BIT, LAST_BIT), names):
            figure(f"model_sampling_phase_bit{bit}_ui", f"{model[name]:.3f}")
        error = self.measure("model-error",
                             "--model-eye", f"{model['model_eye_height_mv']:.6g},{model['model_eye_width_ui']:.6g}",
                             "--lane-eye", f"{lane_eye['eye_height_mv']:.6g},{lane_eye['eye_width_ui']:.6g}",
                             "--model-phases", ",".join(f"{model[name]:.6g}" for name in names),
                             "--lane-phases", ",".join(f"{value:.6g}" for value in lane_phases))
        figure("model_eye_height_error_pct", f"{error['model_eye_height_error_pct']:.2f}")
        figure("model_eye_width_error_pct", f"{error['model_eye_width_error_pct']:.2f}")
        figure("model_phase_error_ui", f"{error['model_phase_error_ui']:.3f}")

class ModelRun:
    """Characterisation at the corner, the model's parameter files and the training of the logic."""

    def __init__(self, lane, channels, mismatch):
        sys.path.insert(0, os.path.join(lane.root, "benches"))
        import characterise
        import dco_path
        import offset_params
        self.charac_cache, self.characterise = charac_cache, characterise
        self.dco_path, self.offset_params = dco_path, offset_params
        self.lane = lane
        self.channels = channels
        self.mismatch = mismatch
        # one ngspice run at a time, so that two benches can share the machine's two runs
        characterise.MAX_RUNS = 1
        self.charac = characterise.Characterisation(lane)
        self.dco_records = []
        self.costs = {}
        self.pieces = []
        self.store = self.open_store()

    # store shared by the benches of this corner, keyed on the content of every input
    def open_store(self):
        lane, cache = self.lane, self.charac_cache
        folder = os.environ.get("RUDI_STORE") or os.path.join(lane.root, "build/characterisation")
        if folder == "off":
            log("characterisation store turned off by RUDI_STORE")
            return cache.Bypass()
        settings = {"corner": lane.corner, "vdd": lane.vdd}
        for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED"):
            settings[name] = os.environ.get(name, "")
        netlists = {"netlist": os.path.abspath(os.environ["SIGNOFF_NETLIST"]), "netlist in use": lane.setup["netlist"]}
        files = sorted(set(lane.setup["hierarchy"]) | set(cache.source_files(
            lane.root, ["benches/**/*.py", "benches/**/*.sp", "benches/**/*.txt"])))
        simulator = shutil.which("ngspice")
        if not simulator:
            raise BenchError("ngspice is not on PATH")
        others = {"standard cells": lane.setup["stdcells"], "rudi_measure": lane.tool, "ngspice": simulator}
        inputs = cache.corner_inputs(lane.root, lane.setup["header"], netlists, files, others, settings)
        log(f"characterisation store in {folder}, keyed on {len(inputs)} inputs")
        return cache.Store(folder, inputs, lane.workdir)

    # one piece from the store, or measured here and stored
    def shared(self, piece, arguments, make):
        value, entry = self.store.fetch(piece, arguments, make)
        self.pieces.append((piece, entry))
        return value, entry["hit"]

    # a step of the characterisation, stored as what it adds to the records
    def charac_piece(self, piece, arguments, action, *values):
        cache = self.charac_cache
        skip = ("lane", "costs")

        def make():
            before = cache.state_of(self.charac, skip)
            action(*values)
            return cache.state_changes(before, cache.state_of(self.charac, skip))

        changes, hit = self.shared(piece, arguments, make)
        if hit:
            cache.apply_changes(self.charac, changes)

    def step(self, name, action, *arguments):
        before = cpu_seconds()
        result = action(*arguments)
        self.costs[name] = self.costs.get(name, 0.0) + cpu_seconds() - before
        return result

    # sources of the records that other benches write, checked before any run
    def check_sources(self):
        if self.mismatch and not os.path.exists(self.offset_params.RECORD):
            raise BenchError(f"{os.path.relpath(self.offset_params.RECORD, self.lane.root)} is missing, so the "
                             "model has no slicer_offset_sigma or ctle_offset_sigma; make slicer-offset ctle-offset "
                             "offset-record writes it")
        for name in ("model_records", "survey_and_start_away", "candidate_bands", "Schedule", "PathBench",
                     "sleep_top_deck", "start_writes"):
            if not hasattr(self.dco_path, name):
                raise BenchError(f"benches/dco_path.py has no {name}, so the model has no DCO records")
        for name in ("trim_step_and_range", "recorded_sigmas"):
            if not hasattr(self.offset_params, name):
                raise BenchError(f"benches/offset_params.py has no {name}, so the model has no offset records")

    # DCO records on the bands that the logic's band search can visit
    def measure_dco_records(self):
        path = self.dco_path
        bench = path.PathBench(path.PATH_BLOCKS)
        current, frequency = path.survey_and_start_away(bench, bench.temp)
        best = path.candidate_bands(current, frequency)[0]

        # The search tries code 512 at one band a bit, then the band found against the next one up, and
        # searches the fine code in one of those two. The band found is the nearest to 500 MHz or the one below.
        # The ring also runs at the reset codes before the search.
        visited = {RESET_BAND}
        for holding in (best - 1, best):
            accepted = 0
            for bit in (3, 2, 1, 0):
                visited.add(accepted | (1 << bit))
                if holding >= (accepted | (1 << bit)):
                    accepted |= 1 << bit
            visited.update({accepted, min(accepted + 1, 15)})
        table = [band for band in (best - 1, best, best + 1) if 0 <= band <= 15]
        extra = sorted(band for band in visited if band not in table and 0 <= band <= 15)
        log(f"dco records at band {best} code 512 with bands {' '.join(map(str, table))}, and code 512 of bands "
            f"{' '.join(map(str, extra)) or 'none'}")
        records = path.model_records(best, RESET_CODE, table)
        if extra:
            measured = self.measure_codes([(band, RESET_CODE) for band in extra], "dco_search", path.BAND_SETTLE)
            records += [f"dco {band} {code} {value:.9g}" for (band, code), value in measured.items()]
        return records

    def dco_records_piece(self):
        self.dco_records, _ = self.shared("dco records", {"reset": [RESET_BAND, RESET_CODE]},
                                          self.measure_dco_records)
        anchor = self.dco_records[0].split()
        self.lane.dco_anchor = (int(anchor[1]), int(anchor[2]), float(anchor[3]))

    # f on transistors at each band and code in turn, one run after a single start
    def measure_codes(self, points, name, first_settle):
        path = self.dco_path
        bench = path.PathBench(path.PATH_BLOCKS)
        schedule = path.Schedule(points[0][0], points[0][1], path.RUNNING[1])
        for index, (band, code) in enumerate(points):
            settle = first_settle if index == 0 else path.BAND_SETTLE if band != points[index - 1][0] \
                else path.CODE_SETTLE
            schedule.hold(band, code, path.CODE_WINDOW, settle)
        plan = bench.plan(schedule.bands, schedule.codes, schedule.time, path.start_writes(name))
        bench.run(name, plan, "RUDI DCO path, " + ", ".join(f"band {band} code {code}" for band, code in points)
                  + " after one start")
        values = bench.measure("frequency", "--clock", f"{name}_clock.txt", "--windows", schedule.windows(),
                               "--threshold", bench.vdd / 2)
        measured = {}
        for index, point in enumerate(points):
            measured[point] = values[f"frequency_hz_{index}"]
            log(f"band {point[0]} code {point[1]}: {measured[point] / 1e6:.4f} MHz on transistors")
        return measured

    # f on transistors at each band and code, each from its own operating point with the codes held
    def measure_settled(self, points, name):
        path = self.dco_path
        bench = path.PathBench(path.PATH_BLOCKS)
        writes = [(f"{name}_0_clock.txt", ["v(ck_d0)"])]
        plan = bench.plan([(0, points[0][0])], [(0, points[0][1])], SETTLED_WINDOW[1], writes)
        for index, (band, code) in enumerate(points[1:], start=1):
            changes = [f"alter vdco_band{bit} dc = {bench.vdd * ((band >> bit) & 1):g}" for bit in range(4)]
            changes += [f"alter vdco_code{bit} dc = {bench.vdd * ((code >> bit) & 1):g}" for bit in range(10)]
            bench.restart(plan, f"{name}_{index}", changes, SETTLED_WINDOW[1])
        bench.run(name, plan, "RUDI DCO path, " + ", ".join(f"band {band} code {code}" for band, code in points)
                  + ", each started from its operating point")
        window = f"{SETTLED_WINDOW[0]:.6g}:{SETTLED_WINDOW[1]:.6g}"
        measured = []
        for index, (band, code) in enumerate(points):
            frequency = bench.measure("frequency", "--clock", f"{name}_{index}_clock.txt", "--windows", window,
                                      "--threshold", bench.vdd / 2)["frequency_hz_0"]
            log(f"band {band} code {code}: {frequency / 1e6:.4f} MHz settled on transistors")
            measured.append(frequency)
        return measured

    # trim step, range and the systematic offset of a slicer without mismatch
    def measure_trim(self):
        workdir = os.path.join(self.lane.workdir, "offset")
        os.makedirs(workdir, exist_ok=True)
        try:
            span = self.offset_params.trim_step_and_range(self.lane.setup["header"], self.lane.setup["netlist"],
                                                          workdir)
        except self.offset_params.OffsetError as error:
            raise BenchError(f"offset records: {error}")
        thresholds = self.lane.measure("thresholds", "--wave", os.path.join(workdir, "trim.txt"))
        systematic = -thresholds["threshold_zero_mv"] * 1e-3
        log(f"slicer without mismatch switches at {thresholds['threshold_zero_mv']:.3f} mV, so its offset is "
            f"{systematic * 1e3:.3f} mV; trim step {span['slicer_trim_step'] * 1e3:.3f} mV")
        figure("slicer_systematic_offset_mv", f"{systematic * 1e3:.3f}")
        return {"records": span, "systematic_offset": systematic}

    # trim records from the store, the mismatch sigmas of this bench from the recorded runs
    def measure_offset_records(self, ctle_code):
        trim, _ = self.shared("trim step and range", {}, self.measure_trim)
        records = dict(trim["records"])
        self.systematic_offset = trim["systematic_offset"]
        if self.mismatch:
            workdir = os.path.join(self.lane.workdir, "offset")
            os.makedirs(workdir, exist_ok=True)
            try:
                records.update(self.offset_params.recorded_sigmas(self.lane.corner, workdir, ctle_code))
            except self.offset_params.OffsetError as error:
                raise BenchError(f"offset records: {error}")
        return records

    # supply power of the whole receiver in SLEEP with the codes held
    def measure_sleep_power(self):
        path = self.dco_path
        deck = path.sleep_top_deck(self.lane.setup, path.SLEEP_CODES, float(self.lane.vdd))
        self.lane.simulate(deck, "sleep_power", ["sleep_power.txt"])
        power = self.lane.measure("average", "--wave", "sleep_power.txt", "--from", path.SLEEP_TSTOP / 2,
                                  "--to", path.SLEEP_TSTOP)["average"]
        log(f"SLEEP power {power * 1e6:.2f} uW")
        return power

    # every record at the corner, then the parameter files
    def characterise_corner(self):
        self.check_sources()
        charac = self.charac
        self.step("dco records", self.dco_records_piece)

        # The noise record is taken on the long channel, so its responses are always characterised.
        for channel in sorted(set(self.channels) | {"long"}):
            self.characterise.CHANNELS = (channel,)
            self.step("ctle responses", self.charac_piece, "ctle responses", {"channel": channel},
                      charac.responses)
        self.step("noise", self.charac_piece, "noise", {"ctle_code": charac.chosen["long"]["code"]}, charac.noise)

        # The first training only finds the DCO codes, so its start path has the latency runs alone and the
        # linear pulse's timing.
        for channel in self.channels:
            arguments = {"channel": channel, "chosen": charac.chosen[channel], "dco": list(self.lane.dco_anchor),
                         "phase": False}
            self.step("start path", self.charac_piece, "first start path", arguments, charac.start_path, channel,
                      None, False)
        ctle_code = charac.chosen[self.channels[0]]["code"]
        offsets = self.step("offset records", self.measure_offset_records, ctle_code)
        sleep_power, _ = self.step("sleep power", self.shared, "sleep power", {"codes": self.dco_path.SLEEP_CODES},
                                   self.measure_sleep_power)

        source = "benches/lane_bench.py"
        for line in self.dco_records:
            charac.add_record(line, "benches/dco_path.py model_records")
        for name, value in offsets.items():
            charac.add_record(f"{name} {value:.6e}", "benches/offset_params.py")
        charac.add_record(f"power_sleep {sleep_power:.6e}", f"{source}, receiver in SLEEP with the codes held")
        charac.add_record(f"warmup {WARMUP:.6e}", f"{source}, the logic's default WARMUP_CYCLES of 3")

        # the lane's own file draws no mismatch
        for name in ("slicer_offset_sigma", "ctle_offset_sigma"):
            if name not in charac.scalars:
                charac.add_record(f"{name} 0", f"{source}, no mismatch in the transistor lane")
        for channel in self.channels:
            charac.records["ctle_delay"].append(f"ctle_delay {channel} {charac.chosen[channel]['code']} 0")

        # The DCO records time no first cycles, so the first file runs the ring at its settled period
        if not charac.records["start_cycle"]:
            for cycle in range(1, self.characterise.TOP_CYCLES + 1):
                charac.add_record(f"start_cycle {cycle} 1", f"{source}, settled period for the first training")
        self.params = os.path.join(self.lane.workdir, "params_first.txt")
        self.step("write", charac.write, self.params)

    # rudi_lane or rudi_link training on a parameter file
    def train(self, params, channel):
        if self.mismatch:
            values, _ = self.lane.model_tool("rudi_link", "train", "--params", params, "--channel", channel)
        else:
            values, _ = self.lane.model_tool("rudi_lane", "train", "--params", params, "--channel", channel,
                                             "--slicer-offset", f"{self.systematic_offset:.6e}")
        codes = {name: int(values[name]) for name in ("ctle_code", "dco_band", "dco_code", "sd_code")}
        codes["trims"] = [int(values[f"trim_{name}"]) for name in ("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3")]
        if int(values["offset_flags"]):
            raise BenchError(f"the model's offset calibration flags slicers {int(values['offset_flags']):#x}")
        log(f"trained: ctle {codes['ctle_code']}, band {codes['dco_band']} code {codes['dco_code']}, start delay "
            f"{codes['sd_code']}, trims {' '.join(map(str, codes['trims']))}")
        return codes

    # f on transistors at the trained band and code, from the DCO path's operating point
    def measure_trained_point(self, band, code):
        def make():
            return self.measure_settled([(band, code)], f"dco_b{band}_c{code}")[0]

        # benches that trained the same band and code share the run
        frequency, _ = self.shared("trained point", {"band": band, "code": code, "window": list(SETTLED_WINDOW)},
                                   make)
        return frequency

    # the parameter file with the measured points, each in place of a record at the same code
    def settled_params(self, measured):
        kept, present = [], set()
        with open(self.params) as handle:
            for line in handle:
                words = line.split()
                point = (int(words[1]), int(words[2])) if words[:1] == ["dco"] else None
                if point in measured:
                    line = f"dco {point[0]} {point[1]} {measured[point]:.9g}"
                    present.add(point)
                kept.append(line.rstrip("\n"))
        kept.append("# trained points, measured by benches/lane_bench.py on the DCO path from its operating point")
        kept += [f"dco {band} {code} {frequency:.9g}" for (band, code), frequency in sorted(measured.items())
                 if (band, code) not in present]
        path = os.path.join(self.lane.workdir, "params_settled.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(kept) + "\n")
        return path

    # measure the trained point and train again until the trained code is a measured point
    def settle_codes(self, codes, channel, measured):
        while (codes["dco_band"], codes["dco_code"]) not in measured:
            point = (codes["dco_band"], codes["dco_code"])
            if len(measured) >= TABLE_ROUNDS:
                log(f"band {point[0]} code {point[1]} is still not a measured point after {TABLE_ROUNDS} rounds, so "
                    "the model interpolates its frequency")
                break
            measured[point] = self.step("trained table", self.measure_trained_point, *point)
            log(f"round {len(measured)}: band {point[0]} code {point[1]} runs at {measured[point] / 1e6:.4f} MHz")
            self.settled = self.settled_params(measured)
            codes = self.step("training", self.train, self.settled, channel)
        return codes

    # train on the first records, settle the DCO codes, run the start path there and train on every record
    def trained_codes(self, channel):
        charac = self.charac
        measured = {}
        codes = self.step("training", self.train, self.params, channel)
        codes = self.settle_codes(codes, channel, measured)

        # The ring's timing at reltol 1e-3 moves by several hundred ppm when the start-delay code moves the
        # ring's start against the data, so the start path is run again where a training moved the codes.
        runs = []
        while len(runs) < START_PATH_ROUNDS:
            point = (codes["dco_band"], codes["dco_code"], codes["sd_code"])
            if point in runs:
                break
            if runs:
                log(f"the training moved from band {runs[-1][0]} code {runs[-1][1]} start delay {runs[-1][2]} to "
                    f"band {point[0]} code {point[1]} start delay {point[2]}, so the start path runs again")
            if point[:2] not in measured:
                measured[point[:2]] = self.step("trained table", self.measure_trained_point, *point[:2])
            runs.append(point)
            self.start_records(channel, point, measured[point[:2]])
            self.settled = self.settled_params(measured)
            codes = self.step("training", self.train, self.settled, channel)
            codes = self.settle_codes(codes, channel, measured)
        # Take the records of an earlier start path where the training went back to its codes, because the
        # lane must run at the trained codes and the model must then use the records measured there.
        point = (codes["dco_band"], codes["dco_code"], codes["sd_code"])
        if point != runs[-1] and point in runs:
            log(f"the last training went back to band {point[0]} code {point[1]} start delay {point[2]}, where start "
                f"path {runs.index(point) + 1} ran, so the model takes that run's records")
            self.start_records(channel, point, measured[point[:2]])
            self.settled = self.settled_params(measured)
        elif point != runs[-1]:
            log(f"the lane runs at band {point[0]} code {point[1]} start delay {point[2]}, and the last start path "
                f"at band {runs[-1][0]} code {runs[-1][1]} start delay {runs[-1][2]}")
        figure("table_rounds", len(measured))
        figure("start_path_rounds", len(runs))
        return codes

    # start path at the trained band, code and start-delay code, then the parameter file with its records
    def start_records(self, channel, point, frequency):
        charac = self.charac
        band, dco_code, sd_code = point
        charac.start_point = (band, dco_code, frequency)
        code = charac.chosen[channel]["code"]
        for table in ("start_latency", "start_crossing", "ctle_delay"):
            charac.records[table] = [line for line in charac.records[table]
                                     if line.split()[1:3] != [channel, str(code)]]
        sd_codes = (sd_code, 96 if sd_code < 64 else 32)
        arguments = {"channel": channel, "chosen": charac.chosen[channel], "dco": list(charac.start_point),
                     "sd_codes": list(sd_codes)}
        self.step("start path", self.charac_piece, "start path", arguments, charac.start_path, channel, sd_codes)

        # The start path's point goes first, where the start_model bench looks for it.
        line = f"dco {band} {dco_code} {frequency:.9g}"
        charac.records["dco"] = [line] + [record for record in charac.records["dco"]
                                          if record.split()[1:3] != line.split()[1:3]]
        self.params = os.path.join(self.lane.workdir, "params.txt")
        self.step("write", charac.write, self.params)
        for name, seconds in charac.costs.items():
            log(f"characterisation CPU {seconds:.1f} s for {name}")


def lane_codes_figures(codes):
    for name in ("ctle_code", "dco_band", "dco_code", "sd_code"):
        figure(name, codes[name])
    for name, trim in zip(("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"), codes["trims"]):
        figure(f"trim_{name}", trim)


def link_model():
    lane = Lane("long")
    log(f"link model at {lane.corner}, {float(lane.vdd):g} V, work in {lane.workdir}")
    model = ModelRun(lane, [JTOL_CHANNEL], mismatch=True)
    model.characterise_corner()
    codes = model.trained_codes(JTOL_CHANNEL)
    lane_codes_figures(codes)

    before = cpu_seconds()
    jtol, text = lane.model_tool("rudi_link", "jtol", "--params", model.settled, "--channel", JTOL_CHANNEL)
    for line in text.splitlines():
        if line.startswith("#"):
            log(line.lstrip("# "))
    burst, _ = lane.model_tool("rudi_link", "burst", "--params", model.settled)
    model.costs["jtol and burst"] = cpu_seconds() - before

    figure("jtol_plus200_uipp", f"{jtol['jtol_plus200_uipp']:.3f}")
    figure("jtol_minus200_uipp", f"{jtol['jtol_minus200_uipp']:.3f}")
    figure("jtol_bits_simulated", int(jtol["jtol_bits_simulated"]))
    figure("jtol_1mhz_uipp", f"{jtol['jtol_1mhz_uipp']:.3f}")
    figure("power_active_mw", f"{burst['power_active_mw']:.4f}")
    figure("power_sleep_mw", f"{burst['power_sleep_mw']:.5f}")
    figure("warmup_ns", f"{burst['warmup_ns']:.1f}")
    figure("burst_energy_ratio", f"{burst['burst_energy_ratio']:.4f}")
    report_costs(model)


def report_costs(model):
    for name, seconds in model.costs.items():
        log(f"CPU {seconds:.1f} s for {name}")
    for piece, entry in model.pieces:
        if entry["hit"]:
            log(f"{piece} {piece_arguments(entry['arguments'])}: read from the store, made by {entry['run']} "
                f"in {entry['cpu_s']:.1f} s CPU")
        else:
            log(f"{piece} {piece_arguments(entry['arguments'])}: measured here in {entry['cpu_s']:.1f} s CPU")
    read = sum(1 for _, entry in model.pieces if entry["hit"])
    log(f"{read} of {len(model.pieces)} characterisation pieces read from the store")
    figure("cpu_s", f"{cpu_seconds():.0f}")


def piece_arguments(arguments):
    return " ".join(f"{name} {value}" for name, value in sorted(arguments.items())
                    if not isinstance(value, dict)) or "(corner)"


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


def lane_bench(channel, from_sleep):
    lane = Lane(channel)
    log(f"{lane.corner} corner, {float(lane.vdd):g} V, {channel} channel, work in {lane.workdir}")
    model = ModelRun(lane, [channel], mismatch=False)
    model.characterise_corner()
    codes = model.trained_codes(channel)
    lane_codes_figures(codes)
    lane.flight_allowance = model.charac.chosen[channel]["pulse"]["pulse_peak_s"]

    before = cpu_seconds()
    lane_eye, lane_phases = lane.run_lane(codes, from_sleep)
    lane.compare_model(model.settled, codes, lane_eye, lane_phases)
    model.costs["lane"] = cpu_seconds() - before
    report_costs(model)
    return lane


def main():
    parser = argparse.ArgumentParser(description="RUDI lane and link model benches")
    parser.add_argument("--channel", choices=sorted(decks.CHANNELS))
    parser.add_argument("--link-model", action="store_true", help="characterise, train and estimate on the model")
    parser.add_argument("--from-sleep", action="store_true", help="start the lane with every enable low")
    arguments = parser.parse_args()
    if arguments.link_model == bool(arguments.channel):
        parser.error("give either --channel or --link-model")
    lane = None
    try:
        if arguments.link_model:
            link_model()
        else:
            lane = lane_bench(arguments.channel, arguments.from_sleep)
    except (BenchError, charac_cache.StoreError, OSError, ValueError, KeyError) as error:
        log(f"FAIL: {error}")
        return 1
    log(f"CPU time of every child process {cpu_seconds():.0f} s")
    if lane and lane.failures:
        for failure in lane.failures:
            log(f"FAIL: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
