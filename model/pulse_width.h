// RUDI clock pulse widths
#pragma once

#include <vector>

namespace rudi {

// Switching levels of a logic clock, as fractions of the supply
struct PulseLevels {
    double low = 0.3;
    double mid = 0.5;
    double high = 0.7;
};

// Complete pulses inside a window, widths at the mid level
struct PulseWidths {
    int high_pulses = 0;
    int low_pulses = 0;
    double narrowest_high = 0.0;
    double narrowest_high_at = 0.0;
    double narrowest_low = 0.0;
    double narrowest_low_at = 0.0;
    double median_high = 0.0;
    double median_low = 0.0;
    int runts = 0;          // excursions past one level that turn back before the other
    int final_level = 0;    // 1 when the clock ends high
};

PulseWidths pulse_widths(const std::vector<double>& time, const std::vector<double>& value, double supply,
                         double from, double to, const PulseLevels& levels = PulseLevels());

// Worst over several clocks: the narrowest pulse, and the narrowest against its own clock's median
struct PulseWorst {
    double narrowest = 0.0;
    int narrowest_item = -1;
    double ratio = 0.0;
    int ratio_item = -1;
    double nominal_ratio = 0.0;  // narrowest against its clock's nominal half period, when given
    int nominal_item = -1;
    int runts = 0;
    int final_levels = 0;  // distinct end levels, 1 when every clock ends alike
};

// half_periods holds one nominal half period a clock, or nothing
PulseWorst worst_pulses(const std::vector<PulseWidths>& clocks, const std::vector<double>& half_periods = {});

// Settled logic level (0 or 1) of a clock at each instant
std::vector<int> levels_at(const std::vector<double>& time, const std::vector<double>& value, double supply,
                           const std::vector<double>& instants, const PulseLevels& levels = PulseLevels());

}  // namespace rudi
