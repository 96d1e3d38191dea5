// RUDI measurement tests
#include "check.h"
#include "measure.h"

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
const std::string work_dir = "build/test_measure/";
const Tool tool("build/bin/rudi_measure", work_dir);
const double ui = 5e-10;

// Signal builders

std::vector<int> prbs7(int count)
{
    std::vector<int> bits;
    unsigned state = 0x7f;
    for (int i = 0; i < count; ++i) {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

std::vector<int> sent_stream(int count)
{
    std::vector<int> bits;
    for (int i = 0; i < 16; ++i)
        bits.push_back(i % 2 == 0);
    for (int bit : prbs7(count - 16))
        bits.push_back(bit);
    return bits;
}

Waveform make_wave(const std::vector<double>& time, const std::vector<std::vector<double>>& vectors)
{
    Waveform wave;
    wave.source = "synthetic";
    wave.time = time;
    wave.vectors = vectors;
    return wave;
}

// NRZ at the slicer inputs with the zero crossing of each transition placed exactly
struct NrzWave {
    std::vector<int> bits;
    double start = 0.0;
    double ramp_ui = 0.1;
    double early_late_ui = 0.2;
    std::vector<double> one_levels = {0.1, 0.14};
    std::vector<double> zero_levels = {-0.1, -0.125};
    double one_tilt = 0.0;

    std::vector<double> levels;
    std::vector<double> crossings;

    void build()
    {
        levels.clear();
        crossings.clear();
        int ones = 0;
        int zeros = 0;
        for (size_t n = 0; n < bits.size(); ++n) {
            if (bits[n])
                levels.push_back(one_levels[ones++ % one_levels.size()]);
            else
                levels.push_back(zero_levels[zeros++ % zero_levels.size()]);
            double shift = n == 0 ? 0.0 : (n % 2 == 0 ? early_late_ui : -early_late_ui);
            crossings.push_back(start + (n + shift) * ui);
        }
    }

    double level(long n, double t) const
    {
        if (n < 0)
            return zero_levels[0];
        if (n >= static_cast<long>(bits.size()))
            n = static_cast<long>(bits.size()) - 1;
        double phase = (t - start) / ui - n - 0.5;
        return levels[n] + (bits[n] ? one_tilt * phase : 0.0);
    }

    double ramp_start(long n) const
    {
        double old_level = level(n - 1, crossings[n]);
        double new_level = level(n, crossings[n]);
        double ramp = ramp_ui * ui;
        if (old_level * new_level < 0.0)
            return crossings[n] - ramp * std::fabs(old_level) / std::fabs(new_level - old_level);
        return crossings[n] - 0.5 * ramp;
    }

    double value(double t) const
    {
        long n = static_cast<long>(std::floor((t - start) / ui));
        double ramp = ramp_ui * ui;
        for (long candidate = n - 1; candidate <= n + 1; ++candidate) {
            if (candidate < 0 || candidate >= static_cast<long>(bits.size()))
                continue;
            double begin = ramp_start(candidate);
            if (t >= begin && t < begin + ramp) {
                double from = level(candidate - 1, begin);
                double to = level(candidate, begin + ramp);
                return from + (to - from) * (t - begin) / ramp;
            }
        }
        while (n + 1 < static_cast<long>(bits.size()) && n + 1 >= 0 && t >= crossings[n + 1])
            ++n;
        while (n >= 0 && n < static_cast<long>(bits.size()) && t < crossings[n])
            --n;
        return level(n, t);
    }

    Waveform sample(double end, double step, double scale = 1.0, double offset = 0.0) const
    {
        std::vector<double> time;
        std::vector<double> value_list;
        for (double t = 0.0; t <= end; t += step) {
            time.push_back(t);
            value_list.push_back(scale * value(t) + offset);
        }
        return make_wave(time, {value_list});
    }
};

// Slicer-input NRZ of sent bits 0..159, wake at 20 ns, channel delay 3.3 ns
const double t_wake = 20e-9;
const double true_delay = 3.3e-9;

NrzWave standard_nrz(const std::vector<int>& sent)
{
    NrzWave nrz;
    nrz.bits = sent;
    nrz.start = t_wake + true_delay;
    nrz.build();
    return nrz;
}

rudi::EyeSettings standard_settings()
{
    rudi::EyeSettings settings;
    settings.t_wake = t_wake;
    settings.ui = ui;
    return settings;
}

// Rail-to-rail clocks with 40 ps linear edges, rising edges given by their mid points
std::vector<double> clock_levels(const std::vector<double>& time, const std::vector<double>& rises, double high_time,
                                 double vdd)
{
    const double edge = 40e-12;
    std::vector<double> levels;
    for (double t : time) {
        double v = 0.0;
        for (double rise : rises) {
            double up = rise - 0.5 * edge;
            double down = rise + high_time - 0.5 * edge;
            if (t >= up && t < up + edge)
                v = vdd * (t - up) / edge;
            else if (t >= up + edge && t < down)
                v = vdd;
            else if (t >= down && t < down + edge)
                v = vdd * (1.0 - (t - down) / edge);
            if (v > 0.0)
                break;
        }
        levels.push_back(v);
    }
    return levels;
}

std::vector<double> time_axis(double end, double step)
{
    std::vector<double> time;
    for (int i = 0; i * step <= end; ++i)
        time.push_back(i * step);
    return time;
}

// Only the corners of each ramp, so every other value comes from interpolation
std::vector<double> breakpoint_times(const NrzWave& nrz, size_t bits, double end)
{
    std::vector<double> time = {0.0};
    for (size_t n = 1; n < bits; ++n) {
        double begin = nrz.ramp_start(static_cast<long>(n));
        for (double t : {begin, begin + nrz.ramp_ui * ui})
            time.push_back(t);
    }
    time.push_back(end);
    return time;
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

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
}

std::string bit_text(const std::vector<int>& bits)
{
    std::string text;
    for (int bit : bits)
        text += bit ? '1' : '0';
    return text + "\n";
}

// Reader cases

void read_two_vectors()
{
    Waveform wave = rudi::read_wrdata(cases_dir + "two_vectors.txt");
    check(wave.vectors.size() == 2 && wave.time.size() == 3, "wrong shape");
    check_near(wave.time[2], 2e-12, 1e-24, "time[2]");
    check_near(wave.vectors[0][1], 0.3, 1e-12, "v1[1]");
    check_near(wave.vectors[1][2], -0.6, 1e-12, "v2[2]");
    check_near(wave.max_value(), 0.5, 1e-12, "max");
}

void read_garbled_files()
{
    const std::vector<std::pair<std::string, std::string>> files = {
        {"bad_token.txt", "bad_token.txt:3:"},          {"bad_nan.txt", "bad_nan.txt:3:"},
        {"bad_odd_columns.txt", "bad_odd_columns.txt:1:"}, {"bad_ragged.txt", "bad_ragged.txt:3:"},
        {"bad_time_order.txt", "bad_time_order.txt:3:"}, {"bad_time_columns.txt", "bad_time_columns.txt:2:"},
        {"bad_one_point.txt", "bad_one_point.txt"},     {"empty.txt", "empty.txt: file is empty"},
        {"no_such_file.txt", "no_such_file.txt: cannot be opened"},
    };
    for (const auto& file : files)
        check_throws<InputError>([&] { rudi::read_wrdata(cases_dir + file.first); }, file.second, file.first);
}

void read_wrong_vector_count()
{
    check_throws<InputError>([] { rudi::read_wrdata(cases_dir + "two_vectors.txt", 8); }, "8 vectors expected, found 2",
                             "two vectors read as eight");
}

void read_bits_files()
{
    check_throws<InputError>([] { rudi::read_bits(cases_dir + "bad_bits.txt"); }, "bad_bits.txt:2:", "bad bits");
    check_throws<InputError>([] { rudi::read_bits(cases_dir + "bits_blank.txt"); }, "holds no bits", "blank");
    check_throws<InputError>([] { rudi::read_bits(cases_dir + "no_such_bits.txt"); }, "cannot be opened", "missing");

    std::string path = work_dir + "bits_roundtrip.txt";
    rudi::write_bits(path, {1, 0, 0, 1, 1});
    std::vector<int> bits = rudi::read_bits(path);
    check(bits == std::vector<int>({1, 0, 0, 1, 1}), "round trip changed the bits");
}

// Word cases

void words_small_files()
{
    Waveform clock = rudi::read_wrdata(cases_dir + "clock_small.txt", 1);
    Waveform data = rudi::read_wrdata(cases_dir + "data_small.txt", 2);
    std::vector<int> bits = rudi::extract_words(clock, data, 0.9, 2);
    check(bits == std::vector<int>({1, 0, 0, 1}), "bits " + bit_text(bits));
}

// Data change 1 ns after each rising edge of a 4 ns clock, so a falling-edge sample reads the next word
void words_rising_edge_only()
{
    const double period = 4e-9;
    const int word_count = 10;
    std::vector<double> time = time_axis(word_count * period + 2e-9, 5e-12);
    std::vector<double> rises;
    for (int w = 0; w < word_count; ++w)
        rises.push_back(1e-9 + w * period);
    std::vector<double> clock = clock_levels(time, rises, 0.5 * period, 1.8);

    std::vector<int> expected = prbs7(8 * word_count);
    std::vector<std::vector<double>> data(8);
    for (double t : time) {
        int word = std::max(0, static_cast<int>(std::floor((t - 2e-9) / period)) + 1);
        word = std::min(word, word_count - 1);
        for (int k = 0; k < 8; ++k)
            data[k].push_back(expected[8 * word + k] ? 1.8 : 0.0);
    }

    std::vector<int> bits = rudi::extract_words(make_wave(time, {clock}), make_wave(time, data), 0.9, 8);
    check(bits.size() == expected.size(), "words = " + std::to_string(bits.size() / 8));
    check(bits == expected, "bits differ from the words held at the rising edges");
}

// A clock high at t = 0 gives no word there
void words_start_high()
{
    std::vector<double> time = {0.0, 1e-9, 1.05e-9, 3e-9, 3.05e-9, 5e-9};
    std::vector<double> clock = {1.8, 1.8, 0.0, 0.0, 1.8, 1.8};
    std::vector<double> data = {0.0, 0.0, 0.0, 1.8, 1.8, 1.8};
    std::vector<int> bits = rudi::extract_words(make_wave(time, {clock}), make_wave(time, {data}), 0.9, 1);
    check(bits == std::vector<int>({1}), "bits " + bit_text(bits));

    // Add a rising edge before t = 0, which gives no word either
    time.insert(time.begin(), {-2e-9, -1e-9});
    clock.insert(clock.begin(), {0.0, 0.0});
    data.insert(data.begin(), {1.8, 1.8});
    bits = rudi::extract_words(make_wave(time, {clock}), make_wave(time, {data}), 0.9, 1);
    check(bits == std::vector<int>({1}), "bits with negative time " + bit_text(bits));
}

// Half of a 1.71 V clock is 0.855 V, so 1.0 V reads 1 and 0.7 V reads 0
void words_default_threshold()
{
    ToolRun run;
    std::vector<double> time = {0.0, 1e-9, 1.04e-9, 3e-9, 3.04e-9, 5e-9, 5.04e-9, 6e-9};
    write_wave(work_dir + "clock_1v71.txt", make_wave(time, {{0, 0, 1.71, 1.71, 0, 0, 1.71, 1.71}}));
    write_wave(work_dir + "data_levels.txt", make_wave(time, {{1.0, 1.0, 1.0, 0.7, 0.7, 0.7, 0.7, 0.7},
                                                            {0.7, 0.7, 0.7, 1.0, 1.0, 1.0, 1.0, 1.0}}));
    run = tool.run("words --clock " + work_dir + "clock_1v71.txt --data " + work_dir +
                   "data_levels.txt --bits-per-word 2 --out " + work_dir + "levels_bits.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check_near(figure(figures(run.out), "words"), 2, 0, "words");
    check(read_text(work_dir + "levels_bits.txt") == "1001\n", "bits " + read_text(work_dir + "levels_bits.txt"));
}

// Edge at 0.995 ns, between data samples at 0.98 and 1.00 ns, where neither sample gives the right bit
void words_interpolated_at_edge()
{
    std::vector<double> clock_time = {0.0, 0.98e-9, 1.01e-9, 3e-9};
    std::vector<double> clock = {0.0, 0.0, 1.8, 1.8};
    std::vector<double> data_time = {0.0, 0.98e-9, 1.0e-9, 3e-9};
    std::vector<double> rising = {0.0, 0.0, 1.8, 1.8};
    std::vector<double> falling = {1.8, 1.8, 0.0, 0.0};
    std::vector<double> small_step = {0.0, 0.0, 1.0, 1.0};
    std::vector<int> bits = rudi::extract_words(make_wave(clock_time, {clock}),
                                                make_wave(data_time, {rising, falling, small_step}), 0.9, 3);
    check(bits == std::vector<int>({1, 0, 0}), "bits " + bit_text(bits));
}

void words_data_too_short()
{
    Waveform clock = rudi::read_wrdata(cases_dir + "clock_small.txt", 1);
    Waveform data = make_wave({0.0, 2e-9}, {{0.0, 0.0}, {0.0, 0.0}});
    check_throws<MeasureError>([&] { rudi::extract_words(clock, data, 0.9, 2); }, "lies outside", "short data");
}

// Alignment cases

std::vector<int> delayed_stream(const std::vector<int>& sent, int latency, int length)
{
    std::vector<int> received;
    std::vector<int> filler = prbs7(length + 200);
    for (int i = 0; i < length; ++i) {
        int n = i - latency;
        received.push_back(n >= 0 && n < static_cast<int>(sent.size()) ? sent[n] : 1 - filler[i + 50]);
    }
    return received;
}

void align_two_flips()
{
    std::vector<int> sent = sent_stream(160);
    std::vector<int> received = delayed_stream(sent, -23, 120);
    received[60 - 23] ^= 1;
    received[101 - 23] ^= 1;
    rudi::Alignment result = rudi::align_bits(sent, received, 40, 127, 400);
    check_near(result.bits_matched, 86, 0, "bits_matched");
    check_near(result.bits_compared, 88, 0, "bits_compared");
    check_near(result.bit_errors, 2, 0, "bit_errors");
    check_near(result.latency_bits, -23, 0, "latency_bits");
    check_near(result.first_good_ui, 102, 0, "first_good_ui");
}

void align_positive_latency()
{
    std::vector<int> sent = sent_stream(160);
    std::vector<int> received = delayed_stream(sent, 17, 160);
    rudi::Alignment result = rudi::align_bits(sent, received, 40, 127, 400);
    check_near(result.bits_matched, 88, 0, "bits_matched");
    check_near(result.latency_bits, 17, 0, "latency_bits");
    check_near(result.first_good_ui, 0, 0, "first_good_ui");
}

// Good bits start before bit 40 and at the first captured bit
void align_first_good()
{
    std::vector<int> sent = sent_stream(160);
    std::vector<int> received = delayed_stream(sent, -25, 120);
    rudi::Alignment clean = rudi::align_bits(sent, received, 40, 127, 400);
    check_near(clean.first_good_ui, 25, 0, "first_good_ui, clean");

    received[30 - 25] ^= 1;
    rudi::Alignment early = rudi::align_bits(sent, received, 40, 127, 400);
    check_near(early.bits_matched, 88, 0, "bits_matched, error at bit 30");
    check_near(early.first_good_ui, 31, 0, "first_good_ui, error at bit 30");

    received[127 - 25] ^= 1;
    rudi::Alignment late = rudi::align_bits(sent, received, 40, 127, 400);
    check_near(late.first_good_ui, 128, 0, "first_good_ui, error at bit 127");
}

void align_not_captured()
{
    std::vector<int> sent = sent_stream(160);
    std::vector<int> received = delayed_stream(sent, -23, 80);
    check_throws<MeasureError>([&] { rudi::align_bits(sent, received, 40, 127, 400); },
                               "bit 127 was not captured", "80 bits received");

    // 100 bits reach bit 127 only at offsets below -27
    received = delayed_stream(sent, -23, 100);
    check_throws<MeasureError>([&] { rudi::align_bits(sent, received, 40, 127, 20); },
                               "bit 127 was not captured", "100 bits received, max offset 20");
    rudi::Alignment wide = rudi::align_bits(sent, received, 40, 127, 400);
    check(wide.latency_bits <= -28, "latency " + std::to_string(wide.latency_bits) + " does not reach bit 127");
}

void align_sent_too_short()
{
    std::vector<int> sent = sent_stream(100);
    std::vector<int> received = delayed_stream(sent, 5, 200);
    check_throws<InputError>([&] { rudi::align_bits(sent, received, 40, 127, 400); }, "bit 127 was never sent",
                             "sent too short");
}

// A period-4 pattern matches at every fourth offset, so the smallest offset must win
void align_tie_smallest_offset()
{
    std::vector<int> sent;
    for (int i = 0; i < 200; ++i)
        sent.push_back((i / 2) % 2);
    std::vector<int> six_early = delayed_stream(sent, -6, 160);
    std::vector<int> five_early = delayed_stream(sent, -5, 160);
    check_near(rudi::align_bits(sent, six_early, 40, 127, 400).latency_bits, 2, 0, "latency, -6 + 4k");
    check_near(rudi::align_bits(sent, five_early, 40, 127, 400).latency_bits, -1, 0, "latency, -5 + 4k");
}

void align_inverted()
{
    std::vector<int> sent = sent_stream(160);
    std::vector<int> received = delayed_stream(sent, -12, 140);
    for (int& bit : received)
        bit = 1 - bit;
    rudi::Alignment result = rudi::align_bits(sent, received, 40, 127, 400);
    check(result.bits_matched < 70, "inverted stream matched " + std::to_string(result.bits_matched));
    check_near(rudi::best_inverted_matches(sent, received, 40, 127, 400), 88, 0, "inverted_matches");
}

// Eye cases

void eye_known_opening()
{
    std::vector<int> sent = sent_stream(160);
    for (bool swapped : {false, true}) {
        NrzWave nrz = standard_nrz(sent);
        if (swapped) {
            nrz.one_levels = {0.14, 0.1};
            nrz.zero_levels = {-0.125, -0.1};
            nrz.build();
        }
        std::string order = swapped ? ", low levels second" : ", low levels first";
        rudi::Eye eye = rudi::measure_eye(nrz.sample(110e-9, 3.1e-12), sent, standard_settings());
        check_near(eye.height, 0.200, 0.004, "eye height" + order);
        check_near(eye.width_ui, 0.6, 0.012, "eye width" + order);
        check_near(eye.delay + eye.centre_ui * ui, true_delay + 0.5 * ui, 0.01 * ui, "eye centre time" + order);
        check_near(eye.bits, 88, 0, "eye bits");
    }
}

// Only the breakpoints are stored, so every bin value comes from interpolation
void eye_sparse_points()
{
    std::vector<int> sent = sent_stream(160);
    NrzWave nrz = standard_nrz(sent);
    std::vector<double> time = breakpoint_times(nrz, sent.size(), 110e-9);
    std::vector<double> values;
    for (double t : time)
        values.push_back(nrz.value(t));
    rudi::Eye eye = rudi::eye_at_delay(make_wave(time, {values}), sent, standard_settings(), true_delay);
    check_near(eye.height, 0.200, 0.004, "eye height");
    check_near(eye.width_ui, 0.6, 0.012, "eye width");
    check_near(eye.centre_ui, 0.5, 0.01, "eye centre");
}

// A 1 ps dip in one bit lies between bin centres and is seen only as a stored sample
void eye_narrow_dip()
{
    std::vector<int> sent = sent_stream(160);
    NrzWave nrz = standard_nrz(sent);
    int dipped = 60;
    while (!sent[dipped] || !sent[dipped + 1] || !sent[dipped - 1])
        ++dipped;
    double dip_time = t_wake + true_delay + (dipped + 0.503) * ui;
    std::vector<double> time = breakpoint_times(nrz, sent.size(), 110e-9);
    for (double t : {dip_time - 1e-12, dip_time, dip_time + 1e-12})
        time.push_back(t);
    std::sort(time.begin(), time.end());
    std::vector<double> values;
    for (double t : time)
        values.push_back(t == dip_time ? -0.02 : nrz.value(t));

    rudi::Eye eye = rudi::eye_at_delay(make_wave(time, {values}), sent, standard_settings(), true_delay);
    check_near(eye.low_one[50], -0.02, 1e-9, "lowest one in bin 50");
    check_near(eye.height, 0.200, 0.004, "eye height");
    check_near(eye.width_ui, 0.3, 0.012, "eye width up to the dip");
}

// First-order settling with a 0.3 UI time constant peaks the correlation late in the bit
void eye_long_tail()
{
    std::vector<int> sent = sent_stream(160);
    const double tau = 0.3 * ui;
    const double level = 0.25;
    std::vector<double> time = time_axis(110e-9, 3.1e-12);
    std::vector<double> values;
    for (double t : time) {
        double v = -level;
        for (size_t n = 0; n < sent.size(); ++n) {
            double step = (sent[n] - (n == 0 ? 0 : sent[n - 1])) * 2.0 * level;
            double since = t - (t_wake + true_delay + n * ui);
            if (step != 0.0 && since > 0.0)
                v += step * (1.0 - std::exp(-since / tau));
        }
        values.push_back(v);
    }

    // Find the zero crossings, relative to the bit boundaries
    double earliest = 1.0;
    double latest = -1.0;
    for (size_t i = 1; i < time.size(); ++i) {
        if ((values[i - 1] < 0.0) == (values[i] < 0.0))
            continue;
        double crossing = time[i - 1] - values[i - 1] * (time[i] - time[i - 1]) / (values[i] - values[i - 1]);
        double position = (crossing - t_wake - true_delay) / ui;
        double boundary = std::floor(position);
        if (boundary < 40 || boundary > 128)
            continue;
        earliest = std::min(earliest, position - boundary);
        latest = std::max(latest, position - boundary);
    }

    // Brute-force the height on a 1000-point phase grid from the mean crossing
    double window = t_wake + true_delay + 0.5 * (earliest + latest) * ui;
    double expected_height = -1.0;
    for (int point = 0; point < 1000; ++point) {
        double low_one = 1.0;
        double high_zero = -1.0;
        for (int n = 40; n <= 127; ++n) {
            double v = rudi::value_at(time, values, window + (n + (point + 0.5) / 1000) * ui);
            if (sent[n])
                low_one = std::min(low_one, v);
            else
                high_zero = std::max(high_zero, v);
        }
        expected_height = std::max(expected_height, low_one - high_zero);
    }

    rudi::Eye eye = rudi::measure_eye(make_wave(time, {values}), sent, standard_settings());
    check_near(eye.width_ui, 1.0 - (latest - earliest), 0.015, "eye width");
    check_near(eye.height, expected_height, 0.02 * expected_height, "eye height");
    check_near(eye.delay + eye.centre_ui * ui, window - t_wake + 0.5 * ui, 0.02 * ui, "eye centre time");
}

void eye_inverted_closed()
{
    std::vector<int> sent = sent_stream(160);
    rudi::Eye eye = rudi::measure_eye(standard_nrz(sent).sample(110e-9, 3.1e-12, -1.0), sent, standard_settings());
    check(eye.height < -0.1, "inverted eye height " + std::to_string(eye.height));
    check_near(eye.width_ui, 0.0, 0.0, "inverted eye width");
}

// A 150 mV offset keeps the height but closes the eye at zero
void eye_offset_closed_at_zero()
{
    std::vector<int> sent = sent_stream(160);
    rudi::Eye eye =
        rudi::measure_eye(standard_nrz(sent).sample(110e-9, 3.1e-12, 1.0, 0.15), sent, standard_settings());
    check_near(eye.height, 0.200, 0.004, "offset eye height");
    check_near(eye.width_ui, 0.0, 0.0, "offset eye width");
}

// Tilted ones put the tallest phase late, or early when tilted the other way
void eye_best_phase_both_ways()
{
    std::vector<int> sent = sent_stream(160);
    for (double tilt : {0.08, -0.08}) {
        NrzWave nrz = standard_nrz(sent);
        nrz.one_tilt = tilt;
        nrz.early_late_ui = 0.15;
        rudi::Eye eye = rudi::eye_at_delay(nrz.sample(110e-9, 3.1e-12), sent, standard_settings(), true_delay);
        std::string name = tilt > 0 ? "rising tilt" : "falling tilt";
        check_near(eye.height, 0.1 + 0.08 * 0.2 + 0.1, 0.004, name + " height");
        if (tilt > 0)
            check(eye.best_phase_ui > 0.6 && eye.best_phase_ui < 0.75, name + " best phase " +
                                                                            std::to_string(eye.best_phase_ui));
        else
            check(eye.best_phase_ui > 0.25 && eye.best_phase_ui < 0.4, name + " best phase " +
                                                                           std::to_string(eye.best_phase_ui));
    }
}

// Each bit dips through zero mid-UI and is open on both sides of the UI boundary
void eye_wraps_at_boundary()
{
    std::vector<int> sent = sent_stream(160);
    std::vector<double> time = {0.0};
    std::vector<double> values = {-0.1};
    for (size_t n = 0; n < sent.size(); ++n) {
        double level = sent[n] ? 0.1 : -0.1;
        double bit_start = t_wake + true_delay + n * ui;
        for (auto point : std::vector<std::pair<double, double>>{
                 {0.001, level}, {0.3, level}, {0.5, -level}, {0.7, level}, {0.999, level}}) {
            time.push_back(bit_start + point.first * ui);
            values.push_back(point.second);
        }
    }
    rudi::Eye eye = rudi::eye_at_delay(make_wave(time, {values}), sent, standard_settings(), true_delay);
    check_near(eye.height, 0.2, 0.004, "eye height");
    check_near(eye.width_ui, 0.8, 0.012, "eye width");
    double centre = eye.centre_ui > 0.5 ? eye.centre_ui - 1.0 : eye.centre_ui;
    check_near(centre, 0.0, 0.01, "eye centre");
}

void eye_wave_too_short()
{
    std::vector<int> sent = sent_stream(160);
    Waveform wave = standard_nrz(sent).sample(70e-9, 3.1e-12);
    check_throws<MeasureError>([&] { rudi::measure_eye(wave, sent, standard_settings()); }, "inside the waveform",
                               "wave ends before bit 127");
}

void eye_tool_end_to_end()
{
    std::vector<int> sent = sent_stream(160);
    write_wave(work_dir + "eye_wave.txt", standard_nrz(sent).sample(110e-9, 3.1e-12));
    write_text(work_dir + "eye_sent.txt", bit_text(sent));
    ToolRun run = tool.run("eye --wave " + work_dir + "eye_wave.txt --sent " + work_dir +
                           "eye_sent.txt --t-wake 20e-9 --ui 5e-10 --first 40 --last 127");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check_near(figure(table, "eye_height_mv"), 200, 4, "eye_height_mv");
    check_near(figure(table, "eye_width_ui"), 0.6, 0.012, "eye_width_ui");
    check_near(figure(table, "eye_bits"), 88, 0, "eye_bits");
    check_near(figure(table, "eye_delay_s") + figure(table, "eye_centre_ui") * ui, true_delay + 0.5 * ui, 0.01 * ui,
               "eye centre time");
}

// Sampling phase cases

// Four data clocks one UI apart, with the ring 0.1% slow after a 0.1 UI late start
void phase_late_and_drifting()
{
    const double delay = 3.3e-9;
    const double centre = 0.5;
    double first_edge = t_wake + delay + centre * ui + 0.1 * ui;
    double period = 4 * ui * 1.001;
    std::vector<double> time = time_axis(100e-9, 2e-12);
    std::vector<std::vector<double>> clocks;
    for (int k = 0; k < 4; ++k) {
        std::vector<double> rises;
        for (int m = 0; m < 40; ++m)
            rises.push_back(first_edge + k * period / 4 + m * period);
        clocks.push_back(clock_levels(time, rises, 0.5 * period, 1.8));
    }
    std::vector<double> phases =
        rudi::sampling_phases(make_wave(time, clocks), 0.9, t_wake, ui, delay, centre, {0, 40, 127});
    check_near(phases[0], 0.1, 1e-6, "phase at bit 0");
    check_near(phases[1], 0.1 + 40 * 0.001, 1e-6, "phase at bit 40");
    check_near(phases[2], 0.1 + 127 * 0.001, 1e-6, "phase at bit 127");

    std::vector<double> early_rises;
    for (int m = 0; m < 160; ++m)
        early_rises.push_back(first_edge - 0.25 * ui + m * ui);
    std::vector<double> early = rudi::sampling_phases(
        make_wave(time, {clock_levels(time, early_rises, 0.5 * ui, 1.8)}), 0.9, t_wake, ui, delay, centre, {40});
    check_near(early[0], -0.15, 1e-6, "early phase at bit 40");
}

// Edges 0.3 UI away on one side and 0.7 UI on the other, in both orders
void phase_nearest_edge()
{
    std::vector<double> time = time_axis(60e-9, 2e-12);
    for (double offset : {-0.3, 0.3}) {
        std::vector<double> rises;
        for (int m = 0; m < 100; ++m)
            rises.push_back(t_wake + (m + 0.5 + offset) * ui);
        std::vector<double> phases = rudi::sampling_phases(
            make_wave(time, {clock_levels(time, rises, 0.5 * ui, 1.8)}), 0.9, t_wake, ui, 0.0, 0.5, {40});
        check_near(phases[0], offset, 1e-6, "phase with the nearest edge at " + std::to_string(offset));
    }
}

// A clock high for 0.6 UI in 4, whose rising edge lies 0.4 UI early and falling edge 0.2 UI late
void phase_rising_edge_only()
{
    std::vector<double> time = time_axis(60e-9, 2e-12);
    std::vector<double> rises;
    for (int m = 0; m < 20; ++m)
        rises.push_back(t_wake + (40.5 - 0.4) * ui + (m - 5) * 4 * ui);
    std::vector<double> phases = rudi::sampling_phases(
        make_wave(time, {clock_levels(time, rises, 0.6 * ui, 1.8)}), 0.9, t_wake, ui, 0.0, 0.5, {40});
    check_near(phases[0], -0.4, 1e-6, "phase at bit 40");
}

void phase_no_edge()
{
    std::vector<double> time = time_axis(60e-9, 2e-12);
    std::vector<double> rises;
    for (int m = 0; m < 10; ++m)
        rises.push_back(t_wake + m * 4 * ui);
    Waveform clock = make_wave(time, {clock_levels(time, rises, 2 * ui, 1.8)});
    check_throws<MeasureError>([&] { rudi::sampling_phases(clock, 0.9, t_wake, ui, 0.0, 0.5, {127}); },
                               "no rising clock edge within one UI of bit 127", "stopped clock");
}

// Command-line cases

void tool_words_small()
{
    ToolRun run = tool.run("words --clock " + cases_dir + "clock_small.txt --data " + cases_dir +
                           "data_small.txt --bits-per-word 2 --out " + work_dir + "small_bits.txt");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    check(run.out == "words = 2\n", "stdout '" + run.out + "'");
    check(read_text(work_dir + "small_bits.txt") == "1001\n", "bits " + read_text(work_dir + "small_bits.txt"));
}

void tool_align()
{
    std::vector<int> sent = sent_stream(160);
    std::vector<int> received = delayed_stream(sent, -23, 120);
    received[60 - 23] ^= 1;
    received[101 - 23] ^= 1;
    write_text(work_dir + "align_sent.txt", bit_text(sent));
    write_text(work_dir + "align_received.txt", bit_text(received));
    ToolRun run = tool.run("align --sent " + work_dir + "align_sent.txt --received " + work_dir +
                           "align_received.txt --first 40 --last 127 --invert-check");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check_near(figure(table, "bits_matched"), 86, 0, "bits_matched");
    check_near(figure(table, "bits_compared"), 88, 0, "bits_compared");
    check_near(figure(table, "latency_bits"), -23, 0, "latency_bits");
    check_near(figure(table, "first_good_ui"), 102, 0, "first_good_ui");
    check_near(figure(table, "bit_errors"), 2, 0, "bit_errors");
    check(figure(table, "inverted_matches") < 70, "inverted_matches too high");

    write_text(work_dir + "align_short.txt", bit_text(delayed_stream(sent, -23, 80)));
    tool.check_fails("align --sent " + work_dir + "align_sent.txt --received " + work_dir +
                         "align_short.txt --first 40 --last 127",
                     3, "bit 127 was not captured");
}

// Half of 1.8 V is mid-edge, and a full-swing threshold would read 20 ps late
void tool_phase()
{
    const double delay = 3.3e-9;
    double first_edge = t_wake + delay + 0.5 * ui - 0.05 * ui;
    std::vector<double> time = time_axis(100e-9, 2e-12);
    std::vector<std::vector<double>> clocks;
    for (int k = 0; k < 4; ++k) {
        std::vector<double> rises;
        for (int m = 0; m < 40; ++m)
            rises.push_back(first_edge + (k + 4 * m) * ui);
        clocks.push_back(clock_levels(time, rises, 2 * ui, 1.8));
    }
    write_wave(work_dir + "phase_clocks.txt", make_wave(time, clocks));
    ToolRun run = tool.run("phase --clock " + work_dir + "phase_clocks.txt --t-wake 20e-9 --ui 5e-10 --delay 3.3e-9"
                           " --centre 0.5 --bits 40,127");
    check(run.status == 0, "exit " + std::to_string(run.status) + ": " + run.err);
    auto table = figures(run.out);
    check_near(figure(table, "sampling_phase_bit40_ui"), -0.05, 1e-4, "sampling_phase_bit40_ui");
    check_near(figure(table, "sampling_phase_bit127_ui"), -0.05, 1e-4, "sampling_phase_bit127_ui");
}

void tool_bad_inputs()
{
    const std::string clock = " --clock " + cases_dir + "clock_small.txt";
    const std::vector<std::pair<std::string, int>> files = {
        {"bad_token.txt:3:", 1},          {"bad_nan.txt:3:", 1},  {"bad_ragged.txt:3:", 2},
        {"bad_time_order.txt:3:", 1},     {"empty.txt", 1},       {"bad_time_columns.txt:2:", 2},
    };
    for (const auto& file : files) {
        std::string name = file.first.substr(0, file.first.find(':'));
        tool.check_fails("words" + clock + " --data " + cases_dir + name + " --bits-per-word " +
                             std::to_string(file.second),
                         2, file.first);
    }
    tool.check_fails("words --clock " + cases_dir + "no_such_clock.txt --data " + cases_dir + "data_small.txt", 2,
                     "no_such_clock.txt");
    tool.check_fails("words" + clock + " --data " + cases_dir + "data_small.txt", 2, "8 vectors expected, found 2");
    tool.check_fails("align --sent " + cases_dir + "bad_bits.txt --received " + cases_dir +
                         "bad_bits.txt --first 0 --last 3",
                     2, "bad_bits.txt:2:");
    tool.check_fails("eye --wave " + cases_dir + "bad_odd_columns.txt --sent " + cases_dir +
                         "bad_bits.txt --t-wake 0 --ui 5e-10 --first 0 --last 1",
                     2, "bad_odd_columns.txt:1:");
    tool.check_fails("phase --clock " + cases_dir + "clock_small.txt --t-wake 0 --ui 5e-10 --delay 0"
                                                    " --centre 0.5 --bits 40,x",
                     2, "'x' is not an integer");
    tool.check_fails("align --sent x --received y --first 40 --last 127 --latency 3", 2, "unknown option --latency");
    tool.check_fails("eye --wave " + cases_dir + "two_vectors.txt --t-wake 0", 2, "--sent is required");
}

}  // namespace

int main()
{
    const std::vector<Case> cases = {
        {"read_two_vectors", read_two_vectors},
        {"read_garbled_files", read_garbled_files},
        {"read_wrong_vector_count", read_wrong_vector_count},
        {"read_bits_files", read_bits_files},
        {"words_small_files", words_small_files},
        {"words_rising_edge_only", words_rising_edge_only},
        {"words_start_high", words_start_high},
        {"words_default_threshold", words_default_threshold},
        {"words_interpolated_at_edge", words_interpolated_at_edge},
        {"words_data_too_short", words_data_too_short},
        {"align_two_flips", align_two_flips},
        {"align_positive_latency", align_positive_latency},
        {"align_first_good", align_first_good},
        {"align_not_captured", align_not_captured},
        {"align_sent_too_short", align_sent_too_short},
        {"align_tie_smallest_offset", align_tie_smallest_offset},
        {"align_inverted", align_inverted},
        {"eye_known_opening", eye_known_opening},
        {"eye_sparse_points", eye_sparse_points},
        {"eye_narrow_dip", eye_narrow_dip},
        {"eye_long_tail", eye_long_tail},
        {"eye_inverted_closed", eye_inverted_closed},
        {"eye_offset_closed_at_zero", eye_offset_closed_at_zero},
        {"eye_best_phase_both_ways", eye_best_phase_both_ways},
        {"eye_wraps_at_boundary", eye_wraps_at_boundary},
        {"eye_wave_too_short", eye_wave_too_short},
        {"eye_tool_end_to_end", eye_tool_end_to_end},
        {"phase_late_and_drifting", phase_late_and_drifting},
        {"phase_nearest_edge", phase_nearest_edge},
        {"phase_rising_edge_only", phase_rising_edge_only},
        {"phase_no_edge", phase_no_edge},
        {"tool_words_small", tool_words_small},
        {"tool_align", tool_align},
        {"tool_phase", tool_phase},
        {"tool_bad_inputs", tool_bad_inputs},
    };

    std::filesystem::create_directories(work_dir);
    return run_cases(cases, listed_misses("tests/known_misses.txt"));
}
