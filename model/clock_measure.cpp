// RUDI clock and settling measurements
#include "clock_measure.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace rudi {

namespace {

std::string text(double number)
{
    std::ostringstream stream;
    stream << number;
    return stream.str();
}

// Least-squares slope and intercept of values against their index
void fit_line(const std::vector<double>& values, size_t begin, size_t end, double& slope, double& intercept)
{
    double count = static_cast<double>(end - begin);
    double mean_index = 0.5 * (count - 1.0);
    double mean_value = 0.0;
    for (size_t i = begin; i < end; ++i)
        mean_value += values[i];
    mean_value /= count;

    double covariance = 0.0;
    double variance = 0.0;
    for (size_t i = begin; i < end; ++i) {
        double index = static_cast<double>(i - begin) - mean_index;
        covariance += index * (values[i] - mean_value);
        variance += index * index;
    }
    slope = covariance / variance;
    intercept = mean_value - slope * mean_index;
}

std::vector<double> edges_after(const std::vector<double>& edges, double after, int count)
{
    if (count < 1)
        throw InputError("the cycle count must be at least 1");
    std::vector<double> later;
    for (double edge : edges)
        if (edge > after)
            later.push_back(edge);
    if (static_cast<int>(later.size()) < count + 1)
        throw MeasureError(std::to_string(count) + " cycles after " + text(after) + " s need " +
                           std::to_string(count + 1) + " rising edges, found " + std::to_string(later.size()));
    later.resize(count + 1);
    return later;
}

// Sums of a common least-squares period over the edges of each phase inside a window
struct PhaseSums {
    double covariance = 0.0;
    double variance = 0.0;
    int edges = 0;
    int intervals = 0;
};

PhaseSums phase_sums(const std::vector<std::vector<double>>& phases, double from, double to)
{
    PhaseSums sums;
    for (const std::vector<double>& edges : phases) {
        std::vector<double> inside;
        for (double edge : edges)
            if (edge >= from && edge <= to)
                inside.push_back(edge);
        sums.edges += static_cast<int>(inside.size());
        if (inside.size() < 2)
            continue;
        double count = static_cast<double>(inside.size());
        double mean_index = 0.5 * (count - 1.0);
        double mean_value = 0.0;
        for (double edge : inside)
            mean_value += edge;
        mean_value /= count;
        for (size_t i = 0; i < inside.size(); ++i) {
            double index = static_cast<double>(i) - mean_index;
            sums.covariance += index * (inside[i] - mean_value);
            sums.variance += index * index;
        }
        sums.intervals += static_cast<int>(inside.size()) - 1;
    }
    return sums;
}

}  // namespace

std::vector<double> rising_edges(const Waveform& wave, int vector, double threshold)
{
    if (vector < 0 || vector >= static_cast<int>(wave.vectors.size()))
        throw InputError(wave.source + ": no vector " + std::to_string(vector) + " (it holds " +
                         std::to_string(wave.vectors.size()) + ")");
    return rising_crossings(wave.time, wave.vectors[vector], threshold);
}

FrequencyFit fit_frequency(const std::vector<double>& edges, double from, double to)
{
    if (!(to > from))
        throw InputError("window " + text(from) + " to " + text(to) + " s is empty");
    std::vector<double> inside;
    for (double edge : edges)
        if (edge >= from && edge <= to)
            inside.push_back(edge);
    if (inside.size() < 3)
        throw MeasureError("only " + std::to_string(inside.size()) + " rising edges between " + text(from) +
                           " and " + text(to) + " s");

    FrequencyFit fit;
    fit.edges = static_cast<int>(inside.size());
    double period = 0.0;
    double intercept = 0.0;
    fit_line(inside, 0, inside.size(), period, intercept);
    fit.frequency = 1.0 / period;

    // Compare the two halves, which share the middle edge
    size_t middle = (inside.size() - 1) / 2;
    double first_period = 0.0;
    double second_period = 0.0;
    fit_line(inside, 0, middle + 1, first_period, intercept);
    fit_line(inside, middle, inside.size(), second_period, intercept);
    fit.drift_ppm = (first_period / second_period - 1.0) * 1e6;
    return fit;
}

FrequencyFit fit_phase_frequency(const std::vector<std::vector<double>>& phases, double from, double to)
{
    if (phases.empty())
        throw InputError("no phases to fit");
    if (!(to > from))
        throw InputError("window " + text(from) + " to " + text(to) + " s is empty");
    PhaseSums all = phase_sums(phases, from, to);
    if (all.intervals < 2)
        throw MeasureError("only " + std::to_string(all.intervals) + " periods in " + std::to_string(all.edges) +
                           " rising edges of " + std::to_string(phases.size()) + " phases between " + text(from) +
                           " and " + text(to) + " s");

    FrequencyFit fit;
    fit.edges = all.edges;
    fit.frequency = all.variance / all.covariance;

    // Compare the two halves of the window where each holds a period
    double middle = 0.5 * (from + to);
    PhaseSums first = phase_sums(phases, from, middle);
    PhaseSums second = phase_sums(phases, middle, to);
    if (first.intervals > 0 && second.intervals > 0)
        fit.drift_ppm = (first.covariance / first.variance / (second.covariance / second.variance) - 1.0) * 1e6;
    return fit;
}

std::vector<double> cycle_periods(const std::vector<double>& edges, double after, int count)
{
    std::vector<double> later = edges_after(edges, after, count);
    std::vector<double> periods;
    for (int k = 0; k < count; ++k)
        periods.push_back(later[k + 1] - later[k]);
    return periods;
}

double start_frequency(const std::vector<double>& edges, double after, int count)
{
    std::vector<double> later = edges_after(edges, after, count);
    return count / (later[count] - later[0]);
}

double error_ppm(double value, double reference)
{
    if (!(std::fabs(reference) > 0.0) || !std::isfinite(reference) || !std::isfinite(value))
        throw MeasureError("a relative error needs a finite, non-zero reference");
    return (value / reference - 1.0) * 1e6;
}

double first_crossing(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                      double after)
{
    for (size_t i = 1; i < time.size(); ++i) {
        if (value[i - 1] < threshold && value[i] >= threshold) {
            double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
            double crossing = time[i - 1] + fraction * (time[i] - time[i - 1]);
            if (crossing > after)
                return crossing;
        }
    }
    throw MeasureError("no rising crossing of " + text(threshold) + " after " + text(after) + " s");
}

Latency start_latency(const Waveform& input, int input_vector, double input_threshold, const std::vector<double>& edges,
                      double after)
{
    if (input_vector < 0 || input_vector >= static_cast<int>(input.vectors.size()))
        throw InputError(input.source + ": no vector " + std::to_string(input_vector));
    Latency result;
    result.crossing = first_crossing(input.time, input.vectors[input_vector], input_threshold, after);
    auto later = std::upper_bound(edges.begin(), edges.end(), result.crossing);
    if (later == edges.end())
        throw MeasureError("the clock has no rising edge after the input crossing at " + text(result.crossing) +
                           " s");
    result.edge = *later;
    result.latency = result.edge - result.crossing;
    return result;
}

Settling settling_time(const std::vector<double>& time, const std::vector<double>& value, double from,
                       double settled_value, double band_ppm)
{
    if (!(band_ppm > 0.0))
        throw InputError("the settling band must be positive");
    if (!(std::fabs(settled_value) > 0.0) || !std::isfinite(settled_value))
        throw InputError("the settled value must be finite and non-zero");
    if (time.empty() || from < time.front() || from >= time.back())
        throw MeasureError("start " + text(from) + " s lies outside the waveform");

    double band = band_ppm * 1e-6;
    auto error = [&](size_t i) { return value[i] / settled_value - 1.0; };

    // Find the last sample outside the band
    size_t first = static_cast<size_t>(std::lower_bound(time.begin(), time.end(), from) - time.begin());
    size_t last_out = time.size();
    for (size_t i = time.size(); i-- > first;) {
        if (std::fabs(error(i)) > band) {
            last_out = i;
            break;
        }
    }

    Settling result;
    result.final_error_ppm = error(time.size() - 1) * 1e6;
    if (last_out == time.size()) {
        result.settled = true;
        return result;
    }
    if (last_out == time.size() - 1) {
        result.time = time.back() - from;
        return result;
    }

    // Interpolate the band crossing after it
    double outside = error(last_out);
    double inside = error(last_out + 1);
    double edge = outside > 0.0 ? band : -band;
    double fraction = (outside - edge) / (outside - inside);
    result.time = time[last_out] + fraction * (time[last_out + 1] - time[last_out]) - from;
    result.settled = true;
    return result;
}

double window_average(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(to > from))
        throw InputError("window " + text(from) + " to " + text(to) + " s is empty");
    double start_value = value_at(time, value, from);
    double end_value = value_at(time, value, to);

    // Integrate the samples inside, then the two end pieces
    double area = 0.0;
    double previous_time = from;
    double previous_value = start_value;
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from || time[i] >= to)
            continue;
        area += 0.5 * (previous_value + value[i]) * (time[i] - previous_time);
        previous_time = time[i];
        previous_value = value[i];
    }
    area += 0.5 * (previous_value + end_value) * (to - previous_time);
    return area / (to - from);
}

Slope two_point_slope(double x1, double y1, double x2, double y2)
{
    if (x1 == x2)
        throw InputError("a slope needs two different abscissae");
    Slope result;
    result.slope = (y2 - y1) / (x2 - x1);
    result.relative_ppm = error_ppm(y2, y1) / (x2 - x1);
    return result;
}

Crossing line_crossing(double x1, double y1, double x2, double y2, double level)
{
    if (!std::isfinite(x1) || !std::isfinite(y1) || !std::isfinite(x2) || !std::isfinite(y2) || !std::isfinite(level))
        throw InputError("a crossing needs finite points and level");
    if (x1 == x2)
        throw InputError("a crossing needs two different abscissae");
    if (y1 == y2)
        throw InputError("a flat line reaches no level");
    Crossing result;
    result.x = x1 + (level - y1) * (x2 - x1) / (y2 - y1);
    result.between = result.x >= std::min(x1, x2) && result.x <= std::max(x1, x2);
    return result;
}

EdgeLine fit_edge_line(const std::vector<double>& edges)
{
    if (edges.size() < 3)
        throw MeasureError("a line through the edges needs at least 3 edges, found " + std::to_string(edges.size()));
    EdgeLine line;
    fit_line(edges, 0, edges.size(), line.spacing, line.first);
    for (size_t i = 0; i < edges.size(); ++i)
        line.residual = std::max(line.residual, std::fabs(edges[i] - line.first - line.spacing * i));
    return line;
}

PhaseSpacing phase_spacing(const std::vector<std::vector<double>>& phases, double from, double to)
{
    if (phases.size() < 2)
        throw InputError("phase spacing needs at least 2 phases, found " + std::to_string(phases.size()));
    PhaseSpacing spacing;
    spacing.period = 1.0 / fit_phase_frequency(phases, from, to).frequency;
    double count = static_cast<double>(phases.size());
    spacing.mean_error.assign(phases.size(), 0.0);

    // Take each later phase's edge nearest its place, so a swapped or missing phase shows as a large offset
    for (double first : phases[0]) {
        double last_place = first + (count - 1.0) / count * spacing.period;
        if (first < from || last_place + 0.5 * spacing.period / count > to)
            continue;
        for (size_t k = 1; k < phases.size(); ++k) {
            double place = first + static_cast<double>(k) / count * spacing.period;
            double nearest = std::numeric_limits<double>::infinity();
            for (double edge : phases[k])
                if (std::fabs(edge - place) < std::fabs(nearest - place))
                    nearest = edge;
            double error = nearest - place;
            if (!(std::fabs(error) < 0.5 * spacing.period))
                throw MeasureError("phase " + std::to_string(k) + " has no rising edge within half a period of " +
                                   text(place) + " s");
            spacing.mean_error[k] += error;
            if (std::fabs(error) > std::fabs(spacing.worst_error)) {
                spacing.worst_error = error;
                spacing.worst_phase = static_cast<int>(k);
            }
        }
        ++spacing.cycles;
    }
    if (spacing.cycles == 0)
        throw MeasureError("no cycle of phase 0 with every later phase lies between " + text(from) + " and " +
                           text(to) + " s");
    for (double& error : spacing.mean_error)
        error /= spacing.cycles;
    return spacing;
}

}  // namespace rudi
