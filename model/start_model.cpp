// Start model against the transistors
#include "start_model.h"

#include "measure.h"

#include <algorithm>
#include <cmath>

namespace rudi {

PulseTiming pulse_timing(const LinkParams& params, const std::string& channel, int ctle_code)
{
    const PulseResponse& pulse = params.pulse(channel, ctle_code);
    if (pulse.samples.empty() || !(pulse.step > 0.0))
        throw InputError(params.source + ": the pulse of " + channel + " code " + std::to_string(ctle_code) +
                         " has no samples or no step");

    // first of equal peaks, as the pulse measurement picks it
    auto peak = std::max_element(pulse.samples.begin(), pulse.samples.end());
    PulseTiming timing;
    timing.t0 = pulse.t0;
    timing.peak = pulse.t0 + pulse.step * static_cast<double>(peak - pulse.samples.begin());
    return timing;
}

double model_start_latency(const LinkParams& params, const std::string& channel, int ctle_code, int sd_code)
{
    if (sd_code < 0 || sd_code > 127)
        throw InputError("start-delay code " + std::to_string(sd_code) + " is outside 0 to 127");
    return params.start_latency(channel, ctle_code, sd_code);
}

StartModelCheck start_model_check(const LinkParams& params, const std::string& channel, int ctle_code, int sd_code,
                                  double transistor_latency)
{
    if (!std::isfinite(transistor_latency) || !(transistor_latency > 0.0))
        throw InputError("the transistor start latency must be a positive time, not " +
                         std::to_string(transistor_latency));
    StartModelCheck check;
    check.model = model_start_latency(params, channel, ctle_code, sd_code);
    check.transistors = transistor_latency;
    check.error = check.model - check.transistors;
    return check;
}

}  // namespace rudi
