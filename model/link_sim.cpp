// Bit-by-bit link model around the logic
#include "link_sim.h"

#include "measure.h"

#include <algorithm>
#include <cmath>

namespace rudi {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();
constexpr double pi = 3.14159265358979323846;
constexpr double detector_step = 1e-12;
constexpr int settle_limit = 16;

bool is_data_slot(int slot)
{
    return slot < 4;
}

}  // namespace

double Random::uniform()
{
    return (static_cast<double>(engine_() >> 11) + 0.5) * (1.0 / 9007199254740992.0);
}

double Random::gauss()
{
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    double radius = std::sqrt(-2.0 * std::log(uniform()));
    double angle = 2.0 * pi * uniform();
    spare_ = radius * std::sin(angle);
    spare_ready_ = true;
    return radius * std::cos(angle);
}

std::array<int, 8> unpack_trims(uint64_t bus)
{
    std::array<int, 8> trims{};
    for (int k = 0; k < 8; ++k) {
        unsigned field = static_cast<unsigned>((bus >> (6 * k)) & 0x3f);
        int magnitude = static_cast<int>(field & 0x1f);
        trims[static_cast<size_t>(k)] = (field & 0x20) ? -magnitude : magnitude;
    }
    return trims;
}

LinkSim::LinkSim(const LinkParams& params, const std::string& channel, LogicPort& logic, uint64_t seed)
    : params_(params),
      channel_(params, channel),
      logic_(logic),
      ring_(params),
      noise_(seed + 1),
      jitter_random_(seed + 2),
      vdd_(params.vdd),
      temp_(params.temp)
{
    // Draw the fixed mismatch of this lane
    Random mismatch(seed);
    for (double& offset : slicer_offsets_)
        offset = params.slicer_offset_sigma * mismatch.gauss();
    ctle_offset_ = params.ctle_offset_sigma * mismatch.gauss();
}

void LinkSim::set_conditions(double vdd, double temp)
{
    vdd_ = vdd;
    temp_ = temp;
}

void LinkSim::set_slicer_offset(int slicer, double volts)
{
    slicer_offsets_.at(static_cast<size_t>(slicer)) = volts;
}

double LinkSim::settled_hz() const
{
    return dco_frequency(params_, outputs_.dco_band, outputs_.dco_code, vdd_, temp_);
}

double LinkSim::slicer_input(int slicer, double time) const
{
    size_t index = static_cast<size_t>(slicer);
    double input = slicer_offsets_[index] + outputs_.trim[index] * params_.slicer_trim_step;
    if (outputs_.en_ctle && !outputs_.cal) {
        double line = channel_.quiet(time, time, outputs_.ctle_code)
                          ? params_.baseline(channel_.name(), outputs_.ctle_code)
                          : channel_.value(time, outputs_.ctle_code);
        input += line + ctle_offset_;
    }
    return input;
}

void LinkSim::settle()
{
    evaluate();
}

void LinkSim::evaluate()
{
    for (int pass = 0; pass < settle_limit; ++pass) {
        LogicOutputs before = outputs_;
        LogicInputs applied = inputs_;
        outputs_ = logic_.evaluate(inputs_);
        if (observer)
            observer(now_, before, outputs_);
        react(before);
        if (inputs_.fire == applied.fire && inputs_.clk_div == applied.clk_div)
            return;
    }
    throw MeasureError("the logic and the analog side did not settle at t = " + std::to_string(now_) + " s");
}

void LinkSim::react(const LogicOutputs& before)
{
    // Bias and DAC
    if (outputs_.en_bias && !before.en_bias)
        bias_on_time_ = now_;
    if (!outputs_.en_bias && before.en_bias && ring_.running()) {
        ++events_.cut_clocks;
        ring_.stop();
        stop_pending_ = false;
    }

    // Clock buffers and the divider, held in reset while en_clk is low
    if (!outputs_.en_clk && before.en_clk) {
        if (ring_.running())
            ++events_.cut_clocks;
        inputs_.clk_div = false;
    }

    // Wake detector latch: fire = force + arm (detection + fire)
    bool fire = inputs_.fire;
    if (outputs_.force)
        fire = true;
    else if (!outputs_.arm)
        fire = false;
    if (fire && !inputs_.fire) {
        fire_at(now_);
    } else if (!fire && inputs_.fire) {
        inputs_.fire = false;
        pending_start_ = infinity;
        if (ring_.running())
            stop_pending_ = true;
    }
}

void LinkSim::fire_at(double time)
{
    inputs_.fire = true;
    ++events_.fires;
    stop_pending_ = false;
    if (ring_.running() || pending_start_ != infinity)
        return;

    // A file without start records serves a frequency-only training, whose FREQ and OFFSET start the ring by
    // force. FREQ opens its first count 16 reference cycles later and OFFSET judges whole words, so the ring
    // starts at once there, and any other start still needs the records.
    if (!params_.start_records && outputs_.force)
        pending_start_ = time;
    else
        pending_start_ = time + start_delay(params_, channel_.name(), outputs_.ctle_code, outputs_.sd_code, temp_);
}

double LinkSim::find_detection(double from, double to)
{
    int code = outputs_.ctle_code;

    // Fire a burst from a steady 0 at its measured first crossing. The linear wave crosses earlier because
    // the CTLE is compressed at the steady-0 level, so it is only searched outside a burst's first edge.
    for (const Burst& burst : channel_.bursts()) {
        double crossing = params_.start_crossing(channel_.name(), code);
        const PulseResponse& pulse = params_.pulse(channel_.name(), code);
        double delay = params_.ctle_delay(channel_.name(), code);
        double arrival = burst.start + crossing;
        if (arrival < from)
            continue;
        double lead = std::min(to, burst.start + delay + pulse.t0);
        if (from < lead) {
            double found = linear_detection(from, lead);
            if (found < infinity)
                return found;
        }
        return arrival <= to ? arrival : infinity;
    }
    return linear_detection(from, to);
}

double LinkSim::linear_detection(double from, double to)
{
    int code = outputs_.ctle_code;

    // The comparator is level sensitive: a positive input fires at once
    if (channel_.quiet(from, to, code)) {
        double level = params_.baseline(channel_.name(), code);
        return level >= 0.0 ? from : infinity;
    }
    double previous_time = from;
    double previous = channel_.value(from, code);
    if (previous >= 0.0)
        return from;
    for (double time = from + detector_step;; time += detector_step) {
        double instant = std::min(time, to);
        double value = channel_.value(instant, code);
        if (value >= 0.0)
            return previous_time + (instant - previous_time) * (-previous) / (value - previous);
        if (instant >= to)
            return infinity;
        previous_time = instant;
        previous = value;
    }
}

void LinkSim::run_until(double time)
{
    enum class Next { detection, start, ring, reference, end };
    while (now_ < time) {
        double hz = ring_.running() ? settled_hz() : 0.0;
        double ring_time = ring_.running() ? ring_.next_event(hz) : infinity;

        // Pick the earliest event, in this order on a tie
        Next next = Next::end;
        double next_time = time;
        auto consider = [&](double candidate, Next kind) {
            if (candidate < next_time || (candidate == next_time && kind < next)) {
                next_time = candidate;
                next = kind;
            }
        };
        consider(next_ref_edge_, Next::reference);
        consider(ring_time, Next::ring);
        consider(pending_start_, Next::start);
        if (outputs_.arm && !inputs_.fire && outputs_.en_bias && outputs_.en_ctle)
            consider(find_detection(now_, next_time), Next::detection);

        // Move the ring to the event
        if (ring_.running()) {
            if (next == Next::ring)
                ring_.reach_event(next_time);
            else
                ring_.advance(next_time, hz);
        }
        now_ = std::max(now_, next_time);

        switch (next) {
        case Next::detection:
            fire_at(now_);
            evaluate();
            break;
        case Next::start:
            pending_start_ = infinity;
            if (!outputs_.en_bias) {
                ++events_.starts_without_bias;
                break;
            }
            if (now_ - bias_on_time_ < params_.warmup)
                ++events_.early_starts;
            ++events_.ring_starts;
            ring_start_time_ = now_;
            ring_.start(now_);
            for (auto& cycle : decisions_)
                cycle.fill(0);
            ring_event(now_);
            break;
        case Next::ring:
            ring_event(now_);
            break;
        case Next::reference:
            inputs_.ref_clk = !inputs_.ref_clk;
            next_ref_edge_ += 0.5 * ref_period;
            evaluate();
            break;
        case Next::end:
            break;
        }
    }
}

void LinkSim::ring_event(double time)
{
    long eighth = ring_.eighths();
    int phase = static_cast<int>(eighth % 8);
    long cycle = eighth / 8;

    // The start gate closes as stage 0 reaches its held state, before the next ck_d0 edge
    if (phase == 0 && eighth > 0 && stop_pending_) {
        ring_.stop();
        stop_pending_ = false;
        return;
    }
    if (!outputs_.en_clk)
        return;

    bool changed = false;
    if (phase == 0) {
        inputs_.clk_div = !inputs_.clk_div;
        if (inputs_.clk_div)
            ++events_.clk_div_rises;
        changed = true;
    }

    // Sample with the jitter of this clock edge
    int slot = phase % 2 == 0 ? phase / 2 : 4 + phase / 2;
    double instant = time;
    if (jitter_.sinusoid_uipp != 0.0)
        instant += 0.5 * jitter_.sinusoid_uipp * params_.ui *
                   std::sin(2.0 * pi * jitter_.sinusoid_hz * (time - jitter_.origin) + jitter_.phase);
    if (is_data_slot(slot) && phase_record_.enabled)
        record_phase(instant);
    if (jitter_.random_ui != 0.0)
        instant += jitter_.random_ui * params_.ui * jitter_random_.gauss();
    double input = slicer_input(slot, instant) + params_.slicer_noise_rms * noise_.gauss();
    decisions_[static_cast<size_t>(cycle % 4)][static_cast<size_t>(slot)] = input > 0.0 ? 1 : 0;

    // Word flip-flops load 1.5 ns after the rising edge of clk_div
    if (phase == 6 && inputs_.clk_div) {
        load_retimer();
        changed = true;
    }
    if (changed)
        evaluate();
}

void LinkSim::load_retimer()
{
    long cycle = ring_.eighths() / 8;
    unsigned dat = 0;
    unsigned edg = 0;
    for (int half = 0; half < 2; ++half) {
        long source = cycle - 2 + half;
        if (source < 0)
            continue;
        const auto& decided = decisions_[static_cast<size_t>(source % 4)];
        for (int k = 0; k < 4; ++k) {
            dat |= static_cast<unsigned>(decided[static_cast<size_t>(k)]) << (4 * half + k);
            edg |= static_cast<unsigned>(decided[static_cast<size_t>(4 + k)]) << (4 * half + k);
        }
    }
    inputs_.dat = dat;
    inputs_.edg = edg;
}

void LinkSim::record_phase(double instant)
{
    const auto& bursts = channel_.bursts();
    if (bursts.empty())
        return;
    const Burst& burst = bursts.back();
    double position = (instant - burst.start - phase_record_.delay) / burst.ui - phase_record_.centre_ui;
    double bit = std::round(position);
    if (bit < phase_record_.first_bit || bit >= static_cast<double>(burst.bits.size()))
        return;
    phase_record_.errors_ui.push_back(position - bit);
    phase_record_.bit_numbers.push_back(static_cast<long>(bit));
}

}  // namespace rudi
