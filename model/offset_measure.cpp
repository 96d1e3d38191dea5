// Slicer offset measurements
#include "offset_measure.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace rudi {

namespace {

const int trim_limit = 31;
const int record_vectors = 10;
const int plain_vectors = 3;

std::string millivolts(double volts)
{
    std::ostringstream text;
    text.precision(4);
    text << volts * 1e3 << " mV";
    return text.str();
}

std::string nanoseconds(double seconds)
{
    std::ostringstream text;
    text.precision(6);
    text << seconds * 1e9 << " ns";
    return text.str();
}

// Logic level of a node, or an error when it lies between the levels
int logic_level(double value, double supply, const std::string& what, double instant)
{
    if (value >= 0.8 * supply)
        return 1;
    if (value <= 0.2 * supply)
        return 0;
    throw MeasureError(what + " is " + std::to_string(value) + " V at " + nanoseconds(instant) +
                       ", between the logic levels");
}

double clock_threshold(const Waveform& clock, const DecisionSettings& settings)
{
    double highest = *std::max_element(clock.vectors[0].begin(), clock.vectors[0].end());
    double threshold = settings.threshold > 0.0 ? settings.threshold : 0.5 * highest;
    if (!(threshold > 0.0))
        throw MeasureError(clock.source + ": the clock never rises above 0 V");
    return threshold;
}

// Rising edges with a decision read before the next edge and inside the record
std::vector<double> decision_edges(const Waveform& clock, double threshold, const DecisionSettings& settings,
                                   double end)
{
    if (settings.read_delay <= 0.0)
        throw InputError("the read delay must be positive");
    if (settings.skip < 0)
        throw InputError("the count of skipped decisions must not be negative");

    std::vector<double> edges = rising_crossings(clock.time, clock.vectors[0], threshold);
    for (size_t i = 1; i < edges.size(); ++i)
        if (edges[i] - edges[i - 1] <= settings.read_delay)
            throw MeasureError("the clock edges at " + nanoseconds(edges[i - 1]) + " and " + nanoseconds(edges[i]) +
                               " are closer than the read delay");

    std::vector<double> kept;
    for (size_t i = static_cast<size_t>(settings.skip); i < edges.size(); ++i)
        if (edges[i] - settings.input_lead >= clock.time.front() && edges[i] + settings.read_delay <= end)
            kept.push_back(edges[i]);
    if (kept.empty())
        throw MeasureError(clock.source + ": no clock edge with a decision to read");
    return kept;
}

// First crossing of a level in one direction between two instants, or -1
double crossing_between(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                        double from, double to)
{
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] < from)
            continue;
        if (time[i - 1] > to)
            break;
        double before = value[i - 1] - level;
        double after = value[i] - level;
        bool crosses = rising ? (before < 0.0 && after >= 0.0) : (before > 0.0 && after <= 0.0);
        if (!crosses)
            continue;
        double instant = time[i - 1] + (time[i] - time[i - 1]) * before / (before - after);
        if (instant >= from && instant <= to)
            return instant;
    }
    return -1.0;
}

}  // namespace

std::vector<Decision> record_decisions(const Waveform& record, const DecisionSettings& settings)
{
    int vectors = static_cast<int>(record.vectors.size());
    if (vectors != record_vectors && vectors != plain_vectors)
        throw InputError(record.source + ": " + std::to_string(vectors) +
                         " vectors, expected clk, input, q and optionally phase and trim5 to trim0");

    double threshold = clock_threshold(record, settings);
    double supply = 2.0 * threshold;
    const auto& time = record.time;
    std::vector<Decision> decisions;
    for (double edge : decision_edges(record, threshold, settings, time.back())) {
        Decision decision;
        decision.time = edge;
        decision.input = value_at(time, record.vectors[1], edge - settings.input_lead);
        decision.value = logic_level(value_at(time, record.vectors[2], edge + settings.read_delay), supply,
                                     "the decision", edge + settings.read_delay);

        // Decode the step marker and the sign-magnitude trim
        if (vectors == record_vectors) {
            double phase = value_at(time, record.vectors[3], edge);
            decision.phase = static_cast<int>(std::lround(phase));
            if (std::fabs(phase - decision.phase) > 0.1 || decision.phase < 0)
                throw MeasureError("the step marker is " + std::to_string(phase) + " at " + nanoseconds(edge));
            int magnitude = 0;
            for (int bit = 4; bit >= 0; --bit) {
                double level = value_at(time, record.vectors[9 - bit], edge);
                magnitude |= logic_level(level, supply, "trim" + std::to_string(bit), edge) << bit;
            }
            int sign = logic_level(value_at(time, record.vectors[4], edge), supply, "trim5", edge);
            decision.trim = sign ? -magnitude : magnitude;
        }
        decisions.push_back(decision);
    }
    return decisions;
}

std::vector<Decision> ramp_decisions(const Waveform& clock, const Waveform& q, double from, double to, double tstop,
                                     const DecisionSettings& settings)
{
    if (clock.vectors.size() != 1 || q.vectors.size() != 1)
        throw InputError("the clock and the decision files must hold one vector each");
    if (!(tstop > 0.0) || from == to)
        throw InputError("the ramp needs a positive duration and two different ends");

    double threshold = clock_threshold(clock, settings);
    double end = std::min({clock.time.back(), q.time.back(), tstop});
    std::vector<Decision> decisions;
    for (double edge : decision_edges(clock, threshold, settings, end)) {
        Decision decision;
        decision.time = edge;
        double instant = std::max(edge - settings.input_lead, 0.0);
        decision.input = from + (to - from) * instant / tstop;
        decision.value = logic_level(value_at(q.time, q.vectors[0], edge + settings.read_delay), 2.0 * threshold,
                                     "the decision", edge + settings.read_delay);
        decisions.push_back(decision);
    }
    return decisions;
}

Threshold find_threshold(const std::vector<Decision>& decisions, const ThresholdSettings& settings)
{
    std::vector<double> ones;
    std::vector<double> zeros;
    for (const auto& decision : decisions)
        (decision.value ? ones : zeros).push_back(decision.input);
    if (ones.empty() || zeros.empty())
        throw MeasureError(std::string("no decision of ") + (ones.empty() ? "1" : "0") + " among " +
                           std::to_string(decisions.size()) + ", so the threshold lies outside the sweep");

    Threshold result;
    result.lowest_one = *std::min_element(ones.begin(), ones.end());
    result.highest_zero = *std::max_element(zeros.begin(), zeros.end());
    result.centre = 0.5 * (result.lowest_one + result.highest_zero);
    result.offset = std::max(std::fabs(result.lowest_one), std::fabs(result.highest_zero));
    result.memory = std::max(0.0, result.highest_zero - result.lowest_one);
    result.decisions = static_cast<int>(decisions.size());

    // Check that the sweep passes the band on both sides
    double low = std::min(result.lowest_one, result.highest_zero);
    double high = std::max(result.lowest_one, result.highest_zero);
    double lowest_zero = *std::min_element(zeros.begin(), zeros.end());
    double highest_one = *std::max_element(ones.begin(), ones.end());
    if (lowest_zero > low - settings.guard)
        throw MeasureError("no decision of 0 lies " + millivolts(settings.guard) + " below the band from " +
                           millivolts(low) + " to " + millivolts(high));
    if (highest_one < high + settings.guard)
        throw MeasureError("no decision of 1 lies " + millivolts(settings.guard) + " above the band from " +
                           millivolts(low) + " to " + millivolts(high));

    // Check that the sweep is dense around the band
    std::vector<double> inputs;
    for (const auto& decision : decisions)
        if (decision.input >= low - settings.guard && decision.input <= high + settings.guard)
            inputs.push_back(decision.input);
    std::sort(inputs.begin(), inputs.end());
    for (size_t i = 1; i < inputs.size(); ++i)
        if (inputs[i] - inputs[i - 1] > settings.max_gap)
            throw MeasureError("the sweep leaves a gap from " + millivolts(inputs[i - 1]) + " to " +
                               millivolts(inputs[i]) + " near the threshold");
    return result;
}

int majority_sign(const std::vector<Decision>& decisions)
{
    int ones = 0;
    for (const auto& decision : decisions)
        ones += decision.value;
    int count = static_cast<int>(decisions.size());
    return (2 * ones > count) - (2 * ones < count);
}

Calibration replay_calibration(const std::vector<Decision>& search, int per_step)
{
    if (per_step < 1)
        throw InputError("a search step needs at least one decision");
    if (search.empty())
        throw MeasureError("the record holds no trim search");

    // Group the search by trim
    std::vector<std::vector<Decision>> steps;
    for (const auto& decision : search) {
        if (steps.empty() || steps.back().back().trim != decision.trim)
            steps.emplace_back();
        steps.back().push_back(decision);
    }

    Calibration result;
    int first_sign = 0;
    int direction = 0;
    for (size_t index = 0; index < steps.size(); ++index) {
        const auto& step = steps[index];
        int trim = step.front().trim;
        int expected = static_cast<int>(index) * direction;
        if (trim != expected)
            throw MeasureError("search step " + std::to_string(index) + " has trim " + std::to_string(trim) +
                               ", the calibration would set " + std::to_string(expected));
        if (static_cast<int>(step.size()) != per_step)
            throw MeasureError("search step " + std::to_string(index) + " holds " + std::to_string(step.size()) +
                               " decisions, not " + std::to_string(per_step));

        // Step on until the decisions change sign or the range ends
        int sign = majority_sign(step);
        bool stop = false;
        if (index == 0) {
            first_sign = sign;
            direction = -sign;
            stop = sign == 0;
        } else if (sign != first_sign) {
            stop = true;
        } else if (std::abs(trim) >= trim_limit) {
            stop = true;
            result.out_of_range = true;
        }
        if (stop) {
            if (index + 1 != steps.size())
                throw MeasureError("the search goes on after step " + std::to_string(index) +
                                   ", where the calibration stops");
            result.trim = trim;
            result.steps = static_cast<int>(steps.size());
            return result;
        }
    }
    throw MeasureError("the search ends at trim " + std::to_string(steps.back().front().trim) +
                       " before the calibration would stop");
}

SearchResult measure_search(const std::vector<Decision>& decisions, int per_step)
{
    std::vector<Decision> search;
    for (const auto& decision : decisions) {
        if (decision.phase < 0)
            throw InputError("the record has no step marker");
        if (decision.phase == 0)
            search.push_back(decision);
    }
    if (search.empty() || decisions.front().phase != 0)
        throw MeasureError("the record does not start with the trim search");

    SearchResult result;
    result.calibration = replay_calibration(search, per_step);
    result.decisions = static_cast<int>(search.size());
    for (const auto& decision : search)
        result.input_mean += decision.input / result.decisions;
    return result;
}

SlicerOffset measure_slicer_offset(const std::vector<Decision>& decisions, int per_step,
                                   const ThresholdSettings& settings)
{
    SlicerOffset result;
    result.calibration = measure_search(decisions, per_step).calibration;
    result.decisions = static_cast<int>(decisions.size());

    // Pool every decision at trim zero and at the chosen trim
    std::vector<Decision> raw;
    std::vector<Decision> trimmed;
    for (const auto& decision : decisions) {
        if (decision.trim == 0)
            raw.push_back(decision);
        if (decision.trim == result.calibration.trim)
            trimmed.push_back(decision);
    }
    result.raw = find_threshold(raw, settings);
    result.trimmed = find_threshold(trimmed, settings);
    return result;
}

TrimSpan trim_span(const std::vector<Decision>& decisions, const ThresholdSettings& settings)
{
    auto pool = [&](int trim) {
        std::vector<Decision> selected;
        for (const auto& decision : decisions)
            if (decision.trim == trim)
                selected.push_back(decision);
        if (selected.empty())
            throw MeasureError("the record holds no decision at trim " + std::to_string(trim));
        return find_threshold(selected, settings);
    };

    TrimSpan result;
    result.at_zero = pool(0);
    result.at_positive = pool(trim_limit);
    result.at_negative = pool(-trim_limit);
    result.step = (result.at_negative.centre - result.at_positive.centre) / (2 * trim_limit);
    if (result.step <= 0.0)
        throw MeasureError("full-scale trims move the threshold the wrong way, " + millivolts(result.step) +
                           " a step");
    result.range = std::min(result.at_negative.centre - result.at_zero.centre,
                            result.at_zero.centre - result.at_positive.centre);
    return result;
}

TrimChoice choose_trim(const Threshold& at_zero, const Threshold& at_other, int other_trim)
{
    if (other_trim == 0 || std::abs(other_trim) > trim_limit)
        throw InputError("the second trim must lie in -31..31 and not be zero");

    TrimChoice choice;
    choice.offset = at_zero.centre;
    choice.step = (at_other.centre - at_zero.centre) / other_trim;
    if (std::fabs(choice.step) < 0.5e-3)
        throw MeasureError("the trim moves the threshold by " + millivolts(choice.step) + " a step");
    long trim = std::lround(-choice.offset / choice.step);
    choice.trim = static_cast<int>(std::clamp(trim, -static_cast<long>(trim_limit), static_cast<long>(trim_limit)));
    return choice;
}

std::vector<double> read_values(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot be opened");

    std::vector<double> values;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream words(line.substr(0, line.find('#')));
        std::string token;
        while (words >> token) {
            errno = 0;
            char* end = nullptr;
            double value = std::strtod(token.c_str(), &end);
            if (*end != '\0' || errno == ERANGE || !std::isfinite(value))
                throw InputError(path + ":" + std::to_string(line_number) + ": '" + token +
                                 "' is not a finite number");
            values.push_back(value);
        }
    }
    if (file.bad())
        throw InputError(path + ": read failed");
    if (values.empty())
        throw InputError(path + ": holds no value");
    return values;
}

DecisionTime decision_time(const std::vector<Waveform>& records, const DecisionTimeSettings& settings)
{
    if (records.empty())
        throw InputError("no decision record");
    if (!(settings.smallest > 0.0) || settings.largest < settings.smallest)
        throw InputError("the input window must be positive and in order");

    DecisionTime result;
    bool rose = false;
    bool fell = false;
    for (const Waveform& record : records) {
        if (record.vectors.size() != 5)
            throw InputError(record.source + ": " + std::to_string(record.vectors.size()) +
                             " vectors, expected clk, input, q, outp and outn");
        double threshold = clock_threshold(record, settings.decision);
        double supply = 2.0 * threshold;
        const auto& time = record.time;
        const auto& q = record.vectors[2];

        // latch outputs apart
        std::vector<double> apart(time.size());
        for (size_t i = 0; i < time.size(); ++i)
            apart[i] = std::fabs(record.vectors[3][i] - record.vectors[4][i]);

        for (double edge : decision_edges(record, threshold, settings.decision, time.back())) {
            double input = value_at(time, record.vectors[1], edge - settings.decision.input_lead);
            double read = edge + settings.decision.read_delay;
            int value = logic_level(value_at(time, q, read), supply, "the decision", read);
            double magnitude = std::fabs(input);
            if (magnitude >= settings.smallest && magnitude <= settings.largest) {
                if (value != (input > 0.0 ? 1 : 0))
                    throw MeasureError(record.source + ": an input of " + millivolts(input) + " at " +
                                       nanoseconds(edge) + " was decided " + std::to_string(value));
                double resolved = crossing_between(time, apart, threshold, true, edge, read);
                if (resolved < 0.0)
                    throw MeasureError(record.source + ": the latch outputs are not half the supply apart " +
                                       "within the read delay of the edge at " + nanoseconds(edge));
                result.resolve = std::max(result.resolve, resolved - edge);
                ++result.decisions;

                // q holds the previous decision until the new one reaches it
                int previous = logic_level(value_at(time, q, edge), supply, "q at the clock edge", edge);
                if (value != previous) {
                    double followed = crossing_between(time, q, threshold, value == 1, edge, read);
                    if (followed < 0.0)
                        throw MeasureError(record.source + ": q does not cross half the supply after the edge at " +
                                           nanoseconds(edge));
                    if (value == 1) {
                        result.rise = std::max(result.rise, followed - edge);
                        rose = true;
                    } else {
                        result.fall = std::max(result.fall, followed - edge);
                        fell = true;
                    }
                    ++result.reversals;
                }
            }
        }
    }
    if (!rose || !fell)
        throw MeasureError(std::string("no small input reversed q ") + (rose ? "downwards" : "upwards"));
    return result;
}

Statistics summarise(const std::vector<double>& values)
{
    if (values.size() < 2)
        throw MeasureError("a sigma needs at least two values");

    Statistics result;
    result.count = static_cast<int>(values.size());
    double sum = 0.0;
    for (double value : values) {
        sum += value;
        result.worst = std::max(result.worst, std::fabs(value));
    }
    result.mean = sum / result.count;
    double squares = 0.0;
    for (double value : values)
        squares += (value - result.mean) * (value - result.mean);
    result.sigma = std::sqrt(squares / (result.count - 1));
    return result;
}

}  // namespace rudi
