// Eye and sampling phase of the link model
#include "link_eye.h"

#include "link_channel.h"
#include "link_dco.h"

#include <cmath>

namespace rudi {

namespace {

constexpr int points_per_ui = 100;
constexpr double clock_edge = 2e-12;

}  // namespace

Waveform model_wave(const LinkParams& params, const std::string& channel, int ctle_code, int bits)
{
    Channel line(params, channel);
    line.add_burst(0.0, bits, 0.0);
    double step = params.ui / points_per_ui;
    long first = -2 * points_per_ui;
    long last = static_cast<long>(bits + 40) * points_per_ui;

    Waveform wave;
    wave.source = "model " + channel + " code " + std::to_string(ctle_code);
    wave.vectors.assign(1, {});
    for (long k = first; k <= last; ++k) {
        double time = static_cast<double>(k) * step;
        wave.time.push_back(time);
        wave.vectors[0].push_back(line.value(time, ctle_code));
    }
    return wave;
}

EyeSettings model_eye_settings(const LinkParams& params)
{
    EyeSettings settings;
    settings.t_wake = 0.0;
    settings.ui = params.ui;
    settings.first = 40;
    settings.last = 127;
    settings.bins = 100;
    settings.max_delay_ui = 16.0;
    return settings;
}

Eye model_eye(const LinkParams& params, const std::string& channel, int ctle_code, const EyeSettings& settings)
{
    // Send as many bits as the lane deck, 40 past the last judged one
    int bits = settings.last + 40;
    Waveform wave = model_wave(params, channel, ctle_code, bits);
    return measure_eye(wave, burst_pattern(bits), settings);
}

CodeChoice best_ctle_code(const LinkParams& params, const std::string& channel, const EyeSettings& settings,
                          bool trainable)
{
    CodeChoice choice;
    bool any = false;
    for (int code : params.ctle_codes(channel)) {
        Eye eye = model_eye(params, channel, code, settings);
        choice.eyes.emplace_back(code, eye);
        if (trainable && !params.start_latencies.count({channel, code})) {
            choice.skipped.push_back(code);
            continue;
        }
        bool better = eye.height > choice.eye.height ||
                      (eye.height == choice.eye.height && eye.width_ui > choice.eye.width_ui);
        if (!any || better) {
            choice.ctle_code = code;
            choice.eye = eye;
            any = true;
        }
    }
    if (!any)
        throw MeasureError(params.source + ": no CTLE code of channel " + channel + " has a start_latency record");
    return choice;
}

double first_detection(const Waveform& wave)
{
    const auto& time = wave.time;
    const auto& value = wave.vectors.at(0);
    for (size_t k = 1; k < time.size(); ++k) {
        if (time[k] < 0.0 || value[k] < 0.0)
            continue;
        if (value[k - 1] >= 0.0 || time[k - 1] < 0.0)
            return time[k];
        return time[k - 1] + (time[k] - time[k - 1]) * (-value[k - 1]) / (value[k] - value[k - 1]);
    }
    throw MeasureError(wave.source + ": the slicer inputs never reach zero after the wake edge");
}

Waveform model_clocks(const LinkParams& params, const std::string& channel, const LinkCodes& codes, double vdd,
                      double temp, double detection, double end)
{
    double hz = dco_frequency(params, codes.dco_band, codes.dco_code, vdd, temp);
    double start = detection + start_delay(params, channel, codes.ctle_code, codes.sd_code, temp);

    // Eighth m raises ck_d(m/2 mod 4) for even m; each data clock is high for half a period
    auto level = [](long eighth, int clock) {
        long since = eighth - 2 * clock;
        return since >= 0 && since % 8 < 4 ? 1.0 : 0.0;
    };

    Waveform clocks;
    clocks.source = "model ring";
    clocks.vectors.assign(4, {});
    auto add = [&](double time, long eighth) {
        clocks.time.push_back(time);
        for (int clock = 0; clock < 4; ++clock)
            clocks.vectors[static_cast<size_t>(clock)].push_back(level(eighth, clock));
    };
    add(std::min(0.0, start) - 1e-9, -1);

    Ring ring(params);
    ring.start(start);
    double time = start;
    for (long eighth = 0; time <= end; ++eighth) {
        add(time - clock_edge, eighth - 1);
        add(time + clock_edge, eighth);
        time = ring.next_event(hz);
        ring.reach_event(time);
    }
    return clocks;
}

}  // namespace rudi
