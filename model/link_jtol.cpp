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

}  // namespace rudi
