// RUDI measurement tool
#include "clock_measure.h"
#include "measure.h"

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
    "  rudi_measure frequency --clock CK.txt --windows T0:T1[,T2:T3..] [--vector 0] [--threshold V]"
    " [--allow-stopped]\n"
    "  rudi_measure cycles --clock CK.txt --after T --cycles N --settled T0:T1 [--vector 0] [--threshold V]\n"
    "  rudi_measure ppm --clock CK.txt --after T --reference REF.txt --reference-after T --cycles N"
    " [--vector 0] [--threshold V]\n"
    "  rudi_measure latency --input IN.txt --clock CK.txt --after T [--input-threshold 0] [--threshold V]"
    " [--reference-input IN.txt --reference-clock CK.txt --reference-after T]\n"
    "  rudi_measure settle --wave W.txt --from T [--to T] --band-ppm B --reference REF.txt"
    " --reference-window T0:T1 [--vector 0]\n"
    "  rudi_measure average --wave W.txt --from T0 --to T1 [--vector 0] [--scale S]\n"
    "  rudi_measure slope --x X1,X2 --y Y1,Y2 [--scale S]\n"
    "  rudi_measure edgefit --clock CK.txt --after T [--before T] [--skip K] [--phases N] [--threshold V]\n";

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

Figures run_frequency(const Options& options)
{
    rudi::Waveform clock;
    std::vector<double> edges = clock_edges(options, "clock", clock);
    auto list = windows("windows", options.text("windows"));
    bool allow_stopped = options.has("allow-stopped");
    std::cerr << "frequency: " << edges.size() << " rising edges, " << list.size() << " windows\n";

    Figures figures;
    for (size_t i = 0; i < list.size(); ++i) {
        std::string index = std::to_string(i);
        rudi::FrequencyFit fit;
        try {
            fit = rudi::fit_frequency(edges, list[i].first, list[i].second);
        } catch (const rudi::MeasureError& error) {
            if (!allow_stopped)
                throw;
            std::cerr << "frequency: window " << index << ": " << error.what() << '\n';
            int count = 0;
            for (double edge : edges)
                count += edge >= list[i].first && edge <= list[i].second;
            fit.edges = count;
        }
        figures.emplace_back("frequency_hz_" + index, real_text(fit.frequency));
        figures.emplace_back("edges_" + index, integer_text(fit.edges));
        figures.emplace_back("drift_ppm_" + index, real_text(fit.drift_ppm));
    }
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
        } else if (command == "frequency") {
            figures = run_frequency(
                Options(argc, argv, {"clock", "windows", "vector", "threshold"}, {"allow-stopped"}));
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
        } else if (command == "slope") {
            figures = run_slope(Options(argc, argv, {"x", "y", "scale"}, {}));
        } else if (command == "edgefit") {
            figures = run_edgefit(Options(argc, argv, {"clock", "after", "before", "skip", "phases", "threshold"}, {}));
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
