// Link model training for the transistor lane
#include "link_eye.h"
#include "link_logic.h"
#include "link_params.h"
#include "link_session.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>

namespace {

const char* usage_text =
    "usage:\n"
    "  rudi_lane train --params P.txt --channel long|short --slicer-offset V [--seed 1]\n";

std::map<std::string, std::string> parse(int argc, char** argv)
{
    std::map<std::string, std::string> values;
    for (int i = 2; i < argc; i += 2) {
        std::string name = argv[i];
        if (name != "--params" && name != "--channel" && name != "--slicer-offset" && name != "--seed")
            throw rudi::InputError("unknown option " + name);
        if (i + 1 >= argc)
            throw rudi::InputError(name + " needs a value");
        values[name.substr(2)] = argv[i + 1];
    }
    for (const char* name : {"params", "channel", "slicer-offset"})
        if (!values.count(name))
            throw rudi::InputError(std::string("--") + name + " is required");
    return values;
}

double number(const std::string& name, const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw rudi::InputError("--" + name + ": '" + text + "' is not a number");
    return value;
}

void figure(const std::string& name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    std::cout << name << " = " << text << std::endl;
}

int run_train(const std::map<std::string, std::string>& values)
{
    rudi::LinkParams params = rudi::read_link_params(values.at("params"));
    std::string channel = values.at("channel");
    if (channel != "long" && channel != "short")
        throw rudi::InputError("--channel must be long or short");
    double offset = number("slicer-offset", values.at("slicer-offset"));
    double seed = values.count("seed") ? number("seed", values.at("seed")) : 1.0;

    // The transistor lane has no mismatch, so the file must draw none
    if (params.slicer_offset_sigma != 0.0 || params.ctle_offset_sigma != 0.0)
        throw rudi::InputError(params.source + ": slicer_offset_sigma and ctle_offset_sigma must be 0 for the "
                                               "mismatch-free lane");

    rudi::VerilatedLogic logic;
    rudi::LinkSession session(params, channel, logic, logic, static_cast<uint64_t>(seed));
    for (int k = 0; k < 8; ++k)
        session.sim().set_slicer_offset(k, offset);
    std::cerr << "rudi_lane: every slicer offset " << offset * 1e3 << " mV, no CTLE offset\n";

    // CTLE code by the model eye, then FREQ, OFFSET and START on the logic
    rudi::EyeSettings settings = rudi::model_eye_settings(params);
    rudi::CodeChoice choice = rudi::best_ctle_code(params, channel, settings, true);
    std::cerr << "rudi_lane: chose ctle code " << choice.ctle_code << '\n';
    session.power_up(choice.ctle_code);
    rudi::TrainResult result = session.train();
    std::cerr << "rudi_lane: training took " << result.bursts << " bursts and " << result.time * 1e6 << " us\n";
    if (!result.trained)
        throw rudi::MeasureError("training did not finish (status " + std::to_string(result.status) + ")");

    figure("ctle_code", result.codes.ctle_code);
    figure("dco_band", result.codes.dco_band);
    figure("dco_code", result.codes.dco_code);
    figure("sd_code", result.codes.sd_code);
    const char* names[8] = {"d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"};
    for (int k = 0; k < 8; ++k)
        figure(std::string("trim_") + names[k], result.trims[static_cast<size_t>(k)]);
    figure("offset_flags", result.offset_flags);
    figure("training_time_us", result.time * 1e6);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || std::string(argv[1]) != "train") {
        std::cerr << usage_text;
        return 2;
    }
    try {
        return run_train(parse(argc, argv));
    } catch (const rudi::InputError& error) {
        std::cerr << "rudi_lane train: error: " << error.what() << '\n';
        return 2;
    } catch (const rudi::MeasureError& error) {
        std::cerr << "rudi_lane train: failed: " << error.what() << '\n';
        return 3;
    } catch (const std::exception& error) {
        std::cerr << "rudi_lane train: internal error: " << error.what() << '\n';
        return 1;
    }
}
