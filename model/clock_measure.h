// RUDI clock and settling measurements
#pragma once

#include "measure.h"

#include <vector>

namespace rudi {

// Rising edges of one vector, in time order
std::vector<double> rising_edges(const Waveform& wave, int vector, double threshold);

// Frequency from a straight line through the edges inside a window
struct FrequencyFit {
    double frequency = 0.0;
    int edges = 0;
    double drift_ppm = 0.0;  // second half of the window against the first
};

FrequencyFit fit_frequency(const std::vector<double>& edges, double from, double to);

// Frequency from one common period through the edges of several phases inside a window, each phase with
// its own offset, so a fixed skew between the phases does not bias it
FrequencyFit fit_phase_frequency(const std::vector<std::vector<double>>& phases, double from, double to);

// Periods of the first count cycles that start after a time
std::vector<double> cycle_periods(const std::vector<double>& edges, double after, int count);

// Frequency over the first count cycles after a time, from the end edges
double start_frequency(const std::vector<double>& edges, double after, int count);

// Relative error of one frequency against another, in ppm
double error_ppm(double value, double reference);

// First rising crossing after a time
double first_crossing(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                      double after);

// Time from the first rising input crossing after a time to the first later clock edge
struct Latency {
    double crossing = 0.0;
    double edge = 0.0;
    double latency = 0.0;
};

Latency start_latency(const Waveform& input, int input_vector, double input_threshold, const std::vector<double>& edges,
                      double after);

// Time from a start until a signal stays within a relative band of its settled value
struct Settling {
    double time = 0.0;
    bool settled = false;
    double final_error_ppm = 0.0;
};

Settling settling_time(const std::vector<double>& time, const std::vector<double>& value, double from,
                       double settled_value, double band_ppm);

// Trapezoid average over a window, the ends interpolated
double window_average(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// Slope between two points, also relative to the first value in ppm
struct Slope {
    double slope = 0.0;
    double relative_ppm = 0.0;
};

Slope two_point_slope(double x1, double y1, double x2, double y2);

// Abscissa where the line through two points reaches a level, and whether it lies between them
struct Crossing {
    double x = 0.0;
    bool between = false;
};

Crossing line_crossing(double x1, double y1, double x2, double y2, double level);

// Straight line through edge times against their index
struct EdgeLine {
    double first = 0.0;
    double spacing = 0.0;
    double residual = 0.0;  // largest distance of an edge from the line
};

EdgeLine fit_edge_line(const std::vector<double>& edges);

// Offsets of phases from k/count of a common period after phase 0, on every phase-0 edge of a window
// that has all the later phases' edges within the window
struct PhaseSpacing {
    double period = 0.0;
    int cycles = 0;
    std::vector<double> mean_error;  // one a phase, phase 0 first and zero
    double worst_error = 0.0;        // signed, largest magnitude over every phase and cycle
    int worst_phase = 0;
};

PhaseSpacing phase_spacing(const std::vector<std::vector<double>>& phases, double from, double to);

}  // namespace rudi
