// Error-rate extrapolation of the link model
#include "link_jtol.h"

#include <cmath>

namespace rudi {

double q_function(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

double q_inverse(double probability)
{
    if (!(probability > 0.0 && probability < 0.5))
        throw InputError("q_inverse needs a probability between 0 and 0.5");
    double low = 0.0;
    double high = 40.0;
    for (int step = 0; step < 200; ++step) {
        double middle = 0.5 * (low + high);
        if (q_function(middle) > probability)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

EyeOpening eye_opening(const Eye& eye, double margin)
{
    int bins = static_cast<int>(eye.low_one.size());
    if (bins < 2 || eye.high_zero.size() != eye.low_one.size())
        throw InputError("the eye holds no phase bins");
    auto open = [&](int bin) {
        int wrapped = (bin % bins + bins) % bins;
        return eye.low_one[static_cast<size_t>(wrapped)] > margin &&
               eye.high_zero[static_cast<size_t>(wrapped)] < -margin;
    };

    // Grow the open run from the bin that holds the centre
    EyeOpening opening;
    int centre = static_cast<int>(std::floor(eye.centre_ui * bins));
    if (!open(centre))
        return opening;
    int left = centre;
    int right = centre;
    while (centre - left < bins && open(left - 1))
        --left;
    while (right - left + 1 < bins && open(right + 1))
        ++right;
    opening.left_ui = eye.centre_ui - static_cast<double>(left) / bins;
    opening.right_ui = static_cast<double>(right + 1) / bins - eye.centre_ui;
    return opening;
}

double extrapolated_ber(const std::vector<double>& errors_ui, const EyeOpening& opening, double random_ui,
                        double transition_density)
{
    if (errors_ui.empty())
        throw MeasureError("no sampling phase was recorded");
    if (!(random_ui > 0.0))
        throw InputError("the random jitter must be positive");
    double sum = 0.0;
    for (double error : errors_ui)
        sum += q_function((opening.right_ui - error) / random_ui) + q_function((opening.left_ui + error) / random_ui);
    return transition_density * sum / static_cast<double>(errors_ui.size());
}

AmplitudeSearch search_amplitude(const std::function<bool(double)>& passes, double step, double top, int refinements)
{
    if (!(step > 0.0 && top >= step) || refinements < 0)
        throw InputError("the amplitude search needs a positive step no larger than the top");
    AmplitudeSearch search;
    std::vector<double> measured;
    auto measure = [&](double amplitude) {
        ++search.points;
        measured.push_back(amplitude);
        return passes(amplitude);
    };
    auto was_measured = [&](double amplitude) {
        for (double done : measured)
            if (std::fabs(done - amplitude) < 1e-9 * step)
                return true;
        return false;
    };

    // Step up to the first failure
    double passed = 0.0;
    double failed = -1.0;
    int steps = static_cast<int>(std::floor(top / step + 1e-9));
    for (int k = 1; k <= steps; ++k) {
        double amplitude = k * step;
        if (!measure(amplitude)) {
            failed = amplitude;
            break;
        }
        passed = amplitude;
    }
    search.tolerance = passed;
    if (failed < 0.0)
        return search;

    // Halve the interval
    double first_failure = failed;
    for (int k = 0; k < refinements; ++k) {
        double middle = 0.5 * (passed + failed);
        if (measure(middle))
            passed = middle;
        else
            failed = middle;
    }

    // Check the next fine step above the edge that has not failed yet, and the next coarse step
    double fine = failed - passed;
    double next_fine = failed + fine;
    while (was_measured(next_fine))
        next_fine += fine;
    for (double above : {next_fine, first_failure + step})
        if (!was_measured(above) && measure(above))
            search.passes_above_failure.push_back(above);
    search.tolerance = passed;
    search.failure = failed;
    return search;
}

}  // namespace rudi
