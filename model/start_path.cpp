// RUDI start path measurements
#include "start_path.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace rudi {

namespace {

std::string number_text(double number)
{
    std::ostringstream text;
    text << number;
    return text.str();
}

}  // namespace

StartLatency start_latency(const Waveform& input, const Waveform& clock, double threshold, double after)
{
    if (input.vectors.size() != 1)
        throw InputError(input.source + ": the slicer input file must hold exactly one vector");
    if (clock.vectors.size() != 1)
        throw InputError(clock.source + ": the clock file must hold exactly one vector");

    // Find the first upward zero crossing after the start-up
    StartLatency result;
    std::vector<double> crossings = rising_crossings(input.time, input.vectors[0], 0.0);
    auto crossing = std::find_if(crossings.begin(), crossings.end(), [after](double t) { return t > after; });
    if (crossing == crossings.end())
        throw MeasureError(input.source + ": the slicer input never crosses zero upwards after " +
                           number_text(after) + " s");
    result.crossing = *crossing;

    // A clock edge before the crossing means the ring started without data
    std::vector<double> edges = rising_crossings(clock.time, clock.vectors[0], threshold);
    for (double edge : edges)
        if (edge > after && edge <= result.crossing)
            throw MeasureError(clock.source + ": the clock rises at " + number_text(edge) +
                               " s, before the slicer input crosses zero at " + number_text(result.crossing) + " s");
    auto edge = std::find_if(edges.begin(), edges.end(), [&result](double t) { return t > result.crossing; });
    if (edge == edges.end())
        throw MeasureError(clock.source + ": the clock never rises after the crossing at " +
                           number_text(result.crossing) + " s");
    result.clock_edge = *edge;
    result.latency = result.clock_edge - result.crossing;
    return result;
}

double window_average(const Waveform& wave, double from, double to)
{
    if (wave.vectors.size() != 1)
        throw InputError(wave.source + ": the file must hold exactly one vector");
    if (!(to > from))
        throw InputError("the window ends at " + number_text(to) + " s, not after its start " + number_text(from) + " s");
    if (from < wave.time.front() || to > wave.time.back())
        throw MeasureError(wave.source + ": the window " + number_text(from) + " to " + number_text(to) +
                           " s lies outside the waveform");

    // Integrate by trapezoids, the window ends interpolated
    const auto& time = wave.time;
    const auto& value = wave.vectors[0];
    std::vector<double> points = {from};
    for (double t : time)
        if (t > from && t < to)
            points.push_back(t);
    points.push_back(to);
    double area = 0.0;
    double previous = value_at(time, value, from);
    for (size_t i = 1; i < points.size(); ++i) {
        double current = value_at(time, value, points[i]);
        area += 0.5 * (previous + current) * (points[i] - points[i - 1]);
        previous = current;
    }
    return area / (to - from);
}

std::vector<double> cycle_ratios(const Waveform& clock, double threshold, double after, int cycles,
                                 double reference_hz)
{
    if (clock.vectors.size() != 1)
        throw InputError(clock.source + ": the clock file must hold exactly one vector");
    if (cycles < 1)
        throw InputError("at least one cycle is needed");
    if (!(reference_hz > 0.0) || !std::isfinite(reference_hz))
        throw InputError("the reference frequency must be positive");

    // Edges from the first one after the start-up
    std::vector<double> edges = rising_crossings(clock.time, clock.vectors[0], threshold);
    auto first = std::find_if(edges.begin(), edges.end(), [after](double t) { return t > after; });
    long available = static_cast<long>(edges.end() - first) - 1;
    if (available < cycles)
        throw MeasureError(clock.source + ": " + std::to_string(std::max(available, 0L)) + " whole cycles after " +
                           number_text(after) + " s, " + std::to_string(cycles) + " needed");

    std::vector<double> ratios;
    for (int k = 0; k < cycles; ++k)
        ratios.push_back((first[k + 1] - first[k]) * reference_hz);
    return ratios;
}

double code_frequency(const std::vector<std::pair<int, double>>& points, int code)
{
    if (points.size() < 2)
        throw InputError("a code between table points needs at least two points");
    std::vector<std::pair<int, double>> sorted = points;
    std::sort(sorted.begin(), sorted.end());
    for (size_t k = 0; k < sorted.size(); ++k) {
        if (!(sorted[k].second > 0.0))
            throw InputError("table point at code " + std::to_string(sorted[k].first) + " is not a positive frequency");
        if (k > 0 && sorted[k].first == sorted[k - 1].first)
            throw InputError("code " + std::to_string(sorted[k].first) + " is given twice");
    }

    // Interpolate between the nearest pair, straight on past the ends
    size_t upper = 1;
    while (upper + 1 < sorted.size() && sorted[upper].first < code)
        ++upper;
    const auto& low = sorted[upper - 1];
    const auto& high = sorted[upper];
    double fraction = static_cast<double>(code - low.first) / (high.first - low.first);
    return low.second + fraction * (high.second - low.second);
}

}  // namespace rudi
