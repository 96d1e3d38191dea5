// RUDI logic bench
#include "link_dco.h"
#include "link_eye.h"
#include "link_logic.h"
#include "link_params.h"
#include "link_session.h"

#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

namespace {

using rudi::BurstResult;
using rudi::LinkParams;
using rudi::LinkSession;
using rudi::TrainResult;

constexpr uint64_t lane_seed = 1;
constexpr int default_arm_timeout = 2048;
constexpr int short_arm_timeout = 64;
constexpr double freq_limit_ppm = 100.0;
constexpr double count_ppm = 1e6 / 16384;
constexpr int settle_bits = 8000;
constexpr int cal_pending_reg = 25;
constexpr int cdr_fraction_reg = 26;
constexpr double start_phase_limit_ui = 0.16;
const char* slicer_names[8] = {"d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"};

std::string number(double value, int digits = 4)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

// Problems and notes of one case
class Check {
public:
    void expect(bool good, const std::string& problem)
    {
        if (!good)
            problems.push_back(problem);
    }
    void note(const std::string& text) { std::cout << "  " << text << std::endl; }

    std::vector<std::string> problems;
};

// Word counts of every burst, judged in their own case
struct WordTally {
    int bursts = 0;
    int latest_first_carried = 0;
    int latest_first_good = 0;
    std::vector<std::string> problems;
};

WordTally word_tally;

class Lane {
public:
    Lane(const LinkParams& params, const std::string& channel, double temp)
        : params_(params), logic_(new rudi::VerilatedLogic)
    {
        session_.reset(new LinkSession(params, channel, *logic_, *logic_, lane_seed));
        session_->sim().set_conditions(params.vdd, temp);
        choice = rudi::best_ctle_code(params, channel, rudi::model_eye_settings(params), true);
        session_->power_up(choice.ctle_code);
    }

    LinkSession& session() { return *session_; }
    rudi::LinkSim& sim() { return session_->sim(); }
    rudi::LinkHost& host() { return session_->host(); }
    const LinkParams& params() const { return params_; }

    rudi::CodeChoice choice;
    TrainResult calibrated;
    TrainResult settled;
    unsigned settled_fraction = 0;
    TrainResult trained;

private:
    const LinkParams& params_;
    std::unique_ptr<rudi::VerilatedLogic> logic_;
    std::unique_ptr<LinkSession> session_;
};

double ring_target_hz(rudi::LinkHost& host)
{
    // FREQ_TARGET counts clk_div edges, half the ring's, in 8192 reference cycles
    return 2.0 * host.read(rudi::reg::freq_target) / (8192 * rudi::ref_period);
}

void check_burst(Check& check, const BurstResult& result, const std::string& label, bool judge_bits = true)
{
    check.expect(result.armed, label + ": ARMED was never reached");
    check.expect(result.ran, label + ": the lane was not in RUN when the burst ended");
    check.expect(result.slept, label + ": the lane did not return to SLEEP");
    if (judge_bits) {
        if (result.aligned)
            check.expect(result.alignment.bit_errors == 0,
                         label + ": " + std::to_string(result.alignment.bit_errors) + " of " +
                             std::to_string(result.alignment.bits_compared) + " bits wrong from bit 40");
        else
            check.expect(false, label + ": the received words do not cover the burst (" + result.alignment_error + ")");
    }
    check.expect(result.events_after.cut_clocks == result.events_before.cut_clocks,
                 label + ": a clock was cut while the ring ran");
    check.expect(result.events_after.early_starts == result.events_before.early_starts,
                 label + ": the ring started before the warm-up had settled the DCO");
    check.expect(result.events_after.starts_without_bias == result.events_before.starts_without_bias,
                 label + ": fire came with the bias off");
    check.expect(result.status & rudi::status::prbs_locked, label + ": the PRBS checker did not lock");
    check.expect(result.prbs_errors == 0, label + ": the PRBS checker counted " + std::to_string(result.prbs_errors) +
                                              " errors");

    // Every word from fire to the stop must be counted
    ++word_tally.bursts;
    if (result.aligned) {
        word_tally.latest_first_carried = std::max(word_tally.latest_first_carried, result.first_carried);
        word_tally.latest_first_good = std::max(word_tally.latest_first_good, result.alignment.first_good_ui);
    }
    int difference = static_cast<int>(result.word_count) - result.words_seen;
    if (result.ran && std::abs(difference) > 1)
        word_tally.problems.push_back(label + ": WORD_COUNT " + std::to_string(result.word_count) + ", " +
                                      std::to_string(result.words_seen) + " words delivered");
    if (result.ran && result.words_seen * 16 < result.bits)
        word_tally.problems.push_back(label + ": " + std::to_string(result.words_seen) + " words for a burst of " +
                                      std::to_string(result.bits) + " bits");
}

bool same_codes(const TrainResult& a, const TrainResult& b)
{
    return a.codes.dco_band == b.codes.dco_band && a.codes.dco_code == b.codes.dco_code &&
           a.codes.sd_code == b.codes.sd_code && a.codes.ctle_code == b.codes.ctle_code && a.trims == b.trims;
}

std::string codes_text(const TrainResult& codes)
{
    std::string text = "band " + std::to_string(codes.codes.dco_band) + " code " + std::to_string(codes.codes.dco_code) +
                       " sd " + std::to_string(codes.codes.sd_code) + " trims";
    for (int trim : codes.trims)
        text += " " + std::to_string(trim);
    return text;
}

// Checks of the power-up calibration

void check_frequency(Check& check, Lane& lane, const std::string& corner)
{
    const LinkParams& params = lane.params();
    double vdd = lane.sim().vdd();
    double temp = lane.sim().temp();
    double target = ring_target_hz(lane.host());
    auto hz_at = [&](int band, int code) {
        return rudi::dco_frequency(params, band, std::min(std::max(code, 0), 1023), vdd, temp);
    };

    // Acquisition alone: the nearer code to within one long count
    const TrainResult& codes = lane.calibrated;
    check.expect(codes.status & rudi::status::freq_done, corner + ": freq_done is not set");
    int band = codes.codes.dco_band;
    int code = codes.codes.dco_code;
    double hz = hz_at(band, code);
    double step_ppm = std::max(hz_at(band, code + 1) / hz - 1.0, 1.0 - hz_at(band, code - 1) / hz) * 1e6;
    double acquired_ppm = (hz / target - 1.0) * 1e6;
    double acquired_limit = step_ppm / 2 + count_ppm;
    check.note(corner + ": acquisition band " + std::to_string(band) + " code " + std::to_string(code) + ", " +
               number(hz / 1e6, 9) + " MHz, error " + number(acquired_ppm, 3) + " ppm (half a step " +
               number(step_ppm / 2, 3) + " ppm plus a count " + number(count_ppm, 3) + " ppm)");
    check.expect(std::fabs(acquired_ppm) <= acquired_limit,
                 corner + ": acquisition error " + number(acquired_ppm, 3) + " ppm exceeds half a step plus a count (" +
                     number(acquired_limit, 3) + " ppm)");

    // Held frequency after the first training burst: the integral with its fraction, as the sigma-delta
    // dithers it at the next start
    const TrainResult& held = lane.settled;
    unsigned fraction = lane.settled_fraction & 0xfff;
    int base = held.codes.dco_code - static_cast<int>(fraction >> 11);
    double dither = static_cast<double>(fraction >> 6) / 64.0;
    double low = hz_at(held.codes.dco_band, base);
    double settled_hz = low + dither * (hz_at(held.codes.dco_band, base + 1) - low);
    double settled_ppm = (settled_hz / target - 1.0) * 1e6;
    check.note(corner + ": after the first training burst of " + std::to_string(settle_bits) + " bits, band " +
               std::to_string(held.codes.dco_band) + " code " + std::to_string(base) + " + " + number(dither, 3) +
               ", " + number(settled_hz / 1e6, 9) + " MHz, error " + number(settled_ppm, 3) + " ppm");
    check.expect(std::fabs(settled_ppm) <= freq_limit_ppm,
                 corner + ": frequency error " + number(settled_ppm, 3) +
                     " ppm after the first training burst exceeds 100 ppm");
}

void check_offsets(Check& check, Lane& lane, const std::string& corner, int skip = -1)
{
    const TrainResult& codes = lane.calibrated;
    const LinkParams& params = lane.params();
    check.expect(codes.status & rudi::status::offset_done, corner + ": offset_done is not set");
    double limit = params.slicer_trim_step + 3.0 * params.slicer_noise_rms;
    double worst = 0.0;
    for (int k = 0; k < 8; ++k) {
        if (k == skip)
            continue;
        double residual = lane.sim().slicer_offset(k) + codes.trims[static_cast<size_t>(k)] * params.slicer_trim_step;
        worst = std::max(worst, std::fabs(residual));
        check.expect(std::fabs(residual) <= limit, corner + ": slicer " + slicer_names[k] + " offset " +
                                                       number(lane.sim().slicer_offset(k) * 1e3, 3) + " mV, trim " +
                                                       std::to_string(codes.trims[static_cast<size_t>(k)]) +
                                                       " leaves " + number(residual * 1e3, 3) + " mV");
    }
    check.note(corner + ": worst residual offset " + number(worst * 1e3, 3) + " mV (limit " +
               number(limit * 1e3, 3) + " mV)");
}

void check_start(Check& check, Lane& lane, const std::string& corner)
{
    const TrainResult& codes = lane.trained;
    check.expect(codes.trained, corner + ": training did not finish (STATUS " + std::to_string(codes.status) + ")");
    check.expect(codes.codes.sd_code > 0 && codes.codes.sd_code < 127,
                 corner + ": start-delay code " + std::to_string(codes.codes.sd_code) + " is pinned at an end");

    // Sampling phase of the first judged bits on a burst with the trained code
    rudi::PhaseRecord& record = lane.sim().phase_record();
    record.enabled = true;
    record.delay = lane.choice.eye.delay;
    record.centre_ui = lane.choice.eye.centre_ui;
    record.first_bit = 40;
    record.errors_ui.clear();
    record.bit_numbers.clear();
    BurstResult result = lane.session().burst(400, 0.0);
    record.enabled = false;
    check_burst(check, result, corner + " burst after training");

    double sum = 0.0;
    int count = 0;
    for (size_t k = 0; k < record.errors_ui.size(); ++k)
        if (record.bit_numbers[k] < 48) {
            sum += record.errors_ui[k];
            ++count;
        }
    check.expect(count > 0, corner + ": no data sample was recorded for bits 40 to 47");
    if (count > 0) {
        double phase = sum / count;
        check.note(corner + ": " + std::to_string(codes.bursts) + " training bursts, sd code " +
                   std::to_string(codes.codes.sd_code) + ", sampling phase of bits 40 to 47 " + number(phase, 3) +
                   " UI");
        check.expect(std::fabs(phase) <= start_phase_limit_ui,
                     corner + ": sampling phase " + number(phase, 3) + " UI at bits 40 to 47 exceeds the burst budget");
    }
}

// Send the first training burst, long enough for the CDR's integral path to settle
void settle(Lane& lane)
{
    lane.session().burst(settle_bits, 0.0);
    lane.settled = lane.session().read_codes();
    lane.settled_fraction = lane.host().read(cdr_fraction_reg);
}

// Bench

class Bench {
public:
    explicit Bench(std::map<std::string, LinkParams> params) : params_(std::move(params)) {}

    void run(const std::string& name, const std::function<void(Check&)>& body)
    {
        std::cout << "case " << name << std::endl;
        std::clock_t begin = std::clock();
        Check check;
        try {
            body(check);
        } catch (const std::exception& error) {
            check.problems.push_back(std::string("stopped: ") + error.what());
        }
        ++cases_run;
        double seconds = static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;
        if (check.problems.empty()) {
            std::cout << "case " << name << ": PASS (" << number(seconds, 3) << " s CPU)" << std::endl;
            return;
        }
        ++failures;
        std::cout << "case " << name << ": FAIL";
        for (const auto& problem : check.problems)
            std::cout << "\n  " << problem;
        std::cout << std::endl;
    }

    Lane& lane(const std::string& corner)
    {
        auto found = lanes_.find(corner);
        if (found != lanes_.end())
            return *found->second;
        const LinkParams& params = params_.at(corner);
        std::unique_ptr<Lane> lane(new Lane(params, "long", params.temp));
        lane->calibrated = lane->session().calibrate();
        settle(*lane);
        lane->trained = lane->session().search_start();
        ++lane->trained.bursts;
        return *(lanes_[corner] = std::move(lane));
    }

    const LinkParams& params(const std::string& corner) const { return params_.at(corner); }

    int failures = 0;
    int cases_run = 0;

private:
    std::map<std::string, LinkParams> params_;
    std::map<std::string, std::unique_ptr<Lane>> lanes_;
};

void reset_defaults(Check& check, const LinkParams& params)
{
    Lane lane(params, "long", params.temp);
    rudi::LinkHost& host = lane.host();
    const rudi::LogicOutputs& out = lane.sim().outputs();
    check.expect(!out.en_bias && !out.en_ctle && !out.en_clk && !out.arm && !out.force && !out.cal,
                 "an enable, arm, force or cal is high after reset");
    check.expect(!out.word_valid, "word_valid is high after reset");
    check.expect(!lane.sim().ring_running(), "the ring runs after reset");

    // Documented reset values; CTLE_CODE was written by power_up
    struct Default {
        int addr;
        unsigned value;
        const char* name;
    };
    std::vector<Default> defaults = {
        {rudi::reg::ctrl, 0x10, "CTRL"},           {rudi::reg::status, 0x0, "STATUS"},
        {rudi::reg::dco_band, 7, "DCO_BAND"},      {rudi::reg::dco_code, 512, "DCO_CODE"},
        {rudi::reg::cdr_gain, 0x6e, "CDR_GAIN"},   {rudi::reg::sd_code, 64, "SD_CODE"},
        {rudi::reg::warmup_cycles, 3, "WARMUP_CYCLES"}, {rudi::reg::arm_timeout, 2048, "ARM_TIMEOUT"},
        {rudi::reg::offset_flags, 0, "OFFSET_FLAGS"}, {rudi::reg::prbs_errors, 0, "PRBS_ERRORS"},
        {rudi::reg::word_count, 0, "WORD_COUNT"},   {rudi::reg::refresh_period, 128, "REFRESH_PERIOD"},
        {rudi::reg::freq_target, 16384, "FREQ_TARGET"},
    };
    for (int k = 0; k < 8; ++k)
        defaults.push_back({rudi::reg::trim_first + k, 0, "TRIM"});
    for (const Default& entry : defaults) {
        unsigned value = host.read(entry.addr);
        check.expect(value == entry.value, std::string(entry.name) + " (" + std::to_string(entry.addr) + ") reads " +
                                               std::to_string(value) + " after reset, " +
                                               std::to_string(entry.value) + " documented");
    }
    check.expect(out.dco_band == 7 && out.dco_code == 512 && out.sd_code == 64 && out.trim == std::array<int, 8>{},
                 "the code outputs do not show the reset values");
}

void register_access(Check& check, const LinkParams& params)
{
    Lane lane(params, "long", params.temp);
    rudi::LinkHost& host = lane.host();
    const rudi::LogicOutputs& out = lane.sim().outputs();

    // Two patterns each way, then all ones to show the width
    struct Field {
        int addr;
        unsigned mask;
        const char* name;
    };
    std::vector<Field> fields = {
        {rudi::reg::ctle_code, 0xf, "CTLE_CODE"},     {rudi::reg::dco_band, 0xf, "DCO_BAND"},
        {rudi::reg::dco_code, 0x3ff, "DCO_CODE"},     {rudi::reg::cdr_gain, 0xff, "CDR_GAIN"},
        {rudi::reg::sd_code, 0x7f, "SD_CODE"},        {rudi::reg::warmup_cycles, 0xffff, "WARMUP_CYCLES"},
        {rudi::reg::arm_timeout, 0xffff, "ARM_TIMEOUT"}, {rudi::reg::refresh_period, 0xffff, "REFRESH_PERIOD"},
        {rudi::reg::freq_target, 0xffff, "FREQ_TARGET"},
    };
    for (int k = 0; k < 8; ++k)
        fields.push_back({rudi::reg::trim_first + k, 0x3f, "TRIM"});
    for (const Field& field : fields) {
        for (unsigned pattern : {0x5555u, 0xaaaau, 0xffffu}) {
            host.write(field.addr, pattern);
            unsigned value = host.read(field.addr);
            check.expect(value == (pattern & field.mask),
                         std::string(field.name) + " (" + std::to_string(field.addr) + ") wrote " +
                             std::to_string(pattern) + ", reads " + std::to_string(value));
        }
    }

    // Codes reach the analog side with each slicer in its own field
    host.write(rudi::reg::ctle_code, 11);
    host.write(rudi::reg::dco_band, 5);
    host.write(rudi::reg::dco_code, 700);
    host.write(rudi::reg::sd_code, 33);
    for (int k = 0; k < 8; ++k)
        host.write(rudi::reg::trim_first + k, static_cast<unsigned>(k % 2 ? 0x20 | (k + 1) : k + 1));
    check.expect(out.ctle_code == 11 && out.dco_band == 5 && out.dco_code == 700 && out.sd_code == 33,
                 "the ctle, band, code or sd outputs do not follow their registers");
    for (int k = 0; k < 8; ++k) {
        int expected = k % 2 ? -(k + 1) : k + 1;
        check.expect(out.trim[static_cast<size_t>(k)] == expected,
                     std::string("trim of slicer ") + slicer_names[k] + " is " +
                         std::to_string(out.trim[static_cast<size_t>(k)]) + ", " + std::to_string(expected) +
                         " written");
    }

    // STATUS is read only apart from its sticky flags
    host.write(rudi::reg::status, 0x007f);
    check.expect((host.read(rudi::reg::status) & 0x7f) == 0, "STATUS bits 0 to 6 took a write");
    check.expect(!out.en_bias, "a STATUS write woke the lane");
}

void offset_out_of_range(Check& check, const LinkParams& params)
{
    const int slicer = 5;
    Lane lane(params, "long", params.temp);
    double offset = 1.5 * params.slicer_trim_range;
    lane.sim().set_slicer_offset(slicer, offset);
    lane.calibrated = lane.session().calibrate();
    const TrainResult& codes = lane.calibrated;

    check.expect(codes.status & rudi::status::offset_out_of_range, "STATUS offset_out_of_range is not set");
    check.expect(codes.offset_flags == (1u << slicer),
                 "OFFSET_FLAGS reads " + std::to_string(codes.offset_flags) + ", only slicer e1 (32) expected");
    check.expect(codes.trims[slicer] == -31,
                 "slicer e1 trim is " + std::to_string(codes.trims[slicer]) + ", full scale -31 expected");
    check_offsets(check, lane, "tt", slicer);
    check.note("slicer e1 offset " + number(offset * 1e3, 3) + " mV lies beyond the trim range of " +
               number(params.slicer_trim_range * 1e3, 3) + " mV: OFFSET_FLAGS " + std::to_string(codes.offset_flags) +
               ", trim " + std::to_string(codes.trims[slicer]) +
               (codes.offset_flags == (1u << slicer) && codes.trims[slicer] == -31 ? ", flagged and left at full scale"
                                                                                    : ", not handled as required"));
}

void train_request(Check& check, const LinkParams& params, int expected_bursts)
{
    // Ask for training at the first wake after reset, then again on the trained lane
    Lane lane(params, "long", params.temp);
    rudi::LinkHost& host = lane.host();
    for (const char* when : {"after reset", "on a trained lane"}) {
        host.write(rudi::reg::ctrl, rudi::ctrl::wake | rudi::ctrl::train | rudi::ctrl::cdr_en);
        host.wait_for([](unsigned status) { return (status & rudi::status::state_mask) == rudi::armed_state; }, 20e-3,
                      1e-6);
        TrainResult trained = lane.session().search_start();
        check.note(std::string("train ") + when + ": START took " + std::to_string(trained.bursts) +
                   " bursts, sd code " + std::to_string(trained.codes.sd_code));
        check.expect(trained.trained, std::string("train ") + when + ": training did not finish");
        check.expect(trained.bursts == expected_bursts,
                     std::string("train ") + when + ": START took " + std::to_string(trained.bursts) +
                         " bursts, " + std::to_string(expected_bursts) + " at power-up");
    }

    // Ask again, cancel START and load the trained code, which must then move by one step a burst at most
    int loaded = static_cast<int>(host.read(rudi::reg::sd_code));
    host.write(rudi::reg::ctrl, rudi::ctrl::train | rudi::ctrl::cdr_en);
    host.write(cal_pending_reg, 0x3);
    host.write(rudi::reg::sd_code, static_cast<unsigned>(loaded));
    host.write(rudi::reg::ctrl, rudi::ctrl::wake | rudi::ctrl::cdr_en);
    host.wait_for([](unsigned status) { return (status & rudi::status::state_mask) == rudi::armed_state; }, 20e-3,
                  1e-6);
    for (int burst = 0; burst < 2; ++burst)
        lane.session().burst(400, 0.0);
    int code = static_cast<int>(host.read(rudi::reg::sd_code));
    check.note("START cancelled with code " + std::to_string(loaded) + " loaded: code " + std::to_string(code) +
               " after two bursts");
    check.expect(std::abs(code - loaded) <= 2, "START cancelled: the loaded code " + std::to_string(loaded) +
                                                   " moved to " + std::to_string(code) + " in two bursts");
    check.expect(!(host.read(rudi::reg::status) & rudi::status::start_done), "START cancelled: start_done is set");
}

void arm_timeout_idle(Check& check, Lane& lane)
{
    rudi::LinkHost& host = lane.host();
    TrainResult before = lane.session().read_codes();
    rudi::LinkEvents events = lane.sim().events();
    host.write(rudi::reg::arm_timeout, short_arm_timeout);
    host.write(rudi::reg::ctrl, rudi::ctrl::wake | rudi::ctrl::cdr_en);
    bool back = host.wait_for(
        [](unsigned status) {
            return (status & rudi::status::state_mask) == rudi::sleep_state && !(status & rudi::status::stopping) &&
                   (status & rudi::status::arm_timeout);
        },
        20e-6, 16e-9);
    TrainResult after = lane.session().read_codes();

    check.expect(back, "the lane did not return to SLEEP with arm_timeout set within 20 us");
    check.expect(!(host.read(rudi::reg::ctrl) & rudi::ctrl::wake), "CTRL wake is still set after the time-out");
    check.expect(same_codes(before, after), "codes changed: " + codes_text(before) + " became " + codes_text(after));
    check.expect(lane.sim().events().ring_starts == events.ring_starts, "the ring started on an idle line");
    check.expect(lane.sim().events().cut_clocks == events.cut_clocks, "a clock was cut");
    check.note("time-out after " + std::to_string(short_arm_timeout) + " reference cycles, back in SLEEP, " +
               codes_text(after));

    host.write(rudi::reg::status, rudi::status::arm_timeout);
    check.expect(!(host.read(rudi::reg::status) & rudi::status::arm_timeout), "arm_timeout did not clear");
    host.write(rudi::reg::arm_timeout, default_arm_timeout);

    // The next burst works
    check_burst(check, lane.session().burst(400, 0.0), "burst after the time-out");
}

void fire_before_timeout(Check& check, Lane& lane)
{
    rudi::LinkHost& host = lane.host();
    LinkSession& session = lane.session();
    int ctle_code = lane.sim().outputs().ctle_code;
    double detection = rudi::first_detection(rudi::model_wave(lane.params(), session.channel(), ctle_code, 64));

    for (int cycles = 0; cycles <= 3; ++cycles) {
        std::string label = "fire " + std::to_string(cycles) + " cycles before the time-out";
        TrainResult before = session.read_codes();
        host.write(rudi::reg::arm_timeout, short_arm_timeout);

        // Wake, find the rise of arm, and time the wake edge against the time-out
        double armed_after = lane.sim().now();
        BurstResult result;
        result.events_before = lane.sim().events();
        host.write(rudi::reg::ctrl, rudi::ctrl::wake | rudi::ctrl::cdr_en | rudi::ctrl::prbs_clear);
        while (session.last_arm_rise() < armed_after && lane.sim().now() < armed_after + 2e-6)
            lane.sim().run_until(lane.sim().now() + 1e-9);
        check.expect(session.last_arm_rise() >= armed_after, label + ": arm never rose");
        result.armed = session.last_arm_rise() >= armed_after;
        double timeout = session.last_arm_rise() + short_arm_timeout * rudi::ref_period;
        session.send(result, 400, 0.0, timeout - cycles * rudi::ref_period - detection);
        session.finish(result);

        TrainResult after = session.read_codes();
        if (result.ran) {
            check_burst(check, result, label);
            check.note(label + ": taken as RUN, " + std::to_string(result.alignment.bits_matched) + " of " +
                       std::to_string(result.alignment.bits_compared) + " bits");
        } else {
            check.expect(result.status & rudi::status::arm_timeout, label + ": left ARMED without RUN or a time-out");
            check.expect(result.slept, label + ": did not return to SLEEP");
            check.expect(after.codes.dco_code == before.codes.dco_code && after.codes.sd_code == before.codes.sd_code,
                         label + ": codes changed on a time-out: " + codes_text(before) + " became " +
                             codes_text(after));
            check.expect(!lane.sim().ring_running(), label + ": the ring still runs in SLEEP");
            check.note(label + ": timed out, back in SLEEP with the codes unchanged");
        }
        check.expect(lane.sim().events().cut_clocks == result.events_before.cut_clocks, label + ": a clock was cut");
        host.write(rudi::reg::status, rudi::status::arm_timeout);
        host.write(rudi::reg::arm_timeout, default_arm_timeout);
    }
    check_burst(check, session.burst(400, 0.0), "burst after the races");
}

void sleep_random_phase(Check& check, Lane& lane)
{
    rudi::Random random(7);
    int trained_code = lane.trained.codes.dco_code;
    for (int burst = 0; burst < 8; ++burst) {
        double delay = 40e-9 + 16e-9 * random.uniform();
        BurstResult result = lane.session().burst(300, 0.0, 0, delay);
        std::string label = "burst " + std::to_string(burst) + " (sleep " + number(delay * 1e9, 3) + " ns after it)";
        check_burst(check, result, label);
        int code = static_cast<int>(lane.host().read(rudi::reg::dco_code));
        check.expect(std::abs(code - trained_code) <= 16, label + ": held DCO code " + std::to_string(code) +
                                                              " strayed from " + std::to_string(trained_code));
    }
}

void temperature_step(Check& check, Lane& lane, double step)
{
    double start = lane.sim().temp();
    check_burst(check, lane.session().burst(400, 0.0), "burst at " + number(start) + " C");
    for (double temp : {start + step, start}) {
        lane.sim().set_conditions(lane.sim().vdd(), temp);
        BurstResult result = lane.session().burst(400, 0.0);
        check_burst(check, result, "burst after a sleep that moved to " + number(temp) + " C");
        check.note(number(temp) + " C: sd code " + std::to_string(lane.host().read(rudi::reg::sd_code)) + ", dco code " +
                   std::to_string(lane.host().read(rudi::reg::dco_code)));
    }
}

void long_sleep_drift(Check& check, const LinkParams& params)
{
    Lane lane(params, "long", 0.0);
    rudi::LinkHost& host = lane.host();
    rudi::LinkSim& sim = lane.sim();
    lane.calibrated = lane.session().calibrate();
    lane.trained = lane.session().search_start();
    check.expect(lane.trained.trained, "training at 0 C did not finish");

    // Start from the edge of a neighbouring band nearest the trained frequency
    int band = lane.trained.codes.dco_band;
    double target = ring_target_hz(host);
    int best_band = band;
    int best_code = lane.trained.codes.dco_code;
    double best_error = 1e9;
    for (int other : {band - 1, band + 1}) {
        if (other < 0 || other > 15 || !params.dco.count(other))
            continue;
        for (int code : {64, 959}) {
            double error = std::fabs(rudi::dco_frequency(params, other, code, sim.vdd(), 0.0) / target - 1.0);
            if (error < best_error) {
                best_error = error;
                best_band = other;
                best_code = code;
            }
        }
    }
    host.write(rudi::reg::dco_band, static_cast<unsigned>(best_band));
    host.write(rudi::reg::dco_code, static_cast<unsigned>(best_code));
    host.write(rudi::reg::refresh_period, 1);
    check.note("trained at 0 C to band " + std::to_string(band) + " code " + std::to_string(lane.trained.codes.dco_code) +
               ", restarted from band " + std::to_string(best_band) + " code " + std::to_string(best_code) + " (" +
               number(best_error * 1e6, 4) + " ppm off)");

    // Sleep with the refresh running, 3 C a sleep, and check a burst after each
    const unsigned refresh = rudi::ctrl::refresh_en;
    host.write(rudi::reg::ctrl, rudi::ctrl::cdr_en | refresh);
    host.wait(400e-6);
    int bursts = 0;
    int failed = 0;
    for (double temp = 0.0; temp <= 105.0 + 1e-9; temp += 3.0) {
        sim.set_conditions(sim.vdd(), temp);
        host.write(rudi::reg::ctrl, rudi::ctrl::cdr_en | refresh);
        host.wait(150e-6);
        Check burst_check;
        check_burst(burst_check, lane.session().burst(400, 0.0, refresh), "burst at " + number(temp) + " C");
        ++bursts;
        if (!burst_check.problems.empty()) {
            ++failed;
            for (const auto& problem : burst_check.problems)
                check.problems.push_back(problem);
        }
    }
    TrainResult end = lane.session().read_codes();
    double hz = rudi::dco_frequency(params, end.codes.dco_band, end.codes.dco_code, sim.vdd(), sim.temp());
    check.note(std::to_string(bursts) + " bursts from 0 to 105 C, " + std::to_string(failed) + " failed; at 105 C band " +
               std::to_string(end.codes.dco_band) + " code " + std::to_string(end.codes.dco_code) + " sd " +
               std::to_string(end.codes.sd_code) + ", " + number((hz / target - 1.0) * 1e6, 3) + " ppm");
}

}  // namespace

int main(int argc, char** argv)
{
    std::string folder = "model/params";
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--params-dir" && i + 1 < argc) {
            folder = argv[++i];
        } else {
            std::cerr << "usage: logic_bench [--params-dir model/params]\n";
            return 2;
        }
    }

    std::map<std::string, LinkParams> params;
    try {
        for (const char* corner : {"tt", "ss", "ff"})
            params[corner] = rudi::read_link_params(folder + "/" + corner + ".txt");
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: error: " << error.what() << std::endl;
        return 2;
    }

    Bench bench(params);
    bench.run("reset_defaults", [&](Check& check) { reset_defaults(check, bench.params("tt")); });
    bench.run("register_access", [&](Check& check) { register_access(check, bench.params("tt")); });
    bench.run("frequency_acquisition", [&](Check& check) {
        for (const char* corner : {"tt", "ss", "ff"})
            check_frequency(check, bench.lane(corner), corner);
    });
    bench.run("offset_calibration", [&](Check& check) {
        for (const char* corner : {"tt", "ss", "ff"})
            check_offsets(check, bench.lane(corner), corner);
    });
    bench.run("offset_out_of_range", [&](Check& check) { offset_out_of_range(check, bench.params("tt")); });
    bench.run("start_calibration", [&](Check& check) {
        for (const char* corner : {"tt", "ss", "ff"})
            check_start(check, bench.lane(corner), corner);
    });
    bench.run("train_request",
              [&](Check& check) { train_request(check, bench.params("tt"), bench.lane("tt").trained.bursts); });
    bench.run("burst_plus_200ppm", [&](Check& check) {
        check_burst(check, bench.lane("tt").session().burst(2000, 200.0), "+200 ppm");
    });
    bench.run("burst_minus_200ppm", [&](Check& check) {
        check_burst(check, bench.lane("tt").session().burst(2000, -200.0), "-200 ppm");
    });
    bench.run("arm_timeout_idle", [&](Check& check) { arm_timeout_idle(check, bench.lane("tt")); });
    bench.run("fire_before_timeout", [&](Check& check) { fire_before_timeout(check, bench.lane("tt")); });
    bench.run("sleep_random_phase", [&](Check& check) { sleep_random_phase(check, bench.lane("tt")); });
    bench.run("temperature_step_ss", [&](Check& check) { temperature_step(check, bench.lane("ss"), -3.0); });
    bench.run("temperature_step_ff", [&](Check& check) { temperature_step(check, bench.lane("ff"), 3.0); });
    bench.run("long_sleep_drift", [&](Check& check) { long_sleep_drift(check, bench.params("tt")); });
    bench.run("word_count", [&](Check& check) {
        check.expect(word_tally.bursts > 0, "no burst was checked");
        for (const auto& problem : word_tally.problems)
            check.problems.push_back(problem);
        check.note(std::to_string(word_tally.bursts) + " bursts checked, every bit judged from bit 40");
        check.note("the first word carried bit " + std::to_string(word_tally.latest_first_carried) +
                   " or earlier, and the bits were right from bit " + std::to_string(word_tally.latest_first_good) +
                   " or earlier, in every burst");
    });

    std::cout << "failures = " << bench.failures << std::endl;
    std::cout << "cases_run = " << bench.cases_run << std::endl;
    return 0;
}
