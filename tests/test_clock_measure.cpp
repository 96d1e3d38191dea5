// RUDI clock measurement tests
#include "check.h"
#include "clock_measure.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace {

using namespace rudi_test;
using rudi::InputError;
using rudi::MeasureError;
using rudi::Waveform;

const std::string cases_dir = "tests/cases/";
const std::string work_dir = "build/test_clock_measure/";
const Tool tool("build/bin/rudi_measure", work_dir);
const double pi = 3.14159265358979323846;

// Signal builders

// Edges of a clock whose period runs from first_period to period with time constant tau cycles
std::vector<double> edge_train(double start, double period, int count, double first_period = 0.0, double tau = 1.0)
{
    std::vector<double> edges = {start};
    for (int k = 1; k < count; ++k) {
        double this_period = period;
        if (first_period > 0.0)
            this_period += (first_period - period) * std::exp(-(k - 1) / tau);
        edges.push_back(edges.back() + this_period);
    }
    return edges;
}

// Rail-to-rail sine sampled on a fixed step, 1.8 V swing
Waveform sine_clock(double frequency, double delay, double end, double step)
{
    Waveform wave;
    wave.source = "sine";
    wave.vectors.resize(1);
    for (int i = 0; i * step <= end; ++i) {
        double t = i * step;
        wave.time.push_back(t);
        double v = t < delay ? 0.0 : 0.9 - 0.9 * std::cos(2.0 * pi * frequency * (t - delay));
        wave.vectors[0].push_back(v);
    }
    return wave;
}

// Eight phases a period apart from 1 ns, phase k placed k/8 of a period after phase 0 plus its offset
std::vector<std::vector<double>> eight_phases(double period, int cycles, const std::vector<double>& offsets)
{
    std::vector<std::vector<double>> phases(8);
    for (int k = 0; k < 8; ++k)
        for (int n = 0; n < cycles; ++n)
            phases[k].push_back(1e-9 + (n + k / 8.0) * period + offsets[k]);
    return phases;
}

// Trapezoid clocks rising through 0.9 V at the given edges, 20 ps ramps, high for half a period, 2 ps samples
Waveform ramp_clocks(const std::vector<std::vector<double>>& phases, double period, double end)
{
    const double ramp = 20e-12;
    Waveform wave;
    wave.source = "ramp clocks";
    wave.vectors.resize(phases.size());
    for (int i = 0; i * 2e-12 <= end; ++i)
        wave.time.push_back(i * 2e-12);
    for (size_t k = 0; k < phases.size(); ++k) {
        for (double t : wave.time) {
            double level = 0.0;
            for (double edge : phases[k]) {
                double rise = (t - edge) / ramp + 0.5;
                double fall = (edge + 0.5 * period - t) / ramp + 0.5;
                level = std::max(level, std::min({rise, fall, 1.0}));
            }
            wave.vectors[k].push_back(1.8 * level);
        }
    }
    return wave;
}

void write_wave(const std::string& path, const Waveform& wave)
{
    std::ofstream file(path);
    char text[80];
    for (size_t i = 0; i < wave.time.size(); ++i) {
        for (const auto& vector : wave.vectors) {
            std::snprintf(text, sizeof text, " %.12e  %.12e ", wave.time[i], vector[i]);
            file << text;
        }
        file << '\n';
    }
}

// Frequency cases

void frequency_of_sampled_sine()
{
    Waveform wave = sine_clock(500e6, 1e-9, 40e-9, 20e-12);
    std::vector<double> edges = rudi::rising_edges(wave, 0, 0.9);
    rudi::FrequencyFit fit = rudi::fit_frequency(edges, 10e-9, 40e-9);
    check_near(fit.frequency, 500e6, 500e6 * 20e-6, "frequency");
    check(fit.edges == 15, "edges " + std::to_string(fit.edges));
    check_near(fit.drift_ppm, 0.0, 20.0, "drift_ppm");
}

void frequency_window_picks_edges()
{
    // 400 MHz then 600 MHz, each window must see only its own part
    std::vector<double> edges = edge_train(0.0, 2.5e-9, 9);
    std::vector<double> fast = edge_train(edges.back() + 1e-9 / 0.6, 1e-9 / 0.6, 12);
    edges.insert(edges.end(), fast.begin(), fast.end());
    check_near(rudi::fit_frequency(edges, 0.0, 20.1e-9).frequency, 400e6, 1.0, "slow part");
    check_near(rudi::fit_frequency(edges, 21e-9, 40e-9).frequency, 600e6, 1.0, "fast part");
}

void frequency_drift_sign()
{
    // A period that shortens is a frequency that rises, so drift is positive, and the other way round
    std::vector<double> rising = edge_train(0.0, 2.0e-9, 11, 2.01e-9, 3.0);
    std::vector<double> falling = edge_train(0.0, 2.0e-9, 11, 1.99e-9, 3.0);
    double up = rudi::fit_frequency(rising, 0.0, 1e-6).drift_ppm;
    double down = rudi::fit_frequency(falling, 0.0, 1e-6).drift_ppm;
    check(up > 100.0, "drift of a rising frequency " + std::to_string(up));
    check(down < -100.0, "drift of a falling frequency " + std::to_string(down));
}

void frequency_too_few_edges()
{
    std::vector<double> edges = edge_train(0.0, 2e-9, 10);
    check_throws<MeasureError>([&] { rudi::fit_frequency(edges, 0.5e-9, 4.5e-9); }, "only 2 rising edges",
                               "two edges");
    check_throws<InputError>([&] { rudi::fit_frequency(edges, 4e-9, 4e-9); }, "is empty", "empty window");
}

// Four phases a quarter period apart, each with its own skew in seconds
std::vector<std::vector<double>> skewed_phases(double start, double period, int count, const std::vector<double>& skew)
{
    std::vector<std::vector<double>> phases;
    for (size_t k = 0; k < skew.size(); ++k) {
        std::vector<double> edges;
        for (int i = 0; i < count; ++i)
            edges.push_back(start + skew[k] + (static_cast<double>(k) / skew.size() + i) * period);
        phases.push_back(edges);
    }
    return phases;
}

void phase_frequency_ignores_skew()
{
    // 500 MHz in a 4.5 ns window, which a line through the merged edges would read off by the skew
    std::vector<std::vector<double>> phases = skewed_phases(10e-9, 2e-9, 10, {0.0, 0.7e-12, -0.5e-12, 0.3e-12});
    rudi::FrequencyFit fit = rudi::fit_phase_frequency(phases, 12.1e-9, 16.6e-9);
    check_near(fit.frequency, 500e6, 1e-3, "frequency");
    check(fit.edges == 9, "edges " + std::to_string(fit.edges));
    check_near(fit.drift_ppm, 0.0, 1e-6, "drift_ppm");

    // The same phases in the other order give the same frequency
    std::vector<std::vector<double>> reversed(phases.rbegin(), phases.rend());
    check_near(rudi::fit_phase_frequency(reversed, 12.1e-9, 16.6e-9).frequency, 500e6, 1e-3, "reversed");
}

void phase_frequency_drift_sign()
{
    // Each phase follows the same period that shortens or lengthens
    std::vector<double> rising = edge_train(0.0, 2.0e-9, 11, 2.01e-9, 3.0);
    std::vector<double> falling = edge_train(0.0, 2.0e-9, 11, 1.99e-9, 3.0);
    std::vector<std::vector<double>> up, down;
    for (int k = 0; k < 4; ++k) {
        up.push_back(rising);
        down.push_back(falling);
        for (double& edge : up.back())
            edge += k * 0.5e-9;
        for (double& edge : down.back())
            edge += k * 0.5e-9;
    }
    double first = rudi::fit_phase_frequency(up, 0.0, 18e-9).drift_ppm;
    double second = rudi::fit_phase_frequency(down, 0.0, 18e-9).drift_ppm;
    check(first > 100.0, "drift of a rising frequency " + std::to_string(first));
    check(second < -100.0, "drift of a falling frequency " + std::to_string(second));
}

void phase_frequency_too_few_edges()
{
    // One edge in each of three phases holds no period
    std::vector<std::vector<double>> phases = skewed_phases(0.0, 3e-9, 4, {0.0, 0.0, 0.0});
    check_throws<MeasureError>([&] { rudi::fit_phase_frequency(phases, 0.5e-9, 3.2e-9); }, "only 0 periods",
                               "one edge a phase");
    check_throws<InputError>([&] { rudi::fit_phase_frequency(phases, 2e-9, 2e-9); }, "is empty", "empty window");
    check_throws<InputError>([] { rudi::fit_phase_frequency({}, 0.0, 1e-9); }, "no phases", "no phases");
}

// Start cases

void periods_of_first_cycles()
{
    // First period 1% long, settling over 4 cycles
    std::vector<double> edges = edge_train(5e-9, 2e-9, 60, 2.02e-9, 4.0);
    std::vector<double> periods = rudi::cycle_periods(edges, 4e-9, 40);
    check(periods.size() == 40, "count");
    check_near(periods[0], 2.02e-9, 1e-16, "period 1");
    check_near(periods[1], 2e-9 + 0.02e-9 * std::exp(-0.25), 1e-16, "period 2");
    check(periods[0] > periods[1] && periods[1] > periods[2], "periods do not fall in order");
    check_near(periods[39], 2e-9 + 0.02e-9 * std::exp(-9.75), 1e-16, "period 40");
    check_throws<MeasureError>([&] { rudi::cycle_periods(edges, 110e-9, 10); }, "need 11 rising edges",
                               "past the end");
}

void ppm_both_orders()
{
    std::vector<double> slow = edge_train(10e-9, 2e-9, 30);
    std::vector<double> fast = edge_train(30e-9, 2e-9 / 1.0001, 30);
    double up = rudi::error_ppm(rudi::start_frequency(fast, 29e-9, 20), rudi::start_frequency(slow, 9e-9, 20));
    double down = rudi::error_ppm(rudi::start_frequency(slow, 9e-9, 20), rudi::start_frequency(fast, 29e-9, 20));
    check_near(up, 100.0, 0.01, "fast against slow");
    check_near(down, -1e6 * (1.0 - 1.0 / 1.0001), 0.01, "slow against fast");
    check_throws<MeasureError>([] { rudi::error_ppm(1.0, 0.0); }, "non-zero reference", "zero reference");
}

void latency_rising_crossing_only()
{
    // The input falls through zero at 1 ns and rises through it at 3 ns; the clock rises at 2.5 and 7.25 ns
    Waveform input;
    input.source = "input";
    input.time = {0.0, 0.5e-9, 1.5e-9, 2.9e-9, 3.1e-9, 10e-9};
    input.vectors = {{0.05, 0.05, -0.05, -0.05, 0.05, 0.05}};
    std::vector<double> edges = {2.5e-9, 7.25e-9, 9e-9};
    rudi::Latency latency = rudi::start_latency(input, 0, 0.0, edges, 0.0);
    check_near(latency.crossing, 3e-9, 1e-15, "crossing");
    check_near(latency.latency, 4.25e-9, 1e-15, "latency");

    check_throws<MeasureError>([&] { rudi::start_latency(input, 0, 0.0, edges, 3.5e-9); }, "no rising crossing",
                               "no crossing");
    std::vector<double> early = {2.5e-9};
    check_throws<MeasureError>([&] { rudi::start_latency(input, 0, 0.0, early, 0.0); }, "no rising edge after",
                               "no edge");
}

// Settling cases

void settle_exponential_both_sides()
{
    // A single pole of 2.5 ns reaches 75 ppm after ln(1 / 75e-6) time constants, from below and from above
    const double tau = 2.5e-9;
    const double from = 2e-9;
    const double expected = tau * std::log(1.0 / 75e-6);
    for (double sign : {-1.0, 1.0}) {
        std::vector<double> time;
        std::vector<double> value;
        for (int i = 0; i <= 60000; ++i) {
            double t = i * 1e-12;
            time.push_back(t);
            value.push_back(t < from ? 0.0 : 50e-6 * (1.0 + sign * std::exp(-(t - from) / tau)));
        }
        if (sign < 0)
            value[0] = 0.0;
        rudi::Settling result = rudi::settling_time(time, value, from, 50e-6, 75.0);
        check(result.settled, "not settled");
        check_near(result.time, expected, 2e-12, sign < 0 ? "settle from below" : "settle from above");
        check_near(rudi::settling_time(time, value, from, 50e-6, 150.0).time, tau * std::log(1.0 / 150e-6), 2e-12,
                   "wider band");
    }
}

void settle_not_reached()
{
    std::vector<double> time = {0.0, 10e-9, 20e-9, 30e-9};
    std::vector<double> value = {0.0, 0.9, 0.99, 0.999};
    rudi::Settling result = rudi::settling_time(time, value, 0.0, 1.0, 75.0);
    check(!result.settled, "a signal 1000 ppm off at the end is settled");
    check_near(result.time, 30e-9, 1e-15, "lower bound");
    check_near(result.final_error_ppm, -1000.0, 1e-6, "final error");
    check_throws<InputError>([&] { rudi::settling_time(time, value, 0.0, 0.0, 75.0); }, "non-zero", "zero value");
    check_throws<MeasureError>([&] { rudi::settling_time(time, value, 40e-9, 1.0, 75.0); }, "outside", "late start");
}

void average_of_sparse_triangle()
{
    // 0 to 2 mW and back over 10 ns, given only at its corners; the window cuts both ends
    std::vector<double> time = {0.0, 5e-9, 10e-9};
    std::vector<double> power = {0.0, 2e-3, 0.0};
    check_near(rudi::window_average(time, power, 0.0, 10e-9), 1e-3, 1e-12, "whole");
    check_near(rudi::window_average(time, power, 2.5e-9, 7.5e-9), 1.5e-3, 1e-12, "middle");
    check_near(rudi::window_average(time, power, 0.0, 2.5e-9), 0.5e-3, 1e-12, "rise");
    check_throws<MeasureError>([&] { rudi::window_average(time, power, 0.0, 11e-9); }, "outside", "past the end");
}

void slope_both_orders()
{
    rudi::Slope up = rudi::two_point_slope(25.0, 500e6, 35.0, 500.5e6);
    rudi::Slope down = rudi::two_point_slope(35.0, 500.5e6, 25.0, 500e6);
    check_near(up.slope, 50e3, 1e-6, "slope");
    check_near(down.slope, 50e3, 1e-6, "slope, swapped");
    check_near(up.relative_ppm, 100.0, 1e-9, "relative");
    check_near(down.relative_ppm, 1e6 * (1.0 - 500e6 / 500.5e6) / 10.0, 1e-9, "relative, swapped");
    check_throws<InputError>([] { rudi::two_point_slope(1.0, 1.0, 1.0, 2.0); }, "two different", "same x");
}

void crossing_both_orders()
{
    // rising line, 480 MHz at code 256 and 510 MHz at code 512
    rudi::Crossing up = rudi::line_crossing(256.0, 480e6, 512.0, 510e6, 500e6);
    rudi::Crossing down = rudi::line_crossing(512.0, 510e6, 256.0, 480e6, 500e6);
    check_near(up.x, 256.0 + 256.0 * 2.0 / 3.0, 1e-9, "crossing");
    check_near(down.x, up.x, 1e-9, "crossing, swapped");
    check(up.between && down.between, "a crossing between the points is flagged outside");

    // falling line, and a level beyond either point
    rudi::Crossing falling = rudi::line_crossing(256.0, 520e6, 512.0, 490e6, 500e6);
    check_near(falling.x, 256.0 + 256.0 * 2.0 / 3.0, 1e-9, "falling crossing");
    rudi::Crossing beyond = rudi::line_crossing(256.0, 480e6, 512.0, 490e6, 500e6);
    check_near(beyond.x, 768.0, 1e-9, "extrapolated crossing");
    check(!beyond.between, "an extrapolated crossing is flagged between");
    rudi::Crossing below = rudi::line_crossing(256.0, 505e6, 512.0, 510e6, 500e6);
    check_near(below.x, 0.0, 1e-9, "crossing below the first point");
    check(!below.between, "a crossing below both points is flagged between");

    check_throws<InputError>([] { rudi::line_crossing(1.0, 1.0, 2.0, 1.0, 1.5); }, "flat", "flat line");
    check_throws<InputError>([] { rudi::line_crossing(1.0, 1.0, 1.0, 2.0, 1.5); }, "two different", "same x");
    check_throws<InputError>([] { rudi::line_crossing(1.0, NAN, 2.0, 2.0, 1.5); }, "finite", "not a number");
}

void edge_line_with_outlier()
{
    std::vector<double> edges;
    for (int k = 0; k < 8; ++k)
        edges.push_back(12e-9 + k * 250e-12);
    rudi::EdgeLine line = rudi::fit_edge_line(edges);
    check_near(line.first, 12e-9, 1e-18, "first");
    check_near(line.spacing, 250e-12, 1e-18, "spacing");
    check_near(line.residual, 0.0, 1e-18, "residual");
    edges[7] += 40e-12;
    check(rudi::fit_edge_line(edges).residual > 20e-12, "a late edge leaves no residual");
    check_throws<MeasureError>([] { rudi::fit_edge_line({1e-9, 2e-9}); }, "at least 3", "two edges");
}

void phase_spacing_known_offsets()
{
    // 500 MHz, phase 1 3 ps late and phase 2 7 ps early, then the larger offset on the other phase
    for (bool swapped : {false, true}) {
        std::vector<double> offsets(8, 0.0);
        offsets[1] = swapped ? -7e-12 : 3e-12;
        offsets[2] = swapped ? 3e-12 : -7e-12;
        rudi::PhaseSpacing spacing = rudi::phase_spacing(eight_phases(2e-9, 12, offsets), 2e-9, 22e-9);
        check_near(spacing.period, 2e-9, 1e-15, "period");
        check_near(spacing.worst_error, -7e-12, 1e-15, "worst error");
        check(spacing.worst_phase == (swapped ? 1 : 2), "worst phase " + std::to_string(spacing.worst_phase));
        check_near(spacing.mean_error[1], offsets[1], 1e-15, "mean error of phase 1");
        check_near(spacing.mean_error[2], offsets[2], 1e-15, "mean error of phase 2");
        check_near(spacing.mean_error[5], 0.0, 1e-15, "mean error of phase 5");
        check(spacing.cycles == 9, "cycles " + std::to_string(spacing.cycles));
    }
}

void phase_spacing_catches_wrong_order()
{
    // Phases a sixteenth of a period apart, as from a ring of twice the stages
    std::vector<double> offsets(8, 0.0);
    for (int k = 0; k < 8; ++k)
        offsets[k] = -k * 2e-9 / 16.0;
    rudi::PhaseSpacing half = rudi::phase_spacing(eight_phases(2e-9, 12, offsets), 2e-9, 22e-9);
    check_near(half.worst_error, -7.0 * 2e-9 / 16.0, 1e-15, "worst error of half spacing");
    check(half.worst_phase == 7, "worst phase of half spacing " + std::to_string(half.worst_phase));

    // Phases 3 and 4 swapped
    std::vector<std::vector<double>> phases = eight_phases(2e-9, 12, std::vector<double>(8, 0.0));
    std::swap(phases[3], phases[4]);
    rudi::PhaseSpacing swapped = rudi::phase_spacing(phases, 2e-9, 22e-9);
    check_near(std::fabs(swapped.worst_error), 250e-12, 1e-15, "worst error of swapped phases");
    check_near(swapped.mean_error[3], 250e-12, 1e-15, "phase 3 of swapped phases");
    check_near(swapped.mean_error[4], -250e-12, 1e-15, "phase 4 of swapped phases");
}

void phase_spacing_missing_phase()
{
    std::vector<std::vector<double>> phases = eight_phases(2e-9, 12, std::vector<double>(8, 0.0));
    phases[6].clear();
    check_throws<MeasureError>([&] { rudi::phase_spacing(phases, 2e-9, 22e-9); }, "phase 6 has no rising edge",
                               "missing phase");
    phases.resize(1);
    check_throws<InputError>([&] { rudi::phase_spacing(phases, 2e-9, 22e-9); }, "at least 2 phases", "one phase");
    phases = eight_phases(2e-9, 12, std::vector<double>(8, 0.0));
    check_throws<MeasureError>([&] { rudi::phase_spacing(phases, 2e-9, 3.5e-9); }, "only", "short window");
    check_throws<MeasureError>([&] { rudi::phase_spacing(phases, 30e-9, 40e-9); }, "only 0 periods", "no edges");
}

// Tool cases

void tool_frequency_and_cycles()
{
    write_wave(work_dir + "clock.txt", sine_clock(500e6, 5e-9, 60e-9, 10e-12));
    ToolRun run = tool.run("frequency --clock " + work_dir + "clock.txt --windows 10e-9:30e-9,30e-9:60e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "frequency_hz_0"), 500e6, 5e3, "frequency_hz_0");
    check_near(figure(run, "frequency_hz_1"), 500e6, 5e3, "frequency_hz_1");

    run = tool.run("cycles --clock " + work_dir + "clock.txt --after 5e-9 --cycles 3 --settled 30e-9:60e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "ratio_3"), 1.0, 1e-4, "ratio_3");
    check_near(figure(run, "settled_period_s"), 2e-9, 1e-14, "settled period");
}

void tool_stopped_clock()
{
    write_wave(work_dir + "stopped.txt", sine_clock(500e6, 50e-9, 60e-9, 10e-12));
    tool.check_fails("frequency --clock " + work_dir + "stopped.txt --windows 10e-9:40e-9", 3, "only 0 rising edges");
    ToolRun run = tool.run("frequency --clock " + work_dir + "stopped.txt --windows 10e-9:40e-9 --allow-stopped");
    check(run.status == 0, "exit " + std::to_string(run.status));
    check_near(figure(run, "frequency_hz_0"), 0.0, 0.0, "frequency of a stopped clock");
    check_near(figure(run, "edges_0"), 0.0, 0.0, "edges of a stopped clock");
}

void tool_slope_and_latency()
{
    ToolRun crossing = tool.run("crossing --x 512,256 --y 510e6,480e6 --level 500e6 --full-scale 1023");
    check(crossing.status == 0, "exit " + std::to_string(crossing.status) + ": " + crossing.err);
    check_near(figure(crossing, "crossing_x"), 256.0 + 256.0 * 2.0 / 3.0, 1e-6, "crossing code");
    check_near(figure(crossing, "position"), (256.0 + 256.0 * 2.0 / 3.0) / 1023.0, 1e-9, "position");
    check_near(figure(crossing, "between"), 1.0, 0.0, "between");

    ToolRun run = tool.run("slope --x 1.8,1.81 --y 500e6,500.5e6 --scale 1e-3");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "relative_ppm"), 1e5, 1e-3, "relative ppm per volt");
    check_near(figure(run, "slope"), 5e4, 1e-3, "hertz per millivolt");

    write_wave(work_dir + "input.txt", Waveform{"input", {0.0, 5e-9, 5.1e-9, 20e-9}, {{-0.06, -0.06, 0.04, 0.04}}});
    write_wave(work_dir + "latency_clock.txt", sine_clock(500e6, 10e-9, 20e-9, 5e-12));
    run = tool.run("latency --input " + work_dir + "input.txt --clock " + work_dir + "latency_clock.txt --after 1e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "crossing_s"), 5.06e-9, 1e-14, "crossing");
    check_near(figure(run, "latency_s"), 10.5e-9 - 5.06e-9, 1e-13, "latency");
}

void tool_edgefit_four_clocks()
{
    // Four clocks a quarter period apart at 400 MHz, and a stop after 30 ns
    Waveform clocks;
    clocks.source = "clocks";
    for (int k = 0; k < 4; ++k) {
        Waveform one = sine_clock(400e6, 5e-9 + k * 0.625e-9, 40e-9, 5e-12);
        clocks.time = one.time;
        clocks.vectors.push_back(one.vectors[0]);
    }
    write_wave(work_dir + "four_clocks.txt", clocks);
    ToolRun run = tool.run("edgefit --clock " + work_dir + "four_clocks.txt --after 10e-9 --before 20e-9 --phases 4");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "frequency_hz"), 400e6, 40.0, "frequency_hz");
    check_near(figure(run, "spacing_s"), 0.625e-9, 1e-15, "spacing_s");
    check_near(figure(run, "edges"), 15.0, 0.0, "edges");
}

void tool_phase_frequency()
{
    // Four clocks a quarter period apart at 400 MHz, the third 1 ps late, and a stop after 30 ns
    Waveform clocks;
    clocks.source = "clocks";
    for (int k = 0; k < 4; ++k) {
        Waveform one = sine_clock(400e6, 5e-9 + k * 0.625e-9 + (k == 2 ? 1e-12 : 0.0), 30e-9, 5e-12);
        clocks.time = one.time;
        clocks.vectors.push_back(one.vectors[0]);
    }
    write_wave(work_dir + "phase_clocks.txt", clocks);
    std::string common = "phase-frequency --clock " + work_dir + "phase_clocks.txt --phases 4 --windows ";
    ToolRun run = tool.run(common + "10e-9:14.5e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "frequency_hz_0"), 400e6, 40.0, "frequency_hz_0");
    check_near(figure(run, "edges_0"), 8.0, 0.0, "edges_0");

    // A stopped window fails unless it is allowed, and then reads 0
    tool.check_fails(common + "31e-9:40e-9", 3, "only 0 periods");
    run = tool.run(common + "10e-9:14.5e-9,31e-9:40e-9 --allow-stopped");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "frequency_hz_1"), 0.0, 0.0, "frequency of a stopped window");
    tool.check_fails("phase-frequency --clock " + work_dir + "phase_clocks.txt --phases 5 --windows 10e-9:14.5e-9",
                     2, "holds 4 vectors");
    tool.check_fails("phase-frequency --clock " + cases_dir + "clock_garbled.txt --phases 1 --windows 0:1", 2,
                     "clock_garbled.txt:3:");
}

void tool_phase_spacing()
{
    // Eight clocks at 500 MHz, phase 2 6 ps late before 20 ns and phase 5 9 ps early after it
    std::vector<std::vector<double>> phases = eight_phases(2e-9, 19, std::vector<double>(8, 0.0));
    for (int k : {2, 5})
        for (double& edge : phases[k])
            if (k == 2 ? edge < 20e-9 : edge > 20e-9)
                edge += k == 2 ? 6e-12 : -9e-12;
    write_wave(work_dir + "eight_clocks.txt", ramp_clocks(phases, 2e-9, 40e-9));
    std::string common = "phase-spacing --clock " + work_dir + "eight_clocks.txt --windows ";
    for (bool later_first : {false, true}) {
        ToolRun run = tool.run(common + (later_first ? "24e-9:36e-9,4e-9:16e-9" : "4e-9:16e-9,24e-9:36e-9"));
        check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
        std::string early = later_first ? "1" : "0";
        std::string late = later_first ? "0" : "1";
        check_near(figure(run, "error_ps_" + early), 6.0, 0.05, "error_ps of the early window");
        check_near(figure(run, "worst_phase_" + early), 2.0, 0.0, "worst phase of the early window");
        check_near(figure(run, "error_ps_" + late), -9.0, 0.05, "error_ps of the late window");
        check_near(figure(run, "worst_phase_" + late), 5.0, 0.0, "worst phase of the late window");
        check_near(figure(run, "period_s_0"), 2e-9, 1e-15, "period_s_0");
        check_near(figure(run, "error_ps_magnitude"), 9.0, 0.05, "error_ps_magnitude");
        check_near(figure(run, "worst_window"), later_first ? 0.0 : 1.0, 0.0, "worst_window");
    }

    // Missing, garbled and single-vector files, and a window past the last edge
    tool.check_fails("phase-spacing --clock " + cases_dir + "no_such_clock.txt --windows 0:1", 2, "no_such_clock.txt");
    tool.check_fails("phase-spacing --clock " + cases_dir + "clock_garbled.txt --windows 0:1", 2,
                     "clock_garbled.txt:3:");
    tool.check_fails("phase-spacing --clock " + cases_dir + "clock_small.txt --windows 0:1", 2, "at least 2 phases");
    tool.check_fails(common + "41e-9:50e-9", 3, "only 0 periods");
    tool.check_fails("phase-spacing --clock " + work_dir + "eight_clocks.txt", 2, "--windows");
}

void tool_ppm_same_cycles()
{
    // Two starts 10 mV apart: 500 MHz and 500.1 MHz, the second starting 2 ps later
    write_wave(work_dir + "low.txt", sine_clock(500e6, 8e-9, 30e-9, 10e-12));
    write_wave(work_dir + "high.txt", sine_clock(500.1e6, 8.002e-9, 30e-9, 10e-12));
    for (bool swapped : {false, true}) {
        std::string clock = work_dir + (swapped ? "low.txt" : "high.txt");
        std::string reference = work_dir + (swapped ? "high.txt" : "low.txt");
        ToolRun run = tool.run("ppm --clock " + clock + " --after 16e-9 --reference " + reference +
                               " --reference-after 16e-9 --cycles 4");
        check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
        double error = swapped ? 1e6 * (500e6 / 500.1e6 - 1.0) : 200.0;
        check_near(figure(run, "frequency_hz"), swapped ? 500e6 : 500.1e6, 2e3, "frequency_hz");
        check_near(figure(run, "reference_frequency_hz"), swapped ? 500.1e6 : 500e6, 2e3, "reference_frequency_hz");
        check_near(figure(run, "error_ppm"), error, 4.0, "error_ppm");
    }

    // Too few cycles after the time, and a garbled reference
    tool.check_fails("ppm --clock " + work_dir + "high.txt --after 16e-9 --reference " + work_dir +
                         "low.txt --reference-after 16e-9 --cycles 12", 3, "need 13 rising edges");
    tool.check_fails("ppm --clock " + work_dir + "high.txt --after 16e-9 --reference " + cases_dir +
                         "clock_garbled.txt --reference-after 16e-9 --cycles 4", 2, "not a finite number");
}

void tool_settle_until()
{
    // iout 2 ns pole from 2 ns, then a jump at 30 ns that --to must leave out
    Waveform wave;
    wave.source = "iout";
    wave.vectors.resize(1);
    Waveform reference = wave;
    for (int i = 0; i <= 4000; ++i) {
        double t = i * 10e-12;
        wave.time.push_back(t);
        reference.time.push_back(t);
        double v = t < 2e-9 ? 0.0 : 80e-6 * (1.0 - std::exp(-(t - 2e-9) / 2e-9));
        wave.vectors[0].push_back(t > 30e-9 ? 40e-6 : v);
        reference.vectors[0].push_back(80e-6);
    }
    write_wave(work_dir + "iout.txt", wave);
    write_wave(work_dir + "iout_settled.txt", reference);
    std::string common = "settle --wave " + work_dir + "iout.txt --from 2e-9 --band-ppm 75 --reference " + work_dir +
                         "iout_settled.txt --reference-window 1e-9:3e-9";
    ToolRun run = tool.run(common + " --to 29e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(run, "settle_s"), 2e-9 * std::log(1.0 / 75e-6), 10e-12, "settle_s");
    check_near(figure(run, "settled"), 1.0, 0.0, "settled");
    run = tool.run(common);
    check_near(figure(run, "settled"), 0.0, 0.0, "settled with the jump");
    check_near(figure(run, "final_error_ppm"), -5e5, 1.0, "final error with the jump");
}

void tool_bad_inputs()
{
    tool.check_fails("frequency --clock " + cases_dir + "no_such_clock.txt --windows 0:1", 2, "no_such_clock.txt");
    tool.check_fails("frequency --clock " + cases_dir + "clock_garbled.txt --windows 0:1", 2, "clock_garbled.txt:3:");
    tool.check_fails("frequency --clock " + cases_dir + "clock_small.txt --windows 2e-9", 2, "is not FROM:TO");
    tool.check_fails("frequency --clock " + cases_dir + "clock_small.txt --windows 2:1", 2, "is empty");
    tool.check_fails("slope --x 1 --y 1,2", 2, "is not two numbers");
    tool.check_fails("crossing --x 0,1023 --y 400e6,600e6", 2, "--level");
    tool.check_fails("crossing --x 0,1023 --y 400e6,6x0e6 --level 500e6", 2, "6x0e6");
    tool.check_fails("crossing --x 0,1023 --y 400e6,600e6 --level 500e6 --full-scale 0", 2, "--full-scale");
    tool.check_fails("settle --wave " + cases_dir + "clock_small.txt --from 0 --band-ppm 75", 2, "--reference is required");
    tool.check_fails("cycles --clock " + cases_dir + "clock_small.txt --after 0 --cycles 0 --settled 0:1", 3,
                     "only");
}

}  // namespace

int main()
{
    const std::vector<Case> cases = {
        {"frequency_of_sampled_sine", frequency_of_sampled_sine},
        {"frequency_window_picks_edges", frequency_window_picks_edges},
        {"frequency_drift_sign", frequency_drift_sign},
        {"frequency_too_few_edges", frequency_too_few_edges},
        {"phase_frequency_ignores_skew", phase_frequency_ignores_skew},
        {"phase_frequency_drift_sign", phase_frequency_drift_sign},
        {"phase_frequency_too_few_edges", phase_frequency_too_few_edges},
        {"periods_of_first_cycles", periods_of_first_cycles},
        {"ppm_both_orders", ppm_both_orders},
        {"latency_rising_crossing_only", latency_rising_crossing_only},
        {"settle_exponential_both_sides", settle_exponential_both_sides},
        {"settle_not_reached", settle_not_reached},
        {"average_of_sparse_triangle", average_of_sparse_triangle},
        {"slope_both_orders", slope_both_orders},
        {"crossing_both_orders", crossing_both_orders},
        {"edge_line_with_outlier", edge_line_with_outlier},
        {"phase_spacing_known_offsets", phase_spacing_known_offsets},
        {"phase_spacing_catches_wrong_order", phase_spacing_catches_wrong_order},
        {"phase_spacing_missing_phase", phase_spacing_missing_phase},
        {"tool_frequency_and_cycles", tool_frequency_and_cycles},
        {"tool_stopped_clock", tool_stopped_clock},
        {"tool_slope_and_latency", tool_slope_and_latency},
        {"tool_edgefit_four_clocks", tool_edgefit_four_clocks},
        {"tool_phase_frequency", tool_phase_frequency},
        {"tool_phase_spacing", tool_phase_spacing},
        {"tool_ppm_same_cycles", tool_ppm_same_cycles},
        {"tool_settle_until", tool_settle_until},
        {"tool_bad_inputs", tool_bad_inputs},
    };

    std::filesystem::create_directories(work_dir);
    return run_cases(cases);
}
