// Model against lane comparison tests
#include "check.h"
#include "lane_compare.h"
#include "measure.h"

#include <cmath>
#include <filesystem>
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
        {"arrival_known_answer", arrival_known_answer},
        {"arrival_bad_inputs", arrival_bad_inputs},
        {"tool_known_answer", tool_known_answer},
        {"tool_arrival", tool_arrival},
        {"tool_bad_inputs", tool_bad_inputs},
    };

    std::filesystem::create_directories(work_dir);
    return run_cases(cases);
}
