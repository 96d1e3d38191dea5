// RUDI measurement tool
#include "measure.h"
#include "pulse.h"
#include "start_path.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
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
    " [--edge 6e-11] [--amplitude 2] [--step 3.125e-11] [--trim 0] [--tail-limit 0.01]\n"
    "  rudi_measure linear-eye --pulse PULSE.txt [--reference PULSE.txt] [--ui 5e-10] [--bins 128] [--baseline V]\n"
    "  rudi_measure start-latency --wave V.txt --clock CK.txt --after T [--threshold V]\n"
    "  rudi_measure average --wave P.txt --from T --to T\n";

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

Figures run_eye(const Options& options)
{
    std::string wave_path = options.text("wave");
    std::string sent_path = options.text("sent");
    rudi::EyeSettings settings;
    settings.t_wake = options.number("t-wake");
    settings.ui = options.number("ui");
    settings.first = options.integer("first");
    settings.last = options.integer("last");
    settings.bins = options.integer("bins", 100);
    settings.max_delay_ui = options.number("max-delay-ui", 40.0);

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

    // Transform or resample
    rudi::Pulse pulse;
    if (options.has("ac")) {
        rudi::Response response = rudi::read_response(options.text("ac"), options.integer("pair"));
        std::cerr << "pulse: " << response.value.size() << " frequencies, " << response.step << " Hz apart\n";
        pulse = rudi::pulse_from_response(response, settings);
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

Figures run_average(const Options& options)
{
    rudi::Waveform wave = rudi::read_wrdata(options.text("wave"), 1);
    return {{"average", real_text(rudi::window_average(wave, options.number("from"), options.number("to")))}};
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
                                         "trim", "tail-limit"},
                                        {}));
        } else if (command == "linear-eye") {
            figures = run_linear_eye(Options(argc, argv, {"pulse", "reference", "ui", "bins", "baseline"}, {}));
        } else if (command == "start-latency") {
            figures = run_start_latency(Options(argc, argv, {"wave", "clock", "after", "threshold"}, {}));
        } else if (command == "average") {
            figures = run_average(Options(argc, argv, {"wave", "from", "to"}, {}));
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
