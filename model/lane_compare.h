// Model against the transistor lane
#pragma once

#include "measure.h"
#include "pulse.h"

#include <vector>

namespace rudi {

struct EyeSummary {
    double height = 0.0;
    double width_ui = 0.0;
    std::vector<double> phases_ui;
};

struct ModelError {
    double height_pct = 0.0;
    double width_pct = 0.0;
    double phase_ui = 0.0;
    int phase_index = 0;
};

// Magnitudes of model less lane, the eye in percent of the lane's figure, the phase at the worst listed bit
ModelError compare_with_lane(const EyeSummary& model, const EyeSummary& lane);

struct WakeArrival {
    double time = 0.0;
    std::vector<double> swings;
};

// First sample after idle_end where the pad voltage has risen by rise_fraction of its level there, and the
// peak-to-peak swing of each listed vector up to that instant
WakeArrival wake_arrival(const Waveform& wave, int pad_vector, double idle_end, double rise_fraction,
                         const std::vector<int>& swing_vectors);

// Eye centre of a transient slicer input less that of the linear wave built from a pulse response over the
// same sent bits, both measured as rudi_measure eye measures the lane
struct EyeShift {
    Eye transient;
    Eye linear;
    double shift = 0.0;
};

Waveform linear_wave(const Pulse& pulse, double baseline, const std::vector<int>& sent, double t_wake, double ui,
                     double from, double to);
EyeShift eye_shift(const Waveform& transient, const Pulse& pulse, double baseline, const std::vector<int>& sent,
                   const EyeSettings& settings);

}  // namespace rudi
