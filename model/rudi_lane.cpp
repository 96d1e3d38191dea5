// Link model training for the transistor lane
#include "link_eye.h"
#include "link_logic.h"
#include "link_params.h"
#include "link_session.h"
#include "link_train.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <string>

namespace {

const char* usage_text =
    "usage:\n"
    "  rudi_lane train --params P.txt --channel long|short --slicer-offset V [--freq-only | --dco-band B --dco-code C]\n"
    "                  [--seed 1]\n"
    "\n"
    "--freq-only runs the power-up calibration up to ARMED on a file that may lack the start path's records.\n"
    "--dco-band and --dco-code cancel FREQ and load the band and code before the first wake, so that the\n"
    "training's START search starts from them.\n";

std::map<std::string, std::string> parse(int argc, char** argv)
{
    const std::set<std::string> known = {"--params", "--channel", "--slicer-offset", "--seed", "--dco-band",
                                         "--dco-code"};
    std::map<std::string, std::string> values;
    for (int i = 2; i < argc; ++i) {
        std::string name = argv[i];
        if (name == "--freq-only") {
            values["freq-only"] = "";
            continue;
        }
        if (!known.count(name))
            throw rudi::InputError("unknown option " + name);
        if (i + 1 >= argc)
            throw rudi::InputError(name + " needs a value");
        values[name.substr(2)] = argv[++i];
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

int code(const std::string& name, const std::string& text, int highest)
{
    errno = 0;
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno == ERANGE || value < 0 || value > highest)
        throw rudi::InputError("--" + name + ": '" + text + "' is not a code from 0 to " + std::to_string(highest));
    return static_cast<int>(value);
}

void figure(const std::string& name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    std::cout << name << " = " << text << std::endl;
}

int run_train(const std::map<std::string, std::string>& values)
{
    rudi::TrainPlan plan;
    plan.frequency_only = values.count("freq-only") != 0;
    if (values.count("dco-band") != values.count("dco-code"))
        throw rudi::InputError("--dco-band and --dco-code go together");
    if (values.count("dco-band")) {
        plan.restore = true;
        plan.dco_band = code("dco-band", values.at("dco-band"), 15);
        plan.dco_code = code("dco-code", values.at("dco-code"), 1023);
    }
    if (plan.frequency_only && plan.restore)
        throw rudi::InputError("--freq-only takes no --dco-band or --dco-code");

    rudi::LinkParams params = rudi::read_link_params(
        values.at("params"), plan.frequency_only ? rudi::ParamsUse::frequency_only : rudi::ParamsUse::full);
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

    rudi::Trained trained = rudi::train_lane(session, params, plan,
                                             [](const std::string& text) { std::cerr << "rudi_lane: " << text << '\n'; });
    for (const auto& entry : rudi::training_figures(trained.result, plan))
        figure(entry.first, entry.second);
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
