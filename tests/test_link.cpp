// RUDI link model tests
#include "check.h"
#include "link_channel.h"
#include "link_dco.h"
#include "link_energy.h"
#include "link_eye.h"
#include "link_jtol.h"
#include "link_params.h"
#include "link_sim.h"
#include "measure.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

using rudi::InputError;
using rudi_test::Case;
using rudi_test::check;
using rudi_test::check_throws;
using rudi_test::figure;
using rudi_test::Tool;
using rudi_test::ToolRun;

const std::string cases_dir = "tests/cases/";
const std::string work_dir = "build/test_link/";
const Tool link_tool("build/bin/rudi_link", work_dir);
const Tool lane_tool("build/bin/rudi_lane", work_dir);
constexpr double pi = 3.14159265358979323846;

// Print twelve digits, since many link tolerances lie far below the sixth
void check_near(double value, double expected, double tolerance, const std::string& name)
{
    rudi_test::check_near(value, expected, tolerance, name, 12);
}

rudi::LinkParams good_params()
{
    return rudi::read_link_params(cases_dir + "link_good.txt");
}

// Logic with fixed outputs that logs the clk_div edges it is given
class FixedLogic : public rudi::LogicPort {
public:
    rudi::LogicOutputs fixed;
    std::vector<double> rise_times;
    std::vector<unsigned> rise_words;
    std::vector<unsigned> rise_edges;
    double clock = 0.0;
    const rudi::LinkSim* sim = nullptr;

    rudi::LogicOutputs evaluate(const rudi::LogicInputs& inputs) override
    {
        if (inputs.clk_div && !last_clk_div_) {
            rise_times.push_back(sim ? sim->now() : 0.0);
            rise_words.push_back(inputs.dat);
            rise_edges.push_back(inputs.edg);
        }
        last_clk_div_ = inputs.clk_div;
        return fixed;
    }

private:
    bool last_clk_div_ = false;
};

FixedLogic awake_logic(int band, int code, int sd_code)
{
    FixedLogic logic;
    logic.fixed.en_bias = logic.fixed.en_ctle = logic.fixed.en_clk = logic.fixed.arm = true;
    logic.fixed.ctle_code = 15;
    logic.fixed.dco_band = band;
    logic.fixed.dco_code = code;
    logic.fixed.sd_code = sd_code;
    return logic;
}

// Parameter reader

void params_good()
{
    rudi::LinkParams params = good_params();
    check(params.corner == "test", "corner is '" + params.corner + "'");
    check_near(params.ui, 500e-12, 1e-20, "ui");
    check_near(params.slicer_trim_step, 2e-3, 1e-12, "slicer_trim_step");
    check(params.pulse("long", 15).samples.size() == 6, "pulse long 15 should hold 6 samples");
    check_near(params.baseline("long", 3), -0.2, 1e-12, "baseline long 3");
    check_near(params.start_cycles[0], 1.02, 1e-12, "start_cycle 1");
    check_near(params.start_cycles[39], 1.0, 1e-12, "start_cycle 40");
    check_near(params.warmup, 24e-9, 1e-18, "warmup");
    check(params.ctle_codes("long") == std::vector<int>({3, 15}), "long channel codes should be 3 and 15");
}

void params_missing_record()
{
    check_throws<InputError>([] { rudi::read_link_params(cases_dir + "link_missing.txt"); },
                             "record warmup is missing", "missing warmup");
}

void params_crossing_and_delay()
{
    rudi::LinkParams params = good_params();
    check_near(params.start_crossing("long", 15), 1.5e-9, 1e-20, "start_crossing long 15");
    check_near(params.ctle_delay("long", 15), 0.0, 1e-20, "ctle_delay long 15");
    check_near(params.ctle_delay("long", 3), 0.0, 1e-20, "no delay for a code without a start latency");
    check_throws<InputError>([&] { params.start_crossing("long", 3); }, "no start_crossing record for long code 3",
                             "crossing lookup");
    check_throws<InputError>([] { rudi::read_link_params(cases_dir + "link_no_crossing.txt"); },
                             "start_latency for long code 15 has no start_crossing record", "missing crossing");
    check_throws<InputError>([] { rudi::read_link_params(cases_dir + "link_no_delay.txt"); },
                             "start_latency for long code 15 has no ctle_delay record", "missing delay");
}

void params_garbled_number()
{
    check_throws<InputError>([] { rudi::read_link_params(cases_dir + "link_garbled.txt"); },
                             "link_garbled.txt:14: slicer_trim_step: '2e-3x' is not a finite number", "garbled number");
}

void params_unknown_record()
{
    check_throws<InputError>([] { rudi::read_link_params(cases_dir + "link_unknown.txt"); },
                             "unknown record 'slicer_noise'", "unknown record");
}

void params_short_pulse()
{
    check_throws<InputError>([] { rudi::read_link_params(cases_dir + "link_short_pulse.txt"); },
                             "pulse takes 10 fields, found 9", "short pulse");
}

void params_missing_file()
{
    check_throws<InputError>([] { rudi::read_link_params(cases_dir + "no_such_params.txt"); }, "cannot be opened",
                             "missing file");
}

void params_missing_lookups()
{
    rudi::LinkParams params = good_params();
    check_throws<InputError>([&] { params.pulse("short", 15); }, "no pulse record for short code 15", "pulse lookup");
    check_throws<InputError>([&] { params.dco_hz(3, 512); }, "no dco record for band 3", "dco band lookup");
    check_throws<InputError>([&] { params.dco_hz(8, 100); }, "one point only", "dco single point");
    check_throws<InputError>([&] { params.start_latency("long", 3, 64); }, "no start_latency record for long code 3",
                             "start latency lookup");
}

void params_frequency_only()
{
    // The strict reader refuses a file from before the start-path run
    std::string path = cases_dir + "link_freq_only.txt";
    check_throws<InputError>([&] { rudi::read_link_params(path); }, "no start_latency record", "strict reader");

    rudi::LinkParams params = rudi::read_link_params(path, rudi::ParamsUse::frequency_only);
    check(!params.start_records, "a file without start records should say so");
    check(params.start_cycles.empty(), "no start_cycle ratios should be held");
    check_near(params.power_active, 0.0, 0.0, "power_active is absent");
    check_near(params.dco_hz(7, 1023), 560e6, 1e-3, "dco band 7 code 1023");
    check_throws<InputError>([&] { params.start_latency("long", 15, 64); }, "no start_latency record for long code 15",
                             "latency lookup");

    // A full file keeps its records, and a partial set of start records still fails
    rudi::LinkParams full = rudi::read_link_params(cases_dir + "link_good.txt", rudi::ParamsUse::frequency_only);
    check(full.start_records && full.start_cycles.size() == 40, "a full file read for FREQ keeps its start records");
    check_throws<InputError>(
        [] { rudi::read_link_params(cases_dir + "link_no_crossing.txt", rudi::ParamsUse::frequency_only); },
        "start_latency for long code 15 has no start_crossing record", "partial start records");

    // Every other record is still required
    std::ifstream source(path);
    std::ofstream stripped(work_dir + "link_freq_no_noise.txt");
    std::string line;
    while (std::getline(source, line))
        if (line.rfind("slicer_noise_rms", 0) != 0)
            stripped << line << '\n';
    stripped.close();
    check_throws<InputError>(
        [] { rudi::read_link_params(work_dir + "link_freq_no_noise.txt", rudi::ParamsUse::frequency_only); },
        "record slicer_noise_rms is missing", "missing noise");
}

// Channel

void pulse_superposition()
{
    rudi::LinkParams params = good_params();
    rudi::Channel channel(params, "long");
    channel.add_burst(0.0, 40, 0.0);

    // Preamble 1010: bit 0 and bit 2 are ones
    check_near(channel.value(-1e-9, 15), -0.275, 1e-12, "idle level");
    check_near(channel.value(1.375e-9, 15), -0.275 + 0.2, 1e-12, "bit 0 alone, between samples");
    check_near(channel.value(1.5e-9, 15), -0.275 + 0.3, 1e-12, "bit 0 main cursor");
    check_near(channel.value(2.0e-9, 15), -0.275 + 0.05, 1e-12, "bit 0 tail, bit 2 not arrived");
    check_near(channel.value(2.5e-9, 15), -0.275 + 0.3, 1e-12, "bit 2 main cursor, bit 0 gone");
    check_near(channel.value(2.25e-9, 15), -0.275 + 0.0 + 0.1, 1e-12, "bit 0 last sample and bit 2 second");

    // A faster transmitter brings bit 2 earlier by 2 UI x 1000 ppm
    rudi::Channel fast(params, "long");
    fast.add_burst(0.0, 40, 1000.0);
    double early = 2 * 500e-12 * (1.0 - 1.0 / 1.001);
    check_near(fast.value(2.5e-9, 15), -0.275 + 0.3 - 0.8e9 * early, 1e-9, "bit 2 of a fast transmitter");

    check(channel.quiet(-5e-9, 0.9e-9, 15), "the line should be quiet before the first pulse arrives");
    check(!channel.quiet(-5e-9, 1.1e-9, 15), "the line should not be quiet once bit 0 arrives");
}

void ctle_delay_shifts_wave()
{
    rudi::LinkParams params = good_params();
    rudi::Channel plain(params, "long");
    plain.add_burst(0.0, 40, 0.0);
    rudi::LinkParams delayed = good_params();
    delayed.ctle_delays[{"long", 15}] = 60e-12;
    rudi::Channel late(delayed, "long");
    late.add_burst(0.0, 40, 0.0);

    // The whole wave moves 60 ps later, not earlier
    for (double time : {1.3e-9, 1.5e-9, 2.1e-9, 2.57e-9})
        check_near(late.value(time + 60e-12, 15), plain.value(time, 15), 1e-12, "delayed wave");
    check_near(late.value(1.5e-9, 15), -0.275 + 0.1 + 0.2 * (190.0 / 250.0), 1e-9, "bit 0 before its peak");
    check(late.quiet(-5e-9, 0.95e-9, 15), "the delayed line should still be quiet at 0.95 ns");
    check(!late.quiet(-5e-9, 1.07e-9, 15), "the delayed line should not be quiet once bit 0 arrives");
}

void burst_pattern_matches_transmitter()
{
    // First PRBS7 bits from state 1, as benches/tx.py sends with seed 1
    std::vector<int> bits = rudi::burst_pattern(30);
    std::string text;
    for (int bit : bits)
        text += static_cast<char>('0' + bit);
    check(text == "101010101010101000000110000101", "pattern is " + text);
}

// DCO and start path

void dco_frequency_and_slopes()
{
    rudi::LinkParams params = good_params();
    double table = 440e6 + 120e6 * 512.0 / 1023.0;
    check_near(rudi::dco_frequency(params, 7, 512, 1.8, 25.0), table, 1e-3, "band 7 code 512");
    check_near(rudi::dco_frequency(params, 7, 512, 1.81, 25.0), table * (1 + 200e-6), 1e-3, "10 mV up");
    check_near(rudi::dco_frequency(params, 7, 512, 1.8, 35.0), table * (1 - 1000e-6), 1e-3, "10 C up");
    check_near(rudi::start_delay(params, "long", 15, 64, 25.0), 1.32e-9, 1e-18, "start latency, code 64");
    check_near(rudi::start_delay(params, "long", 15, 64, 35.0), 1.335e-9, 1e-18, "start latency, 10 C up");
    check_near(rudi::start_delay(params, "long", 15, 0, 25.0), 0.68e-9, 1e-18, "start latency, extrapolated");
}

// A file without the drift records, written from the good one less the lines that start with the given names
std::string without_records(const std::string& name, const std::vector<std::string>& records)
{
    std::ifstream source(cases_dir + "link_good.txt");
    std::string path = work_dir + name;
    std::ofstream stripped(path);
    std::string line;
    while (std::getline(source, line)) {
        bool dropped = false;
        for (const auto& record : records)
            dropped = dropped || line.rfind(record + " ", 0) == 0;
        if (!dropped)
            stripped << line << '\n';
    }
    return path;
}

void dco_without_drift_records()
{
    // The corner's own supply and temperature need no slopes
    std::string path = without_records("link_no_drift.txt",
                                       {"dco_supply_ppm_per_mv", "dco_temp_ppm_per_c", "start_slope_ps_per_c"});
    rudi::LinkParams params = rudi::read_link_params(path);
    check(!params.drift_records, "a file without drift records should say so");
    double table = 440e6 + 120e6 * 512.0 / 1023.0;
    check_near(rudi::dco_frequency(params, 7, 512, 1.8, 25.0), table, 1e-3, "band 7 code 512 at the corner");
    check_near(rudi::start_delay(params, "long", 15, 64, 25.0), 1.32e-9, 1e-18, "start latency at the corner");

    // Any other supply or temperature must fail, in both directions
    check_throws<InputError>([&] { rudi::dco_frequency(params, 7, 512, 1.81, 25.0); }, "no drift records",
                             "10 mV up");
    check_throws<InputError>([&] { rudi::dco_frequency(params, 7, 512, 1.8, 15.0); }, "no drift records",
                             "10 C down");
    check_throws<InputError>([&] { rudi::start_delay(params, "long", 15, 64, 35.0); }, "no drift records",
                             "start latency 10 C up");

    // One slope without the others is refused
    std::string partial = without_records("link_one_drift.txt", {"dco_temp_ppm_per_c"});
    check_throws<InputError>([&] { rudi::read_link_params(partial); }, "come together or not at all",
                             "a partial set of drift records");
}

void ring_accumulator_start_cycles()
{
    rudi::LinkParams params = good_params();
    rudi::Ring ring(params);
    double hz = 500e6;
    ring.start(1e-9);

    // Walk 41 cycles: the first two are 2% and 1% long
    double time = 1e-9;
    for (int eighth = 0; eighth < 8 * 41; ++eighth) {
        time = ring.next_event(hz);
        ring.reach_event(time);
    }
    check_near(time, 1e-9 + (41 + 0.02 + 0.01) / hz, 1e-17, "41 cycles after start");

    // Advancing part way keeps the event time
    rudi::Ring other(params);
    other.start(0.0);
    double first = other.next_event(hz);
    other.advance(0.4 * first, hz);
    check_near(other.next_event(hz), first, 1e-20, "event after a partial advance");
    check_near(first, 1.02 / hz / 8, 1e-20, "first eighth of cycle 1");
}

void link_start_latency_and_clock()
{
    rudi::LinkParams params = good_params();
    params.slicer_offset_sigma = params.slicer_noise_rms = params.ctle_offset_sigma = 0.0;
    FixedLogic logic = awake_logic(7, 512, 64);
    rudi::LinkSim sim(params, "long", logic, 1);
    logic.sim = &sim;
    sim.settle();
    sim.transmitter().add_burst(10e-9, 2000, 0.0);
    sim.run_until(1e-6);

    // Measured first crossing 1.5 ns into bit 0, not the linear 1.46875 ns, then 1.32 ns of start latency
    double start = 10e-9 + 1.5e-9 + 1.32e-9;
    double hz = 440e6 + 120e6 * 512.0 / 1023.0;
    check(sim.events().ring_starts == 1, "the ring should start once");
    check_near(sim.ring_start_time(), start, 1e-15, "ring start");
    check(logic.rise_times.size() > 200, "too few clk_div edges");
    check_near(logic.rise_times[0], start, 1e-15, "first clk_div edge");
    check_near(logic.rise_times[100], start + (200 + 0.03) / hz, 1e-15, "clk_div edge 100");

    // Word at clk_div edge m holds cycles 2m-4 and 2m-3, bit 0 earliest
    int mismatches = 0;
    for (int m = 10; m < 200; ++m) {
        for (int k = 0; k < 8; ++k) {
            double cycle = 2.0 * m - 4 + k / 4;
            double data_time = start + (cycle + 0.03 + 0.25 * (k % 4)) / hz;
            double edge_time = data_time + 0.125 / hz;
            mismatches += ((logic.rise_words[static_cast<size_t>(m)] >> k) & 1u) !=
                          (sim.transmitter().value(data_time, 15) > 0.0 ? 1u : 0u);
            mismatches += ((logic.rise_edges[static_cast<size_t>(m)] >> k) & 1u) !=
                          (sim.transmitter().value(edge_time, 15) > 0.0 ? 1u : 0u);
        }
    }
    check(mismatches == 0, std::to_string(mismatches) + " retimed bits differ from the slicer inputs");
}

void link_temperature_moves_start()
{
    rudi::LinkParams params = good_params();
    FixedLogic logic = awake_logic(7, 512, 64);
    rudi::LinkSim sim(params, "long", logic, 1);
    logic.sim = &sim;
    sim.set_conditions(1.8, 35.0);
    sim.settle();
    sim.transmitter().add_burst(10e-9, 100, 0.0);
    sim.run_until(100e-9);
    check_near(sim.ring_start_time(), 10e-9 + 1.5e-9 + 1.335e-9, 1e-15, "ring start at 35 C");
}

void slicer_trim_sign()
{
    rudi::LinkParams params = good_params();
    FixedLogic logic = awake_logic(7, 512, 64);
    logic.fixed.cal = true;
    rudi::LinkSim sim(params, "long", logic, 7);
    sim.settle();
    double raw = sim.slicer_input(2, 0.0);
    check_near(raw, sim.slicer_offset(2), 1e-15, "cal input is the slicer offset alone");

    // +5 adds 10 mV, sign bit set subtracts
    logic.fixed.trim = rudi::unpack_trims((uint64_t{5} << 12) | (uint64_t{0x20 | 3} << 42));
    sim.settle();
    check(logic.fixed.trim[2] == 5 && logic.fixed.trim[7] == -3, "unpacked trims are wrong");
    check_near(sim.slicer_input(2, 0.0) - raw, 10e-3, 1e-12, "trim +5");
    check_near(sim.slicer_input(7, 0.0) - sim.slicer_offset(7), -6e-3, 1e-12, "trim -3");

    // Without cal the first-stage offset and the line are added
    logic.fixed.cal = false;
    logic.fixed.trim = {};
    sim.settle();
    check_near(sim.slicer_input(0, -1e-9), -0.275 + sim.ctle_offset() + sim.slicer_offset(0), 1e-12, "idle input");
}

void forced_start_without_records()
{
    double hz = 440e6 + 120e6 * 512.0 / 1023.0;
    for (bool records : {false, true}) {
        rudi::LinkParams params = records ? good_params()
                                          : rudi::read_link_params(cases_dir + "link_freq_only.txt",
                                                                   rudi::ParamsUse::frequency_only);
        FixedLogic logic = awake_logic(7, 512, 64);
        logic.fixed.force = true;
        rudi::LinkSim sim(params, "long", logic, 1);
        logic.sim = &sim;
        sim.settle();
        sim.run_until(1e-6);

        // Without records the forced ring starts at once and runs at the table frequency from its first cycle
        std::string name = records ? "with start records" : "without start records";
        double start = records ? 1.32e-9 : 0.0;
        double stretch = records ? 0.03 : 0.0;
        check(sim.events().ring_starts == 1, name + ": the ring should start once");
        check_near(sim.ring_start_time(), start, 1e-15, name + ": ring start");
        check_near(logic.rise_times.at(100), start + (200 + stretch) / hz, 1e-15, name + ": clk_div edge 100");
    }

    // A burst still needs the measured crossing
    rudi::LinkParams params = rudi::read_link_params(cases_dir + "link_freq_only.txt", rudi::ParamsUse::frequency_only);
    FixedLogic logic = awake_logic(7, 512, 64);
    rudi::LinkSim sim(params, "long", logic, 1);
    sim.settle();
    sim.transmitter().add_burst(10e-9, 100, 0.0);
    check_throws<InputError>([&] { sim.run_until(100e-9); }, "no start_crossing record for long code 15",
                             "detection without records");
}

// Data sampling instants recorded from bit 40 of a 2000-bit burst, rebuilt from the phase record
std::vector<double> recorded_instants(const rudi::Jitter& jitter)
{
    rudi::LinkParams params = good_params();
    FixedLogic logic = awake_logic(7, 512, 64);
    rudi::LinkSim sim(params, "long", logic, 1);
    logic.sim = &sim;
    sim.set_jitter(jitter);
    rudi::PhaseRecord& record = sim.phase_record();
    record.enabled = true;
    record.delay = 1.5e-9;
    record.centre_ui = 0.5;
    record.first_bit = 40;
    sim.settle();
    sim.transmitter().add_burst(10e-9, 2000, 0.0);
    sim.run_until(1.1e-6);

    std::vector<double> instants;
    for (size_t i = 0; i < record.errors_ui.size(); ++i) {
        double position = static_cast<double>(record.bit_numbers[i]) + record.centre_ui + record.errors_ui[i];
        instants.push_back(10e-9 + record.delay + position * 500e-12);
    }
    return instants;
}

void jitter_sinusoid_at_sampling_instants()
{
    // Ring from 12.82 ns at band 7 code 512; data slicer k samples at (m + 0.03 + k/4) periods after its start
    double hz = 440e6 + 120e6 * 512.0 / 1023.0;
    double start = 10e-9 + 1.5e-9 + 1.32e-9;
    auto quarter = [&](double instant) { return ((instant - start) * hz - 0.03) / 0.25; };

    // Without jitter every recorded instant lies on the ring's own data phases
    std::vector<double> quiet = recorded_instants(rudi::Jitter());
    check(quiet.size() > 1900 && quiet.size() < 2000, std::to_string(quiet.size()) + " phases recorded");
    for (double instant : quiet) {
        double steps = quarter(instant);
        check_near(steps, std::round(steps), 1e-6, "quarter periods of a recorded instant");
    }
    check_near(quiet.front(), start + (std::round(quarter(quiet.front())) * 0.25 + 0.03) / hz, 1e-15,
               "first recorded instant");

    // 0.2 UIpp at 1 MHz moves each instant by 0.1 UI sin(2 pi f (t - origin) + phase), with both signs
    rudi::Jitter jitter;
    jitter.sinusoid_uipp = 0.2;
    jitter.sinusoid_hz = 1e6;
    jitter.phase = 0.7;
    jitter.origin = 10e-9;
    std::vector<double> moved = recorded_instants(jitter);
    check(moved.size() > 1900, std::to_string(moved.size()) + " jittered phases recorded");
    int early = 0;
    int late = 0;
    double largest = 0.0;
    for (double instant : moved) {
        double grid = start + (std::round(quarter(instant)) * 0.25 + 0.03) / hz;
        double expected = 0.1 * 500e-12 * std::sin(2.0 * pi * 1e6 * (grid - jitter.origin) + jitter.phase);
        check_near(instant - grid, expected, 1e-15, "jitter at " + std::to_string(grid * 1e9) + " ns");
        early += expected < -40e-12;
        late += expected > 40e-12;
        largest = std::max(largest, std::fabs(instant - grid));
    }
    check(early > 100 && late > 100, "the sinusoid should move samples both ways");
    check_near(largest, 50e-12, 0.5e-12, "largest displacement, half of 0.2 UIpp");
}

// Jitter tolerance extrapolation

void q_function_known_values()
{
    check_near(rudi::q_function(0.0), 0.5, 1e-15, "Q(0)");
    check_near(rudi::q_function(3.0), 1.3498980316e-3, 1e-12, "Q(3)");
    check_near(rudi::q_inverse(1e-12), 7.034483825, 1e-6, "Q inverse of 1e-12");
}

void ber_known_gaussian()
{
    rudi::EyeOpening symmetric{0.02 * rudi::q_inverse(1e-12), 0.02 * rudi::q_inverse(1e-12)};
    std::vector<double> centred(1000, 0.0);
    check_near(rudi::extrapolated_ber(centred, symmetric, 0.02) / 1e-12, 1.0, 1e-6, "centred, 1e-12 either side");

    // Off centre towards the wider side, and the same error the other way
    rudi::EyeOpening lopsided{0.15, 0.25};
    std::vector<double> late(500, 0.05);
    std::vector<double> early(500, -0.05);
    check_near(rudi::extrapolated_ber(late, lopsided, 0.02) / rudi::q_function(10.0), 1.0, 1e-9, "late");
    double expected = 0.5 * (rudi::q_function(15.0) + rudi::q_function(5.0));
    check_near(rudi::extrapolated_ber(early, lopsided, 0.02) / expected, 1.0, 1e-9, "early");

    // Half the samples at each error average the two
    std::vector<double> mixed = late;
    mixed.insert(mixed.end(), early.begin(), early.end());
    check_near(rudi::extrapolated_ber(mixed, lopsided, 0.02) / (0.5 * (rudi::q_function(10.0) + expected)), 1.0,
               1e-9, "mixed");
}

void eye_opening_with_margin()
{
    rudi::Eye eye;
    eye.centre_ui = 0.45;
    eye.low_one = {0.02, 0.05, 0.1, 0.2, 0.2, 0.2, 0.1, 0.08, 0.03, 0.0};
    eye.high_zero = {-0.1, -0.1, -0.1, -0.2, -0.2, -0.2, -0.1, -0.01, -0.1, 0.05};
    rudi::EyeOpening zero = rudi::eye_opening(eye, 0.0);
    check_near(zero.left_ui, 0.45, 1e-12, "left at zero margin");
    check_near(zero.right_ui, 0.45, 1e-12, "right at zero margin");
    rudi::EyeOpening margin = rudi::eye_opening(eye, 0.04);
    check_near(margin.left_ui, 0.35, 1e-12, "left at 40 mV");
    check_near(margin.right_ui, 0.25, 1e-12, "right at 40 mV");
    check_throws<InputError>([] { rudi::eye_opening(rudi::Eye(), 0.0); }, "no phase bins", "empty eye");
}

void amplitude_search_edges()
{
    // A clean edge at 0.63: 0.1 to 0.6 pass, 0.7 fails, then 0.65 fail, 0.625 pass, 0.6375 fail
    std::vector<double> asked;
    auto edge = [&](double amplitude) {
        asked.push_back(amplitude);
        return amplitude <= 0.63;
    };
    rudi::AmplitudeSearch clean = rudi::search_amplitude(edge, 0.1, 4.0, 3);
    check_near(clean.tolerance, 0.625, 1e-12, "tolerance of a clean edge");
    check_near(clean.failure, 0.6375, 1e-12, "failure of a clean edge");
    check(clean.passes_above_failure.empty(), "a clean edge has no pass above a failure");
    check(clean.points == 12 && asked.size() == 12, std::to_string(clean.points) + " points, 12 expected");
    check_near(asked[10], 0.65 + 0.0125, 1e-12, "next fine step above the edge");
    check_near(asked[11], 0.8, 1e-12, "next coarse step above the first failure");

    // A pass above the edge is listed and leaves the figure where it was
    rudi::AmplitudeSearch patchy =
        rudi::search_amplitude([](double amplitude) { return amplitude <= 0.63 || std::fabs(amplitude - 0.8) < 1e-9; },
                               0.1, 4.0, 3);
    check_near(patchy.tolerance, 0.625, 1e-12, "tolerance with a pass above the edge");
    check(patchy.passes_above_failure.size() == 1 && std::fabs(patchy.passes_above_failure[0] - 0.8) < 1e-9,
          "the pass at 0.8 should be listed");

    // A pass below a failure that the coarse steps skipped does not raise the edge either
    rudi::AmplitudeSearch early = rudi::search_amplitude(
        [](double amplitude) { return amplitude <= 0.33 || (amplitude > 0.36 && amplitude < 0.38); }, 0.1, 4.0, 3);
    check_near(early.tolerance, 0.325, 1e-12, "tolerance of an edge at 0.33");

    // Nothing fails up to the top
    rudi::AmplitudeSearch none = rudi::search_amplitude([](double) { return true; }, 0.1, 0.45, 3);
    check_near(none.tolerance, 0.4, 1e-12, "tolerance without a failure");
    check(none.failure < 0.0 && none.points == 4, "no failure in four points");
    check_throws<InputError>([] { rudi::search_amplitude([](double) { return true; }, 0.0, 1.0, 3); }, "positive step",
                             "zero step");
}

// Model eye, clocks and energy

void model_detection_and_clocks()
{
    rudi::LinkParams params = good_params();
    rudi::Waveform wave = rudi::model_wave(params, "long", 15, 60);
    check_near(rudi::first_detection(wave), 1.46875e-9, 1e-15, "first detection");

    // Band 7 code 512, sd code 64: ck_d1 edge 3 of the ring is 3 periods and a quarter after start, plus 3%
    rudi::LinkCodes codes{15, 7, 512, 64};
    double hz = 440e6 + 120e6 * 512.0 / 1023.0;
    rudi::Waveform clocks = rudi::model_clocks(params, "long", codes, 1.8, 25.0, 1.46875e-9, 20e-9);
    double start = 1.46875e-9 + 1.32e-9;
    std::vector<double> ck_d0 = rudi::rising_crossings(clocks.time, clocks.vectors[0], 0.5);
    std::vector<double> ck_d1 = rudi::rising_crossings(clocks.time, clocks.vectors[1], 0.5);
    check_near(ck_d0.at(0), start, 1e-15, "first ck_d0 edge");
    check_near(ck_d1.at(0), start + 0.25 * 1.02 / hz, 1e-15, "first ck_d1 edge");
    check_near(ck_d1.at(3), start + (3.25 + 0.03) / hz, 1e-15, "fourth ck_d1 edge");
    std::vector<double> ck_d3 = rudi::rising_crossings(clocks.time, clocks.vectors[3], 0.5);
    check(ck_d3.at(0) > ck_d1.at(0), "ck_d3 must follow ck_d1");
}

void best_ctle_code_both_orders()
{
    rudi::LinkParams params = good_params();
    rudi::EyeSettings settings = rudi::model_eye_settings(params);
    rudi::CodeChoice first = rudi::best_ctle_code(params, "long", settings);

    // Scale the other code's pulse above the winner's and the choice must follow
    int other = first.ctle_code == 15 ? 3 : 15;
    rudi::LinkParams swapped = params;
    for (double& sample : swapped.pulses[{"long", other}].samples)
        sample *= 4.0;
    swapped.baselines[{"long", other}] *= 4.0;
    rudi::CodeChoice second = rudi::best_ctle_code(swapped, "long", settings);
    check(second.ctle_code == other, "the larger eye should win after the swap");
    check(first.eye.height > 0.0 && second.eye.height > first.eye.height, "eye heights should grow");

    // Only code 15 has a start latency, so a lane that trains keeps it and lists code 3 as skipped
    rudi::LinkParams big3 = params;
    for (double& sample : big3.pulses[{"long", 3}].samples)
        sample *= 4.0;
    big3.baselines[{"long", 3}] *= 4.0;
    rudi::CodeChoice free = rudi::best_ctle_code(big3, "long", settings);
    rudi::CodeChoice trainable = rudi::best_ctle_code(big3, "long", settings, true);
    check(free.ctle_code == 3, "code 3 should have the larger eye");
    check(trainable.ctle_code == 15 && trainable.skipped == std::vector<int>({3}),
          "a trainable choice must skip code 3, which has no start latency");
}

void burst_energy_budget()
{
    // 6.2 mW awake for 1.044 us and 50 uW asleep for the rest of 100 us give about 1.84 times the active energy
    rudi::BurstEnergy energy = rudi::burst_energy(6.2e-3, 50e-6, 1.044e-6, 500e-12);
    check_near(energy.bits, 2000.0, 1e-9, "bits");
    check_near(energy.period, 100e-6, 1e-15, "period");
    double expected = (6.2e-3 * 1.044e-6 + 50e-6 * (100e-6 - 1.044e-6)) / 2000.0 / (6.2e-3 * 500e-12);
    check_near(energy.ratio, expected, 1e-9, "ratio");
    check_near(energy.ratio, 1.84, 0.01, "ratio near the budget");

    // 130 ns more awake adds 130 ns of active power less sleep power
    rudi::BurstEnergy longer = rudi::burst_energy(6.2e-3, 50e-6, 1.174e-6, 500e-12);
    check_near(longer.ratio - energy.ratio, (6.2e-3 - 50e-6) * 130e-9 / 2000.0 / (6.2e-3 * 500e-12), 1e-9,
               "130 ns more awake");
    check_throws<InputError>([] { rudi::burst_energy(6.2e-3, 50e-6, 1.044e-6, 500e-12, 1e-6, 1.5); }, "utilisation",
                             "bad use");
    check_throws<InputError>([] { rudi::burst_energy(6.2e-3, 50e-6, 0.9e-6, 500e-12); }, "shorter than the burst",
                             "awake shorter than the burst");
}

// Tools on the committed typical corner

// Copy of a parameter file without the records that match
std::string filtered_params(const std::string& source, const std::string& name, const std::regex& dropped,
                            bool mismatch_free)
{
    std::ifstream in(source);
    check(static_cast<bool>(in), source + " cannot be read");
    std::ofstream out(work_dir + name);
    std::string line;
    while (std::getline(in, line)) {
        if (std::regex_search(line, dropped))
            continue;
        if (mismatch_free && line.rfind("slicer_offset_sigma ", 0) == 0)
            line = "slicer_offset_sigma 0";
        if (mismatch_free && line.rfind("ctle_offset_sigma ", 0) == 0)
            line = "ctle_offset_sigma 0";
        out << line << '\n';
    }
    return work_dir + name;
}

const std::regex start_records("^(start_latency|start_crossing|ctle_delay|start_cycle) ");
const std::string tt_params = "model/params/tt.txt";

void tool_frequency_only_training()
{
    std::string first = filtered_params(tt_params, "tt_freq.txt", start_records, false);
    ToolRun run = link_tool.run("train --params " + first + " --channel long --freq-only");
    check(run.status == 0, "rudi_link train --freq-only failed: " + run.err);
    double band = figure(run, "dco_band");
    double code = figure(run, "dco_code");
    check(band >= 0 && band <= 15 && code >= 64 && code <= 959, "FREQ gave band " + std::to_string(band) +
                                                                    " code " + std::to_string(code));
    figure(run, "ctle_code");
    figure(run, "trim_e3");
    check(rudi_test::figures(run.out).count("sd_code") == 0, "a frequency-only training has no sd_code");

    // The same file fails without the option, and the option takes no codes
    link_tool.check_fails("train --params " + first + " --channel long", 2, "no start_latency record");
    link_tool.check_fails("train --params " + first + " --channel long --freq-only --dco-band 8 --dco-code 500", 2,
                          "--freq-only takes no --dco-band");
    link_tool.check_fails("jtol --params " + tt_params + " --channel long --freq-only", 2, "unknown option --freq-only");

    // rudi_lane on the mismatch-free copy gives the same band
    std::string lane_first = filtered_params(tt_params, "tt_freq_lane.txt", start_records, true);
    ToolRun lane = lane_tool.run("train --params " + lane_first + " --channel long --slicer-offset 0 --freq-only");
    check(lane.status == 0, "rudi_lane train --freq-only failed: " + lane.err);
    check_near(figure(lane, "dco_band"), band, 0.0, "rudi_lane band");
    lane_tool.check_fails("train --params " + lane_first + " --channel long --slicer-offset 0", 2,
                          "no start_latency record");
}

void tool_training_from_codes()
{
    // Load a code six steps below the FREQ result and find it at the first arm of the trace
    ToolRun first = link_tool.run("train --params " + tt_params + " --channel long");
    check(first.status == 0, "rudi_link train failed: " + first.err);
    int band = static_cast<int>(figure(first, "dco_band"));
    int code = static_cast<int>(figure(first, "dco_code")) - 6;
    std::string codes = " --dco-band " + std::to_string(band) + " --dco-code " + std::to_string(code);
    ToolRun run = link_tool.run("train --params " + tt_params + " --channel long" + codes + " --trace " + work_dir +
                                "trace_from_codes.csv");
    check(run.status == 0, "rudi_link train from codes failed: " + run.err);
    check(run.err.find("FREQ cancelled") != std::string::npos, "the training should say that FREQ was cancelled");
    check_near(figure(run, "dco_band"), band, 0.0, "band after training");
    check(figure(run, "dco_code_min") <= code && figure(run, "dco_code_max") >= code,
          "the held code range should hold the loaded code");
    check(figure(run, "dco_code_run_min") <= figure(run, "dco_code_min") + 2, "the run range starts near the held");

    std::ifstream trace(work_dir + "trace_from_codes.csv");
    std::string line;
    bool found = false;
    while (!found && std::getline(trace, line)) {
        if (line.empty() || line[0] == '#' || line[0] == 't')
            continue;
        std::vector<std::string> cells;
        std::stringstream row(line);
        std::string cell;
        while (std::getline(row, cell, ','))
            cells.push_back(cell);
        check(cells.size() >= 11, "short trace row: " + line);
        if (cells[4] == "1") {
            check(std::stoi(cells[8]) == band && std::stoi(cells[9]) == code,
                  "first arm at band " + cells[8] + " code " + cells[9] + ", loaded " + std::to_string(band) + " " +
                      std::to_string(code));
            found = true;
        }
    }
    check(found, "arm never rose in the trace");

    // rudi_lane takes the same codes; a lone code or a band past 15 fails
    std::string lane_params = filtered_params(tt_params, "tt_lane.txt", std::regex("^$^"), true);
    ToolRun lane = lane_tool.run("train --params " + lane_params + " --channel long --slicer-offset 0" + codes);
    check(lane.status == 0, "rudi_lane train from codes failed: " + lane.err);
    check(figure(lane, "dco_code_min") <= code, "rudi_lane should start from the loaded code");
    link_tool.check_fails("train --params " + tt_params + " --channel long --dco-code 500", 2, "go together");
    lane_tool.check_fails("train --params " + lane_params + " --channel long --slicer-offset 0 --dco-band 16 "
                          "--dco-code 500", 2, "not a code from 0 to 15");
}

void tool_burst_awake_time()
{
    ToolRun run = link_tool.run("burst --params " + tt_params + " --channel long");
    check(run.status == 0, "rudi_link burst failed: " + run.err);
    check(run.out.find("# method: awake time from the rise to the fall of en_bias") != std::string::npos,
          "the burst should name the enable it timed");

    // Default warm-up of 3 reference cycles and the 5 ns arm lead, a 2040-bit burst and the stop sequence
    double awake = figure(run, "awake_ns") * 1e-9;
    check_near(figure(run, "bias_to_wake_edge_ns"), 29.0, 1e-6, "en_bias to the wake edge");
    double stop = figure(run, "sleep_request_to_bias_off_ns");
    check(stop > 100.0 && stop < 200.0, "en_bias fell " + std::to_string(stop) + " ns after the sleep request");
    check(awake > 1020e-9 + 29e-9 + stop * 1e-9 && awake < 1020e-9 + 29e-9 + stop * 1e-9 + 60e-9,
          "awake time " + std::to_string(awake * 1e9) + " ns");

    // The ratio follows the awake time and the power given
    auto expected_ratio = [&](double active, double sleep) {
        return (active * awake + sleep * (100e-6 - awake)) / 2000.0 / (active * 500e-12);
    };
    double sleep = figure(run, "power_sleep_mw") * 1e-3;
    double active = figure(run, "power_active_mw") * 1e-3;
    check_near(figure(run, "burst_energy_ratio"), expected_ratio(active, sleep), 1e-5, "ratio from the file's power");

    ToolRun given = link_tool.run("burst --params " + tt_params + " --channel long --power-active 0.0125");
    check(given.status == 0, "rudi_link burst --power-active failed: " + given.err);
    check_near(figure(given, "power_active_mw"), 12.5, 1e-9, "power given");
    check_near(figure(given, "awake_ns") * 1e-9, awake, 1e-15, "the same awake time");
    check_near(figure(given, "burst_energy_ratio"), expected_ratio(12.5e-3, sleep), 1e-5, "ratio from the power given");
    check(figure(given, "burst_energy_ratio") < figure(run, "burst_energy_ratio"),
          "more active power should lower the ratio");

    link_tool.check_fails("burst --params " + tt_params + " --channel long --power-active 5mW", 2, "not a number");
    link_tool.check_fails("burst --params " + tt_params + " --channel long --power-active -1e-3", 2,
                          "not a positive power");
    link_tool.check_fails("burst --params " + tt_params, 2, "--channel is required");
}

}  // namespace

int main()
{
    const std::vector<Case> cases = {
        {"params_good", params_good},
        {"params_missing_record", params_missing_record},
        {"params_garbled_number", params_garbled_number},
        {"params_unknown_record", params_unknown_record},
        {"params_short_pulse", params_short_pulse},
        {"params_missing_file", params_missing_file},
        {"params_missing_lookups", params_missing_lookups},
        {"params_crossing_and_delay", params_crossing_and_delay},
        {"params_frequency_only", params_frequency_only},
        {"pulse_superposition", pulse_superposition},
        {"ctle_delay_shifts_wave", ctle_delay_shifts_wave},
        {"burst_pattern_matches_transmitter", burst_pattern_matches_transmitter},
        {"dco_frequency_and_slopes", dco_frequency_and_slopes},
        {"dco_without_drift_records", dco_without_drift_records},
        {"ring_accumulator_start_cycles", ring_accumulator_start_cycles},
        {"link_start_latency_and_clock", link_start_latency_and_clock},
        {"link_temperature_moves_start", link_temperature_moves_start},
        {"slicer_trim_sign", slicer_trim_sign},
        {"forced_start_without_records", forced_start_without_records},
        {"jitter_sinusoid_at_sampling_instants", jitter_sinusoid_at_sampling_instants},
        {"q_function_known_values", q_function_known_values},
        {"ber_known_gaussian", ber_known_gaussian},
        {"eye_opening_with_margin", eye_opening_with_margin},
        {"model_detection_and_clocks", model_detection_and_clocks},
        {"best_ctle_code_both_orders", best_ctle_code_both_orders},
        {"amplitude_search_edges", amplitude_search_edges},
        {"burst_energy_budget", burst_energy_budget},
        {"tool_frequency_only_training", tool_frequency_only_training},
        {"tool_training_from_codes", tool_training_from_codes},
        {"tool_burst_awake_time", tool_burst_awake_time},
    };

    std::filesystem::create_directories(work_dir);
    return rudi_test::run_cases(cases);
}
