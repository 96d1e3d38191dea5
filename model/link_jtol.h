// Error-rate extrapolation of the link model
#pragma once

#include "measure.h"

#include <functional>
#include <vector>

namespace rudi {

double q_function(double x);
double q_inverse(double probability);

// Half-widths of the eye, left and right of its centre, where it is open by at least margin either side of zero
struct EyeOpening {
    double left_ui = 0.0;
    double right_ui = 0.0;
};
EyeOpening eye_opening(const Eye& eye, double margin);

// Error rate of a record of sampling-phase errors, each widened by Gaussian random jitter
double extrapolated_ber(const std::vector<double>& errors_ui, const EyeOpening& opening, double random_ui,
                        double transition_density = 0.5);

// Amplitude search of a jitter tolerance: step up to the first failure, then halve the interval. The next fine
// step above the lowest failure and the next coarse step above the first one are measured as well. A pass among
// them is listed, and the tolerance stays the highest amplitude that passed below every failure.
struct AmplitudeSearch {
    double tolerance = 0.0;
    double failure = -1.0;
    int points = 0;
    std::vector<double> passes_above_failure;
};
AmplitudeSearch search_amplitude(const std::function<bool(double)>& passes, double step, double top, int refinements);

}  // namespace rudi
