// RUDI pulse response and linear eye
#include "pulse.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace rudi {

namespace {

const double pi = 3.14159265358979323846;

// A gain outside these belongs to a level and a response of different decks, codes or units
const double min_large_signal_gain = 0.2;
const double max_large_signal_gain = 1.25;

std::string number_text(double number)
{
    std::ostringstream text;
    text << number;
    return text.str();
}

double sinc(double x)
{
    if (std::fabs(x) < 1e-12)
        return 1.0;
    return std::sin(pi * x) / (pi * x);
}

double largest_magnitude(const std::vector<double>& values)
{
    double peak = 0.0;
    for (double value : values)
        if (std::fabs(value) > std::fabs(peak))
            peak = value;
    return peak;
}

void check_uniform(const std::string& source, const std::vector<double>& axis, double step, const std::string& what)
{
    if (!(step > 0.0))
        throw InputError(source + ": the " + what + " does not increase");
    for (size_t i = 0; i < axis.size(); ++i) {
        double expected = axis.front() + static_cast<double>(i) * step;
        if (std::fabs(axis[i] - expected) > 1e-6 * step)
            throw InputError(source + ":" + std::to_string(i + 1) + ": the " + what + " is not evenly spaced (" +
                             number_text(axis[i]) + ", expected " + number_text(expected) + ")");
    }
}

}  // namespace

Response read_response(const std::string& path, int pair)
{
    Waveform wave = read_wrdata(path);
    if (pair < 0 || wave.vectors.size() < static_cast<size_t>(2 * pair + 2))
        throw InputError(path + ": holds " + std::to_string(wave.vectors.size()) + " vectors, so there is no pair " +
                         std::to_string(pair) + " (real and imaginary part)");
    if (wave.time.size() < 3)
        throw InputError(path + ": only " + std::to_string(wave.time.size()) + " frequencies");

    // Check the frequency grid
    Response response;
    response.source = path;
    response.step = wave.time[1] - wave.time[0];
    if (std::fabs(wave.time.front()) > 1e-9 * response.step)
        throw InputError(path + ":1: the sweep starts at " + number_text(wave.time.front()) + " Hz, not at 0 Hz");
    check_uniform(path, wave.time, response.step, "frequency");

    const auto& real = wave.vectors[2 * pair];
    const auto& imaginary = wave.vectors[2 * pair + 1];
    for (size_t k = 0; k < wave.time.size(); ++k)
        response.value.emplace_back(real[k], imaginary[k]);
    return response;
}

double Pulse::at(double instant) const
{
    if (values.empty())
        return 0.0;
    double position = (instant - t0) / step;
    if (position < 0.0 || position > static_cast<double>(values.size() - 1))
        return 0.0;
    size_t index = static_cast<size_t>(position);
    if (index + 1 >= values.size())
        return values.back();
    double fraction = position - static_cast<double>(index);
    return values[index] + fraction * (values[index + 1] - values[index]);
}

size_t Pulse::peak_index() const
{
    if (values.empty())
        throw MeasureError("the pulse holds no samples");
    return static_cast<size_t>(std::max_element(values.begin(), values.end()) - values.begin());
}

Pulse pulse_from_response(const Response& response, const PulseSettings& settings)
{
    if (!(settings.ui > 0.0) || settings.edge < 0.0 || settings.edge >= settings.ui)
        throw InputError("the edge must lie between 0 and one UI");
    if (!(settings.step > 0.0))
        throw InputError("the time step must be positive");
    double period = 1.0 / response.step;
    if (period < 4.0 * settings.ui)
        throw InputError("the frequency step gives a period of " + number_text(period) + " s, under four UI");

    // Spectrum of a trapezoid one UI long, edges centred on 0 and UI
    size_t last = response.value.size() - 1;
    std::vector<std::complex<double>> product(response.value.size());
    for (size_t k = 0; k <= last; ++k) {
        double frequency = static_cast<double>(k) * response.step;
        std::complex<double> shift = std::polar(1.0, -pi * frequency * settings.ui);
        double weight = (k == 0 || k == last) ? 1.0 : 2.0;
        product[k] = weight * response.step * settings.amplitude * settings.ui * sinc(frequency * settings.ui) *
                     sinc(frequency * settings.edge) * shift * response.value[k];
    }

    // Sum the real inverse transform over one period
    Pulse pulse;
    pulse.t0 = 0.0;
    pulse.step = settings.step;
    size_t count = static_cast<size_t>(std::floor(period / settings.step + 1e-9));
    for (size_t i = 0; i < count; ++i) {
        double instant = static_cast<double>(i) * settings.step;
        double sum = 0.0;
        for (size_t k = 0; k <= last; ++k) {
            double angle = 2.0 * pi * static_cast<double>(k) * response.step * instant;
            sum += product[k].real() * std::cos(angle) - product[k].imag() * std::sin(angle);
        }
        pulse.values.push_back(sum);
    }

    // Refuse a response that wraps round the period
    double peak = largest_magnitude(pulse.values);
    if (peak == 0.0)
        throw MeasureError(response.source + ": the response is zero");
    double tail = 0.0;
    for (size_t i = 0; i < count; ++i)
        if (pulse.time(i) >= period - settings.ui)
            tail = std::max(tail, std::fabs(pulse.values[i]));
    if (tail > settings.tail_limit * std::fabs(peak))
        throw MeasureError(response.source + ": the pulse is still at " + number_text(100.0 * tail / std::fabs(peak)) +
                           "% of its peak at the end of the period " + number_text(period) +
                           " s; sweep with a finer frequency step");

    if (settings.trim > 0.0)
        return trim_pulse(pulse, settings.trim, settings.ui);
    return pulse;
}

Pulse pulse_from_transient(const Waveform& wave, double t_edge, const PulseSettings& settings)
{
    if (wave.vectors.size() != 1)
        throw InputError(wave.source + ": a transient pulse file must hold exactly one vector");
    if (!(settings.step > 0.0))
        throw InputError("the time step must be positive");
    if (t_edge < wave.time.front() || t_edge >= wave.time.back())
        throw InputError(wave.source + ": the edge at " + number_text(t_edge) + " s lies outside the waveform");

    // Subtract the level at the transmitter's edge
    const auto& values = wave.vectors[0];
    double baseline = value_at(wave.time, values, t_edge);
    Pulse pulse;
    pulse.t0 = 0.0;
    pulse.step = settings.step;
    for (size_t i = 0;; ++i) {
        double instant = t_edge + static_cast<double>(i) * settings.step;
        if (instant > wave.time.back())
            break;
        pulse.values.push_back(value_at(wave.time, values, instant) - baseline);
    }
    if (pulse.values.size() < 2)
        throw MeasureError(wave.source + ": under two samples after the edge");
    if (largest_magnitude(pulse.values) == 0.0)
        throw MeasureError(wave.source + ": the pulse is zero");

    if (settings.trim > 0.0)
        return trim_pulse(pulse, settings.trim, settings.ui);
    return pulse;
}

Pulse trim_pulse(const Pulse& pulse, double fraction, double ui)
{
    double peak = std::fabs(largest_magnitude(pulse.values));
    if (peak == 0.0)
        throw MeasureError("the pulse is zero");

    // Keep one UI either side of the samples above the fraction
    size_t first = pulse.values.size();
    size_t last = 0;
    for (size_t i = 0; i < pulse.values.size(); ++i) {
        if (std::fabs(pulse.values[i]) >= fraction * peak) {
            first = std::min(first, i);
            last = i;
        }
    }
    size_t margin = static_cast<size_t>(std::lround(ui / pulse.step));
    first = first > margin ? first - margin : 0;
    last = std::min(last + margin, pulse.values.size() - 1);

    Pulse trimmed;
    trimmed.step = pulse.step;
    trimmed.t0 = pulse.time(first);
    trimmed.values.assign(pulse.values.begin() + static_cast<long>(first),
                          pulse.values.begin() + static_cast<long>(last) + 1);
    return trimmed;
}

double large_signal_gain(const Response& response, double steady_level, double amplitude)
{
    if (!(amplitude > 0.0))
        throw InputError("the amplitude must be positive");
    if (response.value.empty())
        throw InputError(response.source + ": the response holds no frequency");

    // Check the response at 0 Hz
    std::complex<double> direct = response.value.front();
    if (!(direct.real() > 0.0))
        throw MeasureError(response.source + ": the response at 0 Hz is " + number_text(direct.real()) +
                           ", not positive");
    if (std::fabs(direct.imag()) > 1e-6 * direct.real())
        throw MeasureError(response.source + ": the response at 0 Hz has an imaginary part of " +
                           number_text(direct.imag()));

    // A steady 0 lies half the step below the balanced level
    if (!(steady_level < 0.0))
        throw MeasureError("the steady-0 level " + number_text(steady_level) +
                           " V does not lie below the balanced level");
    double linear = 0.5 * amplitude * direct.real();
    double gain = -steady_level / linear;
    if (gain < min_large_signal_gain || gain > max_large_signal_gain)
        throw MeasureError(response.source + ": the steady-0 level " + number_text(steady_level) +
                           " V is " + number_text(gain) + " times the small-signal level " + number_text(-linear) +
                           " V, outside " + number_text(min_large_signal_gain) + " to " +
                           number_text(max_large_signal_gain));
    return gain;
}

Pulse scale_pulse(const Pulse& pulse, double factor)
{
    Pulse scaled = pulse;
    for (double& value : scaled.values)
        value *= factor;
    return scaled;
}

Pulse read_pulse(const std::string& path)
{
    Waveform wave = read_wrdata(path, 1);
    Pulse pulse;
    pulse.t0 = wave.time.front();
    pulse.step = wave.time[1] - wave.time[0];
    check_uniform(path, wave.time, pulse.step, "time");
    pulse.values = wave.vectors[0];
    return pulse;
}

void write_pulse(const std::string& path, const Pulse& pulse)
{
    std::ofstream file(path);
    if (!file)
        throw InputError(path + ": cannot be written");
    char text[64];
    for (size_t i = 0; i < pulse.values.size(); ++i) {
        std::snprintf(text, sizeof text, "%.12e %.9e\n", pulse.time(i), pulse.values[i]);
        file << text;
    }
    file.close();
    if (!file)
        throw InputError(path + ": cannot be written");
}

std::vector<int> prbs7_period()
{
    std::vector<int> bits;
    unsigned state = 0x7f;
    for (int i = 0; i < 127; ++i) {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | static_cast<unsigned>(bit)) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

LinearEye linear_eye(const Pulse& pulse, const LinearEyeSettings& settings)
{
    if (!(settings.ui > 0.0) || settings.bins < 2)
        throw InputError("the linear eye needs a positive UI and at least two bins");
    if (pulse.values.size() < 2)
        throw InputError("the pulse holds under two samples");

    std::vector<int> bits = prbs7_period();
    const int length = static_cast<int>(bits.size());
    double peak_time = pulse.time(pulse.peak_index());
    double end_time = pulse.time(pulse.values.size() - 1);

    std::vector<double> heights;
    std::vector<bool> open;
    std::vector<double> baselines;
    for (int k = 0; k < settings.bins; ++k) {
        double phase = peak_time + static_cast<double>(k - settings.bins / 2) / settings.bins * settings.ui;

        // Cursors of the pulse at this phase
        int lowest = static_cast<int>(std::ceil((pulse.t0 - phase) / settings.ui - 1e-9));
        int highest = static_cast<int>(std::floor((end_time - phase) / settings.ui + 1e-9));
        std::vector<double> cursors;
        double sum = 0.0;
        for (int m = lowest; m <= highest; ++m) {
            cursors.push_back(pulse.at(phase + m * settings.ui));
            sum += cursors.back();
        }
        double baseline = settings.fixed_baseline ? settings.baseline : -0.5 * sum;

        // Superpose the repeating pattern
        double low_one = 1e300;
        double high_zero = -1e300;
        for (int n = 0; n < length; ++n) {
            double value = baseline;
            for (size_t c = 0; c < cursors.size(); ++c) {
                int m = lowest + static_cast<int>(c);
                int index = ((n - m) % length + length) % length;
                if (bits[index])
                    value += cursors[c];
            }
            if (bits[n])
                low_one = std::min(low_one, value);
            else
                high_zero = std::max(high_zero, value);
        }
        heights.push_back(low_one - high_zero);
        open.push_back(low_one > 0.0 && high_zero < 0.0);
        baselines.push_back(baseline);
    }

    // Widest run of open phases around the tallest
    int best = static_cast<int>(std::max_element(heights.begin(), heights.end()) - heights.begin());
    int left = best;
    int right = best;
    LinearEye eye;
    eye.height = heights[best];
    eye.baseline = baselines[best];
    if (open[best]) {
        while (left > 0 && open[left - 1])
            --left;
        while (right < settings.bins - 1 && open[right + 1])
            ++right;
        eye.width_ui = static_cast<double>(right - left + 1) / settings.bins;
    }
    eye.centre = peak_time + (0.5 * (left + right) - settings.bins / 2) / settings.bins * settings.ui;
    return eye;
}

}  // namespace rudi
