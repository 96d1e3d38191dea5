// Transmitter and channel of the link model
#pragma once

#include "link_params.h"

#include <string>
#include <vector>

namespace rudi {

constexpr int preamble_bits = 16;

// 16 UI of 1010, then PRBS7 (x^7 + x^6 + 1) from the given state, as the bench transmitter sends
std::vector<int> burst_pattern(int count, unsigned prbs_state = 1);

struct Burst {
    double start = 0.0;
    double ui = 0.0;
    std::vector<int> bits;

    double end() const { return start + ui * static_cast<double>(bits.size()); }
};

// Differential level at the slicer inputs: the steady-0 baseline plus one pulse for every transmitted 1
class Channel {
public:
    Channel(const LinkParams& params, std::string name);

    const std::string& name() const { return name_; }
    void add_burst(double start, int bits, double ppm);
    void clear();
    const std::vector<Burst>& bursts() const { return bursts_; }

    double value(double time, int ctle_code) const;
    bool quiet(double from, double to, int ctle_code) const;

private:
    const LinkParams& params_;
    std::string name_;
    std::vector<Burst> bursts_;
};

}  // namespace rudi
