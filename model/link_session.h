// A lane of the link model under register control
#pragma once

#include "link_eye.h"
#include "link_host.h"
#include "link_jtol.h"
#include "link_sim.h"

#include <array>
#include <climits>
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
    bool restored = false;
    int bursts = 0;
    unsigned status = 0;
    LinkCodes codes;
    std::array<int, 8> trims{};
    unsigned offset_flags = 0;
    int freq_error = 0;
    double time = 0.0;

    // DCO_CODE before the first START burst and after each, and the code at the DCO while the ring ran in them
    int held_code_min = -1;
    int held_code_max = -1;
    int run_code_min = -1;
    int run_code_max = -1;
};

// Times of the logic's enables over one burst from SLEEP back to SLEEP
struct AwakeBurst {
    BurstResult burst;
    double bias_rise = 0.0;
    double arm_rise = 0.0;
    double edge_arrival = 0.0;
    double sleep_request = 0.0;
    double bias_fall = 0.0;

    double awake() const { return bias_fall - bias_rise; }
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

    // Power-up calibration without FREQ, from a band and code that the host loads
    TrainResult calibrate_from(int band, int code);
    TrainResult train_from(int band, int code, int max_bursts = 16);

    // Load the codes that a burst moves, in SLEEP
    void restore(const LinkCodes& codes);

    // Wake, wait for ARMED, send a burst and ask for sleep once it has been received
    BurstResult burst(int bits, double ppm, unsigned extra_ctrl = 0, double sleep_delay = 60e-9);
    BurstResult wake(unsigned extra_ctrl = 0);
    void send(BurstResult& result, int bits, double ppm, double start);
    void finish(BurstResult& result, unsigned extra_ctrl = 0, double sleep_delay = 60e-9);
    double last_arm_rise() const { return last_arm_rise_; }

    // Sinusoidal jitter of the given phase at the burst's first bit, judged on the bits from first_bit
    JitterPoint jitter_point(double ppm, double amplitude_uipp, const Eye& eye, const EyeOpening& opening,
                             double random_ui, int bits, int first_bit, double phase = 0.0);

    // A burst of a trained lane whose wake edge arrives arm_lead after arm rises, and whose sleep request
    // follows the word that carries the last bit
    AwakeBurst awake_burst(int bits, double arm_lead);

private:
    void observe(double time, const LogicOutputs& before, const LogicOutputs& after);
    void conclude(BurstResult& result, const Burst& sent);

    const LinkParams& params_;
    std::string channel_;
    LinkSim sim_;
    LinkHost host_;

    bool tracing_ = false;
    double trace_interval_ = 50e-9;
    double last_trace_ = -1.0;
    std::vector<TraceRow> trace_;

    double last_arm_rise_ = -1.0;
    double last_bias_rise_ = -1.0;
    double last_bias_fall_ = -1.0;
    bool collecting_ = false;
    std::vector<unsigned> words_;

    bool restored_ = false;
    bool tracking_codes_ = false;
    int tracked_band_ = 0;
    bool band_moved_ = false;
    int run_code_min_ = 0;
    int run_code_max_ = 0;
};

}  // namespace rudi
