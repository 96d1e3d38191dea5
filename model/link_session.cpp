// A lane of the link model under register control
#include "link_session.h"

#include <algorithm>
#include <cmath>
#include <cstdint>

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
    if (after.en_bias && !before.en_bias)
        last_bias_rise_ = time;
    if (!after.en_bias && before.en_bias)
        last_bias_fall_ = time;
    if (tracking_codes_ && sim_.ring_running()) {
        run_code_min_ = std::min(run_code_min_, after.dco_code);
        run_code_max_ = std::max(run_code_max_, after.dco_code);
        band_moved_ = band_moved_ || after.dco_band != tracked_band_;
    }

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

    // wait out the power-on count, so that the first wake is taken at once
    host_.wait(power_on_cycles * ref_period);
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
    result.freq_error = static_cast<int16_t>(host_.read(reg::freq_error) & 0xffff);
    result.restored = restored_;
    result.time = sim_.now();
    return result;
}

TrainResult LinkSession::calibrate()
{
    // FREQ and OFFSET run at the first wake after reset or after a train request. Reset already leaves
    // every calibration pending, so train is written only on a lane that has trained.
    unsigned status = host_.read(reg::status);
    unsigned request = (status & status::trained) ? ctrl::train : 0u;
    restored_ = false;
    host_.write(reg::ctrl, ctrl::wake | request | ctrl::cdr_en);
    host_.wait_for([](unsigned status) { return (status & status::state_mask) == armed_state; }, 20e-3, 1e-6);
    return read_codes();
}

TrainResult LinkSession::calibrate_from(int band, int code)
{
    // Ask for every calibration, cancel FREQ and load the codes, so that OFFSET runs and START searches from them
    host_.write(reg::ctrl, ctrl::train | ctrl::cdr_en);
    host_.write(reg::cal_pending, pending::offset | pending::start);
    host_.write(reg::dco_band, static_cast<unsigned>(band));
    host_.write(reg::dco_code, static_cast<unsigned>(code));
    restored_ = true;
    host_.write(reg::ctrl, ctrl::wake | ctrl::cdr_en);
    bool armed =
        host_.wait_for([](unsigned status) { return (status & status::state_mask) == armed_state; }, 20e-3, 1e-6);
    TrainResult result = read_codes();
    if (!armed)
        throw MeasureError("the lane did not reach ARMED after OFFSET (status " + std::to_string(result.status) + ")");
    if (result.codes.dco_band != band || result.codes.dco_code != code || (result.status & status::freq_done))
        throw MeasureError("the logic holds band " + std::to_string(result.codes.dco_band) + " code " +
                           std::to_string(result.codes.dco_code) + " before START, not the loaded band " +
                           std::to_string(band) + " code " + std::to_string(code));
    return result;
}

TrainResult LinkSession::search_start(int max_bursts)
{
    // Follow the held code and the code at the DCO over the START bursts
    int bursts = 0;
    int held = static_cast<int>(host_.read(reg::dco_code));
    int held_min = held;
    int held_max = held;
    tracked_band_ = static_cast<int>(host_.read(reg::dco_band));
    band_moved_ = false;
    run_code_min_ = INT_MAX;
    run_code_max_ = INT_MIN;
    tracking_codes_ = true;

    // START moves the start-delay code over the bursts that follow
    while (bursts < max_bursts && !(host_.read(reg::status) & status::start_done)) {
        burst(400, 0.0);
        ++bursts;
        held = static_cast<int>(host_.read(reg::dco_code));
        held_min = std::min(held_min, held);
        held_max = std::max(held_max, held);
    }
    tracking_codes_ = false;

    TrainResult result = read_codes();
    if (band_moved_ || result.codes.dco_band != tracked_band_)
        throw MeasureError("the DCO band moved from " + std::to_string(tracked_band_) + " during START");
    result.bursts = bursts;
    result.held_code_min = held_min;
    result.held_code_max = held_max;
    if (run_code_min_ <= run_code_max_) {
        result.run_code_min = run_code_min_;
        result.run_code_max = run_code_max_;
    }
    bool frequency = (result.status & status::freq_done) || restored_;
    result.trained = (result.status & status::start_done) && (result.status & status::offset_done) && frequency;
    return result;
}

TrainResult LinkSession::train_from(int band, int code, int max_bursts)
{
    calibrate_from(band, code);
    return search_start(max_bursts);
}

void LinkSession::restore(const LinkCodes& codes)
{
    host_.write(reg::dco_band, static_cast<unsigned>(codes.dco_band));
    host_.write(reg::dco_code, static_cast<unsigned>(codes.dco_code));
    host_.write(reg::sd_code, static_cast<unsigned>(codes.sd_code));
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
    conclude(result, sent);
}

void LinkSession::conclude(BurstResult& result, const Burst& sent)
{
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
                                      double random_ui, int bits, int first_bit, double phase)
{
    JitterPoint point;
    point.ppm = ppm;
    point.amplitude_uipp = amplitude_uipp;
    point.bits = bits;

    // Record the sampling phase of every data slicer from first_bit
    PhaseRecord& record = sim_.phase_record();
    record.delay = eye.delay;
    record.centre_ui = eye.centre_ui;
    record.first_bit = first_bit;
    record.errors_ui.clear();
    record.bit_numbers.clear();

    BurstResult result = wake();
    if (result.armed) {
        double start = sim_.now() + 20e-9;
        Jitter jitter;
        jitter.sinusoid_uipp = amplitude_uipp;
        jitter.sinusoid_hz = 1e6;
        jitter.phase = phase;
        jitter.origin = start;
        jitter.random_ui = random_ui;
        sim_.set_jitter(jitter);
        record.enabled = true;
        send(result, bits, ppm, start);
        finish(result);
    }
    record.enabled = false;
    sim_.set_jitter(Jitter());
    point.recorded = static_cast<int>(record.errors_ui.size());

    // Count errors from first_bit, then extrapolate
    point.bit_errors = bits - first_bit;
    if (result.armed) {
        const Burst& sent = sim_.transmitter().bursts().back();
        try {
            int first_carried = 0;
            Alignment alignment = align_received(sent.bits, result.received, first_bit, first_carried);
            point.bit_errors = alignment.bit_errors;
        } catch (const std::exception&) {
        }
    }
    point.ber = record.errors_ui.empty() ? 1.0 : extrapolated_ber(record.errors_ui, opening, random_ui);
    point.pass = result.ran && point.bit_errors == 0 && point.ber <= 1e-12;
    return point;
}

AwakeBurst LinkSession::awake_burst(int bits, double arm_lead)
{
    AwakeBurst run;
    BurstResult& result = run.burst;
    if (host_.read(reg::cal_pending) != 0 || host_.state() != sleep_state)
        throw InputError("the awake time needs a trained lane in SLEEP");
    result.events_before = sim_.events();

    // Ask for the wake and follow the enables until arm rises
    last_bias_rise_ = last_bias_fall_ = last_arm_rise_ = -1.0;
    host_.write(reg::ctrl, ctrl::wake | ctrl::cdr_en | ctrl::prbs_clear);
    double limit = sim_.now() + 20e-6;
    while (!sim_.outputs().arm && sim_.now() < limit)
        sim_.run_until(sim_.now() + 1e-9);
    result.armed = sim_.outputs().arm;
    if (!result.armed)
        throw MeasureError("arm did not rise within 20 us of the wake request");
    run.bias_rise = last_bias_rise_;
    run.arm_rise = last_arm_rise_;

    // Send the burst so that its wake edge reaches the detector arm_lead after arm rose
    double crossing = params_.start_crossing(channel_, sim_.outputs().ctle_code);
    run.edge_arrival = run.arm_rise + arm_lead;
    if (run.edge_arrival < sim_.now())
        throw InputError("an arm lead of " + std::to_string(arm_lead) + " s has passed before the burst is sent");
    send(result, bits, 0.0, run.edge_arrival - crossing);
    const Burst& sent = sim_.transmitter().bursts().back();

    // Find the latency once most of the burst has arrived, then wait for the word with the last bit
    int last = bits - 1;
    sim_.run_until(sent.end());
    Alignment early = align_bits(sent.bits, word_bits(words_), 40, last - 200, 1000);
    limit = sim_.now() + 1e-6;
    while (static_cast<int>(words_.size()) * 16 <= last + early.latency_bits && sim_.now() < limit)
        host_.wait(ref_period);
    if (static_cast<int>(words_.size()) * 16 <= last + early.latency_bits)
        throw MeasureError("the word with the last bit did not come within 1 us of the burst's end");
    result.ran = true;

    // Ask for sleep and wait for the bias to fall
    run.sleep_request = sim_.now();
    host_.write(reg::ctrl, ctrl::cdr_en);
    limit = sim_.now() + 20e-6;
    while (sim_.outputs().en_bias && sim_.now() < limit)
        sim_.run_until(sim_.now() + 1e-9);
    if (sim_.outputs().en_bias)
        throw MeasureError("en_bias was still high 20 us after the sleep request");
    run.bias_fall = last_bias_fall_;
    result.slept = host_.wait_for(
        [](unsigned status) { return (status & status::state_mask) == sleep_state && !(status & status::stopping); },
        20e-6, 8e-9);
    conclude(result, sent);
    return run;
}

}  // namespace rudi
