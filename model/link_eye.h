// Eye and sampling phase of the link model
#pragma once

#include "link_params.h"
#include "measure.h"

#include <string>
#include <vector>

namespace rudi {

struct LinkCodes {
    int ctle_code = 0;
    int dco_band = 0;
    int dco_code = 0;
    int sd_code = 0;
};

// Slicer inputs for one burst from the wake edge at t = 0, without offset or noise
Waveform model_wave(const LinkParams& params, const std::string& channel, int ctle_code, int bits);

// Eye over bits first..last, as rudi_measure eye measures the lane
EyeSettings model_eye_settings(const LinkParams& params);
Eye model_eye(const LinkParams& params, const std::string& channel, int ctle_code, const EyeSettings& settings);

// CTLE code of the highest model eye, the wider one on a tie. A lane that trains needs a start latency, so
// with trainable set the codes without one are measured and listed but not chosen.
struct CodeChoice {
    int ctle_code = 0;
    Eye eye;
    std::vector<std::pair<int, Eye>> eyes;
    std::vector<int> skipped;
};
CodeChoice best_ctle_code(const LinkParams& params, const std::string& channel, const EyeSettings& settings,
                          bool trainable = false);

// First instant from t = 0 at which the slicer inputs reach zero
double first_detection(const Waveform& wave);

// ck_d0..ck_d3 of the ring started by the first detection and running open loop at fixed codes
Waveform model_clocks(const LinkParams& params, const std::string& channel, const LinkCodes& codes, double vdd,
                      double temp, double detection, double end);

}  // namespace rudi
