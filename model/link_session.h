// A lane of the link model under register control
#pragma once

#include "link_eye.h"
#include "link_host.h"
#include "link_jtol.h"
#include "link_sim.h"

#include <array>
#include <ostream>
#include <string>
#include <vector>

namespace rudi {

// One row of a training trace
struct TraceRow {
    double time = 0.0;
    LogicOutputs outputs;
};

// Received bits against a burst: the latency from the later half, then every bit from first on, which the words
// must carry
Alignment align_received(const std::vector<int>& sent, const std::vector<int>& received, int first, int& first_carried);

struct BurstResult {
    int bits = 0;
    double ppm = 0.0;
    double start = 0.0;
    bool armed = false;
    bool ran = false;
    bool slept = false;
    int words_seen = 0;
    unsigned word_count = 0;
    unsigned prbs_errors = 0;
    unsigned status = 0;
    Alignment alignment;
    int first_carried = 0;
    bool aligned = false;
    std::string alignment_error;
    std::vector<int> received;
    LinkEvents events_before;
    LinkEvents events_after;
};

struct TrainResult {
    bool trained = false;
    int bursts = 0;
    unsigned status = 0;
    LinkCodes codes;
    std::array<int, 8> trims{};
    unsigned offset_flags = 0;
    double time = 0.0;
};

struct JitterPoint {
    double ppm = 0.0;
    double amplitude_uipp = 0.0;
    int bits = 0;
    int recorded = 0;
    int bit_errors = 0;
    double ber = 0.0;
    bool pass = false;
};

class LinkSession {
public:
    LinkSession(const LinkParams& params, const std::string& channel, LogicPort& logic, BusPort& bus,
                uint64_t seed);

    LinkSim& sim() { return sim_; }
    LinkHost& host() { return host_; }
    const std::string& channel() const { return channel_; }

    // Trace rows while tracing; dco_code alone is logged at most every trace_interval
    void start_trace(double interval) { tracing_ = true; trace_interval_ = interval; }
    void stop_trace() { tracing_ = false; }
    const std::vector<TraceRow>& trace() const { return trace_; }
    void write_trace(std::ostream& out) const;

    void power_up(int ctle_code);
    TrainResult train(int max_bursts = 16);
    TrainResult calibrate();
    TrainResult search_start(int max_bursts = 16);
    TrainResult read_codes();

    // Wake, wait for ARMED, send a burst and ask for sleep once it has been received
    BurstResult burst(int bits, double ppm, unsigned extra_ctrl = 0, double sleep_delay = 60e-9);
    BurstResult wake(unsigned extra_ctrl = 0);
    void send(BurstResult& result, int bits, double ppm, double start);
    void finish(BurstResult& result, unsigned extra_ctrl = 0, double sleep_delay = 60e-9);
    double last_arm_rise() const { return last_arm_rise_; }

    JitterPoint jitter_point(double ppm, double amplitude_uipp, const Eye& eye, const EyeOpening& opening,
                             double random_ui, int bits, int settle_bits);

private:
    void observe(double time, const LogicOutputs& before, const LogicOutputs& after);

    const LinkParams& params_;
    std::string channel_;
    LinkSim sim_;
    LinkHost host_;

    bool tracing_ = false;
    double trace_interval_ = 50e-9;
    double last_trace_ = -1.0;
    std::vector<TraceRow> trace_;

    double last_arm_rise_ = -1.0;
    bool collecting_ = false;
    std::vector<unsigned> words_;
};

}  // namespace rudi
