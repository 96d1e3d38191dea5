// Training of a lane for the command-line tools
#include "link_train.h"

#include "link_host.h"

#include <cstdio>

namespace rudi {

namespace {

std::string real(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

std::string codes_text(int band, int code)
{
    return "band " + std::to_string(band) + " code " + std::to_string(code);
}

}  // namespace

Trained train_lane(LinkSession& session, const LinkParams& params, const TrainPlan& plan, const Note& note)
{
    if (plan.frequency_only && plan.restore)
        throw InputError("a frequency-only training can't start from given DCO codes");

    // CTLE code by the model eye, among the codes with a start latency where the file has any
    Trained trained;
    EyeSettings settings = model_eye_settings(params);
    trained.choice = best_ctle_code(params, session.channel(), settings, params.start_records);
    for (const auto& entry : trained.choice.eyes)
        note("ctle code " + std::to_string(entry.first) + ": model eye " + real(entry.second.height * 1e3) +
             " mV, " + real(entry.second.width_ui) + " UI");
    for (int code : trained.choice.skipped)
        note("ctle code " + std::to_string(code) + " has no start_latency record, so it is not chosen");
    note("chose ctle code " + std::to_string(trained.choice.ctle_code));
    session.power_up(trained.choice.ctle_code);

    // FREQ and OFFSET at the first wake, up to ARMED
    if (plan.frequency_only) {
        trained.result = session.calibrate();
        unsigned status = trained.result.status;
        if (!(status & status::freq_done))
            throw MeasureError("FREQ did not finish (status " + std::to_string(status) + ")");
        note("FREQ chose " + codes_text(trained.result.codes.dco_band, trained.result.codes.dco_code) +
             (status & status::offset_done ? ", and OFFSET finished" : ", and OFFSET did not finish") + " after " +
             real(trained.result.time * 1e6) + " us");
        return trained;
    }

    // The whole training, FREQ replaced by the loaded codes where they are given
    if (plan.restore) {
        if (plan.dco_band < 0 || plan.dco_band > 15 || plan.dco_code < 0 || plan.dco_code > 1023)
            throw InputError(codes_text(plan.dco_band, plan.dco_code) + " lies outside the DCO's codes");
        params.dco_hz(plan.dco_band, plan.dco_code);
        note("FREQ cancelled in CAL_PENDING and " + codes_text(plan.dco_band, plan.dco_code) +
             " loaded before the first wake");
        trained.result = session.train_from(plan.dco_band, plan.dco_code);
    } else {
        trained.result = session.train();
    }
    note("training took " + std::to_string(trained.result.bursts) + " bursts and " +
         real(trained.result.time * 1e6) + " us; DCO_CODE between bursts " +
         std::to_string(trained.result.held_code_min) + " to " + std::to_string(trained.result.held_code_max) +
         ", at the DCO while the ring ran " + std::to_string(trained.result.run_code_min) + " to " +
         std::to_string(trained.result.run_code_max));
    if (!trained.result.trained)
        throw MeasureError("training did not finish (status " + std::to_string(trained.result.status) + ")");
    return trained;
}

std::vector<std::pair<std::string, double>> training_figures(const TrainResult& result, const TrainPlan& plan)
{
    std::vector<std::pair<std::string, double>> figures = {
        {"ctle_code", result.codes.ctle_code},
        {"dco_band", result.codes.dco_band},
        {"dco_code", result.codes.dco_code},
    };
    const char* names[8] = {"d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"};
    bool offset_known = (result.status & status::offset_done) != 0;

    if (plan.frequency_only) {
        figures.emplace_back("freq_error_counts", result.freq_error);
    } else {
        figures.emplace_back("sd_code", result.codes.sd_code);
    }
    if (offset_known || !plan.frequency_only) {
        for (int k = 0; k < 8; ++k)
            figures.emplace_back(std::string("trim_") + names[k], result.trims[static_cast<size_t>(k)]);
        figures.emplace_back("offset_flags", result.offset_flags);
    }
    if (!plan.frequency_only) {
        figures.emplace_back("dco_code_min", result.held_code_min);
        figures.emplace_back("dco_code_max", result.held_code_max);
        figures.emplace_back("dco_code_run_min", result.run_code_min);
        figures.emplace_back("dco_code_run_max", result.run_code_max);
    }
    figures.emplace_back("training_time_us", result.time * 1e6);
    return figures;
}

}  // namespace rudi
