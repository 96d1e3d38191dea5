// Slicer offset measurement tests
#include "check.h"
#include "offset_measure.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace {

using namespace rudi_test;
using rudi::Decision;
using rudi::InputError;
using rudi::MeasureError;
using rudi::Waveform;

const std::string cases_dir = "tests/cases/";
const std::string work_dir = "build/test_offset/";
const Tool tool("build/bin/rudi_measure", work_dir);
const double vdd = 1.8;
const double period = 2e-9;
const double first_edge = 1e-9;

// Behavioural slicer: a decision of 1 raises the next threshold by half the memory
struct ModelSlicer {
    double offset = 0.0;
    double step = 2e-3;
    double memory = 0.0;
    double negative_step = 0.0;
    int previous = 0;

    int decide(double input, int trim)
    {
        double unit = trim < 0 && negative_step > 0.0 ? negative_step : step;
        double threshold = offset - trim * unit + (previous ? 0.5 : -0.5) * memory;
        previous = input > threshold ? 1 : 0;
        return previous;
    }
};

// Stimulus and decision of one clock edge
struct Cycle {
    double input = 0.0;
    int trim = 0;
    int phase = 0;
    int decision = 0;
};

// The slicer_offset deck's sequence, decision by decision
std::vector<Cycle> run_sequence(ModelSlicer slicer, int per_step = 4)
{
    const int beyond = 4;
    std::vector<Cycle> cycles;
    int step = 0, trim = 0, chosen = 0, counted = -1, ones = 0, first_sign = 0, direction = 0, leg = 0, run = 0;
    double input = 0.0, increment = 0.0, last_increment = 0.0;

    while (step < 5 && cycles.size() < 600) {
        Cycle cycle{input, trim, step, 0};
        cycle.decision = slicer.decide(input, trim);
        cycles.push_back(cycle);
        int decision = cycle.decision;
        int next_trim = trim;

        if (step == 0) {
            if (counted >= 0)
                ones += decision;
            if (++counted == per_step) {
                int sign = (2 * ones > per_step) - (2 * ones < per_step);
                if (trim == 0) {
                    first_sign = sign;
                    direction = -sign;
                    if (sign == 0)
                        step = 1;
                    else
                        next_trim = direction;
                } else if (sign != first_sign || std::abs(trim) >= 31) {
                    step = 1;
                } else {
                    next_trim = trim + direction;
                }
                if (step == 1) {
                    chosen = trim;
                    next_trim = 0;
                    input = 0.0;
                    increment = 64e-3;
                    last_increment = 0.5e-3;
                }
                counted = 0;
                ones = 0;
            }
        } else if (step == 1 || step == 3) {
            input += decision ? -increment : increment;
            if (increment <= last_increment) {
                ++step;
                leg = 0;
                run = 0;
            }
            increment /= 2;
        } else {
            run = (run + 1) * (leg == 1 ? decision : 1 - decision);
            if (run >= beyond) {
                ++leg;
                run = 0;
            }
            input += leg == 1 ? last_increment : -last_increment;
            if (leg == 3) {
                ++step;
                if (step == 3) {
                    next_trim = chosen;
                    input = 0.0;
                    increment = 32e-3;
                    last_increment = 0.25e-3;
                }
            }
        }
        trim = next_trim;
    }
    return cycles;
}

// Piecewise-linear signal given by its corners
struct Signal {
    std::vector<double> time;
    std::vector<double> value;

    void corner(double t, double v)
    {
        time.push_back(t);
        value.push_back(v);
    }

    double at(double t) const
    {
        if (t <= time.front())
            return value.front();
        if (t >= time.back())
            return value.back();
        return rudi::value_at(time, value, t);
    }
};

// A step that holds its level from one boundary to the next, with 20 ps ramps
Signal stepped(const std::vector<double>& levels, double start, double end)
{
    Signal signal;
    signal.corner(0.0, levels.front());
    for (size_t k = 1; k < levels.size(); ++k) {
        double boundary = start + k * period;
        signal.corner(boundary, levels[k - 1]);
        signal.corner(boundary + 20e-12, levels[k]);
    }
    signal.corner(end, levels.back());
    return signal;
}

// A slicer_offset record of the given cycles: clk, input, q, phase, trim5..trim0
Waveform make_record(const std::vector<Cycle>& cycles)
{
    double end = first_edge + cycles.size() * period + 0.2e-9;
    Signal clock;
    clock.corner(0.0, 0.0);
    for (size_t k = 0; k < cycles.size(); ++k) {
        double edge = first_edge + k * period;
        clock.corner(edge - 20e-12, 0.0);
        clock.corner(edge + 20e-12, vdd);
        clock.corner(edge + 0.98e-9, vdd);
        clock.corner(edge + 1.02e-9, 0.0);
    }
    clock.corner(end, 0.0);

    std::vector<std::vector<double>> levels(9);
    for (const auto& cycle : cycles) {
        levels[0].push_back(cycle.input);
        levels[2].push_back(cycle.phase);
        int magnitude = std::abs(cycle.trim);
        levels[3].push_back(cycle.trim < 0 ? vdd : 0.0);
        for (int bit = 4; bit >= 0; --bit)
            levels[8 - bit].push_back((magnitude >> bit) & 1 ? vdd : 0.0);
    }
    double start = first_edge - 0.9e-9;
    std::vector<Signal> signals = {clock, stepped(levels[0], start, end)};

    // Decisions settle 300 to 340 ps after their edge
    std::vector<double> decisions = {0.0};
    for (const auto& cycle : cycles)
        decisions.push_back(cycle.decision ? vdd : 0.0);
    signals.push_back(stepped(decisions, first_edge + 0.3e-9 - period, end));
    for (int index = 2; index < 9; ++index)
        signals.push_back(stepped(levels[index], start, end));

    std::vector<double> time;
    for (const auto& signal : signals)
        time.insert(time.end(), signal.time.begin(), signal.time.end());
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end(), [](double a, double b) { return b - a < 1e-15; }), time.end());

    Waveform wave;
    wave.source = "synthetic";
    wave.time = time;
    for (const auto& signal : signals) {
        wave.vectors.emplace_back();
        for (double t : time)
            wave.vectors.back().push_back(signal.at(t));
    }
    return wave;
}

void write_wave(const std::string& path, const Waveform& wave)
{
    std::ofstream file(path);
    char text[64];
    for (size_t i = 0; i < wave.time.size(); ++i) {
        for (const auto& vector : wave.vectors) {
            std::snprintf(text, sizeof text, " %.12e  %.10e ", wave.time[i], vector[i]);
            file << text;
        }
        file << '\n';
    }
}

std::vector<Decision> decisions_of(const std::vector<Cycle>& cycles)
{
    std::vector<Decision> decisions;
    for (size_t k = 1; k < cycles.size(); ++k) {
        Decision decision;
        decision.time = first_edge + k * period;
        decision.input = cycles[k].input;
        decision.value = cycles[k].decision;
        decision.trim = cycles[k].trim;
        decision.phase = cycles[k].phase;
        decisions.push_back(decision);
    }
    return decisions;
}

// Bidirectional ramp from -span to +span and back, with the model slicer
std::vector<Decision> ramp(ModelSlicer slicer, double span, double increment, int trim = 0)
{
    std::vector<Decision> decisions;
    int count = static_cast<int>(std::lround(2 * span / increment));
    for (int pass = 0; pass < 2; ++pass)
        for (int k = 0; k <= count; ++k) {
            Decision decision;
            decision.input = pass == 0 ? -span + k * increment : span - k * increment;
            decision.trim = trim;
            decision.value = slicer.decide(decision.input, trim);
            decisions.push_back(decision);
        }
    return decisions;
}

std::vector<Decision> search_steps(const std::vector<std::pair<int, std::vector<int>>>& steps)
{
    std::vector<Decision> decisions;
    for (const auto& step : steps)
        for (int value : step.second) {
            Decision decision;
            decision.trim = step.first;
            decision.value = value;
            decision.phase = 0;
            decisions.push_back(decision);
        }
    return decisions;
}

// Threshold cases

void threshold_known_answer()
{
    ModelSlicer slicer;
    slicer.offset = 3.2e-3;
    rudi::Threshold result = rudi::find_threshold(ramp(slicer, 10e-3, 0.25e-3), {});
    check_near(result.centre, 3.2e-3, 0.13e-3, "centre");
    check(result.offset >= 3.2e-3 && result.offset <= 3.45e-3, "offset " + std::to_string(result.offset));
    check_near(result.memory, 0.0, 1e-12, "memory");
}

void threshold_sign_swap()
{
    ModelSlicer slicer;
    slicer.offset = -3.2e-3;
    rudi::Threshold result = rudi::find_threshold(ramp(slicer, 10e-3, 0.25e-3), {});
    check_near(result.centre, -3.2e-3, 0.13e-3, "centre");
    check(result.offset >= 3.2e-3 && result.offset <= 3.45e-3, "offset " + std::to_string(result.offset));
}

// A memory of 2 mV must read as 2 mV, and widen the offset by half of it
void threshold_memory_factor()
{
    ModelSlicer slicer;
    slicer.offset = 1e-3;
    slicer.memory = 2e-3;
    rudi::Threshold result = rudi::find_threshold(ramp(slicer, 10e-3, 0.25e-3), {});
    check_near(result.memory, 2e-3, 0.26e-3, "memory");
    check_near(result.centre, 1e-3, 0.13e-3, "centre");
    check_near(result.offset, 2e-3, 0.26e-3, "offset");
}

// The offset is the larger end of the band, whichever end that is
void threshold_worst_end_both_orders()
{
    ModelSlicer slicer;
    slicer.memory = 4e-3;
    slicer.offset = 1e-3;
    rudi::Threshold high = rudi::find_threshold(ramp(slicer, 10e-3, 0.25e-3), {});
    check_near(high.offset, 3e-3, 0.26e-3, "offset with the upper end larger");
    slicer.offset = -1e-3;
    rudi::Threshold low = rudi::find_threshold(ramp(slicer, 10e-3, 0.25e-3), {});
    check_near(low.offset, 3e-3, 0.26e-3, "offset with the lower end larger");
    check_near(low.centre, -1e-3, 0.13e-3, "centre");
}

void threshold_outside_sweep()
{
    ModelSlicer slicer;
    slicer.offset = 12e-3;
    check_throws<MeasureError>([&] { rudi::find_threshold(ramp(slicer, 10e-3, 0.25e-3), {}); }, "outside",
                               "threshold above the sweep");
    slicer.offset = 9.9e-3;
    check_throws<MeasureError>([&] { rudi::find_threshold(ramp(slicer, 10e-3, 0.25e-3), {}); }, "above the band",
                               "threshold at the sweep's end");
}

void threshold_sparse_sweep()
{
    ModelSlicer slicer;
    slicer.offset = 0.3e-3;
    check_throws<MeasureError>([&] { rudi::find_threshold(ramp(slicer, 10e-3, 2e-3), {}); }, "gap",
                               "2 mV steps");
}

// Calibration cases

void calibration_positive_offset()
{
    // Decisions of 0 at zero input: the threshold is above zero, so the trim steps upwards
    auto search = search_steps({{0, {0, 0, 0, 0}}, {1, {0, 0, 0, 0}}, {2, {0, 0, 0, 1}}, {3, {1, 1, 0, 1}}});
    rudi::Calibration result = rudi::replay_calibration(search, 4);
    check(result.trim == 3 && !result.out_of_range && result.steps == 4, "trim " + std::to_string(result.trim));
}

void calibration_negative_offset()
{
    auto search = search_steps({{0, {1, 1, 1, 1}}, {-1, {1, 1, 1, 0}}, {-2, {0, 0, 0, 0}}});
    rudi::Calibration result = rudi::replay_calibration(search, 4);
    check(result.trim == -2, "trim " + std::to_string(result.trim));
}

void calibration_tie_stops()
{
    auto search = search_steps({{0, {1, 0, 1, 0}}});
    check(rudi::replay_calibration(search, 4).trim == 0, "a tie at trim 0 keeps trim 0");
    search = search_steps({{0, {1, 1, 1, 1}}, {-1, {1, 0, 0, 1}}});
    check(rudi::replay_calibration(search, 4).trim == -1, "a tie stops the search");
}

void calibration_out_of_range()
{
    std::vector<std::pair<int, std::vector<int>>> steps;
    for (int trim = 0; trim <= 31; ++trim)
        steps.push_back({trim, {0, 0, 0, 0}});
    rudi::Calibration result = rudi::replay_calibration(search_steps(steps), 4);
    check(result.trim == 31 && result.out_of_range, "full scale and flagged");
}

void calibration_deviations()
{
    check_throws<MeasureError>(
        [] { rudi::replay_calibration(search_steps({{0, {0, 0, 0, 0}}, {-1, {1, 1, 1, 1}}}), 4); },
        "would set 1", "wrong direction");
    check_throws<MeasureError>(
        [] { rudi::replay_calibration(search_steps({{0, {0, 0, 0, 0}}, {2, {1, 1, 1, 1}}}), 4); }, "would set 1",
        "skipped trim");
    check_throws<MeasureError>(
        [] { rudi::replay_calibration(search_steps({{0, {0, 0, 0, 0}}, {1, {1, 1, 1, 1}}, {2, {1, 1, 1, 1}}}), 4); },
        "goes on", "extra step");
    check_throws<MeasureError>(
        [] { rudi::replay_calibration(search_steps({{0, {0, 0, 0, 0}}, {1, {0, 0, 0, 0}}}), 4); }, "ends at trim 1",
        "search cut short");
    check_throws<MeasureError>(
        [] { rudi::replay_calibration(search_steps({{0, {0, 0, 0}}, {1, {1, 1, 1, 1}}}), 4); }, "holds 3",
        "short step");
}

// Whole records

void record_decodes_trim_and_phase()
{
    ModelSlicer slicer;
    slicer.offset = 9e-3;
    std::vector<Cycle> cycles = run_sequence(slicer);
    std::vector<Decision> decisions = rudi::record_decisions(make_record(cycles), {});
    std::vector<Decision> expected = decisions_of(cycles);
    check(decisions.size() == expected.size(), std::to_string(decisions.size()) + " decisions, expected " +
                                                   std::to_string(expected.size()));
    for (size_t k = 0; k < expected.size(); ++k) {
        check(decisions[k].trim == expected[k].trim && decisions[k].phase == expected[k].phase &&
                  decisions[k].value == expected[k].value,
              "decision " + std::to_string(k) + " differs");
        check_near(decisions[k].input, expected[k].input, 1e-9, "input");
    }
}

void record_offset_positive()
{
    ModelSlicer slicer;
    slicer.offset = 9.1e-3;
    slicer.step = 2e-3;
    auto result = rudi::measure_slicer_offset(rudi::record_decisions(make_record(run_sequence(slicer)), {}), 4, {});
    check(result.calibration.trim == 5, "trim " + std::to_string(result.calibration.trim));
    check_near(result.raw.centre, 9.1e-3, 0.26e-3, "raw centre");
    check_near(result.trimmed.centre, -0.9e-3, 0.13e-3, "trimmed centre");
    check(result.trimmed.offset >= 0.9e-3 && result.trimmed.offset <= 1.15e-3, "trimmed offset");
}

void record_offset_negative_with_memory()
{
    ModelSlicer slicer;
    slicer.offset = -7.3e-3;
    slicer.step = 2.5e-3;
    slicer.memory = 3e-3;
    auto result = rudi::measure_slicer_offset(rudi::record_decisions(make_record(run_sequence(slicer)), {}), 4, {});
    check(result.calibration.trim < 0, "trim " + std::to_string(result.calibration.trim));
    check_near(result.raw.memory, 3e-3, 0.51e-3, "raw memory");
    check_near(result.trimmed.memory, 3e-3, 0.26e-3, "trimmed memory");
    double residual = -7.3e-3 - result.calibration.trim * 2.5e-3;
    check_near(result.trimmed.centre, residual, 0.13e-3, "trimmed centre");
    check_near(result.trimmed.offset, std::fabs(residual) + 1.5e-3, 0.26e-3, "trimmed offset");
}

void record_out_of_range()
{
    ModelSlicer slicer;
    slicer.offset = 70e-3;
    auto result = rudi::measure_slicer_offset(rudi::record_decisions(make_record(run_sequence(slicer)), {}), 4, {});
    check(result.calibration.trim == 31 && result.calibration.out_of_range, "full scale");
    check_near(result.trimmed.centre, 8e-3, 0.13e-3, "residual at full scale");
}

void record_unresolved_decision()
{
    ModelSlicer slicer;
    Waveform record = make_record(run_sequence(slicer));
    for (size_t i = 0; i < record.time.size(); ++i)
        if (record.time[i] > 30e-9 && record.time[i] < 40e-9)
            record.vectors[2][i] = 0.9;
    check_throws<MeasureError>([&] { rudi::record_decisions(record, {}); }, "between the logic levels",
                               "q at mid supply");
}

void record_trim_between_levels()
{
    ModelSlicer slicer;
    slicer.offset = 5e-3;
    Waveform record = make_record(run_sequence(slicer));
    for (size_t i = 0; i < record.time.size(); ++i)
        if (record.time[i] > 20e-9 && record.time[i] < 24e-9)
            record.vectors[9][i] = 0.7;
    check_throws<MeasureError>([&] { rudi::record_decisions(record, {}); }, "trim0", "trim0 at 0.7 V");
}

// Step and range from full-scale thresholds, with either side the shorter
void trim_span_both_sides()
{
    ModelSlicer slicer;
    slicer.offset = 1e-3;
    slicer.step = 2e-3;
    slicer.negative_step = 1.5e-3;
    auto record = [&] {
        std::vector<Decision> decisions;
        for (int trim : {0, 31, -31}) {
            auto part = ramp(slicer, 80e-3, 0.25e-3, trim);
            decisions.insert(decisions.end(), part.begin(), part.end());
        }
        return decisions;
    };
    rudi::TrimSpan span = rudi::trim_span(record(), {});
    check_near(span.step, (46.5e-3 + 62e-3) / 62, 0.01e-3, "step");
    check_near(span.range, 46.5e-3, 0.26e-3, "range, negative side shorter");
    slicer.step = 1.5e-3;
    slicer.negative_step = 2e-3;
    span = rudi::trim_span(record(), {});
    check_near(span.range, 46.5e-3, 0.26e-3, "range, positive side shorter");
    slicer.step = -2e-3;
    slicer.negative_step = 0.0;
    check_throws<MeasureError>([&] { rudi::trim_span(record(), {}); }, "wrong way", "reversed trim");
    auto partial = ramp(slicer, 80e-3, 0.25e-3, 0);
    check_throws<MeasureError>([&] { rudi::trim_span(partial, {}); }, "trim 31", "missing full scale");
}

void choose_trim_signs()
{
    rudi::Threshold zero;
    rudi::Threshold other;
    zero.centre = 6e-3;
    other.centre = 0.0;
    rudi::TrimChoice positive = rudi::choose_trim(zero, other, 3);
    check_near(positive.step, -2e-3, 1e-12, "step");
    check(positive.trim == 3, "trim " + std::to_string(positive.trim) + " for +6 mV");
    zero.centre = -6e-3;
    other.centre = -12e-3;
    rudi::TrimChoice negative = rudi::choose_trim(zero, other, 3);
    check(negative.trim == -3, "trim " + std::to_string(negative.trim) + " for -6 mV");
    zero.centre = 200e-3;
    other.centre = 194e-3;
    check(rudi::choose_trim(zero, other, 3).trim == 31, "clamped at full scale");
    other.centre = 199e-3;
    check_throws<MeasureError>([&] { rudi::choose_trim(zero, other, 3); }, "a step", "step too small");
}

void stats_known_answer()
{
    rudi::Statistics result = rudi::summarise({1.0, -4.0, 2.0, 3.0});
    check_near(result.mean, 0.5, 1e-12, "mean");
    check_near(result.sigma, std::sqrt(29.0 / 3.0), 1e-12, "sigma");
    check_near(result.worst, 4.0, 1e-12, "worst, negative first");
    check_near(rudi::summarise({4.0, -1.0}).worst, 4.0, 1e-12, "worst, positive first");
    check_throws<MeasureError>([] { rudi::summarise({1.0}); }, "two values", "one value");
}

// Tool cases

void tool_offset_end_to_end()
{
    ModelSlicer slicer;
    slicer.offset = -11.4e-3;
    slicer.step = 1.8e-3;
    slicer.memory = 1e-3;
    std::string path = work_dir + "offset_record.txt";
    write_wave(path, make_record(run_sequence(slicer)));
    auto run = tool.run("offset --wave " + path);
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    int trim = static_cast<int>(figure(table, "trim_code"));
    double residual = -11.4e-3 - trim * 1.8e-3;
    check(trim == -7, "trim_code " + std::to_string(trim));
    check_near(figure(table, "offset_raw_mv"), 11.9, 0.51, "offset_raw_mv");
    check_near(figure(table, "centre_raw_mv"), -11.4, 0.26, "centre_raw_mv");
    check_near(figure(table, "offset_trimmed_mv"), std::fabs(residual) * 1e3 + 0.5, 0.26, "offset_trimmed_mv");
    check_near(figure(table, "memory_trimmed_mv"), 1.0, 0.26, "memory_trimmed_mv");
    check(figure(table, "trim_out_of_range") == 0, "trim_out_of_range");
}

// The search alone, on a CTLE output of 4 mV held through the search
void tool_search_only()
{
    ModelSlicer slicer;
    slicer.offset = -5e-3;
    std::vector<Cycle> cycles = run_sequence(slicer);
    std::vector<Cycle> search;
    for (auto cycle : cycles) {
        if (cycle.phase > 0)
            break;
        cycle.input = 4e-3;
        search.push_back(cycle);
    }
    for (int k = 0; k < 3; ++k) {
        Cycle tail = search.back();
        tail.phase = 1;
        search.push_back(tail);
    }
    std::string path = work_dir + "search_record.txt";
    write_wave(path, make_record(search));
    auto run = tool.run("offset --search-only --wave " + path);
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check(figure(table, "trim_code") == -3, "trim_code " + std::to_string(figure(table, "trim_code")));
    check_near(figure(table, "search_input_mv"), 4.0, 1e-6, "search_input_mv");
    check(figure(table, "decisions") == 16, "decisions");
}

void tool_trim_ramp()
{
    // Two slicers on a ramp of -12..12 mV over 96 ns: threshold +4 mV at trim 0, -2 mV at trim 3
    std::vector<double> time;
    std::vector<double> clock;
    std::vector<double> q0;
    std::vector<double> q1;
    for (int i = 0; i <= 9600; ++i) {
        double t = i * 10e-12;
        double phase = std::fmod(t, period);
        time.push_back(t);
        clock.push_back(phase >= 1e-9 && phase < 2e-9 ? vdd : 0.0);
        double edge = std::floor((t - 1.3e-9) / period) * period + 1e-9;
        double input = edge < 1e-9 ? -12e-3 : -12e-3 + 24e-3 * edge / 96e-9;
        q0.push_back(input > 4e-3 ? vdd : 0.0);
        q1.push_back(input > -2e-3 ? vdd : 0.0);
    }
    write_wave(work_dir + "trim_clock.txt", Waveform{"clock", time, {clock}});
    write_wave(work_dir + "trim_q0.txt", Waveform{"q0", time, {q0}});
    write_wave(work_dir + "trim_q1.txt", Waveform{"q1", time, {q1}});
    auto run = tool.run("trim --clock " + work_dir + "trim_clock.txt --slicers " + work_dir + "trim_q0.txt," +
                        work_dir + "trim_q1.txt --trims 0,3 --ramp -0.012,0.012 --tstop 9.6e-8");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check_near(figure(table, "offset_mv"), 4.0, 0.26, "offset_mv");
    check_near(figure(table, "step_mv"), -2.0, 0.1, "step_mv");
    check(figure(table, "trim") == 2, "trim");
    tool.check_fails("trim --clock " + work_dir + "trim_clock.txt --slicers " + work_dir + "trim_q0.txt --trims 0,3" +
                         " --ramp -0.012,0.012 --tstop 9.6e-8",
                     2, "comma-separated");
}

void tool_stats()
{
    auto run = tool.run("stats --values " + cases_dir + "offset_values.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check_near(figure(table, "count"), 4, 0, "count");
    check_near(figure(table, "sigma"), 3.109126351029605, 1e-6, "sigma");
    check_near(figure(table, "worst"), 4.0, 1e-9, "worst");
    tool.check_fails("stats --values " + cases_dir + "bad_token.txt", 2, "not a finite number");
    tool.check_fails("stats --values " + cases_dir + "empty.txt", 2, "holds no value");
}

void tool_bad_records()
{
    tool.check_fails("offset --wave " + work_dir + "missing.txt", 2, "cannot be opened");
    tool.check_fails("offset --wave " + cases_dir + "bad_nan.txt", 2, "not a finite number");
    tool.check_fails("offset --wave " + cases_dir + "two_vectors.txt", 2, "vectors");
    tool.check_fails("offset --wave " + cases_dir + "offset_no_marker.txt", 2, "no step marker");
    tool.check_fails("offset", 2, "--wave is required");
}


// Decision time cases

// One cycle of a slicer with set delays: q moves q_delay after the edge when the decision changes, and the
// latch outputs are half the supply apart resolve after the edge
struct TimedCycle {
    double input;
    int value;
    double q_delay;
    double resolve;
};

Waveform timed_record(const std::vector<TimedCycle>& cycles)
{
    const double ramp = 10e-12;
    const double half = 0.5 * period;
    int count = static_cast<int>(cycles.size());
    double end = first_edge + (count - 1) * period + 1.5e-9;
    auto edge_of = [](int k) { return first_edge + k * period; };
    auto fraction = [&](double t, double centre) { return std::clamp((t - centre) / ramp + 0.5, 0.0, 1.0); };

    Waveform wave;
    wave.source = "timed";
    wave.vectors.resize(5);
    for (double t = 0.0; t <= end; t += 1e-12) {
        wave.time.push_back(t);

        // clock crossing half the supply on each edge
        double phase = std::fmod(t - first_edge + 10 * period, period);
        double clock = phase < half ? fraction(phase, 0.0) : 1.0 - fraction(phase, half);
        if (phase > period - ramp)
            clock = fraction(phase - period, 0.0);
        wave.vectors[0].push_back(vdd * clock);

        int held = std::clamp(static_cast<int>(std::lround((t - first_edge) / period)), 0, count - 1);
        wave.vectors[1].push_back(cycles[held].input);

        int k = static_cast<int>(std::floor((t - first_edge) / period));
        double q = cycles[0].value;
        double outp = 1.0;
        double outn = 1.0;
        if (k >= 0) {
            k = std::min(k, count - 1);
            const TimedCycle& cycle = cycles[k];
            int before = k > 0 ? cycles[k - 1].value : cycle.value;
            q = before + (cycle.value - before) * fraction(t, edge_of(k) + cycle.q_delay);
            if (t - edge_of(k) < half) {
                double losing = 1.0 - fraction(t, edge_of(k) + cycle.resolve);
                (cycle.value ? outn : outp) = losing;
            }
        }
        wave.vectors[2].push_back(vdd * q);
        wave.vectors[3].push_back(vdd * outp);
        wave.vectors[4].push_back(vdd * outn);
    }
    return wave;
}

std::vector<TimedCycle> timed_cycles(double rise, double fall, double resolve)
{
    return {{30e-3, 1, 0.0, 100e-12},  {-1e-3, 0, fall, resolve},  {1e-3, 1, rise, resolve},
            {-1e-3, 0, fall, resolve}, {-30e-3, 0, 0.0, 100e-12}, {1e-3, 1, rise, resolve},
            {30e-3, 1, 0.0, 100e-12},  {-1e-3, 0, fall, resolve}};
}

void decision_known_answer()
{
    auto result = rudi::decision_time({timed_record(timed_cycles(300e-12, 350e-12, 200e-12))}, {});
    check_near(result.rise, 300e-12, 1e-12, "rise");
    check_near(result.fall, 350e-12, 1e-12, "fall");
    check_near(result.resolve, 200e-12, 1e-12, "resolve");
    check(result.decisions == 5, "small-input decisions " + std::to_string(result.decisions));
    check(result.reversals == 5, "reversals " + std::to_string(result.reversals));

    auto swapped = rudi::decision_time({timed_record(timed_cycles(350e-12, 300e-12, 200e-12))}, {});
    check_near(swapped.rise, 350e-12, 1e-12, "rise, slower than the fall");
    check_near(swapped.fall, 300e-12, 1e-12, "fall, faster than the rise");
}

// The slowest reversal of each direction wins, early or late in the record and in either record
void decision_slowest_both_orders()
{
    auto early = timed_cycles(300e-12, 350e-12, 200e-12);
    early[1].q_delay = 420e-12;
    early[2].q_delay = 380e-12;
    auto late = timed_cycles(300e-12, 350e-12, 200e-12);
    late[7].q_delay = 420e-12;
    late[5].q_delay = 380e-12;
    late[5].resolve = 260e-12;
    for (const auto& order : {std::vector<Waveform>{timed_record(early), timed_record(late)},
                              std::vector<Waveform>{timed_record(late), timed_record(early)}}) {
        auto result = rudi::decision_time(order, {});
        check_near(result.rise, 380e-12, 1e-12, "slowest rise");
        check_near(result.fall, 420e-12, 1e-12, "slowest fall");
        check_near(result.resolve, 260e-12, 1e-12, "slowest resolution");
    }
    for (const auto& alone : {early, late}) {
        auto result = rudi::decision_time({timed_record(alone)}, {});
        check_near(result.fall, 420e-12, 1e-12, "slowest fall of one record");
    }
}

// A slow reversal at a large input lies outside the window
void decision_large_inputs_ignored()
{
    auto cycles = timed_cycles(300e-12, 350e-12, 200e-12);
    cycles[4].q_delay = 480e-12;
    cycles[6].q_delay = 470e-12;
    auto result = rudi::decision_time({timed_record(cycles)}, {});
    check_near(result.rise, 300e-12, 1e-12, "rise without the 30 mV reversal");
    check_near(result.fall, 350e-12, 1e-12, "fall without the -30 mV reversal");
}

void decision_bad_records()
{
    auto wrong = timed_cycles(300e-12, 350e-12, 200e-12);
    wrong[5].value = 0;
    check_throws<MeasureError>([&] { rudi::decision_time({timed_record(wrong)}, {}); }, "was decided",
                               "1 mV decided 0");

    std::vector<TimedCycle> rising_only = {{-30e-3, 0, 0.0, 100e-12}, {1e-3, 1, 300e-12, 200e-12},
                                           {1e-3, 1, 0.0, 200e-12}, {30e-3, 1, 0.0, 100e-12}};
    check_throws<MeasureError>([&] { rudi::decision_time({timed_record(rising_only)}, {}); }, "downwards",
                               "no falling reversal");

    auto late = timed_cycles(300e-12, 350e-12, 200e-12);
    late[3].q_delay = 1.0e-9;
    check_throws<MeasureError>([&] { rudi::decision_time({timed_record(late)}, {}); }, "between the logic levels",
                               "q still moving at the read instant");

    auto unresolved = timed_cycles(300e-12, 350e-12, 200e-12);
    unresolved[2].resolve = 1.5e-9;
    check_throws<MeasureError>([&] { rudi::decision_time({timed_record(unresolved)}, {}); }, "half the supply apart",
                               "latch outputs never apart");

    Waveform short_record = timed_record(timed_cycles(300e-12, 350e-12, 200e-12));
    short_record.vectors.pop_back();
    check_throws<InputError>([&] { rudi::decision_time({short_record}, {}); }, "vectors", "four vectors");
    check_throws<InputError>([&] { rudi::decision_time({}, {}); }, "no decision record", "no record");
}

void tool_decision()
{
    auto early = timed_cycles(300e-12, 350e-12, 200e-12);
    early[2].q_delay = 380e-12;
    auto late = timed_cycles(300e-12, 350e-12, 200e-12);
    late[7].q_delay = 420e-12;
    write_wave(work_dir + "decision_a.txt", timed_record(early));
    write_wave(work_dir + "decision_b.txt", timed_record(late));
    auto run = tool.run("decision --wave " + work_dir + "decision_a.txt," + work_dir + "decision_b.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check_near(figure(table, "clk_to_q_ps"), 420, 1, "clk_to_q_ps");
    check_near(figure(table, "clk_to_q_rise_ps"), 380, 1, "clk_to_q_rise_ps");
    check_near(figure(table, "clk_to_q_fall_ps"), 420, 1, "clk_to_q_fall_ps");
    check_near(figure(table, "resolve_ps"), 200, 1, "resolve_ps");
    check(figure(table, "decisions") == 10, "decisions");

    tool.check_fails("decision --wave " + work_dir + "missing.txt", 2, "cannot be opened");
    tool.check_fails("decision --wave " + cases_dir + "bad_nan.txt", 2, "not a finite number");
    tool.check_fails("decision --wave " + cases_dir + "two_vectors.txt", 2, "vectors");
    tool.check_fails("decision --wave " + work_dir + "decision_a.txt --smallest 2e-3 --largest 1e-3", 2,
                     "input window");
    tool.check_fails("decision", 2, "--wave is required");
}

}  // namespace

int main()
{
    const std::vector<Case> cases = {
        {"threshold_known_answer", threshold_known_answer},
        {"threshold_sign_swap", threshold_sign_swap},
        {"threshold_memory_factor", threshold_memory_factor},
        {"threshold_worst_end_both_orders", threshold_worst_end_both_orders},
        {"threshold_outside_sweep", threshold_outside_sweep},
        {"threshold_sparse_sweep", threshold_sparse_sweep},
        {"calibration_positive_offset", calibration_positive_offset},
        {"calibration_negative_offset", calibration_negative_offset},
        {"calibration_tie_stops", calibration_tie_stops},
        {"calibration_out_of_range", calibration_out_of_range},
        {"calibration_deviations", calibration_deviations},
        {"record_decodes_trim_and_phase", record_decodes_trim_and_phase},
        {"record_offset_positive", record_offset_positive},
        {"record_offset_negative_with_memory", record_offset_negative_with_memory},
        {"record_out_of_range", record_out_of_range},
        {"record_unresolved_decision", record_unresolved_decision},
        {"record_trim_between_levels", record_trim_between_levels},
        {"trim_span_both_sides", trim_span_both_sides},
        {"choose_trim_signs", choose_trim_signs},
        {"stats_known_answer", stats_known_answer},
        {"tool_offset_end_to_end", tool_offset_end_to_end},
        {"tool_search_only", tool_search_only},
        {"tool_trim_ramp", tool_trim_ramp},
        {"tool_stats", tool_stats},
        {"tool_bad_records", tool_bad_records},
        {"decision_known_answer", decision_known_answer},
        {"decision_slowest_both_orders", decision_slowest_both_orders},
        {"decision_large_inputs_ignored", decision_large_inputs_ignored},
        {"decision_bad_records", decision_bad_records},
        {"tool_decision", tool_decision},
    };

    std::filesystem::create_directories(work_dir);
    return run_cases(cases);
}
