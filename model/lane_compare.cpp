// Model against the transistor lane
#include "lane_compare.h"

#include "measure.h"

#include <cmath>
#include <string>

namespace rudi {

namespace {

void check_finite(double value, const std::string& name)
{
    if (!std::isfinite(value))
        throw InputError(name + " is not a finite number");
}

}  // namespace

ModelError compare_with_lane(const EyeSummary& model, const EyeSummary& lane)
{
    for (const EyeSummary* eye : {&model, &lane}) {
        std::string owner = eye == &model ? "model" : "lane";
        check_finite(eye->height, owner + " eye height");
        check_finite(eye->width_ui, owner + " eye width");
        for (double phase : eye->phases_ui)
            check_finite(phase, owner + " sampling phase");
    }
    if (model.phases_ui.empty() || model.phases_ui.size() != lane.phases_ui.size())
        throw InputError("model and lane need the same number of sampling phases, at least one");

    // The error is relative to the lane, so its eye must be open
    if (!(lane.height > 0.0) || !(lane.width_ui > 0.0))
        throw MeasureError("the lane eye is closed, so no error can be given against it");

    ModelError error;
    error.height_pct = 100.0 * std::fabs(model.height - lane.height) / lane.height;
    error.width_pct = 100.0 * std::fabs(model.width_ui - lane.width_ui) / lane.width_ui;
    for (size_t k = 0; k < lane.phases_ui.size(); ++k) {
        double difference = std::fabs(model.phases_ui[k] - lane.phases_ui[k]);
        if (k == 0 || difference > error.phase_ui) {
            error.phase_ui = difference;
            error.phase_index = static_cast<int>(k);
        }
    }
    return error;
}

}  // namespace rudi
