// DCO and start path of the link model
#pragma once

#include "link_params.h"

#include <string>

namespace rudi {

// Settled ring frequency at a band and fine code, supply and temperature
double dco_frequency(const LinkParams& params, int band, int code, double vdd, double temp);

// First upward zero crossing at the slicer inputs to the first rising edge of ck_d0
double start_delay(const LinkParams& params, const std::string& channel, int ctle_code, int sd_code,
                   double temp);

// Phase accumulator of the ring, counted in eighths of a period (one eighth is one slicer phase, 0.5 UI)
class Ring {
public:
    explicit Ring(const LinkParams& params);

    void start(double time);
    void stop() { running_ = false; }
    bool running() const { return running_; }

    // Eighths reached since the start; eighth 0 is the first rising edge of ck_d0
    long eighths() const { return eighths_; }
    int cycle() const { return static_cast<int>(eighths_ / 8) + 1; }

    // Instantaneous frequency in the current cycle, from the settled one
    double frequency(double settled_hz) const;
    double next_event(double settled_hz) const;
    void advance(double time, double settled_hz);
    void reach_event(double time);

private:
    const LinkParams& params_;
    bool running_ = false;
    long eighths_ = 0;
    double progress_ = 0.0;
    double time_ = 0.0;
};

}  // namespace rudi
