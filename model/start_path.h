// RUDI start path measurements
#pragma once

#include "measure.h"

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

}  // namespace rudi
