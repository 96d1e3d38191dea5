// RUDI link model tool
#include "link_energy.h"
#include "link_eye.h"
#include "link_jtol.h"
#include "link_logic.h"
#include "link_params.h"
#include "link_session.h"
#include "link_train.h"

#include <cerrno>
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* usage_text =
    "usage:\n"
    "  rudi_link train --params P.txt --channel long|short [--freq-only | --dco-band B --dco-code C]\n"
    "                  [--trace TRACE.csv] [--seed 1]\n"
    "  rudi_link eye --params P.txt --channel long|short --ctle-code C --dco-band B --dco-code D --sd-code S\n"
    "                [--vdd V] [--temp C]\n"
    "  rudi_link jtol --params P.txt --channel long|short [--dco-band B --dco-code C] [--seed 1] [--points JTOL.csv]\n"
    "  rudi_link burst --params P.txt --channel long|short [--dco-band B --dco-code C] [--power-active W] [--seed 1]\n"
    "\n"
    "--freq-only runs the power-up calibration up to ARMED on a file that may lack the start path's records.\n"
    "--dco-band and --dco-code cancel FREQ and load the band and code before the first wake, so that the\n"
    "training's START search starts from them. --power-active replaces the file's power_active in watts.\n";

constexpr double jtol_rj_ui = 0.02;
constexpr double jtol_ber = 1e-12;
constexpr double jtol_hz = 1e6;
constexpr int jtol_settle_bits = 2000;
constexpr int jtol_periods = 50;
constexpr int jtol_burst_bits = 2000;
constexpr int jtol_burst_first_bit = 40;
constexpr int jtol_burst_phases = 16;
constexpr double jtol_step_uipp = 0.1;
constexpr double jtol_top_uipp = 4.0;
constexpr int jtol_refinements = 3;

constexpr int energy_first_good_bit = 40;
constexpr int energy_good_bits = 2000;

// The lane deck raises arm 5 ns before the wake edge arrives, and the awake burst does the same
constexpr double energy_arm_lead = 5e-9;

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& known, const std::set<std::string>& flags = {})
    {
        for (int i = 2; i < argc; ++i) {
            std::string name = argv[i];
            if (name.rfind("--", 0) != 0)
                throw rudi::InputError("unexpected argument '" + name + "'");
            name = name.substr(2);
            if (flags.count(name)) {
                values_[name] = "";
                continue;
            }
            if (!known.count(name))
                throw rudi::InputError("unknown option --" + name);
            if (i + 1 >= argc)
                throw rudi::InputError("--" + name + " needs a value");
            values_[name] = argv[++i];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw rudi::InputError("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name, double fallback) const
    {
        if (!has(name))
            return fallback;
        std::string token = text(name);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(token.c_str(), &end);
        if (token.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw rudi::InputError("--" + name + ": '" + token + "' is not a number");
        return value;
    }

    int integer(const std::string& name) const
    {
        std::string token = text(name);
        errno = 0;
        char* end = nullptr;
        long value = std::strtol(token.c_str(), &end, 10);
        if (token.empty() || *end != '\0' || errno == ERANGE || value < 0 || value > 1023)
            throw rudi::InputError("--" + name + ": '" + token + "' is not a code");
        return static_cast<int>(value);
    }

    int integer(const std::string& name, int fallback) const { return has(name) ? integer(name) : fallback; }

private:
    std::map<std::string, std::string> values_;
};

void figure(const std::string& name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    std::cout << name << " = " << text << std::endl;
}

std::string real(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

void note(const std::string& text)
{
    std::cerr << "rudi_link: " << text << std::endl;
}

std::string channel_of(const Options& options)
{
    std::string channel = options.text("channel");
    if (channel != "long" && channel != "short")
        throw rudi::InputError("--channel must be long or short");
    return channel;
}

rudi::TrainPlan train_plan(const Options& options)
{
    rudi::TrainPlan plan;
    plan.frequency_only = options.has("freq-only");
    if (options.has("dco-band") != options.has("dco-code"))
        throw rudi::InputError("--dco-band and --dco-code go together");
    if (options.has("dco-band")) {
        plan.restore = true;
        plan.dco_band = options.integer("dco-band");
        plan.dco_code = options.integer("dco-code");
        if (plan.dco_band > 15)
            throw rudi::InputError("--dco-band: '" + options.text("dco-band") + "' is not a band");
    }
    if (plan.frequency_only && plan.restore)
        throw rudi::InputError("--freq-only takes no --dco-band or --dco-code");
    return plan;
}

rudi::LinkParams read_params(const Options& options, const rudi::TrainPlan& plan)
{
    return rudi::read_link_params(options.text("params"), plan.frequency_only ? rudi::ParamsUse::frequency_only
                                                                              : rudi::ParamsUse::full);
}

rudi::Trained train_lane(rudi::LinkSession& session, const rudi::LinkParams& params, const rudi::TrainPlan& plan)
{
    return rudi::train_lane(session, params, plan, [](const std::string& text) { note(text); });
}

void print_training(const rudi::TrainResult& result, const rudi::TrainPlan& plan)
{
    for (const auto& entry : rudi::training_figures(result, plan))
        figure(entry.first, entry.second);
}

int run_train(const Options& options)
{
    rudi::TrainPlan plan = train_plan(options);
    rudi::LinkParams params = read_params(options, plan);
    std::string channel = channel_of(options);
    rudi::VerilatedLogic logic;
    rudi::LinkSession session(params, channel, logic, logic, static_cast<uint64_t>(options.integer("seed", 1)));
    session.start_trace(20e-9);
    rudi::Trained trained = train_lane(session, params, plan);
    print_training(trained.result, plan);

    if (options.has("trace")) {
        std::ofstream trace(options.text("trace"));
        trace << "# training trace of rudi_link train --params " << options.text("params") << " --channel "
              << channel << (plan.frequency_only ? " --freq-only" : "") << " (model)\n";
        session.write_trace(trace);
        if (!trace)
            throw rudi::InputError(options.text("trace") + ": cannot be written");
        note("wrote " + std::to_string(session.trace().size()) + " trace rows to " + options.text("trace"));
    }
    return 0;
}

int run_eye(const Options& options)
{
    rudi::LinkParams params = rudi::read_link_params(options.text("params"));
    std::string channel = channel_of(options);
    rudi::LinkCodes codes;
    codes.ctle_code = options.integer("ctle-code");
    codes.dco_band = options.integer("dco-band");
    codes.dco_code = options.integer("dco-code");
    codes.sd_code = options.integer("sd-code");
    double vdd = options.number("vdd", params.vdd);
    double temp = options.number("temp", params.temp);

    // Eye at the slicer inputs
    rudi::EyeSettings settings = rudi::model_eye_settings(params);
    rudi::Eye eye = rudi::model_eye(params, channel, codes.ctle_code, settings);
    figure("model_eye_height_mv", eye.height * 1e3);
    figure("model_eye_width_ui", eye.width_ui);
    figure("model_eye_delay_s", eye.delay);
    figure("model_eye_centre_ui", eye.centre_ui);

    // Sampling phase of the open-loop ring started by the wake edge, where the start path was measured
    if (!params.start_latencies.count({channel, codes.ctle_code})) {
        note("no start_latency record for " + channel + " code " + std::to_string(codes.ctle_code) +
             ", so no sampling phase");
        return 0;
    }
    double detection = params.start_crossing(channel, codes.ctle_code);
    double end = eye.delay + (settings.last + 4) * params.ui;
    rudi::Waveform clocks = rudi::model_clocks(params, channel, codes, vdd, temp, detection, end);
    std::vector<double> phases = rudi::sampling_phases(clocks, 0.5, 0.0, params.ui, eye.delay, eye.centre_ui,
                                                       {settings.first, settings.last});
    note("wake edge detected " + real(detection * 1e9) + " ns after it was sent, at the measured first crossing");
    figure("model_sampling_phase_bit" + std::to_string(settings.first) + "_ui", phases[0]);
    figure("model_sampling_phase_bit" + std::to_string(settings.last) + "_ui", phases[1]);
    return 0;
}

int run_jtol(const Options& options)
{
    rudi::TrainPlan plan = train_plan(options);
    rudi::LinkParams params = read_params(options, plan);
    std::string channel = channel_of(options);
    std::ofstream points_file;
    if (options.has("points")) {
        points_file.open(options.text("points"));
        if (!points_file)
            throw rudi::InputError(options.text("points") + ": cannot be written");
    }
    rudi::VerilatedLogic logic;
    rudi::LinkSession session(params, channel, logic, logic, static_cast<uint64_t>(options.integer("seed", 1)));
    rudi::Trained trained = train_lane(session, params, plan);
    print_training(trained.result, plan);
    const rudi::LinkCodes codes = trained.result.codes;

    // Horizontal opening where the eye clears the residual offsets and the noise at the target rate
    double q = rudi::q_inverse(jtol_ber);
    double margin = 3.0 * params.ctle_offset_sigma + 0.5 * params.slicer_trim_step + q * params.slicer_noise_rms;
    rudi::EyeOpening opening = rudi::eye_opening(trained.choice.eye, margin);
    note("eye opening at +-" + real(margin * 1e3) + " mV: " + real(opening.left_ui) + " UI early, " +
         real(opening.right_ui) + " UI late of the centre");

    if (points_file.is_open()) {
        points_file << "# jitter tolerance points of rudi_link jtol --params " << options.text("params")
                    << " --channel " << channel << " (model)\n";
        points_file << "figure,ppm,amplitude_uipp,phase_rad,bits,recorded,bit_errors,ber,pass\n";
    }
    auto log_point = [&](const std::string& name, const rudi::JitterPoint& point, double phase) {
        if (points_file.is_open())
            points_file << name << ',' << point.ppm << ',' << point.amplitude_uipp << ',' << phase << ','
                        << point.bits << ',' << point.recorded << ',' << point.bit_errors << ',' << point.ber << ','
                        << point.pass << '\n';
    };

    // Settled: one long burst a point, recorded over whole periods once the loop has settled
    int recorded_bits = static_cast<int>(std::ceil(jtol_periods / (jtol_hz * params.ui) - 1e-9));
    int settled_bits = jtol_settle_bits + recorded_bits;
    long settled_simulated = 0;
    int settled_above = 0;
    auto settled = [&](double ppm, double amplitude) {
        session.restore(codes);
        rudi::JitterPoint point =
            session.jitter_point(ppm, amplitude, trained.choice.eye, opening, jtol_rj_ui, settled_bits,
                                 jtol_settle_bits);
        settled_simulated += point.bits;
        log_point("settled", point, 0.0);
        note("settled, ppm " + real(ppm) + ", " + real(amplitude) + " UIpp: " + std::to_string(point.bit_errors) +
             " bit errors, BER estimate " + real(point.ber) + (point.pass ? ", pass" : ", fail"));
        return point.pass;
    };

    // In a burst: from the held codes after a wake, the worst of the jitter phases
    long burst_simulated = 0;
    int burst_above = 0;
    auto in_burst = [&](double ppm, double amplitude) {
        bool pass = true;
        double worst_ber = 0.0;
        int errors = 0;
        for (int k = 0; k < jtol_burst_phases; ++k) {
            double phase = 2.0 * 3.14159265358979323846 * k / jtol_burst_phases;
            session.restore(codes);
            rudi::JitterPoint point = session.jitter_point(ppm, amplitude, trained.choice.eye, opening, jtol_rj_ui,
                                                           jtol_burst_bits, jtol_burst_first_bit, phase);
            burst_simulated += point.bits;
            log_point("burst", point, phase);
            pass = pass && point.pass;
            worst_ber = std::max(worst_ber, point.ber);
            errors += point.bit_errors;
        }
        note("burst, ppm " + real(ppm) + ", " + real(amplitude) + " UIpp: " + std::to_string(errors) +
             " bit errors over " + std::to_string(jtol_burst_phases) + " phases, worst BER estimate " +
             real(worst_ber) + (pass ? ", pass" : ", fail"));
        return pass;
    };

    auto search = [&](const std::string& name, double ppm, int& above,
                      const std::function<bool(double, double)>& measure) {
        rudi::AmplitudeSearch found = rudi::search_amplitude([&](double amplitude) { return measure(ppm, amplitude); },
                                                             jtol_step_uipp, jtol_top_uipp, jtol_refinements);
        for (double amplitude : found.passes_above_failure)
            note(name + ", ppm " + real(ppm) + ": " + real(amplitude) + " UIpp passed above the failure at " +
                 real(found.failure) + " UIpp, so the figure stays at " + real(found.tolerance) + " UIpp");
        above += static_cast<int>(found.passes_above_failure.size());
        return found.tolerance;
    };

    double settled_plus = search("settled", 200.0, settled_above, settled);
    double settled_minus = search("settled", -200.0, settled_above, settled);
    double burst_plus = search("burst", 200.0, burst_above, in_burst);
    double burst_minus = search("burst", -200.0, burst_above, in_burst);

    figure("jtol_plus200_uipp", settled_plus);
    figure("jtol_minus200_uipp", settled_minus);
    figure("jtol_burst_plus200_uipp", burst_plus);
    figure("jtol_burst_minus200_uipp", burst_minus);
    figure("jtol_passes_above_failure", settled_above + burst_above);
    figure("jtol_settled_bits_simulated", static_cast<double>(settled_simulated));
    figure("jtol_burst_bits_simulated", static_cast<double>(burst_simulated));
    figure("jtol_bits_simulated", static_cast<double>(settled_simulated + burst_simulated));
    figure("jtol_1mhz_uipp", std::min(settled_plus, settled_minus));
    figure("jtol_burst_1mhz_uipp", std::min(burst_plus, burst_minus));
    std::cout << "# method: sinusoidal jitter of 1 MHz on the sampling clocks with Gaussian random jitter of "
              << jtol_rj_ui << " UI rms, +200 and -200 ppm at the transmitter, the trained codes loaded before every "
                 "burst. A burst passes when no bit is wrong from its first judged bit and the error rate that its "
                 "recorded sampling phases give against the model eye opening at +-"
              << real(margin * 1e3) << " mV is at most " << jtol_ber
              << ". The amplitude steps by " << jtol_step_uipp << " UIpp to the first failure and is halved "
              << jtol_refinements << " times, then the next fine and coarse steps above the edge are run as well. "
                 "A pass above a failure is counted in jtol_passes_above_failure and never raises a figure\n";
    std::cout << "# method: jtol_1mhz_uipp (settled) judges bits " << jtol_settle_bits << " to "
              << settled_bits - 1 << " of one burst of " << settled_bits << " bits, " << jtol_periods
              << " jitter periods after the loop has settled\n";
    std::cout << "# method: jtol_burst_1mhz_uipp (in a burst) judges bits " << jtol_burst_first_bit << " to "
              << jtol_burst_bits - 1 << " of bursts of " << jtol_burst_bits
              << " bits from the held codes after a wake, failing when any of " << jtol_burst_phases
              << " jitter phases at the first bit fails\n";
    return 0;
}

int run_burst(const Options& options)
{
    rudi::TrainPlan plan = train_plan(options);
    rudi::LinkParams params = read_params(options, plan);
    std::string channel = channel_of(options);
    double power_active = params.power_active;
    if (options.has("power-active")) {
        power_active = options.number("power-active", 0.0);
        if (!(power_active > 0.0))
            throw rudi::InputError("--power-active: '" + options.text("power-active") + "' is not a positive power");
        note("power_active " + real(power_active * 1e3) + " mW from --power-active, in place of " +
             real(params.power_active * 1e3) + " mW from " + params.source);
    }

    // Train, then time the enables over one burst from SLEEP
    rudi::VerilatedLogic logic;
    rudi::LinkSession session(params, channel, logic, logic, static_cast<uint64_t>(options.integer("seed", 1)));
    rudi::Trained trained = train_lane(session, params, plan);
    int bits = energy_first_good_bit + energy_good_bits;
    rudi::AwakeBurst run = session.awake_burst(bits, energy_arm_lead);
    const rudi::BurstResult& burst = run.burst;
    if (!burst.slept || !burst.aligned || burst.alignment.bit_errors != 0 ||
        burst.events_after.cut_clocks != burst.events_before.cut_clocks)
        throw rudi::MeasureError("the timed burst did not pass: " +
                                 (burst.aligned ? std::to_string(burst.alignment.bit_errors) + " bit errors from bit " +
                                                      std::to_string(energy_first_good_bit)
                                                : burst.alignment_error) +
                                 (burst.slept ? "" : ", no SLEEP after the request"));
    auto after_bias = [&](double time) { return real((time - run.bias_rise) * 1e9) + " ns"; };
    note("after en_bias rose: arm at " + after_bias(run.arm_rise) + ", the wake edge at " +
         after_bias(run.edge_arrival) + ", the sleep request at " + after_bias(run.sleep_request) +
         " and the fall of en_bias at " + after_bias(run.bias_fall));

    double burst_time = energy_good_bits * params.ui;
    rudi::BurstEnergy energy = rudi::burst_energy(power_active, params.power_sleep, run.awake(), params.ui, burst_time);
    figure("power_active_mw", power_active * 1e3);
    figure("power_sleep_mw", params.power_sleep * 1e3);
    figure("awake_ns", run.awake() * 1e9);
    figure("bias_to_wake_edge_ns", (run.edge_arrival - run.bias_rise) * 1e9);
    figure("sleep_request_to_bias_off_ns", (run.bias_fall - run.sleep_request) * 1e9);
    figure("burst_us", energy.burst * 1e6);
    figure("period_us", energy.period * 1e6);
    figure("burst_pj_per_bit", energy.per_bit * 1e12);
    figure("active_pj_per_bit", energy.active_per_bit * 1e12);
    figure("burst_energy_ratio", energy.ratio);
    std::cout << "# method: awake time from the rise to the fall of en_bias on the Verilated logic over one burst "
                 "of "
              << bits << " bits from SLEEP (wake request, warm-up, arm " << energy_arm_lead * 1e9
              << " ns before the wake edge arrives, the burst, the sleep request once the word with the last bit has "
                 "come, the stop sequence). Energy per bit of bits "
              << energy_first_good_bit << " to " << bits - 1
              << " with one such burst every " << energy.period * 1e6 << " us, active power while awake and sleep "
                 "power for the rest, over active power times the UI\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || std::string(argv[1]) == "--help" || std::string(argv[1]) == "help") {
        std::cerr << usage_text;
        return argc < 2 ? 2 : 0;
    }
    std::string command = argv[1];
    try {
        if (command == "train")
            return run_train(Options(argc, argv, {"params", "channel", "trace", "seed", "dco-band", "dco-code"},
                                     {"freq-only"}));
        if (command == "eye")
            return run_eye(Options(argc, argv,
                                   {"params", "channel", "ctle-code", "dco-band", "dco-code", "sd-code", "vdd", "temp"}));
        if (command == "jtol")
            return run_jtol(Options(argc, argv, {"params", "channel", "seed", "points", "dco-band", "dco-code"}));
        if (command == "burst")
            return run_burst(
                Options(argc, argv, {"params", "channel", "seed", "dco-band", "dco-code", "power-active"}));
        std::cerr << "rudi_link: unknown command '" << command << "'\n" << usage_text;
        return 2;
    } catch (const rudi::InputError& error) {
        std::cerr << "rudi_link " << command << ": error: " << error.what() << '\n';
        return 2;
    } catch (const rudi::MeasureError& error) {
        std::cerr << "rudi_link " << command << ": failed: " << error.what() << '\n';
        return 3;
    } catch (const std::exception& error) {
        std::cerr << "rudi_link " << command << ": internal error: " << error.what() << '\n';
        return 1;
    }
}
