// Link model parameters
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace rudi {

constexpr int start_cycle_count = 40;

// Response at the slicer inputs to one transmitted 1 amid steady 0s
struct PulseResponse {
    double t0 = 0.0;
    double step = 0.0;
    std::vector<double> samples;

    double at(double time) const;
    double end() const { return t0 + step * (static_cast<double>(samples.size()) - 1.0); }
};

struct LinkParams {
    std::string source;
    std::string corner;
    double vdd = 0.0;
    double temp = 0.0;
    double ui = 0.0;

    std::map<std::pair<std::string, int>, PulseResponse> pulses;
    std::map<std::pair<std::string, int>, double> baselines;

    double slicer_offset_sigma = 0.0;
    double slicer_trim_step = 0.0;
    double slicer_trim_range = 0.0;
    double slicer_noise_rms = 0.0;
    double ctle_offset_sigma = 0.0;

    std::map<int, std::map<int, double>> dco;
    double dco_supply_ppm_per_mv = 0.0;
    double dco_temp_ppm_per_c = 0.0;

    std::map<std::pair<std::string, int>, std::map<int, double>> start_latencies;
    std::map<std::pair<std::string, int>, double> start_crossings;
    std::map<std::pair<std::string, int>, double> ctle_delays;
    double start_slope_ps_per_c = 0.0;
    std::vector<double> start_cycles;

    double power_active = 0.0;
    double power_sleep = 0.0;
    double warmup = 0.0;

    // False for a file read for a frequency-only training without the start path's records
    bool start_records = true;

    // False for a file without the supply and temperature slopes, which serves the corner's own supply and
    // temperature only
    bool drift_records = true;

    // Lookups; each throws InputError naming the record that is missing
    const PulseResponse& pulse(const std::string& channel, int ctle_code) const;
    double baseline(const std::string& channel, int ctle_code) const;
    std::vector<int> ctle_codes(const std::string& channel) const;
    double dco_hz(int band, int code) const;
    double start_latency(const std::string& channel, int ctle_code, int sd_code) const;
    double start_crossing(const std::string& channel, int ctle_code) const;

    // Zero for a code without a start latency, which the lane can't train on and the model only ranks by its eye
    double ctle_delay(const std::string& channel, int ctle_code) const;
};

// A frequency-only training reads a file from before the start-path run, which may lack the start path's records
// and the power and warm-up records. A file that holds any start record must hold all of them.
enum class ParamsUse { full, frequency_only };
LinkParams read_link_params(const std::string& path, ParamsUse use = ParamsUse::full);

}  // namespace rudi
