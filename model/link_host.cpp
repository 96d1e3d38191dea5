// Register host of the link model
#include "link_host.h"

#include <cmath>

namespace rudi {

void LinkHost::to_falling_edge()
{
    // The reference clock rises at 4 ns and falls at 8 ns in every 8 ns
    double edge = std::ceil(sim_.now() / ref_period + 1e-6) * ref_period;
    sim_.run_until(edge + 0.5e-9);
}

void LinkHost::reset()
{
    bus_.set_bus(0, 0, false);
    bus_.set_reset(true);
    sim_.settle();
    wait(4 * ref_period);
    to_falling_edge();
    bus_.set_reset(false);
    sim_.settle();
    wait(4 * ref_period);
}

void LinkHost::write(int addr, unsigned value)
{
    to_falling_edge();
    bus_.set_bus(addr, value, true);
    sim_.settle();
    to_falling_edge();
    bus_.set_bus(addr, 0, false);
    sim_.settle();
}

unsigned LinkHost::read(int addr)
{
    to_falling_edge();
    bus_.set_bus(addr, 0, false);
    sim_.settle();
    to_falling_edge();
    to_falling_edge();
    return bus_.rdata();
}

bool LinkHost::wait_for(const std::function<bool(unsigned)>& test, double timeout, double poll)
{
    double end = sim_.now() + timeout;
    while (sim_.now() < end) {
        if (test(read(reg::status)))
            return true;
        wait(poll);
    }
    return test(read(reg::status));
}

}  // namespace rudi
