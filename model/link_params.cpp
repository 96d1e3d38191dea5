// Link model parameter file
#include "link_params.h"

#include "measure.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace rudi {

namespace {

std::string code_name(const std::string& channel, int code)
{
    return channel + " code " + std::to_string(code);
}

// Linear in code between the nearest points, straight on past the ends
double interpolate(const std::map<int, double>& points, int code, const std::string& what)
{
    auto exact = points.find(code);
    if (exact != points.end())
        return exact->second;
    if (points.size() < 2)
        throw InputError(what + ": one point only, at code " + std::to_string(points.begin()->first) +
                         ", so code " + std::to_string(code) + " can't be interpolated");

    auto upper = points.upper_bound(code);
    if (upper == points.begin())
        ++upper;
    if (upper == points.end())
        --upper;
    auto lower = std::prev(upper);
    double fraction = static_cast<double>(code - lower->first) / (upper->first - lower->first);
    return lower->second + fraction * (upper->second - lower->second);
}

class RecordReader {
public:
    RecordReader(const std::string& path, int line, std::vector<std::string> words)
        : path_(path), line_(line), words_(std::move(words))
    {
    }

    [[noreturn]] void fail(const std::string& message) const
    {
        throw InputError(path_ + ":" + std::to_string(line_) + ": " + message);
    }

    const std::string& keyword() const { return words_[0]; }
    size_t count() const { return words_.size() - 1; }

    void expect(size_t fields) const
    {
        if (count() != fields)
            fail(keyword() + " takes " + std::to_string(fields) + " fields, found " + std::to_string(count()));
    }

    const std::string& text(size_t index) const { return words_.at(index + 1); }

    double number(size_t index) const
    {
        const std::string& token = text(index);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(token.c_str(), &end);
        // An underflow reads as the nearest tiny number, an overflow fails
        bool overflow = errno == ERANGE && std::fabs(value) > 1.0;
        if (token.empty() || *end != '\0' || overflow || !std::isfinite(value))
            fail(keyword() + ": '" + token + "' is not a finite number");
        return value;
    }

    int integer(size_t index, int lowest, int highest) const
    {
        const std::string& token = text(index);
        errno = 0;
        char* end = nullptr;
        long value = std::strtol(token.c_str(), &end, 10);
        if (token.empty() || *end != '\0' || errno == ERANGE)
            fail(keyword() + ": '" + token + "' is not an integer");
        if (value < lowest || value > highest)
            fail(keyword() + ": " + token + " lies outside " + std::to_string(lowest) + ".." +
                 std::to_string(highest));
        return static_cast<int>(value);
    }

    double positive(size_t index) const
    {
        double value = number(index);
        if (!(value > 0.0))
            fail(keyword() + " must be positive, found " + text(index));
        return value;
    }

    double non_negative(size_t index) const
    {
        double value = number(index);
        if (value < 0.0)
            fail(keyword() + " must not be negative, found " + text(index));
        return value;
    }

private:
    std::string path_;
    int line_;
    std::vector<std::string> words_;
};

}  // namespace

double PulseResponse::at(double time) const
{
    double position = (time - t0) / step;
    if (position < 0.0 || position > static_cast<double>(samples.size()) - 1.0)
        return 0.0;
    size_t index = static_cast<size_t>(position);
    if (index + 1 >= samples.size())
        return samples.back();
    double fraction = position - static_cast<double>(index);
    return samples[index] + fraction * (samples[index + 1] - samples[index]);
}

const PulseResponse& LinkParams::pulse(const std::string& channel, int ctle_code) const
{
    auto found = pulses.find({channel, ctle_code});
    if (found == pulses.end())
        throw InputError(source + ": no pulse record for " + code_name(channel, ctle_code));
    return found->second;
}

double LinkParams::baseline(const std::string& channel, int ctle_code) const
{
    auto found = baselines.find({channel, ctle_code});
    if (found == baselines.end())
        throw InputError(source + ": no baseline record for " + code_name(channel, ctle_code));
    return found->second;
}

std::vector<int> LinkParams::ctle_codes(const std::string& channel) const
{
    std::vector<int> codes;
    for (const auto& entry : pulses)
        if (entry.first.first == channel)
            codes.push_back(entry.first.second);
    if (codes.empty())
        throw InputError(source + ": no pulse record for channel " + channel);
    return codes;
}

double LinkParams::dco_hz(int band, int code) const
{
    auto found = dco.find(band);
    if (found == dco.end())
        throw InputError(source + ": no dco record for band " + std::to_string(band));
    double hz = interpolate(found->second, code, source + ": dco band " + std::to_string(band));
    if (!(hz > 0.0))
        throw InputError(source + ": dco band " + std::to_string(band) + " extrapolates to " +
                         std::to_string(hz) + " Hz at code " + std::to_string(code));
    return hz;
}

double LinkParams::start_latency(const std::string& channel, int ctle_code, int sd_code) const
{
    auto found = start_latencies.find({channel, ctle_code});
    if (found == start_latencies.end())
        throw InputError(source + ": no start_latency record for " + code_name(channel, ctle_code));
    return interpolate(found->second, sd_code, source + ": start_latency of " + code_name(channel, ctle_code));
}

double LinkParams::start_crossing(const std::string& channel, int ctle_code) const
{
    auto found = start_crossings.find({channel, ctle_code});
    if (found == start_crossings.end())
        throw InputError(source + ": no start_crossing record for " + code_name(channel, ctle_code));
    return found->second;
}

double LinkParams::ctle_delay(const std::string& channel, int ctle_code) const
{
    auto found = ctle_delays.find({channel, ctle_code});
    if (found != ctle_delays.end())
        return found->second;
    if (start_latencies.count({channel, ctle_code}))
        throw InputError(source + ": no ctle_delay record for " + code_name(channel, ctle_code));
    return 0.0;
}

LinkParams read_link_params(const std::string& path, ParamsUse use)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot be opened");

    LinkParams params;
    params.source = path;
    params.start_cycles.assign(start_cycle_count, 0.0);
    std::set<std::string> seen;
    std::set<int> cycles_seen;

    // Scalar records, each exactly once
    std::map<std::string, std::function<void(const RecordReader&)>> scalars = {
        {"corner", [&](const RecordReader& r) { r.expect(1); params.corner = r.text(0); }},
        {"vdd", [&](const RecordReader& r) { r.expect(1); params.vdd = r.positive(0); }},
        {"temp", [&](const RecordReader& r) { r.expect(1); params.temp = r.number(0); }},
        {"ui", [&](const RecordReader& r) { r.expect(1); params.ui = r.positive(0); }},
        {"slicer_offset_sigma", [&](const RecordReader& r) { r.expect(1); params.slicer_offset_sigma = r.non_negative(0); }},
        {"slicer_trim_step", [&](const RecordReader& r) { r.expect(1); params.slicer_trim_step = r.positive(0); }},
        {"slicer_trim_range", [&](const RecordReader& r) { r.expect(1); params.slicer_trim_range = r.positive(0); }},
        {"slicer_noise_rms", [&](const RecordReader& r) { r.expect(1); params.slicer_noise_rms = r.non_negative(0); }},
        {"ctle_offset_sigma", [&](const RecordReader& r) { r.expect(1); params.ctle_offset_sigma = r.non_negative(0); }},
        {"dco_supply_ppm_per_mv", [&](const RecordReader& r) { r.expect(1); params.dco_supply_ppm_per_mv = r.number(0); }},
        {"dco_temp_ppm_per_c", [&](const RecordReader& r) { r.expect(1); params.dco_temp_ppm_per_c = r.number(0); }},
        {"start_slope_ps_per_c", [&](const RecordReader& r) { r.expect(1); params.start_slope_ps_per_c = r.number(0); }},
        {"power_active", [&](const RecordReader& r) { r.expect(1); params.power_active = r.positive(0); }},
        {"power_sleep", [&](const RecordReader& r) { r.expect(1); params.power_sleep = r.non_negative(0); }},
        {"warmup", [&](const RecordReader& r) { r.expect(1); params.warmup = r.non_negative(0); }},
    };

    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;

        // Split off the comment, then into words
        std::istringstream stream(line.substr(0, line.find('#')));
        std::vector<std::string> words;
        std::string word;
        while (stream >> word)
            words.push_back(word);
        if (words.empty())
            continue;
        RecordReader record(path, line_number, words);
        const std::string& keyword = record.keyword();

        // Dispatch on the keyword
        auto scalar = scalars.find(keyword);
        if (scalar != scalars.end()) {
            if (!seen.insert(keyword).second)
                record.fail(keyword + " is given twice");
            scalar->second(record);
        } else if (keyword == "pulse") {
            if (record.count() < 6)
                record.fail("pulse needs CHANNEL CODE T0 STEP N and at least two samples");
            std::string channel = record.text(0);
            int code = record.integer(1, 0, 15);
            PulseResponse pulse;
            pulse.t0 = record.number(2);
            pulse.step = record.positive(3);
            int samples = record.integer(4, 2, 1000000);
            record.expect(5 + static_cast<size_t>(samples));
            for (int k = 0; k < samples; ++k)
                pulse.samples.push_back(record.number(5 + static_cast<size_t>(k)));
            if (!params.pulses.emplace(std::make_pair(channel, code), pulse).second)
                record.fail("pulse for " + code_name(channel, code) + " is given twice");
        } else if (keyword == "baseline") {
            record.expect(3);
            std::string channel = record.text(0);
            int code = record.integer(1, 0, 15);
            if (!params.baselines.emplace(std::make_pair(channel, code), record.number(2)).second)
                record.fail("baseline for " + code_name(channel, code) + " is given twice");
        } else if (keyword == "dco") {
            record.expect(3);
            int band = record.integer(0, 0, 15);
            int code = record.integer(1, 0, 1023);
            if (!params.dco[band].emplace(code, record.positive(2)).second)
                record.fail("dco band " + std::to_string(band) + " code " + std::to_string(code) + " is given twice");
        } else if (keyword == "start_latency") {
            record.expect(4);
            std::string channel = record.text(0);
            int ctle_code = record.integer(1, 0, 15);
            int sd_code = record.integer(2, 0, 127);
            auto& codes = params.start_latencies[{channel, ctle_code}];
            if (!codes.emplace(sd_code, record.positive(3)).second)
                record.fail("start_latency for " + code_name(channel, ctle_code) + " sd code " +
                            std::to_string(sd_code) + " is given twice");
        } else if (keyword == "start_crossing" || keyword == "ctle_delay") {
            record.expect(3);
            std::string channel = record.text(0);
            int code = record.integer(1, 0, 15);
            bool crossing = keyword == "start_crossing";
            auto& table = crossing ? params.start_crossings : params.ctle_delays;
            double value = crossing ? record.positive(2) : record.number(2);
            if (!table.emplace(std::make_pair(channel, code), value).second)
                record.fail(keyword + " for " + code_name(channel, code) + " is given twice");
        } else if (keyword == "start_cycle") {
            record.expect(2);
            int cycle = record.integer(0, 1, start_cycle_count);
            if (!cycles_seen.insert(cycle).second)
                record.fail("start_cycle " + std::to_string(cycle) + " is given twice");
            params.start_cycles[cycle - 1] = record.positive(1);
        } else {
            record.fail("unknown record '" + keyword + "'");
        }
    }
    if (file.bad())
        throw InputError(path + ": read failed");

    // Check that every record is there
    const std::set<std::string> later = {"start_slope_ps_per_c", "power_active", "power_sleep", "warmup"};
    bool any_start = !params.start_latencies.empty() || !params.start_crossings.empty() ||
                     !params.ctle_delays.empty() || !cycles_seen.empty();
    bool frequency_only = use == ParamsUse::frequency_only && !any_start;
    if (!frequency_only && params.start_latencies.empty())
        throw InputError(path + ": no start_latency record, which only a frequency-only training can do without");

    // The drift records come together, the start slope later for a frequency-only training
    std::set<std::string> drift = {"dco_supply_ppm_per_mv", "dco_temp_ppm_per_c", "start_slope_ps_per_c"};
    if (frequency_only)
        drift.erase("start_slope_ps_per_c");
    int drift_seen = 0;
    for (const auto& name : drift)
        drift_seen += static_cast<int>(seen.count(name));
    if (drift_seen != 0 && drift_seen != static_cast<int>(drift.size()))
        throw InputError(path + ": the drift records dco_supply_ppm_per_mv, dco_temp_ppm_per_c and "
                                "start_slope_ps_per_c come together or not at all");
    params.drift_records = drift_seen != 0;
    if (!params.drift_records)
        drift.insert("start_slope_ps_per_c");
    for (const auto& scalar : scalars)
        if (!seen.count(scalar.first) && !(frequency_only && later.count(scalar.first)) &&
            !(!params.drift_records && drift.count(scalar.first)))
            throw InputError(path + ": record " + scalar.first + " is missing");
    if (params.pulses.empty())
        throw InputError(path + ": no pulse record");
    if (params.dco.empty())
        throw InputError(path + ": no dco record");
    if (frequency_only) {
        params.start_records = false;
        params.start_cycles.clear();
    } else {
        for (const auto& latency : params.start_latencies) {
            std::string name = code_name(latency.first.first, latency.first.second);
            if (!params.start_crossings.count(latency.first))
                throw InputError(path + ": start_latency for " + name + " has no start_crossing record");
            if (!params.ctle_delays.count(latency.first))
                throw InputError(path + ": start_latency for " + name + " has no ctle_delay record");
        }
        for (int cycle = 1; cycle <= start_cycle_count; ++cycle)
            if (!cycles_seen.count(cycle))
                throw InputError(path + ": start_cycle " + std::to_string(cycle) + " is missing");
    }
    for (const auto& pulse : params.pulses)
        if (!params.baselines.count(pulse.first))
            throw InputError(path + ": pulse for " + code_name(pulse.first.first, pulse.first.second) +
                             " has no baseline record");
    return params;
}

}  // namespace rudi
