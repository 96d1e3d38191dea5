// RUDI pulse response and linear eye
#pragma once

#include "measure.h"

#include <complex>
#include <string>
#include <vector>

namespace rudi {

// Small-signal response on a uniform grid from 0 Hz
struct Response {
    std::string source;
    double step = 0.0;
    std::vector<std::complex<double>> value;
};

Response read_response(const std::string& path, int pair);

// Sampled pulse response, values[i] at t0 + i * step after the transmitter's edge
struct Pulse {
    double t0 = 0.0;
    double step = 0.0;
    std::vector<double> values;

    double time(size_t index) const { return t0 + static_cast<double>(index) * step; }
    double at(double instant) const;
    size_t peak_index() const;
};

struct PulseSettings {
    double ui = 5e-10;
    double edge = 6e-11;
    double amplitude = 2.0;
    double step = 3.125e-11;
    double trim = 0.0;
    double tail_limit = 0.01;
};

Pulse pulse_from_response(const Response& response, const PulseSettings& settings);
Pulse pulse_from_transient(const Waveform& wave, double t_edge, const PulseSettings& settings);
Pulse trim_pulse(const Pulse& pulse, double fraction, double ui);

// Measured steady-0 level over the small-signal one for a transmitter step of the given amplitude, under 1 for
// a CTLE in compression
double large_signal_gain(const Response& response, double steady_level, double amplitude);
Pulse scale_pulse(const Pulse& pulse, double factor);

Pulse read_pulse(const std::string& path);
void write_pulse(const std::string& path, const Pulse& pulse);

// Eye of a repeating PRBS7 by superposition, threshold zero
struct LinearEye {
    double height = 0.0;
    double width_ui = 0.0;
    double centre = 0.0;
    double baseline = 0.0;
};

struct LinearEyeSettings {
    double ui = 5e-10;
    int bins = 128;
    bool fixed_baseline = false;
    double baseline = 0.0;
};

std::vector<int> prbs7_period();
LinearEye linear_eye(const Pulse& pulse, const LinearEyeSettings& settings);

}  // namespace rudi
