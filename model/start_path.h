// RUDI start path measurements
#pragma once

#include "measure.h"

#include <utility>
#include <vector>

namespace rudi {

// First upward zero crossing of the slicer input after a time, and the first clock edge after it
struct StartLatency {
    double crossing = 0.0;
    double clock_edge = 0.0;
    double latency = 0.0;
};

StartLatency start_latency(const Waveform& input, const Waveform& clock, double threshold, double after);

// Mean of a vector over a time window
double window_average(const Waveform& wave, double from, double to);

// Period of each of the first cycles from the first rising clock edge after a time, over a reference period
std::vector<double> cycle_ratios(const Waveform& clock, double threshold, double after, int cycles,
                                 double reference_hz);

// Frequency at a code, linear between the two nearest measured points of one band
double code_frequency(const std::vector<std::pair<int, double>>& points, int code);

}  // namespace rudi
