// Register host of the link model
#pragma once

#include "link_sim.h"

#include <functional>

namespace rudi {

namespace reg {
constexpr int ctrl = 0;
constexpr int status = 1;
constexpr int ctle_code = 2;
constexpr int dco_band = 3;
constexpr int dco_code = 4;
constexpr int cdr_gain = 5;
constexpr int sd_code = 6;
constexpr int trim_first = 7;
constexpr int warmup_cycles = 15;
constexpr int arm_timeout = 16;
constexpr int offset_flags = 17;
constexpr int prbs_errors = 18;
constexpr int word_count = 19;
constexpr int refresh_period = 20;
constexpr int freq_target = 21;
constexpr int freq_error = 24;
constexpr int cal_pending = 25;
}  // namespace reg

namespace pending {
constexpr unsigned freq = 1u << 0;
constexpr unsigned offset = 1u << 1;
constexpr unsigned start = 1u << 2;
}  // namespace pending

namespace ctrl {
constexpr unsigned wake = 1u << 0;
constexpr unsigned train = 1u << 1;
constexpr unsigned prbs_clear = 1u << 2;
constexpr unsigned refresh_en = 1u << 3;
constexpr unsigned cdr_en = 1u << 4;
}  // namespace ctrl

namespace status {
constexpr unsigned state_mask = 0x3;
constexpr unsigned stopping = 1u << 2;
constexpr unsigned trained = 1u << 3;
constexpr unsigned freq_done = 1u << 4;
constexpr unsigned offset_done = 1u << 5;
constexpr unsigned start_done = 1u << 6;
constexpr unsigned arm_timeout = 1u << 7;
constexpr unsigned offset_out_of_range = 1u << 8;
constexpr unsigned prbs_locked = 1u << 9;
}  // namespace status

enum State { sleep_state = 0, warmup_state = 1, armed_state = 2, run_state = 3 };

// reference cycles from reset for which the sequencer holds the first wake
constexpr int power_on_cycles = 16384;

// Register bus and reset of the logic
class BusPort {
public:
    virtual ~BusPort() = default;
    virtual void set_bus(int addr, unsigned wdata, bool we) = 0;
    virtual void set_reset(bool asserted) = 0;
    virtual unsigned rdata() const = 0;
};

class LinkHost {
public:
    LinkHost(LinkSim& sim, BusPort& bus) : sim_(sim), bus_(bus) {}

    void reset();
    void write(int addr, unsigned value);
    unsigned read(int addr);
    void wait(double seconds) { sim_.run_until(sim_.now() + seconds); }

    // Poll STATUS every poll seconds until the test holds; false on the time-out
    bool wait_for(const std::function<bool(unsigned)>& test, double timeout, double poll = 64e-9);
    int state() { return static_cast<int>(read(reg::status) & status::state_mask); }

private:
    void to_falling_edge();

    LinkSim& sim_;
    BusPort& bus_;
};

}  // namespace rudi
