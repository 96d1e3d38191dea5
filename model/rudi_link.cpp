// RUDI link model tool
#include "link_energy.h"
#include "link_eye.h"
#include "link_jtol.h"
#include "link_logic.h"
#include "link_params.h"
#include "link_session.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* usage_text =
    "usage:\n"
    "  rudi_link train --params P.txt --channel long|short [--trace TRACE.csv] [--seed 1]\n"
    "  rudi_link eye --params P.txt --channel long|short --ctle-code C --dco-band B --dco-code D --sd-code S\n"
    "                [--vdd V] [--temp C]\n"
    "  rudi_link jtol --params P.txt --channel long|short [--seed 1] [--points JTOL.csv]\n"
    "  rudi_link burst --params P.txt\n";

constexpr double jtol_rj_ui = 0.02;
constexpr double jtol_ber = 1e-12;
constexpr int jtol_bits = 6000;
constexpr int jtol_settle_bits = 2000;
constexpr double jtol_step_uipp = 0.1;
constexpr double jtol_top_uipp = 4.0;
constexpr int jtol_refinements = 3;

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& known)
    {
        for (int i = 2; i < argc; ++i) {
            std::string name = argv[i];
            if (name.rfind("--", 0) != 0)
                throw rudi::InputError("unexpected argument '" + name + "'");
            name = name.substr(2);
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

// Eye of the chosen code and the train sequence on the Verilated logic
struct Trained {
    rudi::CodeChoice choice;
    rudi::TrainResult result;
};

Trained train_lane(rudi::LinkSession& session, const rudi::LinkParams& params)
{
    Trained trained;
    rudi::EyeSettings settings = rudi::model_eye_settings(params);
    trained.choice = rudi::best_ctle_code(params, session.channel(), settings, true);
    for (const auto& entry : trained.choice.eyes)
        note("ctle code " + std::to_string(entry.first) + ": model eye " +
             real(entry.second.height * 1e3) + " mV, " + real(entry.second.width_ui) + " UI");
    for (int code : trained.choice.skipped)
        note("ctle code " + std::to_string(code) + " has no start_latency record, so it is not chosen");
    note("chose ctle code " + std::to_string(trained.choice.ctle_code));

    session.power_up(trained.choice.ctle_code);
    trained.result = session.train();
    note("training took " + std::to_string(trained.result.bursts) + " bursts and " +
         real(trained.result.time * 1e6) + " us");
    if (!trained.result.trained)
        throw rudi::MeasureError("training did not finish (status " + std::to_string(trained.result.status) + ")");
    return trained;
}

void print_codes(const rudi::TrainResult& result)
{
    figure("ctle_code", result.codes.ctle_code);
    figure("dco_band", result.codes.dco_band);
    figure("dco_code", result.codes.dco_code);
    figure("sd_code", result.codes.sd_code);
    const char* names[8] = {"d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"};
    for (int k = 0; k < 8; ++k)
        figure(std::string("trim_") + names[k], result.trims[static_cast<size_t>(k)]);
    figure("offset_flags", result.offset_flags);
}

int run_train(const Options& options)
{
    rudi::LinkParams params = rudi::read_link_params(options.text("params"));
    std::string channel = channel_of(options);
    rudi::VerilatedLogic logic;
    rudi::LinkSession session(params, channel, logic, logic, static_cast<uint64_t>(options.integer("seed", 1)));
    session.start_trace(20e-9);
    Trained trained = train_lane(session, params);
    print_codes(trained.result);
    figure("training_time_us", trained.result.time * 1e6);

    if (options.has("trace")) {
        std::ofstream trace(options.text("trace"));
        trace << "# training trace of rudi_link train --params " << options.text("params") << " --channel "
              << channel << " (model)\n";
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
    rudi::LinkParams params = rudi::read_link_params(options.text("params"));
    std::string channel = channel_of(options);
    rudi::VerilatedLogic logic;
    rudi::LinkSession session(params, channel, logic, logic, static_cast<uint64_t>(options.integer("seed", 1)));
    Trained trained = train_lane(session, params);
    print_codes(trained.result);

    // Horizontal opening where the eye clears the residual offsets and the noise at the target rate
    double q = rudi::q_inverse(jtol_ber);
    double margin = 3.0 * params.ctle_offset_sigma + 0.5 * params.slicer_trim_step + q * params.slicer_noise_rms;
    rudi::EyeOpening opening = rudi::eye_opening(trained.choice.eye, margin);
    note("eye opening at +-" + real(margin * 1e3) + " mV: " + real(opening.left_ui) + " UI early, " +
         real(opening.right_ui) + " UI late of the centre");

    std::ofstream points_file;
    if (options.has("points")) {
        points_file.open(options.text("points"));
        points_file << "# jitter tolerance points of rudi_link jtol --params " << options.text("params")
                    << " --channel " << channel << " (model)\n";
        points_file << "ppm,amplitude_uipp,bits,recorded,bit_errors,ber,pass\n";
    }

    long bits_simulated = 0;
    double worst = jtol_top_uipp;
    for (double ppm : {200.0, -200.0}) {
        auto measure = [&](double amplitude) {
            rudi::JitterPoint point =
                session.jitter_point(ppm, amplitude, trained.choice.eye, opening, jtol_rj_ui, jtol_bits,
                                     jtol_settle_bits);
            bits_simulated += point.bits;
            note("ppm " + real(ppm) + ", " + real(amplitude) + " UIpp: " + std::to_string(point.bit_errors) +
                 " bit errors, BER estimate " + real(point.ber) + (point.pass ? ", pass" : ", fail"));
            if (points_file.is_open())
                points_file << ppm << ',' << amplitude << ',' << point.bits << ',' << point.recorded << ','
                            << point.bit_errors << ',' << point.ber << ',' << point.pass << '\n';
            return point.pass;
        };

        // Step up to the first failure, then halve the interval
        double passed = 0.0;
        double failed = -1.0;
        for (double amplitude = jtol_step_uipp; amplitude <= jtol_top_uipp + 1e-9; amplitude += jtol_step_uipp) {
            if (!measure(amplitude)) {
                failed = amplitude;
                break;
            }
            passed = amplitude;
        }
        if (failed > 0.0) {
            for (int k = 0; k < jtol_refinements; ++k) {
                double middle = 0.5 * (passed + failed);
                if (measure(middle))
                    passed = middle;
                else
                    failed = middle;
            }
        }
        figure(ppm > 0 ? "jtol_plus200_uipp" : "jtol_minus200_uipp", passed);
        worst = std::min(worst, passed);
    }

    std::cout << "# method: sinusoidal jitter of 1 MHz on the sampling clocks, +200 and -200 ppm at the "
                 "transmitter, each amplitude a burst of "
              << jtol_bits << " bits; sampling phase against the model eye centre recorded after bit "
              << jtol_settle_bits << ", widened by Gaussian random jitter of " << jtol_rj_ui
              << " UI rms and held against the eye opening at +-" << margin * 1e3
              << " mV; pass when no bit is wrong and the estimate is at most " << jtol_ber << "\n";
    figure("jtol_bits_simulated", static_cast<double>(bits_simulated));
    figure("jtol_1mhz_uipp", worst);
    return 0;
}

int run_burst(const Options& options)
{
    rudi::LinkParams params = rudi::read_link_params(options.text("params"));
    rudi::BurstEnergy energy = rudi::burst_energy(params.power_active, params.power_sleep, params.warmup, params.ui);
    figure("power_active_mw", params.power_active * 1e3);
    figure("power_sleep_mw", params.power_sleep * 1e3);
    figure("warmup_ns", params.warmup * 1e9);
    figure("wake_overhead_ns", energy.overhead * 1e9);
    figure("burst_us", energy.burst * 1e6);
    figure("period_us", energy.period * 1e6);
    figure("burst_pj_per_bit", energy.per_bit * 1e12);
    figure("active_pj_per_bit", energy.active_per_bit * 1e12);
    figure("burst_energy_ratio", energy.ratio);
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
            return run_train(Options(argc, argv, {"params", "channel", "trace", "seed"}));
        if (command == "eye")
            return run_eye(Options(argc, argv,
                                   {"params", "channel", "ctle-code", "dco-band", "dco-code", "sd-code", "vdd", "temp"}));
        if (command == "jtol")
            return run_jtol(Options(argc, argv, {"params", "channel", "seed", "points"}));
        if (command == "burst")
            return run_burst(Options(argc, argv, {"params"}));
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
