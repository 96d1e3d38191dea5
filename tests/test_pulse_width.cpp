// Clock pulse width tests
#include "check.h"
#include "measure.h"
#include "pulse_width.h"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <utility>
#include <vector>

namespace {

using namespace rudi_test;
using rudi::InputError;
using rudi::MeasureError;

const std::string cases_dir = "tests/cases/";
const std::string work_dir = "build/test_pulse_width/";
const Tool tool("build/bin/rudi_measure", work_dir);
const double supply = 1.8;
const double edge = 50e-12;

struct Clock {
    std::vector<double> time;
    std::vector<double> value;
};

// Clock from its level changes, with linear 50 ps edges
Clock clock_from(const std::vector<std::pair<double, double>>& changes, double end)
{
    Clock clock;
    double level = changes.front().second;
    clock.time.push_back(0.0);
    clock.value.push_back(level);
    for (size_t i = 1; i < changes.size(); ++i) {
        clock.time.push_back(changes[i].first);
        clock.value.push_back(level);
        clock.time.push_back(changes[i].first + edge);
        clock.value.push_back(changes[i].second);
        level = changes[i].second;
    }
    clock.time.push_back(end);
    clock.value.push_back(level);
    return clock;
}

// 500 MHz clock from 1 ns, ten periods, with one high or low pulse of another width
Clock clock_with_pulse(int cut_period, bool cut_high, double width)
{
    std::vector<std::pair<double, double>> changes = {{0.0, 0.0}};
    double t = 1e-9;
    for (int k = 0; k < 10; ++k) {
        double high = (cut_high && k == cut_period) ? width : 1e-9;
        double low = (!cut_high && k == cut_period) ? width : 1e-9;
        changes.push_back({t, supply});
        changes.push_back({t + high, 0.0});
        t += high + low;
    }
    return clock_from(changes, t + 2e-9);
}

void write_clock(const std::string& path, const Clock& clock)
{
    std::ofstream file(path);
    char text[80];
    for (size_t i = 0; i < clock.time.size(); ++i) {
        std::snprintf(text, sizeof text, " %.12e  %.12e \n", clock.time[i], clock.value[i]);
        file << text;
    }
}

// Widths

void even_clock()
{
    Clock clock = clock_with_pulse(-1, true, 0.0);
    rudi::PulseWidths widths = rudi::pulse_widths(clock.time, clock.value, supply, 0.0, 30e-9);
    check(widths.high_pulses == 10 && widths.low_pulses == 9,
          "pulses " + std::to_string(widths.high_pulses) + " high, " + std::to_string(widths.low_pulses) + " low");
    check_near(widths.narrowest_high, 1e-9, 1e-13, "narrowest_high");
    check_near(widths.narrowest_low, 1e-9, 1e-13, "narrowest_low");
    check_near(widths.median_high, 1e-9, 1e-13, "median_high");
    check(widths.runts == 0, "runts " + std::to_string(widths.runts));
    check(widths.final_level == 0, "final level");
}

// a cut high pulse, early and late in the train
void cut_high_pulse_both_orders()
{
    for (int period : {1, 8}) {
        Clock clock = clock_with_pulse(period, true, 0.3e-9);
        rudi::PulseWidths widths = rudi::pulse_widths(clock.time, clock.value, supply, 0.0, 30e-9);
        std::string name = "period " + std::to_string(period);
        check_near(widths.narrowest_high, 0.3e-9, 1e-13, name + " narrowest_high");
        check_near(widths.narrowest_high_at, 1e-9 + period * 2e-9 + edge / 2, 1e-13, name + " narrowest_high_at");
        check_near(widths.narrowest_low, 1e-9, 1e-13, name + " narrowest_low");
        check_near(widths.median_high, 1e-9, 1e-13, name + " median_high");
    }
}

// a cut low pulse must not read as a cut high one
void cut_low_pulse()
{
    Clock clock = clock_with_pulse(4, false, 0.45e-9);
    rudi::PulseWidths widths = rudi::pulse_widths(clock.time, clock.value, supply, 0.0, 30e-9);
    check_near(widths.narrowest_low, 0.45e-9, 1e-13, "narrowest_low");
    check_near(widths.narrowest_low_at, 1e-9 + 4 * 2e-9 + 1e-9 + edge / 2, 1e-13, "narrowest_low_at");
    check_near(widths.narrowest_high, 1e-9, 1e-13, "narrowest_high");
}

// a bump to 0.45 of the supply is a runt, not a pulse
void runt_counted()
{
    Clock clock = clock_from({{0.0, 0.0}, {1e-9, supply}, {2e-9, 0.0}, {3e-9, 0.45 * supply}, {3.2e-9, 0.0},
                              {4e-9, supply}, {5e-9, 0.0}},
                             8e-9);
    rudi::PulseWidths widths = rudi::pulse_widths(clock.time, clock.value, supply, 0.0, 8e-9);
    check(widths.runts == 1, "runts " + std::to_string(widths.runts));
    check(widths.high_pulses == 2, "high pulses " + std::to_string(widths.high_pulses));
    check_near(widths.narrowest_low, 2e-9, 1e-13, "narrowest_low across the runt");
}

// only pulses that start and end inside the window count, and the end level is reported
void window_and_final_level()
{
    Clock clock = clock_from({{0.0, 0.0}, {1e-9, supply}, {1.2e-9, 0.0}, {3e-9, supply}, {4e-9, 0.0},
                              {5e-9, supply}, {6e-9, 0.0}, {7e-9, supply}},
                             9e-9);
    rudi::PulseWidths widths = rudi::pulse_widths(clock.time, clock.value, supply, 2e-9, 9e-9);
    check_near(widths.narrowest_high, 1e-9, 1e-13, "narrowest_high inside the window");
    check(widths.high_pulses == 2, "high pulses " + std::to_string(widths.high_pulses));
    check(widths.final_level == 1, "final level");
}

void bad_input_fails()
{
    Clock clock = clock_with_pulse(-1, true, 0.0);
    check_throws<InputError>([&] { rudi::pulse_widths(clock.time, {0.0, 1.0}, supply, 0.0, 30e-9); },
                             "one value a sample", "sizes differ");
    check_throws<InputError>([&] { rudi::pulse_widths(clock.time, clock.value, 0.0, 0.0, 30e-9); },
                             "positive voltage", "zero supply");
    check_throws<InputError>([&] { rudi::pulse_widths(clock.time, clock.value, supply, 30e-9, 0.0); },
                             "must end after", "window reversed");
    Clock flat = clock_from({{0.0, 0.0}}, 10e-9);
    check_throws<MeasureError>([&] { rudi::pulse_widths(flat.time, flat.value, supply, 0.0, 10e-9); },
                               "no complete", "stopped clock");
}

// Worst over clocks

rudi::PulseWidths widths_of(int cut_period, bool cut_high, double width)
{
    Clock clock = clock_with_pulse(cut_period, cut_high, width);
    return rudi::pulse_widths(clock.time, clock.value, supply, 0.0, 30e-9);
}

// the cut clock is found first or last, and a slow clock's long pulses are not taken as cut
void worst_both_orders()
{
    rudi::PulseWidths even = widths_of(-1, true, 0.0);
    rudi::PulseWidths cut = widths_of(5, false, 0.6e-9);
    for (bool cut_first : {true, false}) {
        std::vector<rudi::PulseWidths> clocks = cut_first ? std::vector<rudi::PulseWidths>{cut, even}
                                                          : std::vector<rudi::PulseWidths>{even, cut};
        rudi::PulseWorst worst = rudi::worst_pulses(clocks);
        std::string name = cut_first ? "cut first" : "cut last";
        check_near(worst.narrowest, 0.6e-9, 1e-13, name + " narrowest");
        check_near(worst.ratio, 0.6, 1e-4, name + " ratio");
        check(worst.ratio_item == (cut_first ? 0 : 1), name + " ratio item " + std::to_string(worst.ratio_item));
        check(worst.final_levels == 1, name + " final levels");
    }
}

// the narrowest pulse and the narrowest against its median can lie on different clocks
void worst_ratio_against_median()
{
    rudi::PulseWidths fast = widths_of(-1, true, 0.0);
    fast.narrowest_high = fast.narrowest_low = fast.median_high = fast.median_low = 0.5e-9;
    rudi::PulseWidths cut = widths_of(2, true, 0.8e-9);
    cut.final_level = 1;
    rudi::PulseWorst worst = rudi::worst_pulses({fast, cut});
    check_near(worst.narrowest, 0.5e-9, 1e-13, "narrowest");
    check(worst.narrowest_item == 0, "narrowest item");
    check_near(worst.ratio, 0.8, 1e-4, "ratio");
    check(worst.ratio_item == 1, "ratio item");
    check(worst.final_levels == 2, "two end levels");
    check_throws<InputError>([] { rudi::worst_pulses({}); }, "no clock", "empty list");
}


// Against the nominal half period

// a full period passed for the half period reads half the ratio
void nominal_ratio_known_and_doubled()
{
    rudi::PulseWidths even = widths_of(-1, true, 0.0);
    rudi::PulseWorst exact = rudi::worst_pulses({even}, {1e-9});
    check_near(exact.nominal_ratio, 1.0, 1e-4, "even clock against 1 ns");
    check(exact.nominal_item == 0, "nominal item");
    rudi::PulseWorst doubled = rudi::worst_pulses({even}, {2e-9});
    check_near(doubled.nominal_ratio, 0.5, 1e-4, "even clock against 2 ns");
    rudi::PulseWorst none = rudi::worst_pulses({even});
    check(none.nominal_item == -1, "no half periods, no nominal item");
}

// a cut high and a cut low pulse are both found, first or last in the list
void nominal_ratio_both_orders()
{
    rudi::PulseWidths even = widths_of(-1, true, 0.0);
    for (bool cut_high : {true, false}) {
        rudi::PulseWidths cut = widths_of(6, cut_high, cut_high ? 0.3e-9 : 0.45e-9);
        for (bool cut_first : {true, false}) {
            std::vector<rudi::PulseWidths> clocks = cut_first ? std::vector<rudi::PulseWidths>{cut, even}
                                                              : std::vector<rudi::PulseWidths>{even, cut};
            rudi::PulseWorst worst = rudi::worst_pulses(clocks, {1e-9, 1e-9});
            std::string name = std::string(cut_high ? "high" : "low") + (cut_first ? " cut first" : " cut last");
            check_near(worst.nominal_ratio, cut_high ? 0.3 : 0.45, 1e-4, name + " nominal ratio");
            check(worst.nominal_item == (cut_first ? 0 : 1), name + " nominal item");
        }
    }
}

// a divided clock is judged against its own half period, and swapped half periods are caught
void nominal_ratio_own_half_period()
{
    rudi::PulseWidths fast = widths_of(-1, true, 0.0);
    Clock slow_clock = clock_from({{0.0, 0.0}, {1e-9, supply}, {3e-9, 0.0}, {5e-9, supply}, {7e-9, 0.0},
                                   {9e-9, supply}, {11e-9, 0.0}},
                                  14e-9);
    rudi::PulseWidths slow = rudi::pulse_widths(slow_clock.time, slow_clock.value, supply, 0.0, 14e-9);
    rudi::PulseWorst right = rudi::worst_pulses({fast, slow}, {1e-9, 2e-9});
    check_near(right.nominal_ratio, 1.0, 1e-4, "each against its own");
    rudi::PulseWorst swapped = rudi::worst_pulses({fast, slow}, {2e-9, 1e-9});
    check_near(swapped.nominal_ratio, 0.5, 1e-4, "half periods swapped");
    check(swapped.nominal_item == 0, "swapped item");

    // a divided pulse cut to 1.6 ns is the worst against its own 2 ns, though longer than the fast half period
    Clock cut_clock = clock_from({{0.0, 0.0}, {1e-9, supply}, {3e-9, 0.0}, {5e-9, supply}, {6.6e-9, 0.0},
                                  {9e-9, supply}, {11e-9, 0.0}},
                                 14e-9);
    rudi::PulseWidths cut = rudi::pulse_widths(cut_clock.time, cut_clock.value, supply, 0.0, 14e-9);
    rudi::PulseWorst divided = rudi::worst_pulses({fast, cut}, {1e-9, 2e-9});
    check_near(divided.nominal_ratio, 0.8, 1e-4, "cut divided clock");
    check(divided.nominal_item == 1, "cut divided clock item");
}

void nominal_bad_input_fails()
{
    rudi::PulseWidths even = widths_of(-1, true, 0.0);
    check_throws<InputError>([&] { rudi::worst_pulses({even, even}, {1e-9}); }, "half periods for",
                             "one half period for two clocks");
    check_throws<InputError>([&] { rudi::worst_pulses({even}, {0.0}); }, "positive time", "zero half period");
    check_throws<InputError>([&] { rudi::worst_pulses({even}, {-1e-9}); }, "positive time", "negative half period");
}

// Held levels

void levels_at_instants()
{
    Clock clock = clock_from({{0.0, 0.0}, {1e-9, supply}, {2e-9, 0.0}}, 4e-9);
    std::vector<int> levels = rudi::levels_at(clock.time, clock.value, supply, {0.5e-9, 1.5e-9, 3.5e-9});
    check(levels == std::vector<int>({0, 1, 0}), "levels low, high, low");
    std::vector<int> reversed = rudi::levels_at(clock.time, clock.value, supply, {3.5e-9, 1.5e-9});
    check(reversed == std::vector<int>({0, 1}), "instants in falling order");
    check_throws<MeasureError>([&] { rudi::levels_at(clock.time, clock.value, supply, {1e-9 + edge / 2}); },
                               "between its switching levels", "instant on an edge");
    check_throws<InputError>([&] { rudi::levels_at(clock.time, clock.value, supply, {5e-9}); }, "outside",
                             "instant after the wave");
    check_throws<InputError>([&] { rudi::levels_at(clock.time, {0.0}, supply, {1e-9}); }, "one value a sample",
                             "sizes differ");
}

// Tool

void tool_prints_figures()
{
    write_clock(work_dir + "cut.txt", clock_with_pulse(3, true, 0.25e-9));
    ToolRun run = tool.run("pulse-widths --wave " + work_dir + "cut.txt --supply 1.8 --from 0 --to 30e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "narrowest_high_s"), 0.25e-9, 1e-13, "narrowest_high_s");
    check_near(figure(run, "narrowest_low_s"), 1e-9, 1e-13, "narrowest_low_s");
    check_near(figure(run, "high_pulses"), 10, 0, "high_pulses");
    check_near(figure(run, "runts"), 0, 0, "runts");
    check_near(figure(run, "narrowest_ratio"), 0.25, 1e-4, "narrowest_ratio");

    // two waves, the cut one second
    write_clock(work_dir + "even.txt", clock_with_pulse(-1, true, 0.0));
    ToolRun both = tool.run("pulse-widths --wave " + work_dir + "even.txt," + work_dir +
                            "cut.txt --supply 1.8 --from 0 --to 30e-9 --vectors all");
    check(both.status == 0, "exit " + std::to_string(both.status) + ": " + both.err);
    check_near(figure(both, "narrowest_pulse_s"), 0.25e-9, 1e-13, "narrowest_pulse_s of two");
    check_near(figure(both, "narrowest_ratio_item"), 1, 0, "narrowest_ratio_item of two");
    check(figures(both.out).count("narrowest_high_s") == 0, "per-clock figures printed for two clocks");
}

void tool_fails_on_bad_input()
{
    tool.check_fails("pulse-widths --wave " + work_dir + "no_such_clock.txt --supply 1.8 --from 0 --to 1e-9", 2,
                     "no_such_clock.txt");
    {
        std::ofstream garbled(work_dir + "garbled.txt");
        garbled << " 0.0 0.0\n 1e-9 high\n";
    }
    tool.check_fails("pulse-widths --wave " + work_dir + "garbled.txt --supply 1.8 --from 0 --to 1e-9", 2,
                     "garbled.txt");
    write_clock(work_dir + "good.txt", clock_with_pulse(-1, true, 0.0));
    tool.check_fails("pulse-widths --wave " + work_dir + "good.txt --from 0 --to 1e-9", 2, "--supply is required");
    tool.check_fails("pulse-widths --wave " + work_dir + "good.txt --supply 1.8 --from 0 --to 1e-9 --vectors 2", 2,
                     "--vectors 2");
}


void tool_nominal_and_held()
{
    write_clock(work_dir + "cut.txt", clock_with_pulse(3, true, 0.25e-9));
    write_clock(work_dir + "even.txt", clock_with_pulse(-1, true, 0.0));
    std::string both = "pulse-widths --wave " + work_dir + "even.txt," + work_dir + "cut.txt --supply 1.8 --from 0"
                       " --to 30e-9 --vectors all";
    ToolRun run = tool.run(both + " --half-periods 1e-9 --held-at 0.5e-9,22e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "nominal_ratio"), 0.25, 1e-4, "nominal_ratio");
    check_near(figure(run, "nominal_ratio_item"), 1, 0, "nominal_ratio_item");
    check_near(figure(run, "held_states"), 1, 0, "both low at both instants");
    check_near(figure(run, "held_state_0"), 0, 0, "held_state_0");

    // the cut clock is high at 8.5 ns and the even one low
    ToolRun split = tool.run(both + " --half-periods 2e-9,1e-9 --held-at 1.5e-9,8.5e-9");
    check(split.status == 0, "exit " + std::to_string(split.status) + ": " + split.err);
    check_near(figure(split, "nominal_ratio"), 0.25, 1e-4, "nominal_ratio, one half period a clock");
    check_near(figure(split, "held_states"), 2, 0, "two held states");
    check_near(figure(split, "held_state_0"), 3, 0, "both high at 1.5 ns");
    check_near(figure(split, "held_state_1"), 1, 0, "only the second high at 8.5 ns");

    tool.check_fails(both + " --half-periods 1e-9,x", 2, "half-periods");
    tool.check_fails(both + " --half-periods 1e-9,1e-9,1e-9", 2, "3 half periods for 2 clocks");
    tool.check_fails(both + " --held-at 50e-9", 2, "outside");
    tool.check_fails(both + " --held-at 1.025e-9", 3, "between its switching levels");
}

}  // namespace

int main()
{
    const std::vector<Case> cases = {
        {"even_clock", even_clock},
        {"cut_high_pulse_both_orders", cut_high_pulse_both_orders},
        {"cut_low_pulse", cut_low_pulse},
        {"runt_counted", runt_counted},
        {"window_and_final_level", window_and_final_level},
        {"bad_input_fails", bad_input_fails},
        {"worst_both_orders", worst_both_orders},
        {"worst_ratio_against_median", worst_ratio_against_median},
        {"tool_prints_figures", tool_prints_figures},
        {"tool_fails_on_bad_input", tool_fails_on_bad_input},
        {"nominal_ratio_known_and_doubled", nominal_ratio_known_and_doubled},
        {"nominal_ratio_both_orders", nominal_ratio_both_orders},
        {"nominal_ratio_own_half_period", nominal_ratio_own_half_period},
        {"nominal_bad_input_fails", nominal_bad_input_fails},
        {"levels_at_instants", levels_at_instants},
        {"tool_nominal_and_held", tool_nominal_and_held},
    };
    std::filesystem::create_directories(work_dir);
    return run_cases(cases);
}
