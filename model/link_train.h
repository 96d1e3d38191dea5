// Training of a lane for the command-line tools
#pragma once

#include "link_eye.h"
#include "link_session.h"

#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace rudi {

// The power-up calibration through FREQ alone, the whole training, or the whole training from a band and code
// that the host loads in place of FREQ
struct TrainPlan {
    bool frequency_only = false;
    bool restore = false;
    int dco_band = 0;
    int dco_code = 0;
};

struct Trained {
    CodeChoice choice;
    TrainResult result;
};

using Note = std::function<void(const std::string&)>;

Trained train_lane(LinkSession& session, const LinkParams& params, const TrainPlan& plan, const Note& note);

// Figures of a training, in the order they are printed
std::vector<std::pair<std::string, double>> training_figures(const TrainResult& result, const TrainPlan& plan);

}  // namespace rudi
