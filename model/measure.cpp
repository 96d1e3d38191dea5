// RUDI lane measurements
#include "measure.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace rudi {

namespace {

std::string where(const std::string& path, int line)
{
    return path + ":" + std::to_string(line) + ": ";
}

std::string number_text(double number)
{
    std::ostringstream text;
    text << number;
    return text.str();
}

bool parse_number(const std::string& token, double& number)
{
    errno = 0;
    char* end = nullptr;
    number = std::strtod(token.c_str(), &end);
    if (end == token.c_str() || *end != '\0')
        return false;
    return errno != ERANGE && std::isfinite(number);
}

bool same_time(double a, double b)
{
    return std::fabs(a - b) <= 1e-12 * std::max(std::fabs(a), std::fabs(b));
}

double nrz(int bit)
{
    return bit ? 1.0 : -1.0;
}

void check_bit_range(const std::vector<int>& sent, int first, int last)
{
    if (first < 0 || last < first)
        throw InputError("bit range " + std::to_string(first) + ".." + std::to_string(last) + " is not valid");
    if (last >= static_cast<int>(sent.size()))
        throw InputError("the sent stream holds " + std::to_string(sent.size()) + " bits, so bit " +
                         std::to_string(last) + " was never sent");
}

int count_matches(const std::vector<int>& sent, const std::vector<int>& received, int first, int last,
                  int latency, bool inverted)
{
    int matches = 0;
    for (int n = first; n <= last; ++n) {
        int bit = received[n + latency];
        if (inverted)
            bit = 1 - bit;
        if (bit == sent[n])
            ++matches;
    }
    return matches;
}

// Offsets that put every sent bit first..last inside the received stream
bool offset_range(const std::vector<int>& received, int first, int last, int max_offset, int& lowest,
                  int& highest)
{
    lowest = std::max(-max_offset, -first);
    highest = std::min(max_offset, static_cast<int>(received.size()) - 1 - last);
    return lowest <= highest;
}

int best_offset(const std::vector<int>& sent, const std::vector<int>& received, int first, int last,
                int max_offset, bool inverted, int& matches)
{
    int lowest = 0;
    int highest = 0;
    if (!offset_range(received, first, last, max_offset, lowest, highest))
        throw MeasureError("bit " + std::to_string(last) + " was not captured");

    // Search outward from zero so that a tie keeps the smallest offset, positive first
    int best = 0;
    matches = -1;
    int widest = std::max(-lowest, highest);
    for (int magnitude = 0; magnitude <= widest; ++magnitude) {
        for (int sign : {1, -1}) {
            int latency = sign * magnitude;
            if ((magnitude == 0 && sign < 0) || latency < lowest || latency > highest)
                continue;
            int count = count_matches(sent, received, first, last, latency, inverted);
            if (count > matches) {
                matches = count;
                best = latency;
            }
        }
    }
    return best;
}

bool window_inside(const Waveform& wave, const EyeSettings& settings, double delay)
{
    double start = settings.t_wake + delay + settings.first * settings.ui;
    double end = settings.t_wake + delay + (settings.last + 1) * settings.ui;
    return start >= wave.time.front() && end <= wave.time.back();
}

}  // namespace

double Waveform::max_value() const
{
    double highest = -std::numeric_limits<double>::infinity();
    for (const auto& vector : vectors)
        for (double value : vector)
            highest = std::max(highest, value);
    return highest;
}

Waveform read_wrdata(const std::string& path, int expected_vectors)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot be opened");

    Waveform wave;
    wave.source = path;
    std::string line;
    int line_number = 0;
    size_t columns = 0;
    std::vector<double> row;
    while (std::getline(file, line)) {
        ++line_number;

        // Split into numbers
        std::istringstream words(line);
        std::string token;
        row.clear();
        while (words >> token) {
            double number = 0.0;
            if (!parse_number(token, number))
                throw InputError(where(path, line_number) + "'" + token + "' is not a finite number");
            row.push_back(number);
        }
        if (row.empty())
            continue;

        // Check the column layout
        if (columns == 0) {
            columns = row.size();
            if (columns % 2 != 0)
                throw InputError(where(path, line_number) + std::to_string(columns) +
                                 " columns, but wrdata writes time and value pairs");
            int vectors = static_cast<int>(columns / 2);
            if (expected_vectors > 0 && vectors != expected_vectors)
                throw InputError(where(path, line_number) + std::to_string(expected_vectors) +
                                 " vectors expected, found " + std::to_string(vectors));
            wave.vectors.assign(columns / 2, {});
        } else if (row.size() != columns) {
            throw InputError(where(path, line_number) + std::to_string(row.size()) + " columns, " +
                             std::to_string(columns) + " on the first line");
        }

        // Check the repeated time columns and the time order
        for (size_t column = 2; column < columns; column += 2)
            if (!same_time(row[column], row[0]))
                throw InputError(where(path, line_number) + "time column " + std::to_string(column + 1) +
                                 " differs from the first");
        if (!wave.time.empty() && row[0] <= wave.time.back())
            throw InputError(where(path, line_number) + "time does not increase");

        wave.time.push_back(row[0]);
        for (size_t column = 1; column < columns; column += 2)
            wave.vectors[column / 2].push_back(row[column]);
    }

    if (file.bad())
        throw InputError(path + ": read failed");
    if (wave.time.empty())
        throw InputError(path + ": file is empty");
    if (wave.time.size() < 2)
        throw InputError(path + ":" + std::to_string(line_number) + ": only one time point");
    return wave;
}

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot be opened");

    std::vector<int> bits;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        for (size_t position = 0; position < line.size(); ++position) {
            char symbol = line[position];
            if (symbol == '0' || symbol == '1')
                bits.push_back(symbol - '0');
            else if (!std::isspace(static_cast<unsigned char>(symbol)))
                throw InputError(where(path, line_number) + "character " + std::to_string(position + 1) +
                                 " is not 0 or 1");
        }
    }
    if (file.bad())
        throw InputError(path + ": read failed");
    if (bits.empty())
        throw InputError(path + ": holds no bits");
    return bits;
}

void write_bits(const std::string& path, const std::vector<int>& bits)
{
    std::ofstream file(path);
    for (int bit : bits)
        file << (bit ? '1' : '0');
    file << '\n';
    file.close();
    if (!file)
        throw InputError(path + ": cannot be written");
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double instant)
{
    if (time.empty() || instant < time.front() || instant > time.back())
        throw MeasureError("instant " + number_text(instant) + " s lies outside the waveform");

    auto after = std::upper_bound(time.begin(), time.end(), instant);
    if (after == time.end())
        return value.back();
    size_t index = static_cast<size_t>(after - time.begin());
    double fraction = (instant - time[index - 1]) / (time[index] - time[index - 1]);
    return value[index - 1] + fraction * (value[index] - value[index - 1]);
}

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                     double threshold)
{
    std::vector<double> crossings;
    for (size_t i = 1; i < time.size(); ++i) {
        if (value[i - 1] < threshold && value[i] >= threshold) {
            double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
            crossings.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return crossings;
}

std::vector<int> extract_words(const Waveform& clock, const Waveform& data, double threshold, int bits_per_word)
{
    if (clock.vectors.size() != 1)
        throw InputError(clock.source + ": the clock file must hold exactly one vector");
    if (static_cast<int>(data.vectors.size()) != bits_per_word)
        throw InputError(data.source + ": " + std::to_string(bits_per_word) + " vectors expected, found " +
                         std::to_string(data.vectors.size()));

    // Sample every data vector at each rising clock edge after t = 0
    std::vector<int> bits;
    int edges = 0;
    for (double edge : rising_crossings(clock.time, clock.vectors[0], threshold)) {
        if (edge <= 0.0)
            continue;
        if (edge < data.time.front() || edge > data.time.back())
            throw MeasureError("clock edge at " + number_text(edge) + " s lies outside " + data.source);
        for (const auto& vector : data.vectors)
            bits.push_back(value_at(data.time, vector, edge) > threshold ? 1 : 0);
        ++edges;
    }

    if (edges == 0)
        throw MeasureError(clock.source + ": the clock never rises through " + number_text(threshold) + " V");
    return bits;
}

Alignment align_bits(const std::vector<int>& sent, const std::vector<int>& received, int first, int last,
                     int max_offset)
{
    check_bit_range(sent, first, last);
    if (max_offset < 0)
        throw InputError("max offset must not be negative");

    Alignment result;
    result.latency_bits = best_offset(sent, received, first, last, max_offset, false, result.bits_matched);
    result.bits_compared = last - first + 1;
    result.bit_errors = result.bits_compared - result.bits_matched;

    // Walk back from bit last to the first error
    int first_covered = std::max(0, -result.latency_bits);
    result.first_good_ui = first_covered;
    for (int n = last; n >= first_covered; --n) {
        if (received[n + result.latency_bits] != sent[n]) {
            result.first_good_ui = n + 1;
            break;
        }
    }
    return result;
}

int best_inverted_matches(const std::vector<int>& sent, const std::vector<int>& received, int first, int last,
                          int max_offset)
{
    check_bit_range(sent, first, last);
    int matches = 0;
    best_offset(sent, received, first, last, max_offset, true, matches);
    return matches;
}

double find_eye_delay(const Waveform& wave, const std::vector<int>& sent, const EyeSettings& settings)
{
    check_bit_range(sent, settings.first, settings.last);
    const auto& time = wave.time;
    const auto& value = wave.vectors.at(0);
    double step = settings.ui / settings.bins;
    int steps = static_cast<int>(std::lround(settings.max_delay_ui * settings.bins));

    // Correlate mid-UI samples with the sent NRZ at every admissible delay
    std::vector<double> correlation(steps + 1, -std::numeric_limits<double>::infinity());
    bool any = false;
    for (int k = 0; k <= steps; ++k) {
        double delay = k * step;
        if (!window_inside(wave, settings, delay))
            continue;
        double start = settings.t_wake + delay + settings.first * settings.ui;
        double sum = 0.0;
        for (int n = settings.first; n <= settings.last; ++n)
            sum += nrz(sent[n]) * value_at(time, value, start + (n - settings.first + 0.5) * settings.ui);
        correlation[k] = sum;
        any = true;
    }
    if (!any)
        throw MeasureError(wave.source + ": no delay up to " + number_text(settings.max_delay_ui) +
                           " UI puts bits " + std::to_string(settings.first) + ".." +
                           std::to_string(settings.last) + " inside the waveform");

    int peak = static_cast<int>(std::max_element(correlation.begin(), correlation.end()) - correlation.begin());
    return peak * step;
}

Eye eye_at_delay(const Waveform& wave, const std::vector<int>& sent, const EyeSettings& settings, double delay)
{
    check_bit_range(sent, settings.first, settings.last);
    if (settings.bins < 2)
        throw InputError("the eye needs at least 2 phase bins");
    const auto& time = wave.time;
    const auto& value = wave.vectors.at(0);
    const int bins = settings.bins;
    const double ui = settings.ui;

    if (!window_inside(wave, settings, delay))
        throw MeasureError(wave.source + ": bits " + std::to_string(settings.first) + ".." +
                           std::to_string(settings.last) + " do not lie inside the waveform");

    Eye eye;
    eye.delay = delay;
    eye.bits = settings.last - settings.first + 1;
    eye.low_one.assign(bins, std::numeric_limits<double>::infinity());
    eye.high_zero.assign(bins, -std::numeric_limits<double>::infinity());

    auto add = [&](int bit, int bin, double v) {
        if (bit)
            eye.low_one[bin] = std::min(eye.low_one[bin], v);
        else
            eye.high_zero[bin] = std::max(eye.high_zero[bin], v);
    };

    bool ones = false;
    bool zeros = false;
    for (int n = settings.first; n <= settings.last; ++n) {
        int bit = sent[n];
        ones = ones || bit;
        zeros = zeros || !bit;
        double bit_start = settings.t_wake + delay + n * ui;

        // Interpolate onto each bin centre
        for (int bin = 0; bin < bins; ++bin)
            add(bit, bin, value_at(time, value, bit_start + (bin + 0.5) * ui / bins));

        // Add the samples that fall inside the bit
        auto sample = std::lower_bound(time.begin(), time.end(), bit_start);
        for (; sample != time.end() && *sample < bit_start + ui; ++sample) {
            size_t index = static_cast<size_t>(sample - time.begin());
            int bin = std::min(bins - 1, static_cast<int>((*sample - bit_start) / ui * bins));
            add(bit, bin, value[index]);
        }
    }
    if (!ones || !zeros)
        throw MeasureError("bits " + std::to_string(settings.first) + ".." + std::to_string(settings.last) +
                           " need both ones and zeros for an eye");

    // Find the phase of greatest height
    int best = 0;
    std::vector<bool> open(bins);
    for (int bin = 0; bin < bins; ++bin) {
        if (eye.low_one[bin] - eye.high_zero[bin] > eye.low_one[best] - eye.high_zero[best])
            best = bin;
        open[bin] = eye.low_one[bin] > 0.0 && eye.high_zero[bin] < 0.0;
    }
    eye.height = eye.low_one[best] - eye.high_zero[best];
    eye.best_phase_ui = (best + 0.5) / bins;
    eye.centre_ui = eye.best_phase_ui;
    if (!open[best])
        return eye;

    // Grow the open run around the best bin, wrapping at the UI boundary
    int left = 0;
    int right = 0;
    while (left + right + 1 < bins && open[((best - left - 1) % bins + bins) % bins])
        ++left;
    while (left + right + 1 < bins && open[(best + right + 1) % bins])
        ++right;
    int length = left + right + 1;
    eye.width_ui = static_cast<double>(length) / bins;
    if (length < bins) {
        double middle = (best - left + 0.5 * length) / bins;
        eye.centre_ui = middle - std::floor(middle);
    }
    return eye;
}

Eye measure_eye(const Waveform& wave, const std::vector<int>& sent, const EyeSettings& settings)
{
    if (wave.vectors.size() != 1)
        throw InputError(wave.source + ": the eye needs exactly one vector");
    if (settings.ui <= 0.0 || settings.bins < 2 || settings.max_delay_ui < 0.0)
        throw InputError("the eye needs ui > 0, bins >= 2 and max delay >= 0");

    double correlated = find_eye_delay(wave, sent, settings);
    Eye eye = eye_at_delay(wave, sent, settings, correlated);

    // Move the window onto the eye centre and measure again. The correlation peak of a channel with a long
    // tail lies late in the bit, and a window edge inside the eye would cut its width.
    for (int pass = 0; pass < 10; ++pass) {
        double shift = (eye.centre_ui - 0.5) * settings.ui;
        if (std::fabs(shift) < settings.ui / settings.bins)
            break;
        double delay = std::clamp(eye.delay + shift, correlated - 0.5 * settings.ui, correlated + 0.5 * settings.ui);
        if (delay == eye.delay || !window_inside(wave, settings, delay))
            break;
        eye = eye_at_delay(wave, sent, settings, delay);
    }
    return eye;
}

std::vector<double> sampling_phases(const Waveform& clocks, double threshold, double t_wake, double ui,
                                    double delay, double centre_ui, const std::vector<int>& bits)
{
    if (ui <= 0.0)
        throw InputError("ui must be positive");

    // Gather rising edges of every clock vector
    std::vector<double> edges;
    for (const auto& vector : clocks.vectors) {
        auto crossings = rising_crossings(clocks.time, vector, threshold);
        edges.insert(edges.end(), crossings.begin(), crossings.end());
    }
    std::sort(edges.begin(), edges.end());

    // Take the edge nearest each ideal sampling instant
    std::vector<double> phases;
    for (int n : bits) {
        double ideal = t_wake + delay + (n + centre_ui) * ui;
        double nearest = std::numeric_limits<double>::infinity();
        auto after = std::lower_bound(edges.begin(), edges.end(), ideal);
        if (after != edges.end())
            nearest = *after;
        if (after != edges.begin() && ideal - *(after - 1) <= std::fabs(nearest - ideal))
            nearest = *(after - 1);
        if (!(std::fabs(nearest - ideal) <= ui))
            throw MeasureError(clocks.source + ": no rising clock edge within one UI of bit " + std::to_string(n) +
                               " (ideal at " + number_text(ideal) + " s)");
        phases.push_back((nearest - ideal) / ui);
    }
    return phases;
}

}  // namespace rudi
