#include "study/run.h"

#include <fmt/format.h>
#include <iostream>
#include <toml++/toml.hpp>

#include "common/error.h"
#include "kit/extraction.h"

#include "liberty/writer.h"
#include "study/admission.h"
#include "study/device_plan.h"
#include "study/devices.h"
#include "study/direct.h"
#include "study/kit_reference.h"
#include "study/library.h"
#include "study/predictions.h"
#include "study/report.h"
#include "study/steps.h"

namespace orvts::study {

namespace fs = std::filesystem;

namespace {

fs::path kit_liberty_folder(const Config& config)
{
    return shipped_liberty_file(installed_kit_root(config).parent_path(), config.kit).parent_path();
}

fs::path direct_library_file(const std::string& condition)
{
    return fs::path("liberty/direct") / (condition + ".lib");
}

// the extracted netlists' folder inside the output folder
fs::path netlist_folder(const Config& config)
{
    return extracted_netlist_folder(config).lexically_relative(config.output);
}

fs::path kit_reference_file(const std::string& condition)
{
    return "kit_reference." + condition + ".csv";
}

// the median bound of the study's sign-off limits, which an extracted library is held to
double extracted_bound(const Config& config, const fs::path& root)
{
    const auto file = root / "signoff" / (config.name + ".limits.toml");
    toml::table limits;
    try {
        limits = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(file.string() + ": " + std::string(error.description()));
    }
    const auto bound = limits["limits"]["reference_extracted_pct"].value<double>();
    if (!bound)
        throw Error(file.string() + ": no limits.reference_extracted_pct");
    return *bound;
}

std::string kit_section(const Config& config, const std::map<std::string, std::optional<KitMedian>>& medians,
                        const std::map<std::string, fs::path>& libraries, std::optional<double> bound,
                        const std::set<std::string>& left_out)
{
    std::string section
        = "\n## Against the kit's tables\n\nEach delay and slew entry of the run's tables is compared with the kit's "
          "table of the same arc and sense, interpolated at the entry's slew and load, and the median of the absolute "
          "errors is given. The entries are listed in kit_reference.<condition>.csv. A condition whose supply and "
          "temperature the kit ships no library for has no figure.\n\n"
          "| condition | kit library | entries | median error | worst cell | its median |\n|---|---|---|---|---|---|\n";
    for (const auto& name : config.conditions) {
        const auto& median = medians.at(name);
        if (!median)
            section += fmt::format("| {} | none | | | | |\n", name);
        else
            section += fmt::format("| {} | {} | {} | {:.2f}% | {} | {:.2f}% |\n", name,
                                   libraries.at(name).filename().string(), median->entries, median->median_pct,
                                   short_name(median->worst_cell), median->worst_cell_pct);
    }
    if (bound) {
        std::string names;
        for (const auto& name : left_out)
            names += (names.empty() ? "" : ", ") + name;
        section += fmt::format("\nThe extracted libraries are held to a median of {:g}%. ", *bound)
                   + (left_out.empty() ? std::string("No condition is left out of the written libraries.\n")
                                       : "Left out of the written libraries, with their tables kept here and in "
                                         "kit_reference.<condition>.csv: "
                                             + names + ".\n");
    }
    return section;
}

}

std::vector<fs::path> run_outputs(const Config& config)
{
    auto files = device_outputs();
    for (const auto& condition : config.conditions)
        files.push_back(direct_library_file(condition));
    if (config.netlists == Netlists::extracted)
        for (const auto& cell : config.cells)
            for (const auto& file : kit::extraction_files(cell))
                files.push_back(netlist_folder(config) / file);
    for (const auto& condition : config.conditions)
        if (kit_library_for(kit_liberty_folder(config), cell::Condition::parse(condition)))
            files.push_back(kit_reference_file(condition));
    for (auto method : config.methods)
        for (const auto& condition : config.conditions)
            if (condition != config.anchor)
                files.push_back(fs::path("liberty") / predict::method_name(method) / (condition + ".lib"));
    files.emplace_back("report.md");
    if (!config.methods.empty())
        for (const char* file : {"errors.csv", "admission.csv", "predictions.md"})
            files.emplace_back(file);
    return files;
}

void set_direct_libraries(Outputs& outputs, const std::map<std::string, std::string>& libraries,
                          const std::set<std::string>& left_out)
{
    for (const auto& [condition, text] : libraries)
        if (left_out.count(condition))
            outputs.drop(direct_library_file(condition));
        else
            outputs.set(direct_library_file(condition), text);
}

int run_study(const Config& config, const Options& options)
{
    Outputs outputs(options.root / config.output, run_outputs(config));
    Setup setup;
    {
        StepTimer timer("kit");
        setup = load_setup(config, options.root);
        check_frozen_indexes(config, options.root, setup);
        check_device_plan(config, setup);
    }
    for (const auto& [file, text] : setup.extraction_files)
        outputs.set(netlist_folder(config) / file, text);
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
    std::map<std::string, std::string> libraries;
    for (const auto& name : config.conditions) {
        const auto condition = cell::Condition::parse(name);
        libraries[name] = liberty::write_liberty(build_library(config, setup, condition, direct.results.at(name),
                                                               "direct",
                                                               direct_comments(config, options, setup, condition)));
    }

    // against the kit's tables
    std::map<std::string, std::optional<KitMedian>> medians;
    std::map<std::string, fs::path> kit_files;
    {
        StepTimer timer("kit tables");
        for (const auto& name : config.conditions) {
            const auto kit_file = kit_library_for(kit_liberty_folder(config), cell::Condition::parse(name));
            medians[name] = std::nullopt;
            if (!kit_file)
                continue;
            kit_files[name] = *kit_file;
            const auto entries = kit_reference(libraries.at(name), name + ".lib", *kit_file, config.cells);
            outputs.set(kit_reference_file(name), reference_csv(entries));
            medians[name] = kit_median(entries);
        }
    }

    // an extracted library over the median bound is left out
    std::optional<double> bound;
    std::set<std::string> left_out;
    if (config.netlists == Netlists::extracted) {
        bound = extracted_bound(config, options.root);
        left_out = left_out_conditions(medians, *bound);
    }
    const auto report = direct_report(config, options, direct, pool.totals())
                        + kit_section(config, medians, kit_files, bound, left_out);
    outputs.set("report.md", report);
    if (bound) {
        const auto problems = left_out_problems(
            medians, pending_items(options.root / "signoff/pending", config.name + ":liberty:"), *bound);
        if (!problems.empty()) {
            std::cout << report;
            promote(outputs, "the run", {"the kit medians and signoff/pending disagree:" + problems});
        }
    }
    set_direct_libraries(outputs, libraries, left_out);
    if (config.methods.empty()) {
        promote(outputs, "the run", {});
        std::cout << report;
        std::cout << fmt::format("run: report.md, Liberty of {} conditions{} written to {}\n",
                                 config.conditions.size() - left_out.size(),
                                 config.netlists == Netlists::extracted ? " and the extracted netlists" : "",
                                 config.output.string());
        return 0;
    }

    // predictions, comparison and admission
    PredictionRun predictions;
    {
        StepTimer timer("predictions");
        predictions = predict_and_admit(config, setup, predict::DeviceTable::parse(devices_csv(devices), "devices.csv"),
                                        direct.results);
    }

    // method libraries with the admitted arcs only
    for (auto method : config.methods)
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
    outputs.set("predictions.md", predictions_report(config, options, setup, predictions, devices, direct));
    promote(outputs, "the run", {});
    std::cout << report;
    std::cout << fmt::format("run: report.md, predictions.md, Liberty of {} conditions, errors.csv, admission.csv and "
                             "the device files written to {}\n",
                             config.conditions.size(), config.output.string());
    return 0;
}

}
