// RUDI measurement tool
#include "clock_measure.h"
#include "lane_compare.h"
#include "measure.h"
#include "pulse.h"
#include "pulse_width.h"
#include "start_model.h"
#include "start_path.h"
#include "offset_measure.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* usage_text =
    "usage:\n"
    "  rudi_measure words --clock CLK.txt --data D.txt [--threshold V] [--bits-per-word 8] [--out BITS.txt]\n"
    "  rudi_measure align --sent SENT.txt --received RX.txt --first 40 --last 127 [--max-offset 400]"
    " [--invert-check]\n"
    "  rudi_measure eye --wave V.txt --sent SENT.txt --t-wake T --ui 5e-10 --first 40 --last 127"
    " [--bins 100] [--max-delay-ui 40]\n"
    "  rudi_measure phase --clock CK.txt --t-wake T --ui 5e-10 --delay D --centre C --bits 40,127"
    " [--threshold V]\n"
    "  rudi_measure pulse (--ac AC.txt --pair K | --tran V.txt --t-edge T) --out PULSE.txt [--ui 5e-10]"
    " [--edge 6e-11] [--amplitude 2] [--step 3.125e-11] [--trim 0] [--tail-limit 0.01]"
    " [--steady-level V]\n"
    "  rudi_measure linear-eye --pulse PULSE.txt [--reference PULSE.txt] [--ui 5e-10] [--bins 128] [--baseline V]\n"
    "  rudi_measure start-latency --wave V.txt --clock CK.txt --after T [--threshold V]\n"
    "  rudi_measure eye-shift --wave V.txt --pulse PULSE.txt --baseline V --sent SENT.txt --t-wake T --ui 5e-10"
    " --first 40 --last 127 [--bins 100] [--max-delay-ui 16]\n"
    "  rudi_measure ring-cycles --clock CK.txt --after T --cycles N (--hz F | --points C:F,C:F.. --code C)"
    " [--threshold V]\n"
    "  rudi_measure offset --wave OFFSET.txt [--per-step 4] [--read-delay 1e-9] [--input-lead 5e-11]"
    " [--guard 5e-4] [--max-gap 6e-4] [--threshold V] [--search-only]\n"
    "  rudi_measure trim --clock CLK.txt --slicers Q0.txt,Q1.txt --trims 0,3 --ramp FROM,TO --tstop T"
    " [--read-delay 9e-10] [--guard 5e-4] [--max-gap 6e-4] [--threshold V]\n"
    "  rudi_measure thresholds --wave TRIM.txt [--read-delay 1e-9] [--input-lead 5e-11] [--guard 5e-4]"
    " [--max-gap 6e-4] [--threshold V]\n"
    "  rudi_measure decision --wave D.txt[,D2.txt..] [--smallest 9e-4] [--largest 1.1e-3] [--read-delay 1e-9]"
    " [--input-lead 5e-11] [--threshold V]\n"
    "  rudi_measure stats --values VALUES.txt\n"
    "  rudi_measure frequency --clock CK.txt --windows T0:T1[,T2:T3..] [--vector 0] [--threshold V]"
    " [--allow-stopped]\n"
    "  rudi_measure phase-frequency --clock CKS.txt --windows T0:T1[,T2:T3..] --phases N [--threshold V]"
    " [--allow-stopped]\n"
    "  rudi_measure phase-spacing --clock CKS.txt --windows T0:T1[,T2:T3..] [--threshold V]\n"
    "  rudi_measure cycles --clock CK.txt --after T --cycles N --settled T0:T1 [--vector 0] [--threshold V]\n"
    "  rudi_measure ppm --clock CK.txt --after T --reference REF.txt --reference-after T --cycles N"
    " [--vector 0] [--threshold V]\n"
    "  rudi_measure latency --input IN.txt --clock CK.txt --after T [--input-threshold 0] [--threshold V]"
    " [--reference-input IN.txt --reference-clock CK.txt --reference-after T]\n"
    "  rudi_measure settle --wave W.txt --from T [--to T] --band-ppm B --reference REF.txt"
    " --reference-window T0:T1 [--vector 0]\n"
    "  rudi_measure average --wave W.txt --from T0 --to T1 [--vector 0] [--scale S]\n"
    "  rudi_measure slope --x X1,X2 --y Y1,Y2 [--scale S]\n"
    "  rudi_measure crossing --x X1,X2 --y Y1,Y2 --level L [--full-scale S]\n"
    "  rudi_measure edgefit --clock CK.txt --after T [--before T] [--skip K] [--phases N] [--threshold V]\n"
    "  rudi_measure model-error --model-eye MV,UI --lane-eye MV,UI --model-phases P1,P2.. --lane-phases P1,P2..\n"
    "  rudi_measure arrival --wave W.txt --idle-end T [--vector 0] [--rise 0.1] [--swing-vectors 1,2..]\n"
    "  rudi_measure start-model --params P.txt --channel long|short --ctle-code C --sd-code S [--transistors T]\n"
    "  rudi_measure pulse-widths --wave W.txt[,W2.txt..] --supply V --from T0 --to T1 [--vectors 0|K,L..|all]"
    " [--half-periods H|H1,H2..] [--held-at T1,T2..]\n";

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& flags)
    {
        for (int i = 2; i < argc; ++i) {
            std::string name = argv[i];
            if (name.rfind("--", 0) != 0)
                throw rudi::InputError("unexpected argument '" + name + "'");
            name = name.substr(2);
            if (flags.count(name)) {
                flags_.insert(name);
            } else if (valued.count(name)) {
                if (i + 1 >= argc)
                    throw rudi::InputError("--" + name + " needs a value");
                values_[name] = argv[++i];
            } else {
                throw rudi::InputError("unknown option --" + name);
            }
        }
    }

    bool has(const std::string& name) const { return values_.count(name) || flags_.count(name); }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw rudi::InputError("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const { return to_number(name, text(name)); }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    int integer(const std::string& name) const { return to_integer(name, text(name)); }

    int integer(const std::string& name, int fallback) const { return has(name) ? integer(name) : fallback; }

    static double to_number(const std::string& name, const std::string& token)
    {
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(token.c_str(), &end);
        if (token.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw rudi::InputError("--" + name + ": '" + token + "' is not a number");
        return value;
    }

    static int to_integer(const std::string& name, const std::string& token)
    {
        errno = 0;
        char* end = nullptr;
        long value = std::strtol(token.c_str(), &end, 10);
        if (token.empty() || *end != '\0' || errno == ERANGE || value < -1000000000L || value > 1000000000L)
            throw rudi::InputError("--" + name + ": '" + token + "' is not an integer");
        return static_cast<int>(value);
    }

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

using Figures = std::vector<std::pair<std::string, std::string>>;

std::string integer_text(long value)
{
    return std::to_string(value);
}

std::string real_text(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

Figures run_words(const Options& options)
{
    std::string clock_path = options.text("clock");
    std::string data_path = options.text("data");
    int bits_per_word = options.integer("bits-per-word", 8);
    if (bits_per_word < 1)
        throw rudi::InputError("--bits-per-word must be at least 1");

    rudi::Waveform clock = rudi::read_wrdata(clock_path, 1);
    rudi::Waveform data = rudi::read_wrdata(data_path, bits_per_word);
    double threshold = options.number("threshold", 0.5 * clock.max_value());
    std::cerr << "words: threshold " << threshold << " V, " << clock.time.size() << " clock points\n";

    std::vector<int> bits = rudi::extract_words(clock, data, threshold, bits_per_word);
    if (options.has("out"))
        rudi::write_bits(options.text("out"), bits);
    return {{"words", integer_text(static_cast<long>(bits.size()) / bits_per_word)}};
}

Figures run_align(const Options& options)
{
    std::string sent_path = options.text("sent");
    std::string received_path = options.text("received");
    int first = options.integer("first");
    int last = options.integer("last");
    int max_offset = options.integer("max-offset", 400);

    std::vector<int> sent = rudi::read_bits(sent_path);
    std::vector<int> received = rudi::read_bits(received_path);
    std::cerr << "align: " << sent.size() << " sent and " << received.size() << " received bits\n";

    rudi::Alignment result = rudi::align_bits(sent, received, first, last, max_offset);
    Figures figures = {
        {"bits_matched", integer_text(result.bits_matched)},
        {"bits_compared", integer_text(result.bits_compared)},
        {"latency_bits", integer_text(result.latency_bits)},
        {"first_good_ui", integer_text(result.first_good_ui)},
        {"bit_errors", integer_text(result.bit_errors)},
    };
    if (options.has("invert-check"))
        figures.emplace_back("inverted_matches",
                             integer_text(rudi::best_inverted_matches(sent, received, first, last, max_offset)));
    return figures;
}

rudi::EyeSettings eye_settings(const Options& options, double max_delay_ui)
{
    rudi::EyeSettings settings;
    settings.t_wake = options.number("t-wake");
    settings.ui = options.number("ui");
    settings.first = options.integer("first");
    settings.last = options.integer("last");
    settings.bins = options.integer("bins", 100);
    settings.max_delay_ui = options.number("max-delay-ui", max_delay_ui);
    return settings;
}

// Items of a comma-separated option
std::vector<std::string> comma_items(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream list(text);
    for (std::string item; std::getline(list, item, ',');)
        items.push_back(item);
    return items;
}

Figures run_eye(const Options& options)
{
    std::string wave_path = options.text("wave");
    std::string sent_path = options.text("sent");
    rudi::EyeSettings settings = eye_settings(options, 40.0);

    rudi::Waveform wave = rudi::read_wrdata(wave_path, 1);
    std::vector<int> sent = rudi::read_bits(sent_path);
    std::cerr << "eye: " << wave.time.size() << " points, bits " << settings.first << ".." << settings.last
              << ", " << settings.bins << " bins\n";

    rudi::Eye eye = rudi::measure_eye(wave, sent, settings);
    return {
        {"eye_height_mv", real_text(eye.height * 1e3)},
        {"eye_width_ui", real_text(eye.width_ui)},
        {"eye_delay_s", real_text(eye.delay)},
        {"eye_centre_ui", real_text(eye.centre_ui)},
        {"eye_bits", integer_text(eye.bits)},
    };
}

Figures run_phase(const Options& options)
{
    std::string clock_path = options.text("clock");
    double t_wake = options.number("t-wake");
    double ui = options.number("ui");
    double delay = options.number("delay");
    double centre = options.number("centre");

    // Parse the bit list
    std::vector<int> bits;
    std::stringstream list(options.text("bits"));
    std::string item;
    while (std::getline(list, item, ',')) {
        int bit = Options::to_integer("bits", item);
        if (bit < 0)
            throw rudi::InputError("--bits: bit numbers must not be negative");
        bits.push_back(bit);
    }
    if (bits.empty())
        throw rudi::InputError("--bits lists no bit");

    rudi::Waveform clocks = rudi::read_wrdata(clock_path);
    double threshold = options.number("threshold", 0.5 * clocks.max_value());
    std::cerr << "phase: " << clocks.vectors.size() << " clock vectors, threshold " << threshold << " V\n";

    std::vector<double> phases = rudi::sampling_phases(clocks, threshold, t_wake, ui, delay, centre, bits);
    Figures figures;
    for (size_t i = 0; i < bits.size(); ++i)
        figures.emplace_back("sampling_phase_bit" + std::to_string(bits[i]) + "_ui", real_text(phases[i]));
    return figures;
}

Figures run_pulse(const Options& options)
{
    rudi::PulseSettings settings;
    settings.ui = options.number("ui", settings.ui);
    settings.edge = options.number("edge", settings.edge);
    settings.amplitude = options.number("amplitude", settings.amplitude);
    settings.step = options.number("step", settings.step);
    settings.trim = options.number("trim", 0.0);
    settings.tail_limit = options.number("tail-limit", settings.tail_limit);
    std::string out_path = options.text("out");
    if (options.has("ac") == options.has("tran"))
        throw rudi::InputError("give exactly one of --ac and --tran");
    if (options.has("steady-level") && !options.has("ac"))
        throw rudi::InputError("--steady-level needs --ac");

    // Transform or resample
    rudi::Pulse pulse;
    double gain = 1.0;
    if (options.has("ac")) {
        rudi::Response response = rudi::read_response(options.text("ac"), options.integer("pair"));
        std::cerr << "pulse: " << response.value.size() << " frequencies, " << response.step << " Hz apart\n";
        pulse = rudi::pulse_from_response(response, settings);

        // Scale to the measured steady swing
        if (options.has("steady-level")) {
            gain = rudi::large_signal_gain(response, options.number("steady-level"), settings.amplitude);
            std::cerr << "pulse: large-signal gain " << gain << "\n";
            pulse = rudi::scale_pulse(pulse, gain);
        }
    } else {
        rudi::Waveform wave = rudi::read_wrdata(options.text("tran"), 1);
        std::cerr << "pulse: " << wave.time.size() << " transient points\n";
        pulse = rudi::pulse_from_transient(wave, options.number("t-edge"), settings);
    }
    rudi::write_pulse(out_path, pulse);

    size_t peak = pulse.peak_index();
    double largest = 0.0;
    for (double value : pulse.values)
        if (std::fabs(value) > std::fabs(largest))
            largest = value;
    return {
        {"pulse_peak_v", real_text(pulse.values[peak])},
        {"pulse_peak_s", real_text(pulse.time(peak))},
        {"pulse_extreme_v", real_text(largest)},
        {"pulse_t0_s", real_text(pulse.t0)},
        {"pulse_step_s", real_text(pulse.step)},
        {"pulse_points", integer_text(static_cast<long>(pulse.values.size()))},
        {"large_signal_gain", real_text(gain)},
    };
}

Figures run_linear_eye(const Options& options)
{
    rudi::LinearEyeSettings settings;
    settings.ui = options.number("ui", settings.ui);
    settings.bins = options.integer("bins", settings.bins);
    if (options.has("baseline")) {
        settings.fixed_baseline = true;
        settings.baseline = options.number("baseline");
    }

    rudi::Pulse pulse = rudi::read_pulse(options.text("pulse"));
    std::cerr << "linear-eye: " << pulse.values.size() << " samples, " << settings.bins << " bins a UI\n";
    rudi::LinearEye eye = rudi::linear_eye(pulse, settings);
    Figures figures = {
        {"eye_height_v", real_text(eye.height)},
        {"eye_width_ui", real_text(eye.width_ui)},
        {"eye_centre_s", real_text(eye.centre)},
        {"eye_baseline_v", real_text(eye.baseline)},
    };

    // Compare with a reference pulse under the same settings
    if (options.has("reference")) {
        rudi::Pulse reference = rudi::read_pulse(options.text("reference"));
        rudi::LinearEye other = rudi::linear_eye(reference, settings);
        if (other.height <= 0.0 || other.width_ui <= 0.0)
            throw rudi::MeasureError("the reference eye is closed, so no error can be given against it");
        double peak = pulse.values[pulse.peak_index()];
        double reference_peak = reference.values[reference.peak_index()];
        figures.emplace_back("reference_eye_height_v", real_text(other.height));
        figures.emplace_back("reference_eye_width_ui", real_text(other.width_ui));
        figures.emplace_back("eye_height_error_pct", real_text(100.0 * (eye.height - other.height) / other.height));
        figures.emplace_back("eye_width_error_pct", real_text(100.0 * (eye.width_ui - other.width_ui) / other.width_ui));
        figures.emplace_back("peak_error_pct", real_text(100.0 * (peak - reference_peak) / std::fabs(reference_peak)));
        figures.emplace_back("centre_difference_s", real_text(eye.centre - other.centre));
    }
    return figures;
}

Figures run_start_latency(const Options& options)
{
    rudi::Waveform input = rudi::read_wrdata(options.text("wave"), 1);
    rudi::Waveform clock = rudi::read_wrdata(options.text("clock"), 1);
    double threshold = options.number("threshold", 0.5 * clock.max_value());
    std::cerr << "start-latency: clock threshold " << threshold << " V\n";
    rudi::StartLatency result = rudi::start_latency(input, clock, threshold, options.number("after"));
    return {
        {"crossing_s", real_text(result.crossing)},
        {"clock_edge_s", real_text(result.clock_edge)},
        {"start_latency_s", real_text(result.latency)},
    };
}

Figures run_eye_shift(const Options& options)
{
    rudi::EyeSettings settings = eye_settings(options, 16.0);
    rudi::Waveform wave = rudi::read_wrdata(options.text("wave"), 1);
    rudi::Pulse pulse = rudi::read_pulse(options.text("pulse"));
    std::vector<int> sent = rudi::read_bits(options.text("sent"));
    double baseline = options.number("baseline");
    std::cerr << "eye-shift: bits " << settings.first << ".." << settings.last << ", baseline " << baseline << " V\n";

    rudi::EyeShift result = rudi::eye_shift(wave, pulse, baseline, sent, settings);
    auto centre = [&settings](const rudi::Eye& eye) { return eye.delay + eye.centre_ui * settings.ui; };
    return {
        {"transient_centre_s", real_text(centre(result.transient))},
        {"linear_centre_s", real_text(centre(result.linear))},
        {"transient_eye_height_mv", real_text(result.transient.height * 1e3)},
        {"linear_eye_height_mv", real_text(result.linear.height * 1e3)},
        {"eye_shift_s", real_text(result.shift)},
    };
}

Figures run_ring_cycles(const Options& options)
{
    rudi::Waveform clock = rudi::read_wrdata(options.text("clock"), 1);
    double threshold = options.number("threshold", 0.5 * clock.max_value());
    int cycles = options.integer("cycles");

    // Reference frequency, given or taken between table points
    if (options.has("hz") == options.has("points"))
        throw rudi::InputError("give either --hz or --points with --code");
    double hz = 0.0;
    if (options.has("hz")) {
        hz = options.number("hz");
    } else {
        std::vector<std::pair<int, double>> points;
        for (const std::string& item : comma_items(options.text("points"))) {
            size_t colon = item.find(':');
            if (colon == std::string::npos)
                throw rudi::InputError("--points: '" + item + "' is not CODE:HZ");
            points.emplace_back(Options::to_integer("points", item.substr(0, colon)),
                                Options::to_number("points", item.substr(colon + 1)));
        }
        hz = rudi::code_frequency(points, options.integer("code"));
    }
    std::vector<double> ratios = rudi::cycle_ratios(clock, threshold, options.number("after"), cycles, hz);
    std::cerr << "ring-cycles: " << cycles << " cycles against " << hz << " Hz, threshold " << threshold << " V\n";
    Figures figures = {{"reference_hz", real_text(hz)}};
    for (size_t k = 0; k < ratios.size(); ++k)
        figures.emplace_back("ratio_" + std::to_string(k + 1), real_text(ratios[k]));
    return figures;
}

std::vector<std::string> split_list(const Options& options, const std::string& name, size_t count)
{
    std::vector<std::string> items = comma_items(options.text(name));
    if (items.size() != count)
        throw rudi::InputError("--" + name + " needs " + std::to_string(count) + " comma-separated items");
    return items;
}

rudi::ThresholdSettings threshold_settings(const Options& options)
{
    rudi::ThresholdSettings settings;
    settings.guard = options.number("guard", settings.guard);
    settings.max_gap = options.number("max-gap", settings.max_gap);
    if (settings.guard < 0.0 || settings.max_gap <= 0.0)
        throw rudi::InputError("--guard must not be negative and --max-gap must be positive");
    return settings;
}

Figures run_offset(const Options& options)
{
    rudi::DecisionSettings decision_settings;
    decision_settings.threshold = options.number("threshold", 0.0);
    decision_settings.read_delay = options.number("read-delay", decision_settings.read_delay);
    decision_settings.input_lead = options.number("input-lead", decision_settings.input_lead);
    int per_step = options.integer("per-step", 4);

    rudi::Waveform record = rudi::read_wrdata(options.text("wave"));
    std::vector<rudi::Decision> decisions = rudi::record_decisions(record, decision_settings);
    std::cerr << "offset: " << decisions.size() << " decisions\n";

    if (options.has("search-only")) {
        rudi::SearchResult search = rudi::measure_search(decisions, per_step);
        return {
            {"trim_code", integer_text(search.calibration.trim)},
            {"trim_out_of_range", integer_text(search.calibration.out_of_range ? 1 : 0)},
            {"search_steps", integer_text(search.calibration.steps)},
            {"search_input_mv", real_text(search.input_mean * 1e3)},
            {"decisions", integer_text(search.decisions)},
        };
    }

    rudi::SlicerOffset result = rudi::measure_slicer_offset(decisions, per_step, threshold_settings(options));
    std::cerr << "offset: calibration chose trim " << result.calibration.trim << " in "
              << result.calibration.steps << " steps\n";
    return {
        {"offset_raw_mv", real_text(result.raw.offset * 1e3)},
        {"offset_trimmed_mv", real_text(result.trimmed.offset * 1e3)},
        {"memory_raw_mv", real_text(result.raw.memory * 1e3)},
        {"memory_trimmed_mv", real_text(result.trimmed.memory * 1e3)},
        {"centre_raw_mv", real_text(result.raw.centre * 1e3)},
        {"centre_trimmed_mv", real_text(result.trimmed.centre * 1e3)},
        {"trim_code", integer_text(result.calibration.trim)},
        {"trim_out_of_range", integer_text(result.calibration.out_of_range ? 1 : 0)},
        {"search_steps", integer_text(result.calibration.steps)},
        {"decisions", integer_text(result.decisions)},
    };
}

Figures run_trim(const Options& options)
{
    rudi::DecisionSettings decision_settings;
    decision_settings.threshold = options.number("threshold", 0.0);
    decision_settings.read_delay = options.number("read-delay", 0.9e-9);
    decision_settings.input_lead = 0.0;
    std::vector<std::string> slicers = split_list(options, "slicers", 2);
    std::vector<std::string> trims = split_list(options, "trims", 2);
    std::vector<std::string> ramp = split_list(options, "ramp", 2);
    double from = Options::to_number("ramp", ramp[0]);
    double to = Options::to_number("ramp", ramp[1]);
    double tstop = options.number("tstop");
    if (Options::to_integer("trims", trims[0]) != 0)
        throw rudi::InputError("--trims must start with 0");
    int other_trim = Options::to_integer("trims", trims[1]);

    // Thresholds of the two slicers on the same ramp
    rudi::Waveform clock = rudi::read_wrdata(options.text("clock"), 1);
    std::vector<rudi::Threshold> thresholds;
    for (const auto& path : slicers) {
        rudi::Waveform q = rudi::read_wrdata(path, 1);
        auto decisions = rudi::ramp_decisions(clock, q, from, to, tstop, decision_settings);
        thresholds.push_back(rudi::find_threshold(decisions, threshold_settings(options)));
        std::cerr << "trim: " << path << ": threshold " << thresholds.back().centre * 1e3 << " mV over "
                  << decisions.size() << " decisions\n";
    }

    rudi::TrimChoice choice = rudi::choose_trim(thresholds[0], thresholds[1], other_trim);
    return {
        {"offset_mv", real_text(choice.offset * 1e3)},
        {"step_mv", real_text(choice.step * 1e3)},
        {"trim", integer_text(choice.trim)},
        {"memory_mv", real_text(std::max(thresholds[0].memory, thresholds[1].memory) * 1e3)},
    };
}

Figures run_thresholds(const Options& options)
{
    rudi::DecisionSettings decision_settings;
    decision_settings.threshold = options.number("threshold", 0.0);
    decision_settings.read_delay = options.number("read-delay", decision_settings.read_delay);
    decision_settings.input_lead = options.number("input-lead", decision_settings.input_lead);

    rudi::Waveform record = rudi::read_wrdata(options.text("wave"));
    std::vector<rudi::Decision> decisions = rudi::record_decisions(record, decision_settings);
    std::cerr << "thresholds: " << decisions.size() << " decisions\n";
    rudi::TrimSpan span = rudi::trim_span(decisions, threshold_settings(options));
    return {
        {"trim_step_mv", real_text(span.step * 1e3)},
        {"trim_range_mv", real_text(span.range * 1e3)},
        {"threshold_zero_mv", real_text(span.at_zero.centre * 1e3)},
        {"threshold_positive_mv", real_text(span.at_positive.centre * 1e3)},
        {"threshold_negative_mv", real_text(span.at_negative.centre * 1e3)},
        {"memory_mv", real_text(std::max({span.at_zero.memory, span.at_positive.memory, span.at_negative.memory}) *
                                1e3)},
    };
}

Figures run_decision(const Options& options)
{
    rudi::DecisionTimeSettings settings;
    settings.decision.threshold = options.number("threshold", 0.0);
    settings.decision.read_delay = options.number("read-delay", settings.decision.read_delay);
    settings.decision.input_lead = options.number("input-lead", settings.decision.input_lead);
    settings.smallest = options.number("smallest", settings.smallest);
    settings.largest = options.number("largest", settings.largest);

    std::vector<rudi::Waveform> records;
    for (const std::string& path : comma_items(options.text("wave")))
        records.push_back(rudi::read_wrdata(path));
    rudi::DecisionTime timing = rudi::decision_time(records, settings);
    std::cerr << "decision: " << timing.decisions << " small-input decisions, " << timing.reversals
              << " reversals\n";
    return {
        {"clk_to_q_ps", real_text(std::max(timing.rise, timing.fall) * 1e12)},
        {"clk_to_q_rise_ps", real_text(timing.rise * 1e12)},
        {"clk_to_q_fall_ps", real_text(timing.fall * 1e12)},
        {"resolve_ps", real_text(timing.resolve * 1e12)},
        {"decisions", integer_text(timing.decisions)},
        {"reversals", integer_text(timing.reversals)},
    };
}

Figures run_stats(const Options& options)
{
    std::vector<double> values = rudi::read_values(options.text("values"));
    rudi::Statistics result = rudi::summarise(values);
    return {
        {"count", integer_text(result.count)},
        {"mean", real_text(result.mean)},
        {"sigma", real_text(result.sigma)},
        {"worst", real_text(result.worst)},
    };
}

// Pairs "from:to" separated by commas
std::vector<std::pair<double, double>> windows(const std::string& name, const std::string& list)
{
    std::vector<std::pair<double, double>> result;
    std::stringstream items(list);
    std::string item;
    while (std::getline(items, item, ',')) {
        size_t colon = item.find(':');
        if (colon == std::string::npos)
            throw rudi::InputError("--" + name + ": '" + item + "' is not FROM:TO");
        double from = Options::to_number(name, item.substr(0, colon));
        double to = Options::to_number(name, item.substr(colon + 1));
        if (!(to > from))
            throw rudi::InputError("--" + name + ": window '" + item + "' is empty");
        result.emplace_back(from, to);
    }
    if (result.empty())
        throw rudi::InputError("--" + name + " lists no window");
    return result;
}

// Two numbers separated by a comma
std::pair<double, double> number_pair(const Options& options, const std::string& name)
{
    std::string list = options.text(name);
    size_t comma = list.find(',');
    if (comma == std::string::npos || list.find(',', comma + 1) != std::string::npos)
        throw rudi::InputError("--" + name + ": '" + list + "' is not two numbers A,B");
    return {Options::to_number(name, list.substr(0, comma)), Options::to_number(name, list.substr(comma + 1))};
}

std::vector<double> clock_edges(const Options& options, const std::string& key, rudi::Waveform& wave)
{
    wave = rudi::read_wrdata(options.text(key));
    int vector = options.integer("vector", 0);
    double threshold = options.number("threshold", 0.5 * wave.max_value());
    return rudi::rising_edges(wave, vector, threshold);
}

// Frequency, edges and drift of each window; a stopped window gives its edge count alone where allowed
template <typename Fit>
Figures window_figures(const std::string& name, const std::vector<std::pair<double, double>>& list,
                       bool allow_stopped, const std::vector<std::vector<double>>& phases, Fit fit_window)
{
    Figures figures;
    for (size_t i = 0; i < list.size(); ++i) {
        std::string index = std::to_string(i);
        rudi::FrequencyFit fit;
        try {
            fit = fit_window(list[i].first, list[i].second);
        } catch (const rudi::MeasureError& error) {
            if (!allow_stopped)
                throw;
            std::cerr << name << ": window " << index << ": " << error.what() << '\n';
            fit.edges = 0;
            for (const std::vector<double>& edges : phases)
                for (double edge : edges)
                    fit.edges += edge >= list[i].first && edge <= list[i].second;
        }
        figures.emplace_back("frequency_hz_" + index, real_text(fit.frequency));
        figures.emplace_back("edges_" + index, integer_text(fit.edges));
        figures.emplace_back("drift_ppm_" + index, real_text(fit.drift_ppm));
    }
    return figures;
}

Figures run_frequency(const Options& options)
{
    rudi::Waveform clock;
    std::vector<double> edges = clock_edges(options, "clock", clock);
    auto list = windows("windows", options.text("windows"));
    std::cerr << "frequency: " << edges.size() << " rising edges, " << list.size() << " windows\n";

    return window_figures("frequency", list, options.has("allow-stopped"), {edges},
                          [&](double begin, double end) { return rudi::fit_frequency(edges, begin, end); });
}

Figures run_phase_frequency(const Options& options)
{
    rudi::Waveform clocks = rudi::read_wrdata(options.text("clock"));
    int count = options.integer("phases");
    double threshold = options.number("threshold", 0.5 * clocks.max_value());
    if (count < 1 || count > static_cast<int>(clocks.vectors.size()))
        throw rudi::InputError(clocks.source + ": --phases " + std::to_string(count) + " but it holds " +
                               std::to_string(clocks.vectors.size()) + " vectors");
    std::vector<std::vector<double>> phases;
    for (int k = 0; k < count; ++k)
        phases.push_back(rudi::rising_edges(clocks, k, threshold));
    auto list = windows("windows", options.text("windows"));
    return window_figures("phase-frequency", list, options.has("allow-stopped"), phases,
                          [&](double begin, double end) { return rudi::fit_phase_frequency(phases, begin, end); });
}

Figures run_phase_spacing(const Options& options)
{
    rudi::Waveform clocks = rudi::read_wrdata(options.text("clock"));
    double threshold = options.number("threshold", 0.5 * clocks.max_value());
    std::vector<std::vector<double>> phases;
    for (size_t k = 0; k < clocks.vectors.size(); ++k)
        phases.push_back(rudi::rising_edges(clocks, static_cast<int>(k), threshold));

    Figures figures;
    double worst = 0.0;
    size_t worst_window = 0;
    auto list = windows("windows", options.text("windows"));
    for (size_t i = 0; i < list.size(); ++i) {
        rudi::PhaseSpacing spacing = rudi::phase_spacing(phases, list[i].first, list[i].second);
        std::string index = std::to_string(i);
        std::cerr << "phase-spacing: window " << index << ", " << spacing.cycles << " cycles of "
                  << spacing.period << " s, mean offsets (ps)";
        for (double error : spacing.mean_error)
            std::cerr << ' ' << error * 1e12;
        std::cerr << '\n';
        figures.emplace_back("period_s_" + index, real_text(spacing.period));
        figures.emplace_back("cycles_" + index, integer_text(spacing.cycles));
        figures.emplace_back("error_ps_" + index, real_text(spacing.worst_error * 1e12));
        figures.emplace_back("worst_phase_" + index, integer_text(spacing.worst_phase));
        if (i == 0 || std::fabs(spacing.worst_error) > worst) {
            worst = std::fabs(spacing.worst_error);
            worst_window = i;
        }
    }
    figures.emplace_back("error_ps_magnitude", real_text(worst * 1e12));
    figures.emplace_back("worst_window", integer_text(static_cast<long>(worst_window)));
    return figures;
}

Figures run_cycles(const Options& options)
{
    rudi::Waveform clock;
    std::vector<double> edges = clock_edges(options, "clock", clock);
    double after = options.number("after");
    int count = options.integer("cycles");
    auto settled = windows("settled", options.text("settled"));
    if (settled.size() != 1)
        throw rudi::InputError("--settled takes one window");

    rudi::FrequencyFit fit = rudi::fit_frequency(edges, settled[0].first, settled[0].second);
    std::vector<double> periods = rudi::cycle_periods(edges, after, count);
    std::cerr << "cycles: " << count << " cycles after " << after << " s, settled over " << fit.edges << " edges\n";

    Figures figures = {{"settled_period_s", real_text(1.0 / fit.frequency)}};
    for (int k = 0; k < count; ++k) {
        std::string index = std::to_string(k + 1);
        figures.emplace_back("period_s_" + index, real_text(periods[k]));
        figures.emplace_back("ratio_" + index, real_text(periods[k] * fit.frequency));
    }
    return figures;
}

Figures run_ppm(const Options& options)
{
    rudi::Waveform clock;
    rudi::Waveform reference;
    std::vector<double> edges = clock_edges(options, "clock", clock);
    std::vector<double> reference_edges = clock_edges(options, "reference", reference);
    int count = options.integer("cycles");

    double frequency = rudi::start_frequency(edges, options.number("after"), count);
    double reference_frequency = rudi::start_frequency(reference_edges, options.number("reference-after"), count);
    double error = rudi::error_ppm(frequency, reference_frequency);
    std::cerr << "ppm: " << count << " cycles, " << frequency << " Hz against " << reference_frequency << " Hz\n";
    return {
        {"frequency_hz", real_text(frequency)},
        {"reference_frequency_hz", real_text(reference_frequency)},
        {"error_ppm", real_text(error)},
        {"error_ppm_magnitude", real_text(std::fabs(error))},
    };
}

rudi::Latency latency_of(const Options& options, const std::string& prefix)
{
    rudi::Waveform input = rudi::read_wrdata(options.text(prefix + "input"), 1);
    rudi::Waveform clock = rudi::read_wrdata(options.text(prefix + "clock"));
    double threshold = options.number("threshold", 0.5 * clock.max_value());
    std::vector<double> edges = rudi::rising_edges(clock, 0, threshold);
    return rudi::start_latency(input, 0, options.number("input-threshold", 0.0), edges,
                               options.number(prefix + "after"));
}

Figures run_latency(const Options& options)
{
    rudi::Latency latency = latency_of(options, "");
    std::cerr << "latency: input crosses at " << latency.crossing << " s, clock rises at " << latency.edge << " s\n";
    Figures figures = {
        {"latency_s", real_text(latency.latency)},
        {"crossing_s", real_text(latency.crossing)},
        {"edge_s", real_text(latency.edge)},
    };
    if (options.has("reference-input")) {
        rudi::Latency reference = latency_of(options, "reference-");
        double error = latency.latency - reference.latency;
        figures.emplace_back("reference_latency_s", real_text(reference.latency));
        figures.emplace_back("reference_crossing_s", real_text(reference.crossing));
        figures.emplace_back("latency_error_s", real_text(error));
        figures.emplace_back("latency_error_ps_magnitude", real_text(std::fabs(error) * 1e12));
    }
    return figures;
}

Figures run_settle(const Options& options)
{
    int vector = options.integer("vector", 0);
    rudi::Waveform wave = rudi::read_wrdata(options.text("wave"));
    rudi::Waveform reference = rudi::read_wrdata(options.text("reference"));
    auto window = windows("reference-window", options.text("reference-window"));
    if (window.size() != 1)
        throw rudi::InputError("--reference-window takes one window");
    if (vector < 0 || vector >= static_cast<int>(wave.vectors.size()) ||
        vector >= static_cast<int>(reference.vectors.size()))
        throw rudi::InputError("--vector " + std::to_string(vector) + " is not in both files");

    double settled = rudi::window_average(reference.time, reference.vectors[vector], window[0].first, window[0].second);

    // Judge only the samples up to --to
    std::vector<double> time;
    std::vector<double> value;
    double to = options.number("to", wave.time.back());
    for (size_t i = 0; i < wave.time.size() && wave.time[i] <= to; ++i) {
        time.push_back(wave.time[i]);
        value.push_back(wave.vectors[vector][i]);
    }
    rudi::Settling result = rudi::settling_time(time, value, options.number("from"), settled,
                                                options.number("band-ppm"));
    std::cerr << "settle: settled value " << settled << (result.settled ? "" : ", still outside the band at the end")
              << '\n';
    return {
        {"settle_s", real_text(result.time)},
        {"settled", integer_text(result.settled ? 1 : 0)},
        {"settled_value", real_text(settled)},
        {"final_error_ppm", real_text(result.final_error_ppm)},
    };
}

Figures run_average(const Options& options)
{
    int vector = options.integer("vector", 0);
    rudi::Waveform wave = rudi::read_wrdata(options.text("wave"));
    if (vector < 0 || vector >= static_cast<int>(wave.vectors.size()))
        throw rudi::InputError("--vector " + std::to_string(vector) + " is not in " + wave.source);
    double average = rudi::window_average(wave.time, wave.vectors[vector], options.number("from"), options.number("to"));
    return {{"average", real_text(average * options.number("scale", 1.0))}};
}

std::vector<double> number_list(const Options& options, const std::string& name)
{
    std::vector<double> values;
    for (const std::string& item : comma_items(options.text(name)))
        values.push_back(Options::to_number(name, item));
    if (values.empty())
        throw rudi::InputError("--" + name + " is empty");
    return values;
}

Figures run_pulse_widths(const Options& options)
{
    // every listed vector of every listed wave, in that order
    std::vector<std::string> paths = comma_items(options.text("wave"));
    std::string vectors = options.has("vectors") ? options.text("vectors") : "0";
    double supply = options.number("supply");
    double from = options.number("from");
    double to = options.number("to");
    std::vector<double> instants = options.has("held-at") ? number_list(options, "held-at") : std::vector<double>();
    std::vector<rudi::PulseWidths> clocks;
    std::vector<std::string> states(instants.size());
    for (const std::string& path : paths) {
        rudi::Waveform wave = rudi::read_wrdata(path);
        std::vector<int> chosen;
        if (vectors == "all") {
            for (size_t k = 0; k < wave.vectors.size(); ++k)
                chosen.push_back(static_cast<int>(k));
        } else {
            for (const std::string& item : comma_items(vectors))
                chosen.push_back(Options::to_integer("vectors", item));
        }
        for (int vector : chosen) {
            if (vector < 0 || vector >= static_cast<int>(wave.vectors.size()))
                throw rudi::InputError("--vectors " + std::to_string(vector) + " is not in " + wave.source);
            clocks.push_back(rudi::pulse_widths(wave.time, wave.vectors[vector], supply, from, to));
            std::vector<int> held = rudi::levels_at(wave.time, wave.vectors[vector], supply, instants);
            for (size_t k = 0; k < held.size(); ++k)
                states[k] += held[k] ? '1' : '0';
        }
    }

    // one half period for every clock, or one a clock
    std::vector<double> half_periods;
    if (options.has("half-periods")) {
        half_periods = number_list(options, "half-periods");
        if (half_periods.size() == 1)
            half_periods.assign(clocks.size(), half_periods.front());
    }
    rudi::PulseWorst worst = rudi::worst_pulses(clocks, half_periods);
    std::cerr << "pulse-widths: " << clocks.size() << " clocks in " << paths.size() << " waves\n";
    for (size_t k = 0; k < states.size(); ++k)
        std::cerr << "pulse-widths: levels at " << instants[k] << " s: " << states[k] << "\n";

    Figures figures;
    if (clocks.size() == 1) {
        const rudi::PulseWidths& widths = clocks.front();
        figures = {
            {"high_pulses", integer_text(widths.high_pulses)},
            {"low_pulses", integer_text(widths.low_pulses)},
            {"narrowest_high_s", real_text(widths.narrowest_high)},
            {"narrowest_high_at_s", real_text(widths.narrowest_high_at)},
            {"narrowest_low_s", real_text(widths.narrowest_low)},
            {"narrowest_low_at_s", real_text(widths.narrowest_low_at)},
            {"median_high_s", real_text(widths.median_high)},
            {"median_low_s", real_text(widths.median_low)},
            {"final_level", integer_text(widths.final_level)},
        };
    }
    figures.emplace_back("narrowest_pulse_s", real_text(worst.narrowest));
    figures.emplace_back("narrowest_item", integer_text(worst.narrowest_item));
    figures.emplace_back("narrowest_ratio", real_text(worst.ratio));
    figures.emplace_back("narrowest_ratio_item", integer_text(worst.ratio_item));
    if (!half_periods.empty()) {
        figures.emplace_back("nominal_ratio", real_text(worst.nominal_ratio));
        figures.emplace_back("nominal_ratio_item", integer_text(worst.nominal_item));
    }
    figures.emplace_back("runts", integer_text(worst.runts));
    figures.emplace_back("final_levels", integer_text(worst.final_levels));
    if (!instants.empty()) {
        std::set<std::string> distinct(states.begin(), states.end());
        figures.emplace_back("held_states", integer_text(static_cast<int>(distinct.size())));
        if (clocks.size() > 62)
            throw rudi::InputError("--held-at reads at most 62 clocks");
        for (size_t k = 0; k < states.size(); ++k)
            figures.emplace_back("held_state_" + std::to_string(k), integer_text(std::stol(states[k], nullptr, 2)));
    }
    return figures;
}

Figures run_crossing(const Options& options)
{
    auto x = number_pair(options, "x");
    auto y = number_pair(options, "y");
    double level = options.number("level");
    double full_scale = options.number("full-scale", 1.0);
    if (!(full_scale > 0.0))
        throw rudi::InputError("--full-scale must be positive");
    rudi::Crossing crossing = rudi::line_crossing(x.first, y.first, x.second, y.second, level);
    return {
        {"crossing_x", real_text(crossing.x)},
        {"position", real_text(crossing.x / full_scale)},
        {"between", integer_text(crossing.between ? 1 : 0)},
    };
}

Figures run_slope(const Options& options)
{
    auto x = number_pair(options, "x");
    auto y = number_pair(options, "y");
    double scale = options.number("scale", 1.0);
    rudi::Slope slope = rudi::two_point_slope(x.first, y.first, x.second, y.second);
    return {
        {"slope", real_text(slope.slope * scale)},
        {"slope_magnitude", real_text(std::fabs(slope.slope * scale))},
        {"relative_ppm", real_text(slope.relative_ppm)},
        {"relative_ppm_magnitude", real_text(std::fabs(slope.relative_ppm))},
    };
}

Figures run_edgefit(const Options& options)
{
    rudi::Waveform clocks = rudi::read_wrdata(options.text("clock"));
    double threshold = options.number("threshold", 0.5 * clocks.max_value());
    double after = options.number("after");
    double before = options.number("before", std::numeric_limits<double>::infinity());
    int phases = options.integer("phases", 1);
    int skip = options.integer("skip", 0);
    if (phases < 1)
        throw rudi::InputError("--phases must be at least 1");
    if (skip < 0)
        throw rudi::InputError("--skip must not be negative");

    // Merge the edges of every vector
    std::vector<double> edges;
    for (size_t k = 0; k < clocks.vectors.size(); ++k)
        for (double edge : rudi::rising_edges(clocks, static_cast<int>(k), threshold))
            if (edge > after && edge < before)
                edges.push_back(edge);
    std::sort(edges.begin(), edges.end());
    if (static_cast<int>(edges.size()) <= skip)
        throw rudi::MeasureError(clocks.source + ": " + std::to_string(edges.size()) + " edges after " +
                                 real_text(after) + " s, none left after skipping " + std::to_string(skip));
    edges.erase(edges.begin(), edges.begin() + skip);

    rudi::EdgeLine line = rudi::fit_edge_line(edges);
    return {
        {"first_edge_s", real_text(line.first)},
        {"spacing_s", real_text(line.spacing)},
        {"residual_s", real_text(line.residual)},
        {"edges", integer_text(static_cast<long>(edges.size()))},
        {"frequency_hz", real_text(1.0 / (phases * line.spacing))},
    };
}

Figures run_model_error(const Options& options)
{
    auto eye_of = [&](const std::string& prefix) {
        std::vector<double> eye = number_list(options, prefix + "-eye");
        if (eye.size() != 2)
            throw rudi::InputError("--" + prefix + "-eye needs the height in mV and the width in UI");
        rudi::EyeSummary summary;
        summary.height = eye[0];
        summary.width_ui = eye[1];
        summary.phases_ui = number_list(options, prefix + "-phases");
        return summary;
    };
    rudi::EyeSummary model = eye_of("model");
    rudi::EyeSummary lane = eye_of("lane");
    rudi::ModelError error = rudi::compare_with_lane(model, lane);
    std::cerr << "model-error: largest phase difference at listed bit " << error.phase_index + 1 << " of "
              << lane.phases_ui.size() << '\n';
    return {
        {"model_eye_height_error_pct", real_text(error.height_pct)},
        {"model_eye_width_error_pct", real_text(error.width_pct)},
        {"model_phase_error_ui", real_text(error.phase_ui)},
    };
}

Figures run_arrival(const Options& options)
{
    rudi::Waveform wave = rudi::read_wrdata(options.text("wave"));
    std::vector<int> swing_vectors;
    if (options.has("swing-vectors"))
        for (double value : number_list(options, "swing-vectors")) {
            if (value != std::floor(value))
                throw rudi::InputError("--swing-vectors takes vector numbers, not " + real_text(value));
            swing_vectors.push_back(static_cast<int>(value));
        }
    rudi::WakeArrival arrival = rudi::wake_arrival(wave, options.integer("vector", 0), options.number("idle-end"),
                                                   options.number("rise", 0.1), swing_vectors);
    Figures figures = {{"arrival_s", real_text(arrival.time)}};
    for (size_t k = 0; k < swing_vectors.size(); ++k)
        figures.emplace_back("swing_" + std::to_string(swing_vectors[k]) + "_v", real_text(arrival.swings[k]));
    return figures;
}

Figures run_start_model(const Options& options)
{
    rudi::LinkParams params = rudi::read_link_params(options.text("params"));
    std::string channel = options.text("channel");
    int ctle_code = options.integer("ctle-code");
    int sd_code = options.integer("sd-code");

    // timing of the file's pulse and the model's latency
    rudi::PulseTiming timing = rudi::pulse_timing(params, channel, ctle_code);
    Figures figures = {
        {"pulse_t0_s", real_text(timing.t0)},
        {"pulse_peak_s", real_text(timing.peak)},
        {"model_start_latency_s", real_text(rudi::model_start_latency(params, channel, ctle_code, sd_code))},
    };

    // error against a transistor run
    if (options.has("transistors")) {
        rudi::StartModelCheck check =
            rudi::start_model_check(params, channel, ctle_code, sd_code, options.number("transistors"));
        figures.emplace_back("transistor_start_latency_s", real_text(check.transistors));
        figures.emplace_back("model_start_error_ps", real_text(check.error * 1e12));
    }
    return figures;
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
        Figures figures;
        if (command == "words") {
            figures = run_words(Options(argc, argv, {"clock", "data", "threshold", "bits-per-word", "out"}, {}));
        } else if (command == "align") {
            figures = run_align(
                Options(argc, argv, {"sent", "received", "first", "last", "max-offset"}, {"invert-check"}));
        } else if (command == "eye") {
            figures = run_eye(Options(argc, argv,
                                      {"wave", "sent", "t-wake", "ui", "first", "last", "bins", "max-delay-ui"}, {}));
        } else if (command == "phase") {
            figures = run_phase(
                Options(argc, argv, {"clock", "t-wake", "ui", "delay", "centre", "bits", "threshold"}, {}));
        } else if (command == "pulse") {
            figures = run_pulse(Options(argc, argv,
                                        {"ac", "pair", "tran", "t-edge", "out", "ui", "edge", "amplitude", "step",
                                         "trim", "tail-limit", "steady-level"},
                                        {}));
        } else if (command == "linear-eye") {
            figures = run_linear_eye(Options(argc, argv, {"pulse", "reference", "ui", "bins", "baseline"}, {}));
        } else if (command == "start-latency") {
            figures = run_start_latency(Options(argc, argv, {"wave", "clock", "after", "threshold"}, {}));
        } else if (command == "offset") {
            figures = run_offset(Options(argc, argv,
                                         {"wave", "per-step", "read-delay", "input-lead", "guard", "max-gap",
                                          "threshold"},
                                         {"search-only"}));
        } else if (command == "trim") {
            figures = run_trim(Options(argc, argv,
                                       {"clock", "slicers", "trims", "ramp", "tstop", "read-delay", "guard",
                                        "max-gap", "threshold"},
                                       {}));
        } else if (command == "thresholds") {
            figures = run_thresholds(Options(
                argc, argv, {"wave", "read-delay", "input-lead", "guard", "max-gap", "threshold"}, {}));
        } else if (command == "decision") {
            figures = run_decision(Options(
                argc, argv, {"wave", "smallest", "largest", "read-delay", "input-lead", "threshold"}, {}));
        } else if (command == "stats") {
            figures = run_stats(Options(argc, argv, {"values"}, {}));
        } else if (command == "frequency") {
            figures = run_frequency(
                Options(argc, argv, {"clock", "windows", "vector", "threshold"}, {"allow-stopped"}));
        } else if (command == "phase-frequency") {
            figures = run_phase_frequency(
                Options(argc, argv, {"clock", "windows", "phases", "threshold"}, {"allow-stopped"}));
        } else if (command == "phase-spacing") {
            figures = run_phase_spacing(Options(argc, argv, {"clock", "windows", "threshold"}, {}));
        } else if (command == "cycles") {
            figures = run_cycles(
                Options(argc, argv, {"clock", "after", "cycles", "settled", "vector", "threshold"}, {}));
        } else if (command == "ppm") {
            figures = run_ppm(Options(
                argc, argv, {"clock", "after", "reference", "reference-after", "cycles", "vector", "threshold"}, {}));
        } else if (command == "latency") {
            figures = run_latency(Options(argc, argv,
                                          {"input", "clock", "after", "input-threshold", "threshold", "reference-input",
                                           "reference-clock", "reference-after"},
                                          {}));
        } else if (command == "settle") {
            figures = run_settle(
                Options(argc, argv, {"wave", "from", "to", "band-ppm", "reference", "reference-window", "vector"}, {}));
        } else if (command == "average") {
            figures = run_average(Options(argc, argv, {"wave", "from", "to", "vector", "scale"}, {}));
        } else if (command == "crossing") {
            figures = run_crossing(Options(argc, argv, {"x", "y", "level", "full-scale"}, {}));
        } else if (command == "slope") {
            figures = run_slope(Options(argc, argv, {"x", "y", "scale"}, {}));
        } else if (command == "edgefit") {
            figures = run_edgefit(Options(argc, argv, {"clock", "after", "before", "skip", "phases", "threshold"}, {}));
        } else if (command == "arrival") {
            figures = run_arrival(Options(argc, argv, {"wave", "idle-end", "vector", "rise", "swing-vectors"}, {}));
        } else if (command == "eye-shift") {
            figures = run_eye_shift(Options(argc, argv, {"wave", "pulse", "baseline", "sent", "t-wake", "ui", "first",
                                                         "last", "bins", "max-delay-ui"}, {}));
        } else if (command == "ring-cycles") {
            figures = run_ring_cycles(
                Options(argc, argv, {"clock", "after", "cycles", "hz", "points", "code", "threshold"}, {}));
        } else if (command == "start-model") {
            figures = run_start_model(
                Options(argc, argv, {"params", "channel", "ctle-code", "sd-code", "transistors"}, {}));
        } else if (command == "pulse-widths") {
            figures = run_pulse_widths(
                Options(argc, argv, {"wave", "supply", "from", "to", "vectors", "half-periods", "held-at"}, {}));
        } else if (command == "model-error") {
            figures = run_model_error(
                Options(argc, argv, {"model-eye", "lane-eye", "model-phases", "lane-phases"}, {}));
        } else {
            std::cerr << "rudi_measure: unknown command '" << command << "'\n" << usage_text;
            return 2;
        }

        // Print figures only once all of them exist
        for (const auto& figure : figures)
            std::cout << figure.first << " = " << figure.second << '\n';
        return 0;
    } catch (const rudi::InputError& error) {
        std::cerr << "rudi_measure " << command << ": error: " << error.what() << '\n';
        return 2;
    } catch (const rudi::MeasureError& error) {
        std::cerr << "rudi_measure " << command << ": failed: " << error.what() << '\n';
        return 3;
    } catch (const std::exception& error) {
        std::cerr << "rudi_measure " << command << ": internal error: " << error.what() << '\n';
        return 1;
    }
}
