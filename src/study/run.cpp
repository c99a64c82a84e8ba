#include "study/run.h"

#include <fmt/format.h>
#include <iostream>

#include "liberty/writer.h"
#include "study/admission.h"
#include "study/devices.h"
#include "study/direct.h"
#include "study/library.h"
#include "study/predictions.h"
#include "study/report.h"
#include "study/steps.h"

namespace orvts::study {

namespace fs = std::filesystem;

std::vector<fs::path> run_outputs(const Config& config)
{
    auto files = device_outputs();
    for (const auto& condition : config.conditions)
        files.push_back(fs::path("liberty/direct") / (condition + ".lib"));
    for (auto method : predict::methods)
        for (const auto& condition : config.conditions)
            if (condition != config.anchor)
                files.push_back(fs::path("liberty") / predict::method_name(method) / (condition + ".lib"));
    for (const char* file : {"errors.csv", "admission.csv", "report.md", "predictions.md"})
        files.emplace_back(file);
    return files;
}

int run_study(const Config& config, const Options& options)
{
    Outputs outputs(options.root / config.output, run_outputs(config));
    Setup setup;
    {
        StepTimer timer("kit");
        setup = load_setup(config);
        check_frozen_indexes(config, options.root, setup);
    }
    spice::Pool pool(pool_options(options));
    const auto devices = run_devices(config, options, setup, pool, outputs);
    if (!devices.failures.empty())
        promote(outputs, "the device step", devices.failures);
    const auto direct = characterise(config, options, setup, devices, pool);
    if (!direct.second_problems.empty()) {
        std::cout << direct_report(config, options, direct, pool.totals());
        promote(outputs, "the run", {"second simulations and signoff/pending disagree:" + direct.second_problems});
    }

    // direct libraries
    for (const auto& name : config.conditions) {
        const auto condition = cell::Condition::parse(name);
        outputs.set(fs::path("liberty/direct") / (name + ".lib"),
                    liberty::write_liberty(build_library(config, setup, condition, direct.results.at(name), "direct",
                                                         direct_comments(config, options, setup, condition))));
    }

    // predictions, comparison and admission
    PredictionRun predictions;
    {
        StepTimer timer("predictions");
        predictions = predict_and_admit(config, setup, predict::DeviceTable::parse(devices_csv(devices), "devices.csv"),
                                        direct.results);
    }

    // method libraries with the admitted arcs only
    for (auto method : predict::methods)
        for (const auto& name : config.conditions) {
            if (name == config.anchor)
                continue;
            const auto condition = cell::Condition::parse(name);
            outputs.set(fs::path("liberty") / predict::method_name(method) / (name + ".lib"),
                        liberty::write_liberty(build_library(
                            config, setup, condition, admitted_cells(predictions, method, name, direct.results),
                            predict::method_name(method), method_comments(config, options, setup, condition, method))));
        }

    outputs.set("errors.csv", errors_csv(predictions.errors));
    outputs.set("admission.csv", admission_csv(predictions.verdicts));
    const auto report = direct_report(config, options, direct, pool.totals());
    outputs.set("report.md", report);
    outputs.set("predictions.md", predictions_report(config, options, setup, predictions, devices, direct));
    promote(outputs, "the run", {});
    std::cout << report;
    std::cout << fmt::format("run: report.md, predictions.md, Liberty of {} conditions, errors.csv, admission.csv and "
                             "the device files written to {}\n",
                             config.conditions.size(), config.output.string());
    return 0;
}

}
