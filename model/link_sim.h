// Bit-by-bit link model around the logic
#pragma once

#include "link_channel.h"
#include "link_dco.h"
#include "link_params.h"

#include <array>
#include <cstdint>
#include <functional>
#include <limits>
#include <random>
#include <string>
#include <vector>

namespace rudi {

constexpr double ref_period = 8e-9;

// Gaussian numbers by Box-Muller on a fixed-seed engine, the same on every host
class Random {
public:
    explicit Random(uint64_t seed) : engine_(seed) {}
    double uniform();
    double gauss();

private:
    std::mt19937_64 engine_;
    bool spare_ready_ = false;
    double spare_ = 0.0;
};

struct LogicInputs {
    bool ref_clk = false;
    bool clk_div = false;
    bool fire = false;
    unsigned dat = 0;
    unsigned edg = 0;
};

struct LogicOutputs {
    bool en_bias = false;
    bool en_ctle = false;
    bool en_clk = false;
    bool arm = false;
    bool force = false;
    bool cal = false;
    int ctle_code = 0;
    int dco_band = 0;
    int dco_code = 0;
    int sd_code = 0;
    std::array<int, 8> trim{};
    bool word_clk = false;
    unsigned word = 0;
    bool word_valid = false;
};

// Signed trim of each slicer from the packed sign-magnitude bus
std::array<int, 8> unpack_trims(uint64_t bus);

// The logic as the analog side sees it
class LogicPort {
public:
    virtual ~LogicPort() = default;
    virtual LogicOutputs evaluate(const LogicInputs& inputs) = 0;
};

// Sinusoid of sinusoid_uipp peak to peak, at phase radians when the clock is at origin seconds
struct Jitter {
    double sinusoid_uipp = 0.0;
    double sinusoid_hz = 1e6;
    double phase = 0.0;
    double origin = 0.0;
    double random_ui = 0.0;
};

// Counts of things the analog side saw go wrong or happen
struct LinkEvents {
    long ring_starts = 0;
    long early_starts = 0;
    long starts_without_bias = 0;
    long cut_clocks = 0;
    long fires = 0;
    long clk_div_rises = 0;
};

// Sampling phase against the eye centre of the data, recorded for the jitter tolerance
struct PhaseRecord {
    bool enabled = false;
    double delay = 0.0;
    double centre_ui = 0.5;
    int first_bit = 40;
    std::vector<double> errors_ui;
    std::vector<long> bit_numbers;
};

class LinkSim {
public:
    LinkSim(const LinkParams& params, const std::string& channel, LogicPort& logic, uint64_t seed);

    Channel& transmitter() { return channel_; }
    const LinkParams& params() const { return params_; }
    double now() const { return now_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const LogicInputs& inputs() const { return inputs_; }
    const LinkEvents& events() const { return events_; }
    bool ring_running() const { return ring_.running(); }
    double ring_start_time() const { return ring_start_time_; }
    double temp() const { return temp_; }
    double vdd() const { return vdd_; }

    void set_conditions(double vdd, double temp);
    void set_jitter(const Jitter& jitter) { jitter_ = jitter; }
    void set_slicer_offset(int slicer, double volts);
    double slicer_offset(int slicer) const { return slicer_offsets_.at(static_cast<size_t>(slicer)); }
    double ctle_offset() const { return ctle_offset_; }
    PhaseRecord& phase_record() { return phase_record_; }

    // Settle the logic after the bench changed its own inputs (bus, reset)
    void settle();
    void run_until(double time);

    // Called after every evaluation of the logic, with the outputs before and after
    std::function<void(double, const LogicOutputs&, const LogicOutputs&)> observer;

    // Slicer input for slicer k (data 0..3, edge 4..7) at an instant, without noise
    double slicer_input(int slicer, double time) const;

private:
    void evaluate();
    void react(const LogicOutputs& before);
    void fire_at(double time);
    void ring_event(double time);
    void load_retimer();
    double settled_hz() const;
    double find_detection(double from, double to);
    double linear_detection(double from, double to);
    void record_phase(double instant);

    const LinkParams& params_;
    Channel channel_;
    LogicPort& logic_;
    Ring ring_;
    Random noise_;
    Random jitter_random_;

    double now_ = 0.0;
    double vdd_;
    double temp_;
    Jitter jitter_;
    LogicInputs inputs_;
    LogicOutputs outputs_;
    LinkEvents events_;
    PhaseRecord phase_record_;

    std::array<double, 8> slicer_offsets_{};
    double ctle_offset_ = 0.0;

    double next_ref_edge_ = 0.5 * ref_period;
    double pending_start_ = std::numeric_limits<double>::infinity();
    bool stop_pending_ = false;
    double bias_on_time_ = 0.0;
    double ring_start_time_ = 0.0;

    // Decisions of the last four ring cycles, d0..d3 then e0..e3
    std::array<std::array<int, 8>, 4> decisions_{};
};

}  // namespace rudi
