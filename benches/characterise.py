# Link model characterisation

import argparse
import os
import re
import subprocess
import sys

import lane_decks as decks
from lane_decks import UI

CODES = list(range(16))
CHANNELS = ("long", "short")
AC_STEP = 31.25e6
AC_POINTS = 256
EDGE = 60e-12
TRANSMIT_LOW, TRANSMIT_HIGH, TRANSMIT_MID = 0.7, 1.7, 1.2
# A transmitted 1 moves the open-circuit differential source by twice the swing of one side.
OPEN_CIRCUIT_STEP = 2 * (TRANSMIT_HIGH - TRANSMIT_LOW)
PULSE_STEP = UI / 16
PULSE_TRIM = 1e-3
NOISE_TOP = 20e9
START_SD_CODES = (32, 96)
# The first start-path run goes on for the judged bits and the ring's first cycles in the whole receiver
TOP_CYCLES = 40
EYE_FIRST, EYE_LAST = 40, 127
EYE_MAX_DELAY_UI = 16
# Without a measured start point the start path runs four codes above the DCO records' anchor. At the anchor
# code 512 itself the ring in the whole receiver slows and recovers by about 1000 ppm over its first 40 cycles,
# which neither the trained codes nor the DCO path show.
START_CODE_OFFSET = 4
EN_CLK_TIME = 1e-9
ARM_TIME = 2e-9
ARM_LEAD = 5.5e-9
START_ALLOWANCE = 7e-9
MAX_RUNS = 2
CHECK_CORNER = "tt"

# Records of the parameter file, in the order written
SCALARS = ["slicer_offset_sigma", "slicer_trim_step", "slicer_trim_range", "slicer_noise_rms",
           "ctle_offset_sigma", "dco_supply_ppm_per_mv", "dco_temp_ppm_per_c", "start_slope_ps_per_c",
           "power_active", "power_sleep", "warmup"]
TABLES = ["pulse", "baseline", "dco", "start_latency", "start_crossing", "ctle_delay", "start_cycle"]


class CharacteriseError(Exception):
    pass


def log(message):
    print(f"characterise: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


class Characterisation:
    def __init__(self, lane):
        self.lane = lane
        self.records = {"pulse": [], "baseline": [], "dco": [], "start_latency": [], "start_crossing": [],
                        "ctle_delay": [], "start_cycle": []}
        self.top_cycles = []
        self.start_point = None
        self.scalars = {}
        self.sources = {}
        self.costs = {}
        self.chosen = {}

    # up to two ngspice runs at once, each with its CPU time
    def simulate(self, jobs, step):
        pending = list(jobs)
        running = {}
        spent = 0.0
        failures = []
        while pending or running:
            while pending and len(running) < MAX_RUNS:
                deck, name, outputs = pending.pop(0)
                path = os.path.join(self.lane.workdir, f"{name}.sp")
                deck.write(path)
                for output in outputs:
                    if os.path.exists(os.path.join(self.lane.workdir, output)):
                        os.remove(os.path.join(self.lane.workdir, output))
                handle = open(os.path.join(self.lane.workdir, f"{name}.log"), "w")
                process = subprocess.Popen(["ngspice", "-b", path], cwd=self.lane.workdir,
                                           stdout=handle, stderr=subprocess.STDOUT)
                running[process.pid] = (process, name, outputs, handle)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            process, name, outputs, handle = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            handle.close()
            cpu = usage.ru_utime + usage.ru_stime
            spent += cpu
            log(f"{name}: {cpu:.1f} s CPU")
            failure = self.check_run(name, outputs, process.returncode)
            if failure:
                failures.append(failure)
        self.costs[step] = self.costs.get(step, 0.0) + spent
        if failures:
            raise CharacteriseError("; ".join(failures))

    def check_run(self, name, outputs, code):
        with open(os.path.join(self.lane.workdir, f"{name}.log")) as handle:
            text = handle.read()
        trouble = re.search(r"^.*(error|timestep too small|aborted|singular matrix).*$", text, re.I | re.M)
        if code != 0 or trouble:
            detail = trouble.group(0).strip() if trouble else f"exit code {code}"
            return f"{name}: ngspice failed ({detail}), see {name}.log"
        for output in outputs:
            if not os.path.exists(os.path.join(self.lane.workdir, output)):
                return f"{name}: ngspice wrote no {output}"
        return None

    def echoed(self, name, label):
        """Values that a deck echoed as 'label KEY VALUE'."""
        values = {}
        with open(os.path.join(self.lane.workdir, f"{name}.log")) as handle:
            for line in handle:
                match = re.match(rf"^{label}\s+(\S+)\s+(\S+)\s*$", line.strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
        if not values:
            raise CharacteriseError(f"{name}: no '{label}' line in the log")
        return values

    def measure(self, *arguments):
        return self.lane.measure(*arguments)

    def timed_measure(self, step, *arguments):
        before = os.times()
        values = self.measure(*arguments)
        after = os.times()
        self.costs[step] = self.costs.get(step, 0.0) + (after.children_user - before.children_user
                                                        + after.children_system - before.children_system)
        return values

    # pulse responses and baselines at every code
    def responses(self):
        jobs = [(ac_deck(self.lane.setup, channel, self.lane.vdd), f"ac_{channel}",
                 [f"ac_{channel}_c{code}.txt" for code in CODES]) for channel in CHANNELS]
        self.simulate(jobs, "ctle responses")

        for channel in CHANNELS:
            baselines = self.echoed(f"ac_{channel}", "baseline")
            if sorted(int(code) for code in baselines) != CODES:
                raise CharacteriseError(f"ac_{channel}: baselines for codes {sorted(baselines)} only")
            best = None
            for code in CODES:
                # Scale the small-signal pulse by the CTLE's compression at the steady levels, which matches that
                # of a single transient pulse's peak within about 3% on the long channel at ss.
                pulse_file = f"pulse_{channel}_c{code}.txt"
                pulse = self.timed_measure("ctle responses", "pulse", "--ac", f"ac_{channel}_c{code}.txt",
                                           "--pair", 0, "--ui", UI, "--edge", EDGE,
                                           "--amplitude", OPEN_CIRCUIT_STEP, "--steady-level", baselines[str(code)],
                                           "--step", PULSE_STEP, "--trim", PULSE_TRIM, "--out", pulse_file)
                eye = self.timed_measure("ctle responses", "linear-eye", "--pulse", pulse_file, "--ui", UI)
                log(f"{channel} code {code}: baseline {baselines[str(code)] * 1e3:.1f} mV, large-signal gain "
                    f"{pulse['large_signal_gain']:.3f}, pulse peak {pulse['pulse_peak_v'] * 1e3:.1f} mV at "
                    f"{pulse['pulse_peak_s'] * 1e9:.3f} ns, linear eye {eye['eye_height_v'] * 1e3:.1f} mV, "
                    f"{eye['eye_width_ui']:.3f} UI")
                self.records["pulse"].append(pulse_record(channel, code, os.path.join(self.lane.workdir,
                                                                                      pulse_file)))
                self.records["baseline"].append(f"baseline {channel} {code} {baselines[str(code)]:.6e}")
                if best is None or (eye["eye_height_v"], eye["eye_width_ui"]) > best[0]:
                    best = ((eye["eye_height_v"], eye["eye_width_ui"]), code, pulse, eye)
            self.chosen[channel] = {"code": best[1], "pulse": best[2], "eye": best[3],
                                    "baseline": baselines[str(best[1])]}
            log(f"{channel} channel: code {best[1]} gives the best linear eye")
            figure(f"ctle_code_{channel}", best[1])
            figure(f"linear_eye_height_{channel}_mv", f"{best[3]['eye_height_v'] * 1e3:.2f}")
            figure(f"linear_eye_width_{channel}_ui", f"{best[3]['eye_width_ui']:.3f}")

    # transient pulse against the AC one, once at the check corner
    def transient_check(self):
        chosen = self.chosen["long"]
        edge_time = 1e-9
        pulse_file = os.path.join(self.lane.workdir, f"pulse_long_c{chosen['code']}.txt")
        with open(pulse_file) as handle:
            last = float(handle.read().split()[-2])
        tstop = edge_time + last + 1e-9
        deck = transient_deck(self.lane.setup, "long", chosen["code"], edge_time, tstop)
        self.simulate([(deck, "pulse_tran", ["pulse_tran_wave.txt"])], "transient check")
        self.timed_measure("transient check", "pulse", "--tran", "pulse_tran_wave.txt", "--t-edge", edge_time,
                           "--ui", UI, "--step", PULSE_STEP, "--trim", PULSE_TRIM, "--out", "pulse_tran.txt")
        linear = self.timed_measure("transient check", "linear-eye", "--pulse", pulse_file,
                                    "--reference", "pulse_tran.txt", "--ui", UI)
        fixed = self.timed_measure("transient check", "linear-eye", "--pulse", pulse_file,
                                   "--reference", "pulse_tran.txt", "--ui", UI, "--baseline", chosen["baseline"])
        log(f"AC against transient pulse, long code {chosen['code']}: peak {linear['peak_error_pct']:+.2f}%, "
            f"linear eye height {linear['eye_height_error_pct']:+.2f}%, width {linear['eye_width_error_pct']:+.2f}%, "
            f"centre {linear['centre_difference_s'] * 1e12:+.1f} ps")
        log(f"with the steady-0 baseline {chosen['baseline'] * 1e3:.1f} mV: height "
            f"{fixed['eye_height_error_pct']:+.2f}%, width {fixed['eye_width_error_pct']:+.2f}%")
        figure("ac_tran_peak_error_pct", f"{linear['peak_error_pct']:.2f}")
        figure("ac_tran_eye_height_error_pct", f"{linear['eye_height_error_pct']:.2f}")
        figure("ac_tran_eye_width_error_pct", f"{linear['eye_width_error_pct']:.2f}")
        figure("ac_tran_baseline_eye_height_error_pct", f"{fixed['eye_height_error_pct']:.2f}")
        figure("ac_tran_baseline_eye_width_error_pct", f"{fixed['eye_width_error_pct']:.2f}")

    # noise at the slicer inputs
    def noise(self):
        code = self.chosen["long"]["code"]
        self.simulate([(noise_deck(self.lane.setup, "long", code), "noise", [])], "noise")
        total = self.echoed("noise", "noise").get("total")
        if total is None or not total > 0:
            raise CharacteriseError("noise: no positive total in the log")
        log(f"noise at the slicer inputs, long code {code}: {total * 1e3:.3f} mV rms from 1 MHz to "
            f"{NOISE_TOP / 1e9:g} GHz")
        self.scalars["slicer_noise_rms"] = total
        self.sources["slicer_noise_rms"] = (f"noise deck at long-channel code {code}, output noise at the slicer "
                                            f"inputs from 1 MHz to {NOISE_TOP / 1e9:g} GHz; the slicer's own "
                                            f"noise is not in it")
        figure("slicer_noise_mv", f"{total * 1e3:.3f}")

    # start path end to end on the preamble, two start-delay codes, the first run long for the phase records
    def start_path(self, channel, sd_codes=None, phase=True):
        chosen = self.chosen[channel]
        sd_codes = sd_codes or START_SD_CODES
        lane = self.lane
        band, dco_code, frequency = self.start_codes()
        log(f"start path at dco band {band} code {dco_code}")
        codes = {"ctle_code": chosen["code"], "dco_band": band, "dco_code": dco_code, "trim": 0}

        # wake edge at least 5 ns after arm at the receiver, and room for the slowest start and one ring cycle
        flight = chosen["pulse"]["pulse_t0_s"] + UI
        idle = max(2e-9, ARM_TIME + ARM_LEAD - flight)
        first_edge = idle + chosen["pulse"]["pulse_peak_s"] + START_ALLOWANCE
        tstop = first_edge + 1e-9 + 1 / frequency

        # The first run also covers the judged bits and the ring's first cycles. These records need the
        # responses of this characterisation and a measured start point, so a bench that names the codes
        # itself gets the latency alone.
        phase_records = phase and "baseline" in chosen
        if phase_records and not self.start_point:
            raise CharacteriseError("the start path has no measured DCO point, so the ring's first cycles have no "
                                    "reference")
        eye_end = idle + chosen["pulse"]["pulse_peak_s"] + (EYE_LAST + EYE_MAX_DELAY_UI + 2) * UI
        long_tstop = max(eye_end, first_edge + (TOP_CYCLES + 1) / frequency) if phase_records else tstop
        lane.setup["tx"], sent = lane.transmitter("tx_start", 1, idle, int(long_tstop / UI) + 4)

        jobs = []
        for sd_code in sd_codes:
            writes = [(f"start_input_sd{sd_code}.txt", ["v(xrx.ctlep,xrx.ctlen)"]),
                      (f"start_clock_sd{sd_code}.txt", ["v(xrx.ck_d0)"])]
            run_tstop = long_tstop if sd_code == sd_codes[0] else tstop
            deck = decks.lane_deck(lane.setup, channel, dict(codes, sd_code=sd_code), run_tstop, writes,
                                   {"en_clk": EN_CLK_TIME, "arm": ARM_TIME})
            deck.lines = [line.replace("wrdata power.txt", f"wrdata power_sd{sd_code}.txt") for line in deck.lines]
            jobs.append((deck, f"start_{channel}_sd{sd_code}",
                         [name for name, _ in writes] + [f"power_sd{sd_code}.txt"]))
        self.simulate(jobs, "start path")

        crossings = []
        for sd_code in sd_codes:
            result = self.timed_measure("start path", "start-latency", "--wave", f"start_input_sd{sd_code}.txt",
                                        "--clock", f"start_clock_sd{sd_code}.txt", "--after", ARM_TIME + 1e-9,
                                        "--threshold", lane.vdd / 2)
            log(f"{channel} code {chosen['code']}, start delay {sd_code}: zero crossing at "
                f"{result['crossing_s'] * 1e9:.3f} ns, ck_d0 at {result['clock_edge_s'] * 1e9:.3f} ns, "
                f"latency {result['start_latency_s'] * 1e12:.1f} ps")
            self.records["start_latency"].append(
                f"start_latency {channel} {chosen['code']} {sd_code} {result['start_latency_s']:.6e}")
            figure(f"start_latency_{channel}_sd{sd_code}_ps", f"{result['start_latency_s'] * 1e12:.1f}")
            crossings.append(result["crossing_s"] - idle)

            # supply power over one ring cycle once the clocks run
            if sd_code != sd_codes[0]:
                continue
            if phase_records:
                self.top_ring(channel, f"start_clock_sd{sd_code}.txt", result["clock_edge_s"])
            start = result["clock_edge_s"] + 1e-9
            end = start + 1 / frequency
            if end > tstop:
                raise CharacteriseError(f"the run stops {(end - tstop) * 1e9:.2f} ns before the end of the power "
                                        "window")
            power = self.timed_measure("start path", "average", "--wave", f"power_sd{sd_code}.txt",
                                       "--from", start, "--to", end)["average"]
            log(f"supply power {power * 1e3:.3f} mW from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
            self.scalars["power_active"] = power
            self.sources["power_active"] = (f"mean supply power of the analog top in the start-path run at "
                                            f"start-delay code {sd_code}, over one ring cycle from 1 ns after the "
                                            f"first ck_d0 edge")
            figure("power_active_mw", f"{power * 1e3:.3f}")

        # The first crossing of the preamble does not depend on the start delay, so the runs must agree
        spread = max(crossings) - min(crossings)
        if spread > 1e-12:
            raise CharacteriseError(f"the first crossing differs by {spread * 1e12:.1f} ps between the start-path runs")
        log(f"{channel} code {chosen['code']}: first crossing {crossings[0] * 1e12:.1f} ps after the wake edge "
            f"leaves the transmitter")
        self.records["start_crossing"].append(f"start_crossing {channel} {chosen['code']} {crossings[0]:.6e}")
        figure(f"start_crossing_{channel}_ps", f"{crossings[0] * 1e12:.1f}")
        if phase_records:
            self.ctle_delay(channel, f"start_input_sd{sd_codes[0]}.txt", sent, idle)

    # centre of the transient eye in the start-path run against the pulse superposition
    def ctle_delay(self, channel, wave, sent, idle):
        chosen = self.chosen[channel]
        pulse_file = self.pulse_from_record(channel, chosen["code"])
        shift = self.timed_measure("start path", "eye-shift", "--wave", wave, "--pulse", pulse_file,
                                   "--baseline", chosen["baseline"], "--sent", sent, "--t-wake", idle, "--ui", UI,
                                   "--first", EYE_FIRST, "--last", EYE_LAST, "--max-delay-ui", EYE_MAX_DELAY_UI)
        log(f"{channel} code {chosen['code']}: transient eye centre {shift['transient_centre_s'] * 1e9:.4f} ns, "
            f"linear {shift['linear_centre_s'] * 1e9:.4f} ns after the wake edge, bits {EYE_FIRST} to {EYE_LAST}")
        self.records["ctle_delay"].append(f"ctle_delay {channel} {chosen['code']} {shift['eye_shift_s']:.6e}")
        figure(f"ctle_delay_{channel}_ps", f"{shift['eye_shift_s'] * 1e12:.1f}")

    # pulse file rewritten from its record, because the responses may come from another run's folder
    def pulse_from_record(self, channel, code):
        found = [line.split() for line in self.records["pulse"] if line.split()[1:3] == [channel, str(code)]]
        if len(found) != 1:
            raise CharacteriseError(f"{len(found)} pulse records of the {channel} channel at code {code}")
        t0, step, count = float(found[0][3]), float(found[0][4]), int(found[0][5])
        values = found[0][6:]
        if len(values) != count:
            raise CharacteriseError(f"the pulse record of the {channel} channel at code {code} holds {len(values)} "
                                    f"of {count} samples")
        name = f"pulse_{channel}_c{code}_record.txt"
        with open(os.path.join(self.lane.workdir, name), "w") as handle:
            handle.writelines(f"{t0 + k * step:.12e} {value}\n" for k, value in enumerate(values))
        return name

    # first ring cycles in the whole receiver over the DCO path's settled period at the start point
    def top_ring(self, channel, clock, first_edge):
        band, dco_code, frequency = self.start_point
        ratios = self.timed_measure("start path", "ring-cycles", "--clock", clock, "--after", first_edge - 1e-12,
                                    "--cycles", TOP_CYCLES, "--hz", frequency, "--threshold", self.lane.vdd / 2)
        self.top_cycles = [f"start_cycle {k} {ratios[f'ratio_{k}']:.7f}" for k in range(1, TOP_CYCLES + 1)]
        late = sum(ratios[f"ratio_{k}"] for k in range(21, TOP_CYCLES + 1)) / (TOP_CYCLES - 20)
        log(f"ring in the whole receiver, band {band} code {dco_code}: cycle 1 at {ratios['ratio_1']:.5f}, cycles "
            f"21 to {TOP_CYCLES} at {(late - 1) * 1e6:+.0f} ppm of the DCO path's period ({frequency / 1e6:.4f} MHz)")
        figure(f"top_ring_late_ppm_{channel}", f"{(late - 1) * 1e6:.0f}")

    # DCO codes for the start path: the measured point, or four codes above the records' anchor
    def start_codes(self):
        if self.start_point:
            return tuple(self.start_point)
        before = os.times()
        band, code, frequency = self.lane.choose_dco_codes()
        after = os.times()
        self.costs["dco codes"] = after.children_user - before.children_user + after.children_system \
            - before.children_system
        log(f"DCO records' anchor at band {band} code {code} ({frequency / 1e6:.3f} MHz)")
        return band, min(code + START_CODE_OFFSET, 1023), frequency

    # records of the other measurements, from every bench module with a param_records(lane)
    def merge_other_records(self):
        folder = os.path.join(self.lane.root, "benches")
        for filename in sorted(os.listdir(folder)):
            if not filename.endswith(".py") or filename == "characterise.py":
                continue
            with open(os.path.join(folder, filename)) as handle:
                if "\ndef param_records(" not in handle.read():
                    continue
            module = __import__(filename[:-3])
            before = os.times()
            for line in module.param_records(self.lane):
                self.add_record(line, f"benches/{filename}")
            after = os.times()
            self.costs[filename[:-3]] = after.children_user - before.children_user + after.children_system \
                - before.children_system
            log(f"merged the records of benches/{filename}")

    def add_record(self, line, source):
        words = line.split()
        if not words:
            return
        if words[0] == "start_cycle" and self.top_cycles:
            return
        if words[0] in TABLES:
            self.records[words[0]].append(line)
        elif words[0] in SCALARS and len(words) == 2:
            self.scalars[words[0]] = float(words[1])
            self.sources[words[0]] = source
        else:
            raise CharacteriseError(f"{source} gave an unknown record: {line}")

    def write(self, path):
        lane = self.lane
        lines = [f"# Link model parameters from benches/characterise.py at corner {lane.corner}",
                 f"corner {lane.corner}",
                 f"vdd {float(lane.vdd):g}",
                 f"temp {self.temperature():g}",
                 f"ui {UI:g}"]
        missing = []
        for table in ("pulse", "baseline"):
            lines += self.records[table]
        for name in SCALARS:
            if name in self.scalars:
                lines.append(f"# {name} from {self.sources[name]}")
                lines.append(f"{name} {self.scalars[name]:.6e}")
            else:
                missing.append(name)
        if self.top_cycles:
            self.records["start_cycle"] = self.top_cycles
        for table in ("dco", "start_latency", "start_crossing", "ctle_delay", "start_cycle"):
            if table == "start_cycle" and self.top_cycles:
                lines.append("# start_cycle from the start-path run in the whole receiver, over the DCO path's period")
            if self.records[table]:
                lines += self.records[table]
            else:
                missing.append(table)

        text = "\n".join(lines) + "\n"
        if missing:
            partial = os.path.join(os.path.dirname(path), "params.partial.txt")
            with open(partial, "w") as handle:
                handle.write(text)
            if os.path.exists(path):
                os.remove(path)
            raise CharacteriseError(f"no params.txt: missing {' '.join(missing)} (what was measured is in "
                                    f"{partial})")
        with open(path, "w") as handle:
            handle.write(text)
        log(f"wrote {path}")

    def temperature(self):
        value = os.environ.get("SIGNOFF_TEMP")
        if not value:
            raise CharacteriseError("SIGNOFF_TEMP is not set")
        return float(value)

    def run(self, check):
        self.responses()
        if check:
            self.transient_check()
        self.noise()
        self.start_path("long")
        self.merge_other_records()
        for step, seconds in self.costs.items():
            log(f"CPU {seconds:.1f} s for {step}")
            figure(f"cpu_{step.replace(' ', '_')}_s", f"{seconds:.1f}")
        figure("cpu_total_s", f"{sum(self.costs.values()):.1f}")
        self.write(os.path.join(self.lane.workdir, "params.txt"))


def pulse_record(channel, code, path):
    times, values = [], []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 2:
                raise CharacteriseError(f"{path}: line '{line.strip()}' is not a time and a value")
            times.append(words[0])
            values.append(words[1])
    if len(values) < 2:
        raise CharacteriseError(f"{path}: under two samples")
    t0 = float(times[0])
    step = float(times[1]) - t0
    return " ".join([f"pulse {channel} {code} {t0:.6e} {step:.6e} {len(values)}"] +
                    [f"{float(value):.5e}" for value in values])


def load(deck, channel):
    """CTLE load as in the top: slicer bank with clocks low, wake detector and the wires."""
    deck.add("Xdet vdd_a 0 outp outn tie_lo tie_lo fire ib_det wakedet",
             decks.wrap(["Xslc vdd_a 0 outp outn"] + ["tie_lo"] * 56 + [f"q{k}" for k in range(8)]
                        + ["slicer_bank"]),
             "Rdac ib_dac 0 14k $ stands for the DAC's diode input",
             "Ccw_outp outp 0 22.5f $ 150 um, as in the top",
             "Ccw_outn outn 0 22.5f $ 150 um, as in the top",
             "")


def front(deck, channel, sources, code_nets):
    deck.add(f".include {deck.setup['channel']}",
             "",
             "Vdd_a vdd_a 0 {vdd}",
             "")
    deck.add("* transmitter, channel and termination", *sources,
             "Rsrcp srcp txp 50 $ transmitter source",
             "Rsrcn srcn txn 50 $ transmitter source",
             f"Xchannel txp txn rxp rxn 0 {decks.CHANNELS[channel]}",
             "Xterm rxp rxn vcm 0 rx_term",
             "Xbias vdd_a 0 tie_hi ib_ctle ib_det ib_dac bias",
             decks.wrap(["Xctle vdd_a 0 rxp rxn outp outn tie_hi tie_lo"] + code_nets + ["ib_ctle ctle"]),
             "")
    load(deck, channel)


def ac_deck(setup, channel, vdd):
    """One loaded CTLE on one channel, every code in turn through its code buffers."""
    deck = decks.Deck(f"RUDI characterisation, CTLE responses on the {channel} channel", setup)
    deck.add("* code buffers, set by alter")
    for bit in range(4):
        deck.add(f"Vcode{bit} code{bit}_in 0 0",
                 f"Xcode{bit} code{bit}_in 0 0 vlogic vlogic code{bit} sky130_fd_sc_hd__buf_2")
    deck.add("")
    sources = [f"Vsrcp srcp 0 dc {TRANSMIT_MID} ac 0.5", f"Vsrcn srcn 0 dc {TRANSMIT_MID} ac 0.5 180"]
    front(deck, channel, sources, [f"code{bit}" for bit in (3, 2, 1, 0)])

    deck.add(".options klu", ".control")
    for code in CODES:
        deck.add(f"* code {code}")
        for bit in range(4):
            deck.add(f"alter vcode{bit} dc = {float(vdd) if (code >> bit) & 1 else 0:g}")
        deck.add(f"alter vsrcp dc = {TRANSMIT_LOW}",
                 f"alter vsrcn dc = {TRANSMIT_HIGH}",
                 "op",
                 "let baseline = v(outp) - v(outn)",
                 f"echo baseline {code} $&baseline",
                 f"alter vsrcp dc = {TRANSMIT_MID}",
                 f"alter vsrcn dc = {TRANSMIT_MID}",
                 f"ac lin {AC_POINTS + 1} 0 {AC_POINTS * AC_STEP:.6g}",
                 f"wrdata ac_{channel}_c{code}.txt real(v(outp,outn)) imag(v(outp,outn))",
                 "destroy all")
    deck.add("quit", ".endc", ".end")
    return deck


def transient_deck(setup, channel, code, edge_time, tstop):
    """One transmitted 1 amid steady 0s through the same loaded CTLE."""
    deck = decks.Deck(f"RUDI characterisation, transient pulse on the {channel} channel", setup)
    rise = [edge_time - EDGE / 2, edge_time + EDGE / 2, edge_time + UI - EDGE / 2, edge_time + UI + EDGE / 2]
    points = lambda low, high: " ".join(f"{t:.6g} {v}" for t, v in
                                        zip([0] + rise, [low, low, high, high, low]))
    sources = [f"Vsrcp srcp 0 pwl({points(TRANSMIT_LOW, TRANSMIT_HIGH)})",
               f"Vsrcn srcn 0 pwl({points(TRANSMIT_HIGH, TRANSMIT_LOW)})"]
    front(deck, channel, sources, decks.tie(decks.code_bits(code, 4)))
    deck.control(tstop, 10e-12, [("pulse_tran_wave.txt", ["v(outp,outn)"])])
    return deck


def noise_deck(setup, channel, code):
    """Noise at the slicer inputs from the transmitter's source resistors to the loaded CTLE."""
    deck = decks.Deck(f"RUDI characterisation, noise at the slicer inputs on the {channel} channel", setup)
    sources = [f"Vsrcp srcp 0 dc {TRANSMIT_MID} ac 1", f"Vsrcn srcn 0 dc {TRANSMIT_MID}"]
    front(deck, channel, sources, decks.tie(decks.code_bits(code, 4)))

    # KLU is left out because it breaks .noise
    deck.add(".control",
             f"noise v(outp,outn) vsrcp dec 20 1meg {NOISE_TOP:g}",
             "setplot noise2",
             "let total = onoise_total",
             "echo noise total $&total",
             "quit", ".endc", ".end")
    return deck


def main():
    parser = argparse.ArgumentParser(description="RUDI link model characterisation")
    parser.add_argument("--check", choices=["auto", "yes", "no"],
                        default=os.environ.get("RUDI_CHARACTERISE_CHECK", "auto"),
                        help="transient check of the AC pulse (auto: at the tt corner only); "
                             "RUDI_CHARACTERISE_CHECK sets the default")
    arguments = parser.parse_args()
    if arguments.check not in ("auto", "yes", "no"):
        parser.error(f"RUDI_CHARACTERISE_CHECK is '{arguments.check}', not auto, yes or no")
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import lane_bench
    try:
        lane = lane_bench.Lane("long")
        log(f"{lane.corner} corner, {float(lane.vdd):g} V, work in {lane.workdir}")
        check = arguments.check == "yes" or (arguments.check == "auto" and lane.corner == CHECK_CORNER)
        Characterisation(lane).run(check)
    except (CharacteriseError, lane_bench.BenchError, OSError, ValueError, KeyError) as error:
        log(f"FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
