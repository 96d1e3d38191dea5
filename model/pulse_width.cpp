// RUDI clock pulse widths
#include "pulse_width.h"

#include "measure.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace rudi {

namespace {

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

std::string time_text(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", seconds);
    return text;
}

double crossing_time(double t0, double v0, double t1, double v1, double level)
{
    return v1 == v0 ? t1 : t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

}  // namespace

PulseWidths pulse_widths(const std::vector<double>& time, const std::vector<double>& value, double supply,
                         double from, double to, const PulseLevels& levels)
{
    if (time.size() != value.size() || time.size() < 2)
        throw InputError("a clock needs at least two samples and one value a sample");
    if (!(supply > 0.0) || !std::isfinite(supply))
        throw InputError("the supply must be a positive voltage");
    if (!(to > from))
        throw InputError("the window must end after it begins");
    if (!(levels.low < levels.mid && levels.mid < levels.high))
        throw InputError("the switching levels must rise from low to high");
    double low = levels.low * supply;
    double mid = levels.mid * supply;
    double high = levels.high * supply;

    // settled state at the first sample
    int state = value.front() >= mid ? 1 : 0;
    bool away = value.front() > low && value.front() < high;
    double mid_crossing = 0.0;
    bool have_crossing = false;
    double last_edge = 0.0;
    bool have_edge = false;
    std::vector<double> highs;
    std::vector<double> lows;
    PulseWidths result;
    result.narrowest_high = result.narrowest_low = INFINITY;

    // walk the samples with hysteresis between the low and high levels
    for (size_t i = 1; i < time.size(); ++i) {
        double t0 = time[i - 1], v0 = value[i - 1], t1 = time[i], v1 = value[i];
        if (t1 < t0)
            throw InputError("time runs backwards at sample " + std::to_string(i));
        bool rising_mid = v0 < mid && v1 >= mid;
        bool falling_mid = v0 >= mid && v1 < mid;
        if ((state == 0 && rising_mid) || (state == 1 && falling_mid)) {
            mid_crossing = crossing_time(t0, v0, t1, v1, mid);
            have_crossing = true;
        }
        if (state == 0 && v1 > low)
            away = true;
        if (state == 1 && v1 < high)
            away = true;

        bool switched = (state == 0 && v1 >= high) || (state == 1 && v1 <= low);
        bool returned = away && ((state == 0 && v1 <= low) || (state == 1 && v1 >= high));
        if (switched) {
            double edge = have_crossing ? mid_crossing : t1;
            if (have_edge && last_edge >= from && edge <= to) {
                double width = edge - last_edge;
                std::vector<double>& list = state == 1 ? highs : lows;
                list.push_back(width);
                if (state == 1 && width < result.narrowest_high) {
                    result.narrowest_high = width;
                    result.narrowest_high_at = last_edge;
                }
                if (state == 0 && width < result.narrowest_low) {
                    result.narrowest_low = width;
                    result.narrowest_low_at = last_edge;
                }
            }
            last_edge = edge;
            have_edge = true;
            state = 1 - state;
            away = false;
            have_crossing = false;
        } else if (returned) {
            if (t1 >= from && t1 <= to)
                ++result.runts;
            away = false;
            have_crossing = false;
        }
    }

    result.high_pulses = static_cast<int>(highs.size());
    result.low_pulses = static_cast<int>(lows.size());
    result.final_level = state;
    if (highs.empty() || lows.empty())
        throw MeasureError("no complete high and low pulse between " + std::to_string(from) + " and " +
                           std::to_string(to) + " s");
    result.median_high = median(highs);
    result.median_low = median(lows);
    return result;
}

PulseWorst worst_pulses(const std::vector<PulseWidths>& clocks, const std::vector<double>& half_periods)
{
    if (clocks.empty())
        throw InputError("no clock to judge");
    if (!half_periods.empty() && half_periods.size() != clocks.size())
        throw InputError(std::to_string(half_periods.size()) + " half periods for " + std::to_string(clocks.size()) +
                         " clocks");
    for (double half : half_periods)
        if (!(half > 0.0) || !std::isfinite(half))
            throw InputError("a nominal half period must be a positive time");
    PulseWorst worst;
    worst.narrowest = worst.ratio = INFINITY;
    if (!half_periods.empty())
        worst.nominal_ratio = INFINITY;
    bool ends_high = false;
    bool ends_low = false;
    for (size_t i = 0; i < clocks.size(); ++i) {
        const PulseWidths& clock = clocks[i];
        double narrowest = std::min(clock.narrowest_high, clock.narrowest_low);
        double ratio = std::min(clock.narrowest_high / clock.median_high, clock.narrowest_low / clock.median_low);
        if (narrowest < worst.narrowest) {
            worst.narrowest = narrowest;
            worst.narrowest_item = static_cast<int>(i);
        }
        if (ratio < worst.ratio) {
            worst.ratio = ratio;
            worst.ratio_item = static_cast<int>(i);
        }
        if (!half_periods.empty() && narrowest / half_periods[i] < worst.nominal_ratio) {
            worst.nominal_ratio = narrowest / half_periods[i];
            worst.nominal_item = static_cast<int>(i);
        }
        worst.runts += clock.runts;
        (clock.final_level ? ends_high : ends_low) = true;
    }
    worst.final_levels = ends_high + ends_low;
    return worst;
}

std::vector<int> levels_at(const std::vector<double>& time, const std::vector<double>& value, double supply,
                           const std::vector<double>& instants, const PulseLevels& levels)
{
    if (time.size() != value.size() || time.size() < 2)
        throw InputError("a clock needs at least two samples and one value a sample");
    if (!(supply > 0.0) || !std::isfinite(supply))
        throw InputError("the supply must be a positive voltage");
    std::vector<int> result;
    for (double instant : instants) {
        if (!(instant >= time.front() && instant <= time.back()))
            throw InputError("instant " + time_text(instant) + " s lies outside the wave");
        size_t i = std::upper_bound(time.begin(), time.end(), instant) - time.begin();
        i = std::min(std::max<size_t>(i, 1), time.size() - 1);
        double span = time[i] - time[i - 1];
        double v = span > 0.0 ? value[i - 1] + (value[i] - value[i - 1]) * (instant - time[i - 1]) / span : value[i];
        if (v >= levels.high * supply)
            result.push_back(1);
        else if (v <= levels.low * supply)
            result.push_back(0);
        else
            throw MeasureError("the clock is between its switching levels at " + time_text(instant) + " s");
    }
    return result;
}

}  // namespace rudi
