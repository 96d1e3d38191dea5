// A lane of the link model under register control
#include "link_session.h"

#include <cmath>

namespace rudi {

namespace {

bool codes_differ(const LogicOutputs& a, const LogicOutputs& b)
{
    return a.en_bias != b.en_bias || a.en_ctle != b.en_ctle || a.en_clk != b.en_clk || a.arm != b.arm ||
           a.force != b.force || a.cal != b.cal || a.ctle_code != b.ctle_code || a.dco_band != b.dco_band ||
           a.sd_code != b.sd_code || a.trim != b.trim;
}

std::vector<int> word_bits(const std::vector<unsigned>& words)
{
    std::vector<int> bits;
    for (unsigned word : words)
        for (int k = 0; k < 16; ++k)
            bits.push_back(static_cast<int>((word >> k) & 1u));
    return bits;
}

}  // namespace

Alignment align_received(const std::vector<int>& sent, const std::vector<int>& received, int first, int& first_carried)
{
    // Find the latency on the later half, then judge every bit from first, which a word must carry
    int last = static_cast<int>(sent.size()) - 1;
    Alignment coarse = align_bits(sent, received, std::max(first, last / 2), last, 1000);
    first_carried = std::max(0, -coarse.latency_bits);
    if (first_carried > first)
        throw MeasureError("the first word carries bit " + std::to_string(first_carried) + ", after bit " +
                           std::to_string(first));
    return align_bits(sent, received, first, last, 1000);
}

LinkSession::LinkSession(const LinkParams& params, const std::string& channel, LogicPort& logic, BusPort& bus,
                         uint64_t seed)
    : params_(params), channel_(channel), sim_(params, channel, logic, seed), host_(sim_, bus)
{
    sim_.observer = [this](double time, const LogicOutputs& before, const LogicOutputs& after) {
        observe(time, before, after);
    };
}

void LinkSession::observe(double time, const LogicOutputs& before, const LogicOutputs& after)
{
    if (after.arm && !before.arm)
        last_arm_rise_ = time;

    // Take the word present at the rising edge of word_clk
    if (collecting_ && after.word_clk && !before.word_clk && before.word_valid)
        words_.push_back(before.word);

    if (!tracing_)
        return;
    bool changed = codes_differ(before, after);
    bool code_moved = before.dco_code != after.dco_code && time - last_trace_ >= trace_interval_;
    if (changed || code_moved || trace_.empty()) {
        trace_.push_back({time, after});
        last_trace_ = time;
    }
}

void LinkSession::write_trace(std::ostream& out) const
{
    out << "time_s,en_bias,en_ctle,en_clk,arm,force,cal,ctle_code,dco_band,dco_code,sd_code";
    for (int k = 0; k < 8; ++k)
        out << ",trim" << k;
    out << '\n';
    for (const TraceRow& row : trace_) {
        const LogicOutputs& o = row.outputs;
        out << row.time << ',' << o.en_bias << ',' << o.en_ctle << ',' << o.en_clk << ',' << o.arm << ','
            << o.force << ',' << o.cal << ',' << o.ctle_code << ',' << o.dco_band << ',' << o.dco_code << ','
            << o.sd_code;
        for (int trim : o.trim)
            out << ',' << trim;
        out << '\n';
    }
}

void LinkSession::power_up(int ctle_code)
{
    host_.reset();
    host_.write(reg::ctle_code, static_cast<unsigned>(ctle_code));
}

TrainResult LinkSession::read_codes()
{
    TrainResult result;
    result.status = host_.read(reg::status);
    result.codes.ctle_code = static_cast<int>(host_.read(reg::ctle_code));
    result.codes.dco_band = static_cast<int>(host_.read(reg::dco_band));
    result.codes.dco_code = static_cast<int>(host_.read(reg::dco_code));
    result.codes.sd_code = static_cast<int>(host_.read(reg::sd_code));
    for (int k = 0; k < 8; ++k) {
        unsigned field = host_.read(reg::trim_first + k) & 0x3f;
        int magnitude = static_cast<int>(field & 0x1f);
        result.trims[static_cast<size_t>(k)] = (field & 0x20) ? -magnitude : magnitude;
    }
    result.offset_flags = host_.read(reg::offset_flags) & 0xff;
    result.time = sim_.now();
    return result;
}

TrainResult LinkSession::calibrate()
{
    // FREQ and OFFSET run at the first wake after reset or after a train request. Reset already leaves
    // every calibration pending, so train is written only on a lane that has trained.
    unsigned status = host_.read(reg::status);
    unsigned request = (status & status::trained) ? ctrl::train : 0u;
    host_.write(reg::ctrl, ctrl::wake | request | ctrl::cdr_en);
    host_.wait_for([](unsigned status) { return (status & status::state_mask) == armed_state; }, 20e-3, 1e-6);
    return read_codes();
}

TrainResult LinkSession::search_start(int max_bursts)
{
    // START moves the start-delay code over the bursts that follow
    int bursts = 0;
    while (bursts < max_bursts && !(host_.read(reg::status) & status::start_done)) {
        burst(400, 0.0);
        ++bursts;
    }
    TrainResult result = read_codes();
    result.bursts = bursts;
    result.trained = (result.status & status::start_done) && (result.status & status::freq_done) &&
                     (result.status & status::offset_done);
    return result;
}

TrainResult LinkSession::train(int max_bursts)
{
    calibrate();
    return search_start(max_bursts);
}

BurstResult LinkSession::wake(unsigned extra_ctrl)
{
    BurstResult result;
    result.events_before = sim_.events();
    host_.write(reg::ctrl, ctrl::wake | ctrl::cdr_en | ctrl::prbs_clear | extra_ctrl);
    result.armed = host_.wait_for([](unsigned status) { return (status & status::state_mask) == armed_state; },
                                  20e-3, 1e-6 / 8);
    return result;
}

void LinkSession::send(BurstResult& result, int bits, double ppm, double start)
{
    result.bits = bits;
    result.ppm = ppm;
    result.start = start;
    sim_.transmitter().add_burst(start, bits, ppm);
    words_.clear();
    collecting_ = true;
}

void LinkSession::finish(BurstResult& result, unsigned extra_ctrl, double sleep_delay)
{
    // Receive the whole burst
    const Burst& sent = sim_.transmitter().bursts().back();
    double tail = params_.pulse(channel_, sim_.outputs().ctle_code).end();
    sim_.run_until(sent.end() + tail + sleep_delay);
    result.ran = (host_.read(reg::status) & status::state_mask) == run_state;

    // Ask for sleep and wait until every clock has stopped
    host_.write(reg::ctrl, ctrl::cdr_en | extra_ctrl);
    result.slept = host_.wait_for(
        [](unsigned status) { return (status & status::state_mask) == sleep_state && !(status & status::stopping); },
        20e-6, 8e-9);
    collecting_ = false;
    result.words_seen = static_cast<int>(words_.size());
    result.word_count = host_.read(reg::word_count);
    result.prbs_errors = host_.read(reg::prbs_errors);
    result.status = host_.read(reg::status);
    result.events_after = sim_.events();

    // Compare from bit 40 with the bits sent
    result.received = word_bits(words_);
    try {
        result.alignment = align_received(sent.bits, result.received, 40, result.first_carried);
        result.aligned = true;
    } catch (const std::exception& error) {
        result.alignment_error = error.what();
    }
}

BurstResult LinkSession::burst(int bits, double ppm, unsigned extra_ctrl, double sleep_delay)
{
    BurstResult result = wake(extra_ctrl);
    if (!result.armed) {
        result.status = host_.read(reg::status);
        result.events_after = sim_.events();
        return result;
    }
    send(result, bits, ppm, sim_.now() + 20e-9);
    finish(result, extra_ctrl, sleep_delay);
    return result;
}

JitterPoint LinkSession::jitter_point(double ppm, double amplitude_uipp, const Eye& eye, const EyeOpening& opening,
                                      double random_ui, int bits, int settle_bits)
{
    JitterPoint point;
    point.ppm = ppm;
    point.amplitude_uipp = amplitude_uipp;
    point.bits = bits;

    // Record the sampling phase of every data slicer after the loop has settled
    Jitter jitter;
    jitter.sinusoid_uipp = amplitude_uipp;
    jitter.sinusoid_hz = 1e6;
    jitter.random_ui = random_ui;
    sim_.set_jitter(jitter);
    PhaseRecord& record = sim_.phase_record();
    record.enabled = true;
    record.delay = eye.delay;
    record.centre_ui = eye.centre_ui;
    record.first_bit = settle_bits;
    record.errors_ui.clear();
    record.bit_numbers.clear();

    BurstResult result = burst(bits, ppm);
    record.enabled = false;
    sim_.set_jitter(Jitter());
    point.recorded = static_cast<int>(record.errors_ui.size());

    // Count errors after the settling bits, then extrapolate
    const Burst& sent = sim_.transmitter().bursts().back();
    try {
        int first_carried = 0;
        Alignment alignment = align_received(sent.bits, result.received, settle_bits, first_carried);
        point.bit_errors = alignment.bit_errors;
    } catch (const std::exception&) {
        point.bit_errors = bits - settle_bits;
    }
    point.ber = record.errors_ui.empty() ? 1.0 : extrapolated_ber(record.errors_ui, opening, random_ui);
    point.pass = result.ran && point.bit_errors == 0 && point.ber <= 1e-12;
    return point;
}

}  // namespace rudi
