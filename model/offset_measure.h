// Slicer offset measurements
#pragma once

#include "measure.h"

#include <string>
#include <vector>

namespace rudi {

// One decision of a slicer at a rising clock edge
struct Decision {
    double time = 0.0;
    double input = 0.0;
    int value = 0;
    int trim = 0;
    int phase = -1;
};

struct DecisionSettings {
    double threshold = 0.0;
    double input_lead = 50e-12;
    double read_delay = 1e-9;
    int skip = 1;
};

// Decisions of a record with the vectors clk, input, q, and optionally phase and trim5 to trim0
std::vector<Decision> record_decisions(const Waveform& record, const DecisionSettings& settings);

// Decisions of a clock and a q file, with the input a straight ramp from..to over 0..tstop
std::vector<Decision> ramp_decisions(const Waveform& clock, const Waveform& q, double from, double to, double tstop,
                                     const DecisionSettings& settings);

// Input at which the decisions change sign
struct ThresholdSettings {
    double guard = 0.5e-3;
    double max_gap = 0.6e-3;
};

struct Threshold {
    double lowest_one = 0.0;
    double highest_zero = 0.0;
    double centre = 0.0;
    double offset = 0.0;
    double memory = 0.0;
    int decisions = 0;
};

Threshold find_threshold(const std::vector<Decision>& decisions, const ThresholdSettings& settings);

// The offset calibration replayed on its zero-input search
struct Calibration {
    int trim = 0;
    bool out_of_range = false;
    int steps = 0;
};

int majority_sign(const std::vector<Decision>& decisions);
Calibration replay_calibration(const std::vector<Decision>& search, int per_step);

// Raw and trimmed offset of one slicer from a slicer_offset record
struct SlicerOffset {
    Threshold raw;
    Threshold trimmed;
    Calibration calibration;
    int decisions = 0;
};

SlicerOffset measure_slicer_offset(const std::vector<Decision>& decisions, int per_step,
                                   const ThresholdSettings& settings);

// The calibration alone, with the mean input over its search
struct SearchResult {
    Calibration calibration;
    double input_mean = 0.0;
    int decisions = 0;
};

SearchResult measure_search(const std::vector<Decision>& decisions, int per_step);

// Thresholds at trims 0, +31 and -31: mean step and the smaller reach of full scale
struct TrimSpan {
    Threshold at_zero;
    Threshold at_positive;
    Threshold at_negative;
    double step = 0.0;
    double range = 0.0;
};

TrimSpan trim_span(const std::vector<Decision>& decisions, const ThresholdSettings& settings);

// Trim that cancels the offset, from thresholds at trim zero and one other trim
struct TrimChoice {
    double offset = 0.0;
    double step = 0.0;
    int trim = 0;
};

TrimChoice choose_trim(const Threshold& at_zero, const Threshold& at_other, int other_trim);

// Decision time for small inputs, from records with the vectors clk, input, q, outp and outn
struct DecisionTimeSettings {
    DecisionSettings decision;
    double smallest = 0.9e-3;
    double largest = 1.1e-3;
};

struct DecisionTime {
    double rise = 0.0;
    double fall = 0.0;
    double resolve = 0.0;
    int decisions = 0;
    int reversals = 0;
};

DecisionTime decision_time(const std::vector<Waveform>& records, const DecisionTimeSettings& settings);

// Mean, sample sigma and largest magnitude of a list of values
struct Statistics {
    int count = 0;
    double mean = 0.0;
    double sigma = 0.0;
    double worst = 0.0;
};

std::vector<double> read_values(const std::string& path);
Statistics summarise(const std::vector<double>& values);

}  // namespace rudi
