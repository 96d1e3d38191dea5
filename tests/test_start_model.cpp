// Start model check tests
#include "check.h"
#include "link_params.h"
#include "measure.h"
#include "start_model.h"

#include <cmath>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

namespace {

using namespace rudi_test;
using rudi::InputError;

const std::string cases_dir = "tests/cases/";
const std::string work_dir = "build/test_start_model/";
const Tool tool("build/bin/rudi_measure", work_dir);

// The good file gives long code 15 a latency of 1.0 ns at start delay 32 and 1.64 ns at 96
rudi::LinkParams good_params()
{
    return rudi::read_link_params(cases_dir + "link_good.txt");
}

void latency_at_recorded_codes()
{
    rudi::LinkParams params = good_params();
    check_near(rudi::model_start_latency(params, "long", 15, 32), 1.0e-9, 1e-18, "code 32");
    check_near(rudi::model_start_latency(params, "long", 15, 96), 1.64e-9, 1e-18, "code 96");
}

void latency_between_codes()
{
    rudi::LinkParams params = good_params();
    check_near(rudi::model_start_latency(params, "long", 15, 64), 1.32e-9, 1e-18, "code 64");
    check_near(rudi::model_start_latency(params, "long", 15, 81), 1.49e-9, 1e-18, "code 81");
}

// model less transistors, so a slow circuit gives a negative error
void error_sign_both_orders()
{
    rudi::LinkParams params = good_params();
    rudi::StartModelCheck slow = rudi::start_model_check(params, "long", 15, 81, 1.50e-9);
    check_near(slow.model, 1.49e-9, 1e-18, "model latency");
    check_near(slow.transistors, 1.50e-9, 1e-18, "transistor latency");
    check_near(slow.error, -10e-12, 1e-18, "error against a slower circuit");
    rudi::StartModelCheck fast = rudi::start_model_check(params, "long", 15, 81, 1.47e-9);
    check_near(fast.error, 20e-12, 1e-18, "error against a faster circuit");
}

void pulse_timing_known()
{
    rudi::LinkParams params = good_params();
    rudi::PulseTiming single = rudi::pulse_timing(params, "long", 15);
    check_near(single.t0, 1e-9, 1e-18, "t0 of code 15");
    check_near(single.peak, 1.5e-9, 1e-18, "peak of code 15");

    // two equal samples: the first is the peak
    rudi::PulseTiming flat = rudi::pulse_timing(params, "long", 3);
    check_near(flat.peak, 1.25e-9, 1e-18, "peak of code 3");
}

void missing_records_fail()
{
    rudi::LinkParams params = good_params();
    check_throws<InputError>([&] { rudi::model_start_latency(params, "long", 3, 64); },
                             "no start_latency record for long code 3", "code without a start record");
    check_throws<InputError>([&] { rudi::pulse_timing(params, "short", 15); }, "no pulse record for short code 15",
                             "channel without a pulse");
}

void bad_values_fail()
{
    rudi::LinkParams params = good_params();
    for (double latency : {0.0, -1e-9, std::numeric_limits<double>::quiet_NaN()})
        check_throws<InputError>([&] { rudi::start_model_check(params, "long", 15, 64, latency); },
                                 "must be a positive time", "transistor latency " + std::to_string(latency));
    for (int code : {-1, 128})
        check_throws<InputError>([&] { rudi::model_start_latency(params, "long", 15, code); }, "outside 0 to 127",
                                 "start-delay code " + std::to_string(code));
}

void tool_prints_figures()
{
    ToolRun run = tool.run("start-model --params " + cases_dir + "link_good.txt --channel long --ctle-code 15"
                           " --sd-code 81 --transistors 1.5e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "model_start_latency_s"), 1.49e-9, 1e-17, "model_start_latency_s");
    check_near(figure(run, "model_start_error_ps"), -10.0, 1e-6, "model_start_error_ps");
    check_near(figure(run, "pulse_peak_s"), 1.5e-9, 1e-17, "pulse_peak_s");

    // without a transistor latency there is no error to print
    ToolRun bare = tool.run("start-model --params " + cases_dir + "link_good.txt --channel long --ctle-code 15"
                            " --sd-code 81");
    check(bare.status == 0, "exit " + std::to_string(bare.status) + ": " + bare.err);
    check(figures(bare.out).count("model_start_error_ps") == 0, "an error was printed without --transistors");
}

void tool_fails_on_bad_input()
{
    std::string good = "--params " + cases_dir + "link_good.txt --channel long --ctle-code 15";
    tool.check_fails("start-model --params " + cases_dir + "no_such_params.txt --channel long --ctle-code 15"
                     " --sd-code 81",
                     2, "cannot be opened");
    tool.check_fails("start-model --params " + cases_dir + "link_garbled.txt --channel long --ctle-code 15"
                     " --sd-code 81",
                     2, "link_garbled.txt");
    tool.check_fails("start-model " + good, 2, "--sd-code is required");
    tool.check_fails("start-model " + good + " --sd-code 81 --transistors abc", 2, "is not a number");
    tool.check_fails("start-model " + good + " --sd-code 81 --transistors -1e-9", 2, "must be a positive time");
    tool.check_fails("start-model --params " + cases_dir + "link_good.txt --channel long --ctle-code 3 --sd-code 81",
                     2, "no start_latency record for long code 3");
}

}  // namespace

int main()
{
    const std::vector<Case> cases = {
        {"latency_at_recorded_codes", latency_at_recorded_codes},
        {"latency_between_codes", latency_between_codes},
        {"error_sign_both_orders", error_sign_both_orders},
        {"pulse_timing_known", pulse_timing_known},
        {"missing_records_fail", missing_records_fail},
        {"bad_values_fail", bad_values_fail},
        {"tool_prints_figures", tool_prints_figures},
        {"tool_fails_on_bad_input", tool_fails_on_bad_input},
    };
    std::filesystem::create_directories(work_dir);
    return run_cases(cases);
}
