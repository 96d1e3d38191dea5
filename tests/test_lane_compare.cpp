// Model against lane comparison tests
#include "check.h"
#include "lane_compare.h"
#include "measure.h"
#include "pulse.h"
#include "start_path.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace {

using namespace rudi_test;
using rudi::EyeSummary;
using rudi::InputError;
using rudi::MeasureError;

const std::string work_dir = "build/test_lane_compare/";
const Tool tool("build/bin/rudi_measure", work_dir);

EyeSummary eye(double height, double width, std::vector<double> phases)
{
    EyeSummary summary;
    summary.height = height;
    summary.width_ui = width;
    summary.phases_ui = phases;
    return summary;
}

// Cases on the function

void known_answer()
{
    // model eye 10% low in height and 5% wide in width, relative to the lane
    auto error = rudi::compare_with_lane(eye(450.0, 0.84, {-0.05, 0.02}), eye(500.0, 0.80, {-0.08, -0.01}));
    check_near(error.height_pct, 10.0, 1e-9, "height error");
    check_near(error.width_pct, 5.0, 1e-9, "width error");
    check_near(error.phase_ui, 0.03, 1e-12, "phase error");
}

void relative_to_lane_not_model()
{
    // a factor of 2 either way gives 100% and 50%, so the reference can't be swapped unseen
    auto high = rudi::compare_with_lane(eye(200.0, 0.8, {0.0}), eye(100.0, 0.8, {0.0}));
    auto low = rudi::compare_with_lane(eye(100.0, 0.8, {0.0}), eye(200.0, 0.8, {0.0}));
    check_near(high.height_pct, 100.0, 1e-9, "model twice the lane");
    check_near(low.height_pct, 50.0, 1e-9, "model half the lane");
}

void worst_phase_both_orders()
{
    auto first = rudi::compare_with_lane(eye(1.0, 1.0, {0.10, 0.0}), eye(1.0, 1.0, {0.0, 0.03}));
    auto second = rudi::compare_with_lane(eye(1.0, 1.0, {0.0, 0.10}), eye(1.0, 1.0, {0.03, 0.0}));
    check_near(first.phase_ui, 0.10, 1e-12, "worst first");
    check(first.phase_index == 0, "worst first at index 0");
    check_near(second.phase_ui, 0.10, 1e-12, "worst second");
    check(second.phase_index == 1, "worst second at index 1");

    // a model late and a model early by the same amount count alike
    auto late = rudi::compare_with_lane(eye(1.0, 1.0, {0.05}), eye(1.0, 1.0, {0.0}));
    auto early = rudi::compare_with_lane(eye(1.0, 1.0, {-0.05}), eye(1.0, 1.0, {0.0}));
    check_near(late.phase_ui, 0.05, 1e-12, "late");
    check_near(early.phase_ui, 0.05, 1e-12, "early");
}

void bad_inputs()
{
    check_throws<MeasureError>([] { rudi::compare_with_lane(eye(1.0, 1.0, {0.0}), eye(0.0, 0.5, {0.0})); },
                               "lane eye is closed", "closed lane height");
    check_throws<MeasureError>([] { rudi::compare_with_lane(eye(1.0, 1.0, {0.0}), eye(1.0, 0.0, {0.0})); },
                               "lane eye is closed", "closed lane width");
    check_throws<InputError>([] { rudi::compare_with_lane(eye(1.0, 1.0, {0.0, 0.1}), eye(1.0, 1.0, {0.0})); },
                             "same number", "phase counts differ");
    check_throws<InputError>([] { rudi::compare_with_lane(eye(1.0, 1.0, {}), eye(1.0, 1.0, {})); },
                             "at least one", "no phases");
    check_throws<InputError>([] { rudi::compare_with_lane(eye(NAN, 1.0, {0.0}), eye(1.0, 1.0, {0.0})); },
                             "model eye height", "not a number");
}

rudi::Waveform wake_wave(double edge)
{
    // pad steps from -0.2 V to +0.2 V at edge, vector 1 rises after it, vector 2 pulses before it
    rudi::Waveform wave;
    wave.source = "wake wave";
    wave.vectors.resize(3);
    for (int i = 0; i <= 40; ++i) {
        double time = i * 0.1e-9;
        wave.time.push_back(time);
        wave.vectors[0].push_back(time < edge - 1e-15 ? -0.2 : 0.2);
        wave.vectors[1].push_back(time < edge + 0.6e-9 ? 0.0 : 1.8);
        wave.vectors[2].push_back(i % 4 == 1 && time < edge - 0.5e-9 ? 1.8 : 0.0);
    }
    return wave;
}

void arrival_known_answer()
{
    rudi::WakeArrival early = rudi::wake_arrival(wake_wave(2.0e-9), 0, 1.9e-9, 0.1, {1, 2});
    rudi::WakeArrival late = rudi::wake_arrival(wake_wave(3.0e-9), 0, 2.9e-9, 0.1, {2, 1});
    check_near(early.time, 2.0e-9, 1e-15, "arrival at 2 ns");
    check_near(late.time, 3.0e-9, 1e-15, "arrival at 3 ns");
    check_near(early.swings[0], 0.0, 1e-12, "quiet vector before the edge");
    check_near(early.swings[1], 1.8, 1e-12, "pulsing vector before the edge");
    check_near(late.swings[0], 1.8, 1e-12, "pulsing vector listed first");
    check_near(late.swings[1], 0.0, 1e-12, "quiet vector listed second");
}

void arrival_bad_inputs()
{
    rudi::Waveform flat = wake_wave(2.0e-9);
    for (double& value : flat.vectors[0])
        value = -0.2;
    check_throws<MeasureError>([&] { rudi::wake_arrival(flat, 0, 1.0e-9, 0.1, {}); }, "never reaches",
                               "no wake edge");
    check_throws<InputError>([] { rudi::wake_arrival(wake_wave(2.0e-9), 0, 1.9e-9, 0.1, {3}); }, "vector 3",
                             "missing vector");
    check_throws<MeasureError>([] { rudi::wake_arrival(wake_wave(2.0e-9), 0, 9e-9, 0.1, {}); }, "outside",
                               "idle end past the wave");
}

// Pulse two UI wide with no neighbouring cursor, a preamble and PRBS7 after it
rudi::Pulse smooth_pulse()
{
    rudi::Pulse pulse;
    pulse.t0 = 1e-9;
    pulse.step = 31.25e-12;
    for (int i = 0; i <= 32; ++i)
        pulse.values.push_back(0.2 * (1.0 - std::cos(2.0 * M_PI * i / 32.0)));
    return pulse;
}

std::vector<int> burst_bits()
{
    std::vector<int> bits;
    for (int n = 0; n < 16; ++n)
        bits.push_back(n % 2 == 0 ? 1 : 0);
    std::vector<int> prbs = rudi::prbs7_period();
    bits.insert(bits.end(), prbs.begin(), prbs.end());
    bits.insert(bits.end(), prbs.begin(), prbs.begin() + 24);
    return bits;
}

rudi::EyeSettings shift_settings()
{
    rudi::EyeSettings settings;
    settings.t_wake = 2e-9;
    settings.ui = 500e-12;
    settings.first = 40;
    settings.last = 127;
    settings.max_delay_ui = 16.0;
    return settings;
}

rudi::Waveform delayed_wave(double delay)
{
    rudi::EyeSettings settings = shift_settings();
    rudi::Waveform wave = rudi::linear_wave(smooth_pulse(), -0.2, burst_bits(), settings.t_wake, settings.ui, 0.0,
                                            90e-9);
    for (double& time : wave.time)
        time += delay;
    wave.source = "delayed wave";
    return wave;
}

void eye_shift_known_answer()
{
    // The pulse peaks 1.5 ns after its bit starts, so the linear eye centre sits there
    rudi::EyeSettings settings = shift_settings();
    rudi::EyeShift none = rudi::eye_shift(delayed_wave(0.0), smooth_pulse(), -0.2, burst_bits(), settings);
    check_near(none.linear.delay + none.linear.centre_ui * settings.ui, 1.5e-9, 5e-12, "linear centre");
    check_near(none.shift, 0.0, 1e-15, "no delay");

    rudi::EyeShift late = rudi::eye_shift(delayed_wave(40e-12), smooth_pulse(), -0.2, burst_bits(), settings);
    rudi::EyeShift early = rudi::eye_shift(delayed_wave(-65e-12), smooth_pulse(), -0.2, burst_bits(), settings);
    check_near(late.shift, 40e-12, 2.5e-12, "transient 40 ps late");
    check_near(early.shift, -65e-12, 2.5e-12, "transient 65 ps early");
    check_near(late.transient.height, 0.4, 2e-3, "transient eye height");
}

void eye_shift_bad_inputs()
{
    rudi::EyeSettings settings = shift_settings();
    rudi::Pulse short_pulse;
    short_pulse.t0 = 1e-9;
    short_pulse.step = 31.25e-12;
    short_pulse.values = {0.1};
    check_throws<InputError>([&] { rudi::eye_shift(delayed_wave(0.0), short_pulse, -0.2, burst_bits(), settings); },
                             "two samples", "one-sample pulse");
    rudi::Waveform two = delayed_wave(0.0);
    two.vectors.push_back(two.vectors[0]);
    check_throws<InputError>([&] { rudi::eye_shift(two, smooth_pulse(), -0.2, burst_bits(), settings); },
                             "exactly one vector", "two vectors");
}

rudi::Waveform clock_wave(const std::vector<double>& edges)
{
    // Rising edges 20 ps long at the listed instants, falling half way to the next
    rudi::Waveform clock;
    clock.source = "clock";
    clock.vectors.assign(1, {});
    auto add = [&clock](double time, double value) {
        clock.time.push_back(time);
        clock.vectors[0].push_back(value);
    };
    add(0.0, 0.0);
    for (size_t k = 0; k < edges.size(); ++k) {
        double next = k + 1 < edges.size() ? edges[k + 1] : edges[k] + 2e-9;
        double fall = 0.5 * (edges[k] + next);
        add(edges[k] - 10e-12, 0.0);
        add(edges[k] + 10e-12, 1.8);
        add(fall - 10e-12, 1.8);
        add(fall + 10e-12, 0.0);
    }
    return clock;
}

void cycle_ratios_known_answer()
{
    // One edge before the start-up, then cycles of 2.1, 2.04, 2.0 and 1.98 ns
    rudi::Waveform clock = clock_wave({1e-9, 5e-9, 7.1e-9, 9.14e-9, 11.14e-9, 13.12e-9});
    std::vector<double> ratios = rudi::cycle_ratios(clock, 0.9, 2e-9, 4, 500e6);
    check(ratios.size() == 4, "four ratios expected");
    check_near(ratios[0], 1.05, 1e-9, "cycle 1");
    check_near(ratios[1], 1.02, 1e-9, "cycle 2");
    check_near(ratios[2], 1.00, 1e-9, "cycle 3");
    check_near(ratios[3], 0.99, 1e-9, "cycle 4");
    std::vector<double> faster = rudi::cycle_ratios(clock, 0.9, 2e-9, 2, 250e6);
    check_near(faster[0], 0.525, 1e-9, "cycle 1 against 250 MHz");

    check_throws<MeasureError>([&] { rudi::cycle_ratios(clock, 0.9, 2e-9, 5, 500e6); }, "4 whole cycles",
                               "too few cycles");
    check_throws<InputError>([&] { rudi::cycle_ratios(clock, 0.9, 2e-9, 4, 0.0); }, "reference frequency",
                             "zero reference");
}

void code_frequency_between_points()
{
    // 50 MHz over the lower 500 codes and 100 MHz over the upper 500, the points out of order
    std::vector<std::pair<int, double>> points = {{500, 500e6}, {0, 450e6}, {1000, 600e6}};
    check_near(rudi::code_frequency(points, 504), 500e6 + 4 * 200e3, 1e-3, "four codes above the middle");
    check_near(rudi::code_frequency(points, 250), 475e6, 1e-3, "lower pair");
    check_near(rudi::code_frequency(points, 500), 500e6, 1e-6, "on a point");
    check_near(rudi::code_frequency({{1000, 600e6}, {500, 500e6}}, 1100), 620e6, 1e-3, "past the end");
    check_throws<InputError>([] { rudi::code_frequency({{500, 500e6}}, 504); }, "two points", "one point");
    check_throws<InputError>([] { rudi::code_frequency({{500, 500e6}, {500, 510e6}}, 504); }, "given twice",
                             "same code twice");
}

void tool_ring_cycles()
{
    // ck_d0 of the model ring sampled as a clock file: periods of 2 ns against table points
    std::ofstream file(work_dir + "ring_clock.txt");
    rudi::Waveform clock = clock_wave({1e-9, 5e-9, 7.1e-9, 9.14e-9});
    for (size_t k = 0; k < clock.time.size(); ++k)
        file << clock.time[k] << ' ' << clock.vectors[0][k] << '\n';
    file.close();
    ToolRun run = tool.run("ring-cycles --clock " + work_dir + "ring_clock.txt --after 2e-9 --cycles 2 "
                           "--points 0:400e6,1000:600e6 --code 500 --threshold 0.9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "reference_hz"), 500e6, 1e-3, "reference");
    check_near(figure(run, "ratio_1"), 1.05, 1e-6, "cycle 1");
    check_near(figure(run, "ratio_2"), 1.02, 1e-6, "cycle 2");
}

// Cases on the command line

void tool_known_answer()
{
    ToolRun run = tool.run("model-error --model-eye 550,0.9 --lane-eye 500,0.8 --model-phases 0.01,0.05 "
                           "--lane-phases -0.02,0.04");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check(table.count("model_eye_height_error_pct") && table.count("model_eye_width_error_pct") &&
              table.count("model_phase_error_ui"),
          "figures missing: " + run.out);
    check_near(table["model_eye_height_error_pct"], 10.0, 1e-6, "height");
    check_near(table["model_eye_width_error_pct"], 12.5, 1e-6, "width");
    check_near(table["model_phase_error_ui"], 0.03, 1e-9, "phase");
}

void tool_arrival()
{
    ToolRun run = tool.run("arrival --wave tests/cases/wake_checks.txt --idle-end 1.9e-9 --swing-vectors 1,2");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check(table.count("arrival_s") && table.count("swing_1_v") && table.count("swing_2_v"), "figures: " + run.out);
    check_near(table["arrival_s"], 2.0e-9, 1e-15, "arrival");
    check_near(table["swing_1_v"], 0.0, 1e-9, "fire before the edge");
    check_near(table["swing_2_v"], 1.8, 1e-9, "p0 before the edge");
}

void tool_bad_inputs()
{
    struct Bad {
        std::string arguments;
        int status;
        std::string needle;
    };
    std::vector<Bad> cases = {
        {"model-error --model-eye 550 --lane-eye 500,0.8 --model-phases 0 --lane-phases 0", 2, "height in mV"},
        {"model-error --model-eye 550,x --lane-eye 500,0.8 --model-phases 0 --lane-phases 0", 2, "not a number"},
        {"model-error --model-eye 550,0.9 --lane-eye 500,0.8 --model-phases 0,0 --lane-phases 0", 2, "same number"},
        {"model-error --model-eye 550,0.9 --lane-eye 0,0 --model-phases 0 --lane-phases 0", 3, "closed"},
        {"model-error --model-eye 550,0.9 --model-phases 0 --lane-phases 0", 2, "lane-eye"},
        {"arrival --wave tests/cases/wake_checks.txt --idle-end 1.9e-9 --swing-vectors 1.5", 2, "vector numbers"},
        {"arrival --wave tests/cases/wake_checks.txt --idle-end 1.9e-9 --swing-vectors 7", 2, "vector 7"},
        {"arrival --wave tests/cases/empty.txt --idle-end 1.9e-9", 2, "empty.txt"},
        {"arrival --wave tests/cases/bad_token.txt --idle-end 1.9e-9", 2, "bad_token.txt"},
        {"ring-cycles --clock tests/cases/empty.txt --after 0 --cycles 2 --hz 5e8", 2, "empty.txt"},
        {"ring-cycles --clock tests/cases/clock_garbled.txt --after 0 --cycles 2 --hz 5e8", 2, "clock_garbled.txt"},
        {"ring-cycles --clock tests/cases/no_such_clock.txt --after 0 --cycles 2 --hz 5e8", 2, "no_such_clock.txt"},
        {"ring-cycles --clock tests/cases/clock_small.txt --after 0 --cycles 2", 2, "--hz"},
        {"ring-cycles --clock tests/cases/clock_small.txt --after 0 --cycles 2 --points 0:4e8,x --code 1", 2, "CODE:HZ"},
        {"ring-cycles --clock tests/cases/clock_small.txt --after 0 --cycles 2 --points 0:4e8,9:5e8", 2, "--code"},
        {"eye-shift --wave tests/cases/bad_token.txt --pulse tests/cases/pulse_uneven.txt --baseline 0 --sent "
         "tests/cases/bad_bits.txt --t-wake 0 --ui 5e-10 --first 40 --last 127", 2, "bad_token.txt"},
        {"eye-shift --wave tests/cases/no_such_wave.txt --pulse tests/cases/pulse_uneven.txt --baseline 0 --sent "
         "tests/cases/bad_bits.txt --t-wake 0 --ui 5e-10 --first 40 --last 127", 2, "no_such_wave.txt"},
    };
    for (const Bad& bad : cases)
        tool.check_fails(bad.arguments, bad.status, bad.needle);
}

}  // namespace

int main()
{
    const std::vector<Case> cases = {
        {"known_answer", known_answer},
        {"relative_to_lane_not_model", relative_to_lane_not_model},
        {"worst_phase_both_orders", worst_phase_both_orders},
        {"bad_inputs", bad_inputs},
        {"eye_shift_known_answer", eye_shift_known_answer},
        {"eye_shift_bad_inputs", eye_shift_bad_inputs},
        {"cycle_ratios_known_answer", cycle_ratios_known_answer},
        {"code_frequency_between_points", code_frequency_between_points},
        {"tool_ring_cycles", tool_ring_cycles},
        {"arrival_known_answer", arrival_known_answer},
        {"arrival_bad_inputs", arrival_bad_inputs},
        {"tool_known_answer", tool_known_answer},
        {"tool_arrival", tool_arrival},
        {"tool_bad_inputs", tool_bad_inputs},
    };

    std::filesystem::create_directories(work_dir);
    return run_cases(cases);
}
