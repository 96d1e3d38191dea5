// Model against the transistor lane
#include "lane_compare.h"

#include "measure.h"

#include <algorithm>
#include <cmath>
#include <string>

namespace rudi {

namespace {

void check_finite(double value, const std::string& name)
{
    if (!std::isfinite(value))
        throw InputError(name + " is not a finite number");
}

}  // namespace

ModelError compare_with_lane(const EyeSummary& model, const EyeSummary& lane)
{
    for (const EyeSummary* eye : {&model, &lane}) {
        std::string owner = eye == &model ? "model" : "lane";
        check_finite(eye->height, owner + " eye height");
        check_finite(eye->width_ui, owner + " eye width");
        for (double phase : eye->phases_ui)
            check_finite(phase, owner + " sampling phase");
    }
    if (model.phases_ui.empty() || model.phases_ui.size() != lane.phases_ui.size())
        throw InputError("model and lane need the same number of sampling phases, at least one");

    // The error is relative to the lane, so its eye must be open
    if (!(lane.height > 0.0) || !(lane.width_ui > 0.0))
        throw MeasureError("the lane eye is closed, so no error can be given against it");

    ModelError error;
    error.height_pct = 100.0 * std::fabs(model.height - lane.height) / lane.height;
    error.width_pct = 100.0 * std::fabs(model.width_ui - lane.width_ui) / lane.width_ui;
    for (size_t k = 0; k < lane.phases_ui.size(); ++k) {
        double difference = std::fabs(model.phases_ui[k] - lane.phases_ui[k]);
        if (k == 0 || difference > error.phase_ui) {
            error.phase_ui = difference;
            error.phase_index = static_cast<int>(k);
        }
    }
    return error;
}

WakeArrival wake_arrival(const Waveform& wave, int pad_vector, double idle_end, double rise_fraction,
                         const std::vector<int>& swing_vectors)
{
    int count = static_cast<int>(wave.vectors.size());
    for (int vector : swing_vectors)
        if (vector < 0 || vector >= count)
            throw InputError("vector " + std::to_string(vector) + " is not in " + wave.source);
    if (pad_vector < 0 || pad_vector >= count)
        throw InputError("vector " + std::to_string(pad_vector) + " is not in " + wave.source);
    if (!(rise_fraction > 0.0))
        throw InputError("the rise fraction must be positive");

    // Level at the end of the idle line, then the first sample clearly above it
    const std::vector<double>& pad = wave.vectors[static_cast<size_t>(pad_vector)];
    double level = value_at(wave.time, pad, idle_end);
    double threshold = level + rise_fraction * std::fabs(level);
    WakeArrival result;
    bool found = false;
    for (size_t i = 0; i < wave.time.size(); ++i) {
        if (wave.time[i] > idle_end && pad[i] > threshold) {
            result.time = wave.time[i];
            found = true;
            break;
        }
    }
    if (!found)
        throw MeasureError("the wake edge never reaches the receiver in " + wave.source);

    for (int vector : swing_vectors) {
        const std::vector<double>& values = wave.vectors[static_cast<size_t>(vector)];
        double low = values[0];
        double high = values[0];
        for (size_t i = 0; i < wave.time.size() && wave.time[i] <= result.time; ++i) {
            low = std::min(low, values[i]);
            high = std::max(high, values[i]);
        }
        result.swings.push_back(high - low);
    }
    return result;
}

Waveform linear_wave(const Pulse& pulse, double baseline, const std::vector<int>& sent, double t_wake, double ui,
                     double from, double to)
{
    if (pulse.values.size() < 2 || !(pulse.step > 0.0))
        throw InputError("the pulse needs at least two samples and a positive step");
    if (!(ui > 0.0) || !(to > from))
        throw InputError("the linear wave needs a positive UI and a window that ends after it starts");

    // Sample on the model's grid, a hundredth of a UI from the wake edge
    double step = ui / 100.0;
    double pulse_end = pulse.time(pulse.values.size() - 1);
    long first = static_cast<long>(std::ceil((from - t_wake) / step));
    long last = static_cast<long>(std::floor((to - t_wake) / step));
    Waveform wave;
    wave.source = "linear wave";
    wave.vectors.assign(1, {});
    for (long k = first; k <= last; ++k) {
        double since = static_cast<double>(k) * step;
        double value = baseline;
        long newest = std::min(static_cast<long>(std::floor((since - pulse.t0) / ui)),
                               static_cast<long>(sent.size()) - 1);
        long oldest = std::max(0L, static_cast<long>(std::ceil((since - pulse_end) / ui)));
        for (long n = oldest; n <= newest; ++n)
            if (sent[static_cast<size_t>(n)])
                value += pulse.at(since - static_cast<double>(n) * ui);
        wave.time.push_back(t_wake + since);
        wave.vectors[0].push_back(value);
    }
    if (wave.time.size() < 2)
        throw InputError("the linear wave window holds under two samples");
    return wave;
}

EyeShift eye_shift(const Waveform& transient, const Pulse& pulse, double baseline, const std::vector<int>& sent,
                   const EyeSettings& settings)
{
    if (transient.vectors.size() != 1 || transient.time.size() < 2)
        throw InputError(transient.source + ": the slicer input needs exactly one vector and two samples");

    EyeShift result;
    result.transient = measure_eye(transient, sent, settings);
    Waveform linear = linear_wave(pulse, baseline, sent, settings.t_wake, settings.ui, transient.time.front(),
                                  transient.time.back());
    result.linear = measure_eye(linear, sent, settings);
    auto centre = [&settings](const Eye& eye) { return eye.delay + eye.centre_ui * settings.ui; };
    result.shift = centre(result.transient) - centre(result.linear);
    return result;
}

}  // namespace rudi
