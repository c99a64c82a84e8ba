#include <CLI/CLI.hpp>
#include <exception>
#include <filesystem>
#include <iostream>

#include "spice/deck.h"
#include "study/config.h"
#include "study/devices.h"
#include "study/ledger.h"
#include "study/run.h"

int main(int argc, char** argv)
{
    CLI::App app{"orvts: NLDM tables at uncharacterised conditions, measured against direct characterisation"};
    app.require_subcommand(1);

    std::string config_file;
    int workers = 2;
    std::string label;
    auto* run = app.add_subcommand("run", "characterise the study's cells at its conditions and write Liberty");
    run->add_option("config", config_file, "study file")->required()->check(CLI::ExistingFile);
    run->add_option("-j,--jobs", workers, "ngspice runs side by side")->check(CLI::Range(1, 256));
    run->add_option("--label", label, "names the run in the Liberty comments and the report");
    auto* refine = app.add_subcommand("refine", "refine each timing group's index at the anchor and freeze it");
    refine->add_option("config", config_file, "study file")->required()->check(CLI::ExistingFile);
    refine->add_option("-j,--jobs", workers, "ngspice runs side by side")->check(CLI::Range(1, 256));
    bool windows_only = false;
    refine->add_flag("--windows", windows_only, "keep the frozen indexes and make only their windows at the anchor");
    auto* devices = app.add_subcommand("devices", "extract the device parameters and write devices.csv and devices.md");
    devices->add_option("config", config_file, "study file")->required()->check(CLI::ExistingFile);
    devices->add_option("-j,--jobs", workers, "ngspice runs side by side")->check(CLI::Range(1, 256));
    devices->add_option("--label", label, "names the run in the report");
    bool update = false;
    auto* ledger = app.add_subcommand("ledger", "compare the run's unadmitted arcs with the rows of signoff/pending");
    ledger->add_option("config", config_file, "study file")->required()->check(CLI::ExistingFile);
    ledger->add_flag("--update", update, "rewrite the ledger's rows of signoff/pending from the run");
    auto* kit = app.add_subcommand("kit", "report the cells' flavours, geometries and timing groups");
    kit->add_option("config", config_file, "study file")->required()->check(CLI::ExistingFile);

    try {
        app.parse(argc, argv);
    } catch (const CLI::Success& help) {
        return app.exit(help);
    } catch (const CLI::ParseError& error) {
        std::cerr << orvts::study::error_line(std::string(error.what()) + "; orvts --help lists the commands") << "\n";
        return 1;
    }

    // Every failure, a library's or the system's included, ends here with one line and status 1.
    try {
        orvts::study::Options options;
        options.root = orvts::study::project_root_of(config_file);
        options.workers = workers;
        options.label = label;
        orvts::spice::set_project_root(options.root);
        auto config = orvts::study::read_config(config_file);
        config.file = std::filesystem::absolute(config_file).lexically_normal().lexically_proximate(options.root);
        if (run->parsed())
            return orvts::study::run_study(config, options);
        if (refine->parsed())
            return orvts::study::refine_study(config, options, windows_only);
        if (ledger->parsed())
            return orvts::study::ledger_study(config, options.root, update);
        if (devices->parsed())
            return orvts::study::devices_study(config, options);
        return orvts::study::report_kit(config, options.root);
    } catch (const std::exception& error) {
        std::cerr << orvts::study::error_line(error.what()) << "\n";
        return 1;
    } catch (...) {
        std::cerr << "orvts: an unknown failure\n";
        return 1;
    }
}
