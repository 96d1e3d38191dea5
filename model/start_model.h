// Start model against the transistors
#pragma once

#include "link_params.h"

#include <string>

namespace rudi {

// Times of a recorded pulse response, from the transmitter's edge
struct PulseTiming {
    double t0 = 0.0;
    double peak = 0.0;
};

PulseTiming pulse_timing(const LinkParams& params, const std::string& channel, int ctle_code);

// Start latency of the model at one code, and its error against a transistor run
struct StartModelCheck {
    double model = 0.0;
    double transistors = 0.0;
    double error = 0.0;
};

double model_start_latency(const LinkParams& params, const std::string& channel, int ctle_code, int sd_code);

StartModelCheck start_model_check(const LinkParams& params, const std::string& channel, int ctle_code, int sd_code,
                                  double transistor_latency);

}  // namespace rudi
