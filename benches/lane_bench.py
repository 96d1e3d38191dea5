# Lane and link model benches

import argparse
import sys

import lane_decks as decks
from characterise import Characterisation
from lane_decks import UI, BenchError, Workspace, cpu_seconds, figure, log

MAIN_SEED = 1
IDLE = 12e-9
EN_CLK_TIME = 3e-9
ARM_TIME = 5e-9
FIRST_BIT, LAST_BIT = 40, 127
JTOL_CHANNEL = "long"

# wake from SLEEP: the enables at SLEEP_EN, arm after the default warm-up, the wake edge after arm
SLEEP_EN = 1e-9
WARMUP = 24e-9
SLEEP_IDLE = 31e-9


class Lane(Workspace):
    def __init__(self, channel):
        self.channel = channel
        super().__init__("lane")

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
        self.active_power = supply["average"]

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


def codes_figures(codes):
    for name in ("ctle_code", "dco_band", "dco_code", "sd_code"):
        figure(name, codes[name])
    for name, trim in zip(("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"), codes["trims"]):
        figure(f"trim_{name}", trim)


# jitter tolerance and burst energy of the model on the bench's own records
def model_figures(space, charac, model_params, power_active=None):
    band, code = charac.freq_codes
    before = cpu_seconds()
    jtol, text = space.model_tool("rudi_link", "jtol", "--params", model_params, "--channel", charac.channel,
                                  "--dco-band", band, "--dco-code", code)
    for line in text.splitlines():
        if line.startswith("#"):
            space.log(line.lstrip("# "))
    options = ["--power-active", f"{power_active:.6e}"] if power_active else []
    burst, text = space.model_tool("rudi_link", "burst", "--params", model_params, "--channel", charac.channel,
                                   "--dco-band", band, "--dco-code", code, *options)
    for line in text.splitlines():
        if line.startswith("#"):
            space.log(line.lstrip("# "))
    charac.costs["jitter tolerance and burst"] = cpu_seconds() - before

    for name in ("jtol_plus200_uipp", "jtol_minus200_uipp", "jtol_1mhz_uipp", "jtol_burst_1mhz_uipp"):
        figure(name, f"{jtol[name]:.3f}")
    figure("jtol_bits_simulated", int(jtol["jtol_bits_simulated"]))
    figure("power_active_mw", f"{burst['power_active_mw']:.4f}")
    figure("power_sleep_mw", f"{burst['power_sleep_mw']:.5f}")
    figure("awake_ns", f"{burst['awake_ns']:.1f}")
    figure("burst_energy_ratio", f"{burst['burst_energy_ratio']:.4f}")


def report_costs(space, charac):
    for name, seconds in charac.costs.items():
        space.log(f"CPU {seconds:.1f} s for {name}")
    figure("cpu_s", f"{cpu_seconds():.0f}")


def link_model():
    lane = Lane(JTOL_CHANNEL)
    lane.log(f"link model at {lane.corner}, {lane.vdd:g} V, work in {lane.workdir}")
    charac = Characterisation(lane, JTOL_CHANNEL, mismatch=True, drift=True)
    codes, _, model_params = charac.run()
    codes_figures(codes)
    model_figures(lane, charac, model_params)
    report_costs(lane, charac)


def lane_bench(channel, from_sleep):
    lane = Lane(channel)
    lane.log(f"{lane.corner} corner, {lane.vdd:g} V, {channel} channel, work in {lane.workdir}")
    charac = Characterisation(lane, channel, mismatch=False)
    codes, params, model_params = charac.run()
    codes_figures(codes)
    lane.flight_allowance = charac.chosen[channel]["pulse"]["pulse_peak_s"]

    before = cpu_seconds()
    lane_eye, lane_phases = lane.run_lane(codes, from_sleep)
    lane.compare_model(params, codes, lane_eye, lane_phases)
    charac.costs["lane"] = cpu_seconds() - before
    if channel == JTOL_CHANNEL:
        model_figures(lane, charac, model_params, lane.active_power)
    report_costs(lane, charac)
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
    except (BenchError, OSError, ValueError, KeyError) as error:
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
