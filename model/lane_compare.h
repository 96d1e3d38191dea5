// Model against the transistor lane
#pragma once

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

}  // namespace rudi
