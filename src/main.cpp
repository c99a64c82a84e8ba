#include <CLI/CLI.hpp>
#include <filesystem>
#include <iostream>

#include "common/error.h"
#include "study/config.h"
#include "study/devices.h"
#include "study/run.h"

int main(int argc, char** argv)
{
    CLI::App app{"orvts: NLDM tables at uncharacterised conditions, measured against direct characterisation"};
    app.require_subcommand(1);

    std::string config_file;
    int workers = 2;
    auto* run = app.add_subcommand("run", "characterise the study's cells at its conditions and write Liberty");
    run->add_option("config", config_file, "study file")->required()->check(CLI::ExistingFile);
    run->add_option("-j,--jobs", workers, "ngspice runs side by side")->check(CLI::Range(1, 256));
    std::string label;
    run->add_option("--label", label, "names the run in the Liberty comments and the report");
    auto* refine = app.add_subcommand("refine", "refine each timing group's index at the anchor and freeze it");
    refine->add_option("config", config_file, "study file")->required()->check(CLI::ExistingFile);
    refine->add_option("-j,--jobs", workers, "ngspice runs side by side")->check(CLI::Range(1, 256));
    auto* devices = app.add_subcommand("devices", "extract the device parameters and write devices.csv and devices.md");
    devices->add_option("config", config_file, "study file")->required()->check(CLI::ExistingFile);
    devices->add_option("-j,--jobs", workers, "ngspice runs side by side")->check(CLI::Range(1, 256));
    devices->add_option("--label", label, "names the run in the report");
    auto* kit = app.add_subcommand("kit", "report the cells' flavours, geometries and timing groups");
    kit->add_option("config", config_file, "study file")->required()->check(CLI::ExistingFile);

    CLI11_PARSE(app, argc, argv);

    try {
        orvts::study::Options options;
        options.root = std::filesystem::current_path();
        options.workers = workers;
        options.label = label;
        auto config = orvts::study::read_config(config_file);
        if (run->parsed())
            return orvts::study::run_study(config, options);
        if (refine->parsed())
            return orvts::study::refine_study(config, options);
        if (devices->parsed())
            return orvts::study::devices_study(config, options);
        return orvts::study::report_kit(config);
    } catch (const orvts::Error& error) {
        std::cerr << "orvts: " << error.what() << "\n";
        return 1;
    }
}
