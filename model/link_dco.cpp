// DCO and start path of the link model
#include "link_dco.h"

#include "measure.h"

#include <algorithm>

namespace rudi {

namespace {

// A file without the drift records serves its own corner only
void check_drift(const LinkParams& params, double vdd, double temp)
{
    if (!params.drift_records && (vdd != params.vdd || temp != params.temp))
        throw InputError(params.source + ": no drift records, so the lane can't run at " + std::to_string(vdd) +
                         " V and " + std::to_string(temp) + " C");
}

}  // namespace

double dco_frequency(const LinkParams& params, int band, int code, double vdd, double temp)
{
    check_drift(params, vdd, temp);
    double supply = params.dco_supply_ppm_per_mv * 1e-6 * (vdd - params.vdd) * 1e3;
    double heat = params.dco_temp_ppm_per_c * 1e-6 * (temp - params.temp);
    return params.dco_hz(band, code) * (1.0 + supply + heat);
}

double start_delay(const LinkParams& params, const std::string& channel, int ctle_code, int sd_code,
                   double temp)
{
    check_drift(params, params.vdd, temp);
    double delay = params.start_latency(channel, ctle_code, sd_code) +
                   params.start_slope_ps_per_c * 1e-12 * (temp - params.temp);
    if (!(delay > 0.0))
        throw InputError(params.source + ": start latency is " + std::to_string(delay) + " s at sd code " +
                         std::to_string(sd_code) + " and " + std::to_string(temp) + " C");
    return delay;
}

Ring::Ring(const LinkParams& params) : params_(params)
{
}

void Ring::start(double time)
{
    running_ = true;
    eighths_ = 0;
    progress_ = 0.0;
    time_ = time;
}

double Ring::frequency(double settled_hz) const
{
    size_t index = static_cast<size_t>(cycle());
    if (index <= params_.start_cycles.size())
        return settled_hz / params_.start_cycles[index - 1];
    return settled_hz;
}

double Ring::next_event(double settled_hz) const
{
    return time_ + (1.0 - progress_) / (8.0 * frequency(settled_hz));
}

void Ring::advance(double time, double settled_hz)
{
    if (time <= time_)
        return;
    progress_ = std::min(1.0, progress_ + (time - time_) * 8.0 * frequency(settled_hz));
    time_ = time;
}

void Ring::reach_event(double time)
{
    ++eighths_;
    progress_ = 0.0;
    time_ = time;
}

}  // namespace rudi
