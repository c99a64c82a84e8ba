#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <optional>
#include <set>

#include "common/text.h"
#include "predict/parameters.h"
#include "study/config.h"
#include "study/devices.h"
#include "study/kit_reference.h"
#include "study/run.h"
#include "study/steps.h"
#include "support.h"

using namespace orvts;
namespace fs = std::filesystem;
using namespace orvts::testing;

namespace {

cell::TimingGroup group_of(const std::string& output, const std::string& input, const std::string& sense,
                           std::map<std::string, bool> levels)
{
    cell::TimingGroup group;
    group.output = output;
    group.input = input;
    group.sense = sense;
    cell::SideState state;
    state.levels = std::move(levels);
    group.states.push_back(state);
    return group;
}

}

// a run whose checks fail writes none of its files

TEST(StudyPromote, FailedChecksWriteNoFileAndKeepTheRunBefore)
{
    Scratch scratch;
    const auto folder = scratch.path / "out";
    write_text(folder / "report.md", "the run before\n");

    {
        study::Outputs outputs(folder, {"report.md", "liberty/direct/tt_1v80_27c.lib"});
        outputs.set("report.md", "this run\n");
        outputs.set("liberty/direct/tt_1v80_27c.lib", "library (x) { }\n");
        const auto message = error_of([&] {
            study::promote(outputs, "the run", {"| greatest tempco of nfet_01v8 |Vth| | +0.1 mV/K | negative | FAILS |"});
        });
        EXPECT_TRUE(has(message, "the run fails its checks, so none of its files is written")) << message;
        EXPECT_TRUE(has(message, "greatest tempco")) << message;
    }
    EXPECT_EQ(read_whole_file(folder / "report.md"), "the run before\n");
    EXPECT_FALSE(fs::exists(folder / "liberty/direct/tt_1v80_27c.lib"));
    std::size_t files = 0;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        files += entry.is_regular_file() ? 1 : 0;
    EXPECT_EQ(files, 1u);

    study::Outputs outputs(folder, {"report.md"});
    outputs.set("report.md", "this run\n");
    study::promote(outputs, "the run", {});
    EXPECT_EQ(read_whole_file(folder / "report.md"), "this run\n");
}

// an extracted library over the kit median bound is left out

TEST(StudyLeftOut, LibraryOverTheBoundIsNotWrittenAndItsOldFileGoes)
{
    const std::map<std::string, std::optional<study::KitMedian>> medians{
        {"tt_1v80_27c", study::KitMedian{3500, 10.0, "sky130_fd_sc_hd__a21oi_1", 10.2}},
        {"ss_1v62_125c", std::nullopt},
        {"ff_1v95_n40c", study::KitMedian{4084, 10.005, "sky130_fd_sc_hd__a21oi_1", 21.2}}};
    const auto left_out = study::left_out_conditions(medians, 10);
    EXPECT_EQ(left_out, std::set<std::string>{"ff_1v95_n40c"});
    EXPECT_TRUE(study::left_out_conditions(medians, 10.01).empty());

    Scratch scratch;
    const auto folder = scratch.path / "out";
    write_text(folder / "liberty/direct/ff_1v95_n40c.lib", "library (old) {}\n");
    const std::map<std::string, std::string> libraries{{"tt_1v80_27c", "library (tt) {}\n"},
                                                       {"ss_1v62_125c", "library (ss) {}\n"},
                                                       {"ff_1v95_n40c", "library (ff) {}\n"}};
    const std::vector<fs::path> plan{"liberty/direct/tt_1v80_27c.lib", "liberty/direct/ss_1v62_125c.lib",
                                     "liberty/direct/ff_1v95_n40c.lib"};
    {
        study::Outputs outputs(folder, plan);
        study::set_direct_libraries(outputs, libraries, left_out);
        outputs.commit();
    }
    EXPECT_EQ(folder_contents(folder / "liberty/direct"),
              (std::map<std::string, std::string>{{"tt_1v80_27c.lib", "library (tt) {}\n"},
                                                  {"ss_1v62_125c.lib", "library (ss) {}\n"}}));

    // a plain study leaves none out
    study::Outputs outputs(folder, plan);
    study::set_direct_libraries(outputs, libraries, {});
    outputs.commit();
    EXPECT_EQ(read_whole_file(folder / "liberty/direct/ff_1v95_n40c.lib"), "library (ff) {}\n");
}

TEST(StudyLeftOut, ExtractedRunPlansEveryLibraryAndTheNetlistFiles)
{
    const auto files = study::run_outputs(study::read_config(fs::path(ORVTS_SOURCE_DIR) / "config/extracted.toml"));
    const auto planned = [&](const fs::path& file) { return std::count(files.begin(), files.end(), file) == 1; };
    EXPECT_TRUE(planned("liberty/direct/ff_1v95_n40c.lib"));
    EXPECT_TRUE(planned("kit_reference.ff_1v95_n40c.csv"));
    for (const auto& cell : {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__xnor2_1"})
        for (const auto& suffix : {".spice", ".magic.spice", ".mag", ".ext", ".magic.log", ".lvs", ".netgen.log"})
            EXPECT_TRUE(planned(fs::path("netlists") / (cell + std::string(suffix)))) << cell << suffix;
    const auto plain = study::run_outputs(study::read_config(fs::path(ORVTS_SOURCE_DIR) / "config/ci.toml"));
    const auto netlist = [](const fs::path& file) { return *file.begin() == "netlists"; };
    EXPECT_EQ(std::count_if(plain.begin(), plain.end(), netlist), 0);
}

// a run that fails leaves no folder or file of its own

TEST(StudyRun, FailedRunLeavesNoFolderOfItsOwn)
{
    const fs::path cases = fs::path(ORVTS_SOURCE_DIR) / "tests/cases/study";
    for (const std::string study_file : {"unknown_cell.toml", "index_missing.toml"}) {
        Scratch scratch;
        write_text(scratch.path / "out/report.md", "the run before\n");
        const auto before = folder_contents(scratch.path);
        study::Options options;
        options.root = scratch.path;
        EXPECT_THROW(study::run_study(study::read_config(cases / study_file), options), Error) << study_file;
        EXPECT_EQ(folder_contents(scratch.path), before) << study_file;
    }
}

// the drive that orvts kit prints, which the hvt fault's checks read

TEST(StudyKit, DriveOfSingleStageGroupsAndNoneThroughTwoStages)
{
    EXPECT_EQ(study::drive_summary(kit_netlist("clkinv_8"), group_of("Y", "A", "negative_unate", {})),
              "rise by pfet_01v8_hvt 1/0.15, fall by nfet_01v8 0.42/0.15");
    EXPECT_EQ(study::drive_summary(kit_netlist("a21oi_1"),
                                   group_of("Y", "B1", "negative_unate", {{"A1", true}, {"A2", false}})),
              "rise by pfet_01v8_hvt 1/0.15, fall by nfet_01v8 0.65/0.15");
    EXPECT_EQ(study::drive_summary(kit_netlist("fa_1"),
                                   group_of("SUM", "CIN", "positive_unate", {{"A", false}, {"B", false}})),
              "through more than one stage");
    auto stateless = group_of("Y", "A", "negative_unate", {});
    stateless.states.clear();
    EXPECT_TRUE(has(error_of([&] { study::drive_summary(kit_netlist("clkinv_8"), stateless); }), "no side state"));
}

// a condition off the grid: tt at 1.70 V and 85 C

namespace {

const fs::path study_cases = fs::path(ORVTS_SOURCE_DIR) / "tests" / "cases" / "study";

}

TEST(StudyOffGrid, KitNamesTheDeviceDecksThatTheConditionAdds)
{
    const auto config = study::read_config(study_cases / "off_grid.toml");
    ::testing::internal::CaptureStdout();
    study::report_kit(config, ORVTS_SOURCE_DIR);
    const auto printed = ::testing::internal::GetCapturedStdout();
    EXPECT_TRUE(has(printed, "condition tt_1v80_27c: on the grid\n")) << printed;
    EXPECT_TRUE(has(printed, "condition tt_1v70_85c: off the grid, device decks also at 1.70 V and 85 C\n"))
        << printed;
}

namespace {

// the device step of a study case, with a pool and a cache of its own in the scratch folder
study::DeviceData device_step(const std::string& study_file, const Scratch& scratch, study::Outputs& outputs)
{
    const auto config = study::read_config(study_cases / study_file);
    const auto setup = study::load_setup(config, std::filesystem::current_path());
    study::Options options;
    options.root = ORVTS_SOURCE_DIR;
    spice::PoolOptions pool_options;
    pool_options.root = ORVTS_SOURCE_DIR;
    pool_options.build = scratch.path / "build";
    pool_options.workers = 2;
    spice::Pool pool(pool_options);
    return study::run_devices(config, options, setup, pool, outputs);
}

}

TEST(StudyOffGrid, DeviceDecksRunAtTheConditionsOwnSupplyAndTemperature)
{
    Scratch scratch;
    study::Outputs outputs(scratch.path / "out", study::device_outputs());
    const auto data = device_step("off_grid.toml", scratch, outputs);
    ASSERT_TRUE(data.holds);

    // decks at 85 C for every corner, each with a curve at 1.70 V
    EXPECT_EQ(data.supplies, (std::vector<double>{1.62, 1.80, 1.95, 1.70}));
    EXPECT_EQ(data.temperatures, (std::vector<double>{-40, 27, 125, 85}));
    for (const auto& process : cell::grid_processes)
        EXPECT_EQ(data.sweep_seconds.count({process, 85.0}), 1u) << process;

    // the on-current at the condition lies between its neighbours in supply and temperature
    const auto current = [&](const std::string& name) {
        return study::on_current(data, "nfet_01v8", cell::Condition::parse(name));
    };
    const double condition = current("tt_1v70_85c");
    EXPECT_LT(current("tt_1v62_85c"), condition);
    EXPECT_GT(current("tt_1v80_85c"), condition);
    EXPECT_GT(current("tt_1v70_27c"), condition);
    EXPECT_LT(current("tt_1v70_125c"), condition);

    // The temperature model, fitted at -40, 27 and 125 C, is evaluated at 85 C. Its Vth must lie near the 85 C
    // extraction and far from those at 27 and 125 C, and its alpha-power current at |VGS| = |VDS| = 1.70 V near
    // the transistor's.
    const auto table = predict::DeviceTable::parse(study::devices_csv(data), "devices.csv");
    const auto model = table.at(predict::Method::alpha, cell::Condition::parse("tt_1v70_85c"), "nfet_01v8", 0.42, 0.15)
                           .parameters.value();
    std::size_t d = 0;
    while (!(data.devices[d].flavour == "nfet_01v8" && data.devices[d].cell && data.devices[d].w == 0.42))
        ++d;
    const auto vth_at = [&](double temperature) {
        return data.fits[0][data.temperature_index(temperature)][d].threshold.vth;
    };
    EXPECT_NEAR(model.vth, vth_at(85), 0.005);
    EXPECT_GT(std::abs(model.vth - vth_at(27)), 0.02);
    EXPECT_GT(std::abs(model.vth - vth_at(125)), 0.02);
    EXPECT_NEAR(model.saturation(1.70) / condition, 1.0, study::alpha_supply_bound);
}

TEST(StudyOffGrid, DeviceStepRunsThroughAtLowSuppliesAndNamesItsMissingFits)
{
    Scratch scratch;
    study::Outputs outputs(scratch.path / "out", study::device_outputs());
    ::testing::internal::CaptureStdout();
    const auto data = device_step("low_supplies.toml", scratch, outputs);
    std::cout.flush();
    const auto printed = ::testing::internal::GetCapturedStdout();
    ASSERT_TRUE(data.holds);
    EXPECT_EQ(data.supplies, (std::vector<double>{1.62, 1.80, 1.95, 1.00, 1.30}));

    // the step prints sentences; its table rows belong to the report
    for (const auto& line : split_lines(printed))
        EXPECT_NE(line.rfind("|", 0), 0u) << line;
    EXPECT_TRUE(has(printed, "devices: ZTC of nfet_01v8 5/0.5 at tt and |VDS| = 0.9 V at 0.936")) << printed;
    const auto table = predict::DeviceTable::parse(study::devices_csv(data), "devices.csv");
    const auto law = [&](predict::Method method, const std::string& condition, const std::string& flavour, double w,
                         double l) { return table.at(method, cell::Condition::parse(condition), flavour, w, l); };

    // at 1.00 V the cells' pfet_01v8_hvt has no alpha-power window at ss and -40 C, and keeps its square law
    const auto hvt = law(predict::Method::alpha, "ss_1v00_n40c", "pfet_01v8_hvt", 1, 0.15);
    EXPECT_FALSE(hvt.parameters.has_value());
    EXPECT_TRUE(has(hvt.missing, "pfet_01v8_hvt 1/0.15 at ss_1v00_n40c (1.00 V): alpha power: the fit window from "
                                 "Vth + 0.2 V = "))
        << hvt.missing;
    EXPECT_TRUE(has(hvt.missing, " V to the supply holds 0 points, fewer than 5")) << hvt.missing;
    EXPECT_TRUE(law(predict::Method::square, "ss_1v00_n40c", "pfet_01v8_hvt", 1, 0.15).parameters.has_value());

    // at 1.30 V the cells' devices keep both laws at tt, and the Lab 1 hvt device loses its alpha-power law at -40 C
    for (const auto& device : data.devices) {
        if (!device.cell)
            continue;
        for (auto method : predict::methods)
            EXPECT_TRUE(law(method, "tt_1v30_27c", device.flavour, device.w, device.l).parameters.has_value())
                << device.label() << " by " << predict::method_name(method);
    }
    const auto lab = law(predict::Method::alpha, "tt_1v30_27c", "pfet_01v8_hvt", 5, 0.5);
    EXPECT_FALSE(lab.parameters.has_value());
    EXPECT_TRUE(has(lab.missing, "pfet_01v8_hvt 5/0.5 at tt_1v30_n40c (1.30 V): alpha power: ")) << lab.missing;

    // the report names each missing fit
    study::promote(outputs, "the device step", data.failures);
    const auto report = read_whole_file(scratch.path / "out" / "devices.md");
    EXPECT_TRUE(has(report, "\n## Missing fits\n")) << report;
    EXPECT_TRUE(has(report, "| pfet_01v8_hvt 1/0.15 | ss_1v00_n40c | 1.00 V | alpha power | alpha power: the fit "
                            "window from Vth + 0.2 V = "));
    EXPECT_TRUE(has(report, "| pfet_01v8_hvt 5/0.5 | tt_1v30_n40c | 1.30 V | alpha power | "));
    std::size_t rows = 0;
    for (const auto& line : split_lines(report))
        rows += has(line, " | alpha power | alpha power: ") ? 1 : 0;
    EXPECT_EQ(rows, study::missing_fits(data).size());
    EXPECT_GT(rows, 0u);
}

TEST(StudyOffGrid, JustOutsideTheDevicesRangeFailsAtItsStudyFileLine)
{
    const auto supply = error_of([] { study::read_config(study_cases / "above_maximum.toml"); });
    EXPECT_TRUE(has(supply, "above_maximum.toml:7:")) << supply;
    EXPECT_TRUE(has(supply, "1.96 V")) << supply;
    const auto hot = error_of([] { study::read_config(study_cases / "above_hottest.toml"); });
    EXPECT_TRUE(has(hot, "above_hottest.toml:7:")) << hot;
    EXPECT_TRUE(has(hot, "126 C is outside -40 to 125 C")) << hot;
}
