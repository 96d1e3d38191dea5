// Transmitter and channel of the link model
#include "link_channel.h"

#include "measure.h"

#include <algorithm>
#include <cmath>

namespace rudi {

std::vector<int> burst_pattern(int count, unsigned prbs_state)
{
    unsigned state = prbs_state & 0x7f;
    if (state == 0)
        throw InputError("a PRBS7 state of zero never leaves zero");

    std::vector<int> bits;
    for (int n = 0; n < count; ++n) {
        if (n < preamble_bits) {
            bits.push_back(n % 2 == 0 ? 1 : 0);
            continue;
        }
        int bit = static_cast<int>(((state >> 6) ^ (state >> 5)) & 1);
        state = ((state << 1) | static_cast<unsigned>(bit)) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

Channel::Channel(const LinkParams& params, std::string name) : params_(params), name_(std::move(name))
{
    params_.ctle_codes(name_);
}

void Channel::add_burst(double start, int bits, double ppm)
{
    if (bits < 1)
        throw InputError("a burst needs at least one bit");
    if (!bursts_.empty() && start < bursts_.back().end())
        throw InputError("a burst may not start before the previous one ends");
    Burst burst;
    burst.start = start;
    burst.ui = params_.ui / (1.0 + ppm * 1e-6);
    burst.bits = burst_pattern(bits);
    bursts_.push_back(std::move(burst));
}

void Channel::clear()
{
    bursts_.clear();
}

double Channel::value(double time, int ctle_code) const
{
    const PulseResponse& pulse = params_.pulse(name_, ctle_code);
    double sum = params_.baseline(name_, ctle_code);
    double delay = params_.ctle_delay(name_, ctle_code);

    // Add the pulse of every 1 whose response reaches this instant, latest burst first
    for (auto burst_it = bursts_.rbegin(); burst_it != bursts_.rend(); ++burst_it) {
        const Burst& burst = *burst_it;
        double since = time - burst.start - delay;
        if (since < pulse.t0)
            continue;
        if (since > burst.ui * static_cast<double>(burst.bits.size()) + pulse.end())
            break;
        long last = static_cast<long>(std::floor((since - pulse.t0) / burst.ui));
        long first = static_cast<long>(std::ceil((since - pulse.end()) / burst.ui));
        first = std::max(first, 0L);
        last = std::min(last, static_cast<long>(burst.bits.size()) - 1);
        for (long n = first; n <= last; ++n)
            if (burst.bits[static_cast<size_t>(n)])
                sum += pulse.at(since - static_cast<double>(n) * burst.ui);
    }
    return sum;
}

bool Channel::quiet(double from, double to, int ctle_code) const
{
    const PulseResponse& pulse = params_.pulse(name_, ctle_code);
    double delay = params_.ctle_delay(name_, ctle_code);
    for (auto burst = bursts_.rbegin(); burst != bursts_.rend(); ++burst) {
        if (to >= burst->start + delay + pulse.t0 && from <= burst->end() + delay + pulse.end())
            return false;
        if (from > burst->end() + delay + pulse.end())
            break;
    }
    return true;
}

}  // namespace rudi
