// RUDI lane measurements
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace rudi {

// A file or an argument that can't be used (exit code 2)
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Good input from which the figure can't be made (exit code 3)
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Time axis and vectors of one wrdata file
struct Waveform {
    std::string source;
    std::vector<double> time;
    std::vector<std::vector<double>> vectors;

    double max_value() const;
};

// File input and output
Waveform read_wrdata(const std::string& path, int expected_vectors = 0);
std::vector<int> read_bits(const std::string& path);
void write_bits(const std::string& path, const std::vector<int>& bits);

// Waveform helpers
double value_at(const std::vector<double>& time, const std::vector<double>& value, double instant);
std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                     double threshold);

// Bits of the retimer outputs at each rising clock edge
std::vector<int> extract_words(const Waveform& clock, const Waveform& data, double threshold,
                               int bits_per_word);

// Received bits against sent bits
struct Alignment {
    int latency_bits = 0;
    int bits_matched = 0;
    int bits_compared = 0;
    int first_good_ui = 0;
    int bit_errors = 0;
};

Alignment align_bits(const std::vector<int>& sent, const std::vector<int>& received, int first, int last,
                     int max_offset);
int best_inverted_matches(const std::vector<int>& sent, const std::vector<int>& received, int first, int last,
                          int max_offset);

// Eye at the slicer inputs
struct EyeSettings {
    double t_wake = 0.0;
    double ui = 5e-10;
    int first = 40;
    int last = 127;
    int bins = 100;
    double max_delay_ui = 40.0;
};

struct Eye {
    double height = 0.0;
    double width_ui = 0.0;
    double centre_ui = 0.0;
    double delay = 0.0;
    double best_phase_ui = 0.0;
    int bits = 0;
    std::vector<double> low_one;
    std::vector<double> high_zero;
};

double find_eye_delay(const Waveform& wave, const std::vector<int>& sent, const EyeSettings& settings);
Eye eye_at_delay(const Waveform& wave, const std::vector<int>& sent, const EyeSettings& settings, double delay);
Eye measure_eye(const Waveform& wave, const std::vector<int>& sent, const EyeSettings& settings);

// Sampling phase of the data-slicer clocks, in UI, positive when late
std::vector<double> sampling_phases(const Waveform& clocks, double threshold, double t_wake, double ui,
                                    double delay, double centre_ui, const std::vector<int>& bits);

}  // namespace rudi
