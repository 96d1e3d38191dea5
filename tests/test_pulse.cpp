// RUDI pulse, linear eye and start path tests
#include "check.h"
#include "pulse.h"
#include "start_path.h"

#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace {

using namespace rudi_test;
using rudi::InputError;
using rudi::MeasureError;
using rudi::Pulse;
using rudi::Waveform;

const std::string cases_dir = "tests/cases/";
const std::string work_dir = "build/test_pulse/";
const Tool tool("build/bin/rudi_measure", work_dir);
const double pi = 3.14159265358979323846;
const double ui = 5e-10;

// Single pole with a delay, as a channel and CTLE stand-in

struct SinglePole {
    double pole = 0.5e9;
    double delay = 3e-9;
    double gain = 1.0;

    std::complex<double> at(double frequency) const
    {
        return gain * std::polar(1.0, -2.0 * pi * frequency * delay) /
               std::complex<double>(1.0, frequency / pole);
    }

    // Closed-form answer to a trapezoid of height amplitude, edges of width edge centred on 0 and ui
    double pulse(double t, double amplitude, double edge) const
    {
        double tau = 1.0 / (2.0 * pi * pole);
        auto ramp = [tau](double s) { return s <= 0.0 ? 0.0 : s - tau * (1.0 - std::exp(-s / tau)); };
        double s = t - delay;
        return gain * amplitude / edge *
               (ramp(s + edge / 2) - ramp(s - edge / 2) - ramp(s - ui + edge / 2) + ramp(s - ui - edge / 2));
    }
};

void write_response(const std::string& path, const std::vector<SinglePole>& responses, double step, int points)
{
    std::ofstream file(path);
    char text[96];
    for (int k = 0; k < points; ++k) {
        double frequency = k * step;
        for (const auto& response : responses) {
            std::complex<double> value = response.at(frequency);
            std::snprintf(text, sizeof text, " %.10e %.12e %.10e %.12e", frequency, value.real(), frequency,
                          value.imag());
            file << text;
        }
        file << '\n';
    }
}

rudi::Response make_response(const SinglePole& pole, double step, int points)
{
    rudi::Response response;
    response.source = "synthetic";
    response.step = step;
    for (int k = 0; k < points; ++k)
        response.value.push_back(pole.at(k * step));
    return response;
}

rudi::PulseSettings standard_settings()
{
    rudi::PulseSettings settings;
    settings.ui = ui;
    settings.edge = 60e-12;
    settings.amplitude = 2.0;
    settings.step = ui / 32;
    return settings;
}

// Triangle of base two UI and peak height at peak, with a postcursor of height post one UI later
Pulse triangle(double height, double post, double peak, double step = ui / 128)
{
    Pulse pulse;
    pulse.t0 = 0.0;
    pulse.step = step;
    for (double t = 0.0; t < peak + 4 * ui; t += step) {
        double main = std::max(0.0, 1.0 - std::fabs(t - peak) / ui);
        double late = std::max(0.0, 1.0 - std::fabs(t - peak - ui) / ui);
        pulse.values.push_back(height * main + post * late);
    }
    return pulse;
}

Waveform make_wave(const std::vector<double>& time, const std::vector<std::vector<double>>& vectors)
{
    Waveform wave;
    wave.source = "synthetic";
    wave.time = time;
    wave.vectors = vectors;
    return wave;
}

void write_wave(const std::string& path, const Waveform& wave)
{
    std::ofstream file(path);
    char text[64];
    for (size_t i = 0; i < wave.time.size(); ++i) {
        for (const auto& vector : wave.vectors) {
            std::snprintf(text, sizeof text, " %.10e  %.10e ", wave.time[i], vector[i]);
            file << text;
        }
        file << '\n';
    }
}

// Pulse cases

void pulse_single_pole_closed_form()
{
    SinglePole pole;
    Pulse pulse = rudi::pulse_from_response(make_response(pole, 31.25e6, 801), standard_settings());
    check_near(pulse.t0, 0.0, 0.0, "t0");
    check(pulse.values.size() == 2048, "expected 2048 samples over the 32 ns period, got " +
                                           std::to_string(pulse.values.size()));
    double worst = 0.0;
    for (size_t i = 0; i < pulse.values.size(); ++i)
        worst = std::max(worst, std::fabs(pulse.values[i] - pole.pulse(pulse.time(i), 2.0, 60e-12)));
    check_near(worst, 0.0, 0.004, "largest error against the closed form (V)");

    // The peak is the pole's charge over one UI, late by the delay
    size_t peak = pulse.peak_index();
    check_near(pulse.values[peak], pole.pulse(pulse.time(peak), 2.0, 60e-12), 0.004, "peak (V)");
    check(pulse.values[peak] > 1.5 && pulse.values[peak] < 1.6, "peak outside 1.5 to 1.6 V");
    check_near(pulse.time(pulse.peak_index()), pole.delay + ui, 2 * pulse.step, "peak time (s)");
}

void pulse_factor_of_two()
{
    SinglePole pole;
    rudi::PulseSettings settings = standard_settings();
    Pulse two = rudi::pulse_from_response(make_response(pole, 31.25e6, 801), settings);
    settings.amplitude = 1.0;
    Pulse one = rudi::pulse_from_response(make_response(pole, 31.25e6, 801), settings);
    SinglePole doubled = pole;
    doubled.gain = 2.0;
    Pulse louder = rudi::pulse_from_response(make_response(doubled, 31.25e6, 801), settings);
    size_t peak = two.peak_index();
    check_near(one.values[peak], 0.5 * two.values[peak], 1e-9, "peak at amplitude 1");
    check_near(louder.values[peak], two.values[peak], 1e-9, "peak at gain 2, amplitude 1");
    check_near(two.values[peak], pole.pulse(two.time(peak), 2.0, 60e-12), 0.004, "peak at amplitude 2");
}

void pulse_swapped_sign()
{
    SinglePole pole;
    SinglePole inverted = pole;
    inverted.gain = -1.0;
    Pulse plain = rudi::pulse_from_response(make_response(pole, 31.25e6, 801), standard_settings());
    Pulse swapped = rudi::pulse_from_response(make_response(inverted, 31.25e6, 801), standard_settings());
    size_t peak = plain.peak_index();
    check(plain.values[peak] > 1.0, "the plain pulse peaks below 1 V");
    check_near(swapped.values[peak], -plain.values[peak], 1e-9, "swapped pulse at the plain peak");
    check(swapped.values[swapped.peak_index()] < 0.05, "the swapped pulse rises above zero");
}

void pulse_delay_not_mirrored()
{
    // A conjugated transform would put the response at the period less the delay
    SinglePole pole;
    pole.delay = 5e-9;
    Pulse pulse = rudi::pulse_from_response(make_response(pole, 31.25e6, 801), standard_settings());
    for (size_t i = 0; i < pulse.values.size(); ++i)
        if (pulse.time(i) < pole.delay - 0.1e-9)
            check_near(pulse.values[i], 0.0, 0.004, "sample before the delay");
    check_near(pulse.time(pulse.peak_index()), 5.5e-9, 2 * pulse.step, "peak time (s)");
}

void pulse_tail_wraps()
{
    SinglePole slow;
    slow.pole = 5e6;
    check_throws<MeasureError>(
        [&] { rudi::pulse_from_response(make_response(slow, 31.25e6, 801), standard_settings()); },
        "finer frequency step", "slow pole");
}

void pulse_trimmed_window()
{
    SinglePole pole;
    rudi::PulseSettings settings = standard_settings();
    settings.trim = 0.001;
    Pulse pulse = rudi::pulse_from_response(make_response(pole, 31.25e6, 801), settings);

    // The first sample above 0.1% lies 24.5 ps after the start of the edge; the last one where the tail decays
    double tau = 1.0 / (2.0 * pi * pole.pole);
    double peak = 2.0 * (1.0 - std::exp(-ui / tau));
    double last = pole.delay + ui + tau * std::log(peak / (0.001 * peak));
    check_near(pulse.t0, pole.delay - 30e-12 + 5.5e-12 - ui, 1.5 * pulse.step, "t0 (s)");
    check_near(pulse.time(pulse.values.size() - 1), last + ui, 2 * pulse.step, "last sample (s)");
    check_near(pulse.at(pole.delay + ui), pole.pulse(pole.delay + ui, 2.0, 60e-12), 0.004, "value at the peak");
}

void pulse_from_transient_wave()
{
    std::vector<double> time = {0, 5e-9, 6e-9, 6.1e-9, 7e-9, 7.1e-9, 20e-9};
    std::vector<double> value = {-0.1, -0.1, -0.1, 0.2, 0.2, -0.1, -0.1};
    rudi::PulseSettings settings = standard_settings();
    Pulse pulse = rudi::pulse_from_transient(make_wave(time, {value}), 5e-9, settings);
    check_near(pulse.t0, 0.0, 0.0, "t0");
    check_near(pulse.at(1.5e-9), 0.3, 1e-9, "pulse 1.5 ns after the edge");
    check_near(pulse.at(0.5e-9), 0.0, 1e-9, "pulse before the arrival");
    check_near(pulse.time(pulse.values.size() - 1), 15e-9, pulse.step, "last sample");
    check_throws<InputError>([&] { rudi::pulse_from_transient(make_wave(time, {value}), 25e-9, settings); },
                             "outside the waveform", "edge after the wave");
    check_throws<InputError>([&] { rudi::pulse_from_transient(make_wave(time, {value, value}), 5e-9, settings); },
                             "exactly one vector", "two vectors");
}

// Large-signal gain cases

void large_signal_gain_known()
{
    SinglePole pole;
    pole.gain = 0.5;
    rudi::Response response = make_response(pole, 31.25e6, 801);
    check_near(rudi::large_signal_gain(response, -0.4, 2.0), 0.8, 1e-12, "gain at a 2 V step");

    // Scale every sample, the peak and the tail alike
    Pulse pulse = rudi::pulse_from_response(response, standard_settings());
    Pulse scaled = rudi::scale_pulse(pulse, 0.8);
    size_t peak = pulse.peak_index();
    check(scaled.values.size() == pulse.values.size(), "scaling changed the sample count");
    check_near(scaled.t0, pulse.t0, 0.0, "t0 after scaling");
    check_near(scaled.values[peak], 0.8 * pulse.values[peak], 1e-12, "scaled peak (V)");
    check_near(scaled.values[peak + 64], 0.8 * pulse.values[peak + 64], 1e-12, "scaled tail (V)");
}

void large_signal_gain_factor_and_sign()
{
    SinglePole pole;
    pole.gain = 0.5;
    rudi::Response response = make_response(pole, 31.25e6, 801);

    // Half the step gives half the small-signal level, so twice the gain
    check_near(rudi::large_signal_gain(response, -0.2, 2.0), 0.4, 1e-12, "gain at a 2 V step");
    check_near(rudi::large_signal_gain(response, -0.2, 1.0), 0.8, 1e-12, "gain at a 1 V step");
    check_throws<MeasureError>([&] { rudi::large_signal_gain(response, -0.4, 1.0); }, "outside 0.2 to 1.25",
                               "gain of 1.6");

    // A level above the balance or an inverting response is refused
    check_throws<MeasureError>([&] { rudi::large_signal_gain(response, 0.4, 2.0); }, "does not lie below",
                               "steady level of the wrong sign");
    SinglePole inverted = pole;
    inverted.gain = -0.5;
    check_throws<MeasureError>([&] { rudi::large_signal_gain(make_response(inverted, 31.25e6, 801), -0.4, 2.0); },
                               "not positive", "inverted response");
}

void large_signal_gain_garbled()
{
    SinglePole pole;
    pole.gain = 0.5;
    rudi::Response response = make_response(pole, 31.25e6, 801);
    check_throws<MeasureError>([&] { rudi::large_signal_gain(response, -400.0, 2.0); }, "outside 0.2 to 1.25",
                               "level in millivolts");
    check_throws<InputError>([&] { rudi::large_signal_gain(response, -0.4, 0.0); }, "must be positive",
                             "zero amplitude");
    rudi::Response skewed = response;
    skewed.value.front() = {0.5, 0.01};
    check_throws<MeasureError>([&] { rudi::large_signal_gain(skewed, -0.4, 2.0); }, "imaginary part",
                               "imaginary part at 0 Hz");
    rudi::Response empty;
    empty.source = "empty";
    check_throws<InputError>([&] { rudi::large_signal_gain(empty, -0.4, 2.0); }, "no frequency", "empty response");
}

void read_response_garbled()
{
    check_throws<InputError>([] { rudi::read_response(cases_dir + "ac_not_from_zero.txt", 0); }, "not at 0 Hz",
                             "sweep from 1 MHz");
    check_throws<InputError>([] { rudi::read_response(cases_dir + "ac_uneven.txt", 0); },
                             "ac_uneven.txt:3: the frequency is not evenly spaced", "uneven grid");
    check_throws<InputError>([] { rudi::read_response(cases_dir + "ac_uneven.txt", 1); }, "there is no pair 1",
                             "pair out of range");
    check_throws<InputError>([] { rudi::read_response(cases_dir + "ac_two_points.txt", 0); }, "only 2 frequencies",
                             "two points");
    check_throws<InputError>([] { rudi::read_response(cases_dir + "bad_nan.txt", 0); }, "bad_nan.txt:3:",
                             "nan token");
    check_throws<InputError>([] { rudi::read_response(cases_dir + "no_such_ac.txt", 0); }, "cannot be opened",
                             "missing file");
}

void read_pulse_garbled()
{
    check_throws<InputError>([] { rudi::read_pulse(cases_dir + "pulse_uneven.txt"); },
                             "pulse_uneven.txt:4: the time is not evenly spaced", "uneven time");
    check_throws<InputError>([] { rudi::read_pulse(cases_dir + "two_vectors.txt"); }, "1 vectors expected",
                             "two vectors");
    check_throws<InputError>([] { rudi::read_pulse(cases_dir + "empty.txt"); }, "empty", "empty file");
}

// Linear eye cases

void eye_postcursor_both_signs()
{
    rudi::LinearEyeSettings settings;
    // A positive postcursor closes the early side 0.4 UI before the peak, a negative one the late side
    rudi::LinearEye eye = rudi::linear_eye(triangle(0.2, 0.04, 3e-9), settings);
    check_near(eye.height, 0.16, 1e-9, "positive postcursor height (V)");
    check_near(eye.width_ui, 115.0 / 128, 1e-9, "positive postcursor width (UI)");
    check_near(eye.centre, 3e-9 + 6.0 / 128 * ui, 1e-15, "positive postcursor centre (s)");
    eye = rudi::linear_eye(triangle(0.2, -0.04, 3e-9), settings);
    check_near(eye.height, 0.16, 1e-9, "negative postcursor height (V)");
    check_near(eye.width_ui, 115.0 / 128, 1e-9, "negative postcursor width (UI)");
    check_near(eye.centre, 3e-9 - 6.0 / 128 * ui, 1e-15, "negative postcursor centre (s)");
}

void eye_factor_of_two()
{
    rudi::LinearEyeSettings settings;
    check_near(rudi::linear_eye(triangle(0.2, 0.0, 3e-9), settings).height, 0.2, 1e-9, "height of 0.2 V");
    check_near(rudi::linear_eye(triangle(0.4, 0.0, 3e-9), settings).height, 0.4, 1e-9, "height of 0.4 V");
    check_near(rudi::linear_eye(triangle(0.2, 0.0, 3e-9), settings).baseline, -0.1, 1e-9, "linear baseline");
}

void eye_fixed_baseline_both_ways()
{
    // A threshold 0.04 V off the middle leaves the phases within 0.3 UI of the peak open
    rudi::LinearEyeSettings settings;
    settings.fixed_baseline = true;
    for (double baseline : {-0.06, -0.14}) {
        settings.baseline = baseline;
        rudi::LinearEye eye = rudi::linear_eye(triangle(0.2, 0.0, 3e-9), settings);
        std::string name = "baseline " + std::to_string(baseline);
        check_near(eye.height, 0.2, 1e-9, name + " height (V)");
        check_near(eye.width_ui, 77.0 / 128, 1e-9, name + " width (UI)");
        check_near(eye.centre, 3e-9, ui / 128, name + " centre (s)");
    }
}

void eye_swapped_sign_closed()
{
    rudi::LinearEyeSettings settings;
    rudi::LinearEye eye = rudi::linear_eye(triangle(-0.2, 0.0, 3e-9), settings);
    check(eye.height <= 0.0, "an inverted pulse gives an open eye of " + std::to_string(eye.height) + " V");
    check_near(eye.width_ui, 0.0, 0.0, "width of the inverted eye");
}

void eye_coarse_pulse_interpolated()
{
    // A pulse at UI/16 read at 128 phases a UI gives the answer of the fine one
    rudi::LinearEyeSettings settings;
    rudi::LinearEye coarse = rudi::linear_eye(triangle(0.2, 0.04, 3e-9, ui / 16), settings);
    check_near(coarse.height, 0.16, 1e-9, "height (V)");
    check_near(coarse.width_ui, 115.0 / 128, 1e-9, "width (UI)");
}

// Start path cases

void latency_known()
{
    std::vector<double> time = {0, 1e-9, 1.1e-9, 1.2e-9, 7e-9, 7.2e-9, 10e-9, 10.2e-9, 20e-9};
    std::vector<double> input = {-0.1, -0.1, 0.1, -0.1, -0.1, -0.1, -0.1, 0.1, 0.1};
    std::vector<double> clock_time = {0, 10.5e-9, 10.55e-9, 11e-9, 11.05e-9, 20e-9};
    std::vector<double> clock = {0, 0, 1.8, 1.8, 0, 0};
    rudi::StartLatency result =
        rudi::start_latency(make_wave(time, {input}), make_wave(clock_time, {clock}), 0.9, 5e-9);
    check_near(result.crossing, 10.1e-9, 1e-15, "crossing (s)");
    check_near(result.clock_edge, 10.525e-9, 1e-15, "clock edge (s)");
    check_near(result.latency, 0.425e-9, 1e-15, "latency (s)");
}

void latency_downward_ignored()
{
    std::vector<double> time = {0, 7e-9, 7.2e-9, 10e-9, 10.2e-9, 20e-9};
    std::vector<double> input = {0.1, 0.1, -0.1, -0.1, 0.1, 0.1};
    std::vector<double> clock_time = {0, 12e-9, 12.1e-9, 20e-9};
    std::vector<double> clock = {0, 0, 1.8, 1.8};
    rudi::StartLatency result =
        rudi::start_latency(make_wave(time, {input}), make_wave(clock_time, {clock}), 0.9, 5e-9);
    check_near(result.crossing, 10.1e-9, 1e-15, "crossing (s)");
    check_near(result.latency, 1.95e-9, 1e-15, "latency (s)");
}

void latency_clock_first_fails()
{
    std::vector<double> time = {0, 10e-9, 10.2e-9, 20e-9};
    std::vector<double> input = {-0.1, -0.1, 0.1, 0.1};
    std::vector<double> clock_time = {0, 9e-9, 9.1e-9, 20e-9};
    std::vector<double> clock = {0, 0, 1.8, 1.8};
    check_throws<MeasureError>(
        [&] { rudi::start_latency(make_wave(time, {input}), make_wave(clock_time, {clock}), 0.9, 5e-9); },
        "before the slicer input crosses zero", "clock before data");
    std::vector<double> quiet = {0, 0, 0, 0};
    check_throws<MeasureError>(
        [&] { rudi::start_latency(make_wave(time, {input}), make_wave(clock_time, {quiet}), 0.9, 5e-9); },
        "never rises", "no clock");
    std::vector<double> low = {-0.1, -0.1, -0.05, -0.05};
    check_throws<MeasureError>(
        [&] { rudi::start_latency(make_wave(time, {low}), make_wave(clock_time, {clock}), 0.9, 5e-9); },
        "never crosses zero", "no crossing");
}

void average_known()
{
    std::vector<double> time = {0, 1e-9, 2e-9};
    std::vector<double> ramp = {0.0, 1.0, 1.0};
    Waveform wave = make_wave(time, {ramp});
    check_near(rudi::window_average(wave, 0.25e-9, 0.75e-9), 0.5, 1e-12, "ramp middle");
    check_near(rudi::window_average(wave, 0.5e-9, 1.5e-9), 0.875, 1e-12, "ramp into flat");
    check_near(rudi::window_average(wave, 0.0, 2e-9), 0.75, 1e-12, "whole wave");
    check_throws<MeasureError>([&] { rudi::window_average(wave, 1e-9, 3e-9); }, "outside the waveform", "late end");
    check_throws<InputError>([&] { rudi::window_average(wave, 1e-9, 1e-9); }, "not after its start", "empty window");
}

// Command-line cases

void tool_pulse_and_eye()
{
    SinglePole pole;
    SinglePole slower = pole;
    slower.pole = 0.4e9;
    write_response(work_dir + "ac_two.txt", {pole, slower}, 31.25e6, 801);
    ToolRun run = tool.run("pulse --ac " + work_dir + "ac_two.txt --pair 0 --out " + work_dir + "pulse0.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check_near(figure(table, "pulse_peak_v"), pole.pulse(figure(table, "pulse_peak_s"), 2.0, 60e-12), 0.004,
               "pulse_peak_v");
    check_near(figure(table, "pulse_peak_s"), 3.5e-9, 3.2e-11, "pulse_peak_s");
    check_near(figure(table, "pulse_points"), 1024, 0, "pulse_points");
    check_near(figure(table, "pulse_step_s"), 3.125e-11, 1e-20, "pulse_step_s");

    run = tool.run("pulse --ac " + work_dir + "ac_two.txt --pair 1 --out " + work_dir + "pulse1.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check(figure(figures(run.out), "pulse_peak_v") < 1.5, "the slower pole peaks as high as the fast one");

    // Errors against a reference, both ways round
    run = tool.run("linear-eye --pulse " + work_dir + "pulse1.txt --reference " + work_dir + "pulse0.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    table = figures(run.out);
    double slow = figure(table, "eye_height_v");
    double fast = figure(table, "reference_eye_height_v");
    check(slow < fast, "the slower pole gives the taller eye");
    check_near(figure(table, "eye_height_error_pct"), 100.0 * (slow - fast) / fast, 1e-6, "height error");
    run = tool.run("linear-eye --pulse " + work_dir + "pulse0.txt --reference " + work_dir + "pulse1.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    table = figures(run.out);
    check_near(figure(table, "eye_height_error_pct"), 100.0 * (fast - slow) / slow, 1e-6, "reversed height error");
    check(figure(table, "peak_error_pct") > 0.0, "the faster pole shows a lower peak");
}

void tool_pulse_steady_level()
{
    SinglePole pole;
    write_response(work_dir + "ac_one.txt", {pole}, 31.25e6, 801);
    ToolRun run = tool.run("pulse --ac " + work_dir + "ac_one.txt --pair 0 --out " + work_dir + "plain.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto plain = figures(run.out);
    check_near(figure(plain, "large_signal_gain"), 1.0, 0.0, "gain without a steady level");

    run = tool.run("pulse --ac " + work_dir + "ac_one.txt --pair 0 --steady-level -0.75 --out " + work_dir +
                   "scaled.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto scaled = figures(run.out);
    check_near(figure(scaled, "large_signal_gain"), 0.75, 1e-9, "large_signal_gain");
    check_near(figure(scaled, "pulse_peak_v"), 0.75 * figure(plain, "pulse_peak_v"), 1e-6, "scaled pulse_peak_v");
    check_near(figure(scaled, "pulse_peak_s"), figure(plain, "pulse_peak_s"), 0.0, "scaled pulse_peak_s");

    tool.check_fails("pulse --ac " + work_dir + "ac_one.txt --pair 0 --steady-level 0.75 --out " + work_dir +
                         "x.txt",
                     3, "does not lie below");
    tool.check_fails("pulse --ac " + work_dir + "ac_one.txt --pair 0 --amplitude 1 --steady-level -0.75 --out " +
                         work_dir + "x.txt",
                     3, "outside 0.2 to 1.25");
    tool.check_fails("pulse --ac " + work_dir + "ac_one.txt --pair 0 --steady-level x --out " + work_dir + "x.txt",
                     2, "'x' is not a number");
    tool.check_fails("pulse --tran " + cases_dir + "clock_small.txt --t-edge 0 --steady-level -0.75 --out " +
                         work_dir + "x.txt",
                     2, "--steady-level needs --ac");
}

void tool_start_latency_and_average()
{
    write_wave(work_dir + "latency_input.txt", make_wave({0, 10e-9, 10.2e-9, 20e-9}, {{-0.1, -0.1, 0.1, 0.1}}));
    write_wave(work_dir + "latency_clock.txt", make_wave({0, 10.3e-9, 10.5e-9, 20e-9}, {{0, 0, 1.8, 1.8}}));
    ToolRun run = tool.run("start-latency --wave " + work_dir + "latency_input.txt --clock " + work_dir +
                           "latency_clock.txt --after 5e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check_near(figure(table, "crossing_s"), 10.1e-9, 1e-15, "crossing_s");
    check_near(figure(table, "start_latency_s"), 0.3e-9, 1e-15, "start_latency_s at the default threshold");
    run = tool.run("average --wave " + work_dir + "latency_clock.txt --from 10e-9 --to 20e-9");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(figures(run.out), "average"), 1.728, 1e-9, "average");
}

void tool_bad_inputs()
{
    const std::string ac = " --ac " + cases_dir;
    tool.check_fails("pulse" + ac + "ac_uneven.txt --pair 0 --out " + work_dir + "x.txt", 2, "ac_uneven.txt:3:");
    tool.check_fails("pulse" + ac + "ac_not_from_zero.txt --pair 0 --out " + work_dir + "x.txt", 2, "not at 0 Hz");
    tool.check_fails("pulse" + ac + "ac_uneven.txt --pair 0", 2, "--out is required");
    tool.check_fails("pulse" + ac + "ac_uneven.txt --tran x.txt --pair 0 --out " + work_dir + "x.txt", 2,
                     "exactly one of --ac and --tran");
    tool.check_fails("pulse --out " + work_dir + "x.txt", 2, "exactly one of --ac and --tran");
    tool.check_fails("pulse" + ac + "ac_uneven.txt --out " + work_dir + "x.txt", 2, "--pair is required");
    tool.check_fails("linear-eye --pulse " + cases_dir + "pulse_uneven.txt", 2, "pulse_uneven.txt:4:");
    tool.check_fails("linear-eye --pulse " + cases_dir + "no_such_pulse.txt", 2, "cannot be opened");
    tool.check_fails("linear-eye --pulse " + cases_dir + "bad_token.txt", 2, "bad_token.txt:3:");
    tool.check_fails("start-latency --wave " + cases_dir + "two_vectors.txt --clock " + cases_dir +
                         "clock_small.txt --after 0",
                     2, "1 vectors expected, found 2");
    tool.check_fails("start-latency --wave " + cases_dir + "clock_small.txt --clock " + cases_dir + "clock_small.txt",
                     2, "--after is required");
    tool.check_fails("average --wave " + cases_dir + "clock_small.txt --from 1 --to x", 2, "'x' is not a number");
}

}  // namespace

int main()
{
    const std::vector<Case> cases = {
        {"pulse_single_pole_closed_form", pulse_single_pole_closed_form},
        {"pulse_factor_of_two", pulse_factor_of_two},
        {"pulse_swapped_sign", pulse_swapped_sign},
        {"pulse_delay_not_mirrored", pulse_delay_not_mirrored},
        {"pulse_tail_wraps", pulse_tail_wraps},
        {"pulse_trimmed_window", pulse_trimmed_window},
        {"pulse_from_transient_wave", pulse_from_transient_wave},
        {"large_signal_gain_known", large_signal_gain_known},
        {"large_signal_gain_factor_and_sign", large_signal_gain_factor_and_sign},
        {"large_signal_gain_garbled", large_signal_gain_garbled},
        {"read_response_garbled", read_response_garbled},
        {"read_pulse_garbled", read_pulse_garbled},
        {"eye_postcursor_both_signs", eye_postcursor_both_signs},
        {"eye_factor_of_two", eye_factor_of_two},
        {"eye_fixed_baseline_both_ways", eye_fixed_baseline_both_ways},
        {"eye_swapped_sign_closed", eye_swapped_sign_closed},
        {"eye_coarse_pulse_interpolated", eye_coarse_pulse_interpolated},
        {"latency_known", latency_known},
        {"latency_downward_ignored", latency_downward_ignored},
        {"latency_clock_first_fails", latency_clock_first_fails},
        {"average_known", average_known},
        {"tool_pulse_and_eye", tool_pulse_and_eye},
        {"tool_pulse_steady_level", tool_pulse_steady_level},
        {"tool_start_latency_and_average", tool_start_latency_and_average},
        {"tool_bad_inputs", tool_bad_inputs},
    };

    std::filesystem::create_directories(work_dir);
    return run_cases(cases);
}
