#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <set>

#include "common/text.h"
#include "study/admission.h"
#include "study/config.h"
#include "study/run.h"
#include "study/steps.h"
#include "support.h"

using namespace orvts;
namespace fs = std::filesystem;
using namespace orvts::testing;

namespace {

const fs::path source_dir{ORVTS_SOURCE_DIR};
const fs::path cases = source_dir / "tests" / "cases";

// an index file put into the index folder of a project root under the temporary folder
void place_index(const fs::path& root, const fs::path& from, const std::string& cell)
{
    fs::create_directories(root / "index");
    fs::copy_file(from, root / "index" / (cell + ".toml"), fs::copy_options::overwrite_existing);
}

study::Options options_at(const fs::path& root)
{
    study::Options options;
    options.root = root;
    return options;
}

}

// frozen indexes, checked before anything is simulated

TEST(StudyIndex, MissingIndexFailsInOneLineBeforeAnyNgspiceRun)
{
    Scratch scratch;
    place_index(scratch.path, source_dir / "index/clkinv_8.toml", "clkinv_8");
    const auto config = study::read_config(cases / "study/index_missing.toml");

    const auto line = study::error_line(error_of([&] { study::run_study(config, options_at(scratch.path)); }));
    EXPECT_EQ(line.find('\n'), std::string::npos) << line;
    EXPECT_EQ(line.rfind("orvts: ", 0), 0u) << line;
    EXPECT_TRUE(has(line, "a21oi_1.toml: no frozen index")) << line;
    EXPECT_FALSE(has(line, "clkinv_8")) << line;

    // the pool makes build/ with its first batch
    EXPECT_FALSE(fs::exists(scratch.path / "build"));
}

TEST(StudyIndex, IndexWithoutOneGroupFailsAndOneWithEveryGroupPasses)
{
    Scratch scratch;
    place_index(scratch.path, source_dir / "index/clkinv_8.toml", "clkinv_8");
    place_index(scratch.path, cases / "study/index_short/a21oi_1.toml", "a21oi_1");
    const auto config = study::read_config(cases / "study/index_missing.toml");

    const auto message = error_of([&] { study::run_study(config, options_at(scratch.path)); });
    EXPECT_TRUE(has(message, "a21oi_1.toml: no group Y_B1_neg;")) << message;
    EXPECT_FALSE(has(message, "Y_A1_neg")) << message;
    EXPECT_FALSE(has(message, "Y_A2_neg")) << message;
    EXPECT_FALSE(fs::exists(scratch.path / "build"));

    const auto setup = study::load_setup(config, std::filesystem::current_path());
    place_index(scratch.path, source_dir / "index/a21oi_1.toml", "a21oi_1");
    EXPECT_NO_THROW(study::check_frozen_indexes(config, scratch.path, setup));
}

TEST(StudyIndex, GarbledAndMissingIndexesAreNamedTogether)
{
    Scratch scratch;
    place_index(scratch.path, cases / "study/garbled_index.toml", "clkinv_8");
    const auto config = study::read_config(cases / "study/index_missing.toml");
    const auto setup = study::load_setup(config, std::filesystem::current_path());

    const auto message = error_of([&] { study::check_frozen_indexes(config, scratch.path, setup); });
    EXPECT_TRUE(has(message, "clkinv_8.toml:3: group Y_A_neg index_1 does not increase; ")) << message;
    EXPECT_TRUE(has(message, "a21oi_1.toml: no frozen index")) << message;
}

TEST(StudyKit, PrintsEachCellsFrozenIndexOrWhatKeepsItFromServing)
{
    Scratch scratch;
    place_index(scratch.path, source_dir / "index/clkinv_8.toml", "clkinv_8");
    const auto config = study::read_config(cases / "study/index_missing.toml");

    ::testing::internal::CaptureStdout();
    const int status = study::report_kit(config, scratch.path);
    std::cout.flush();
    const auto printed = ::testing::internal::GetCapturedStdout();
    EXPECT_EQ(status, 0);
    EXPECT_TRUE(has(printed, "\n  frozen index: index/clkinv_8.toml, a grid for each group\n")) << printed;
    EXPECT_TRUE(has(printed, "a21oi_1.toml: no frozen index")) << printed;
}

// study file lines of what only the kit can tell

TEST(StudyConfig, UnknownCellAndKitNameTheirLines)
{
    const auto cell = error_of([] { study::load_setup(study::read_config(cases / "study/unknown_cell.toml"), std::filesystem::current_path()); });
    EXPECT_TRUE(has(cell, "unknown_cell.toml:6: study.cells names sky130_fd_sc_hd__nand9_1,")) << cell;
    const auto kit = error_of([] { study::load_setup(study::read_config(cases / "study/nokit.toml"), std::filesystem::current_path()); });
    EXPECT_TRUE(has(kit, "nokit.toml:3: study.kit names nokit, which is not installed")) << kit;
    study::Options options;
    options.root = std::filesystem::current_path();
    const auto run = error_of([&] { study::run_study(study::read_config(cases / "study/nokit.toml"), options); });
    EXPECT_TRUE(has(run, "nokit.toml:3: study.kit names nokit, which is not installed")) << run;
}

TEST(StudyConfig, FullGridHoldsTheSixCellsAtTwentySevenConditions)
{
    const auto full = study::read_config(source_dir / "config/study.toml");
    const auto ci = study::read_config(source_dir / "config/ci.toml");
    EXPECT_EQ(std::set<std::string>(full.cells.begin(), full.cells.end()),
              std::set<std::string>(six_cells.begin(), six_cells.end()));
    EXPECT_EQ(full.cells, ci.cells);
    EXPECT_EQ(full.conditions.size(), 27u);
    for (const auto& condition : ci.conditions)
        EXPECT_NE(std::find(full.conditions.begin(), full.conditions.end(), condition), full.conditions.end())
            << condition;
}

// the line that ends a failed command

TEST(StudyError, FailedJobEndsTheCommandInOneLine)
{
    Scratch scratch;
    spice::PoolOptions pool_options;
    pool_options.root = scratch.path;
    pool_options.build = scratch.path / "build";
    spice::Pool pool(pool_options);
    spice::Job job;
    job.name = "unknown_model";
    job.deck = read_whole_file(cases / "spice/unknown_model.sp");
    job.expect.temperature = 27;
    job.expect.points = {{}};

    const auto line = study::error_line(error_of([&] { study::run_all(pool, {job}, "tables"); }));
    EXPECT_EQ(line.find('\n'), std::string::npos) << line;
    EXPECT_TRUE(has(line, "orvts: tables: runs failed, and nothing that depends on them is written: unknown_model "
                          "(build/failed/"))
        << line;
}

TEST(StudyError, ListedLinesAreJoinedAfterTheirColon)
{
    EXPECT_EQ(study::error_line("the run fails its checks:\n  first\n  second"),
              "orvts: the run fails its checks: first; second");
    EXPECT_EQ(study::error_line("index/a.toml: no frozen index"), "orvts: index/a.toml: no frozen index");
    EXPECT_EQ(study::error_line("\n  \n"), "orvts: a failure that gives no reason");
}

// comparison at a condition

TEST(StudyComparison, GridEntryThatTheConditionDidNotSimulateIsNotCompared)
{
    // The centre (0.4 ns, 0.02 pF) missed at the anchor only, so the method's grid has its slew and load, and the
    // condition simulated the frozen corners and the centre.
    study::ArcPrediction arc;
    arc.condition = "ss_1v62_125c";
    arc.cell = "sky130_fd_sc_hd__clkinv_8";
    arc.group = "Y_A_neg";
    arc.index_1 = {0.1, 0.4, 1.2};
    arc.index_2 = {0.001, 0.02, 0.05};
    study::CellResult direct;
    for (double slew : arc.index_1)
        for (double load : arc.index_2) {
            cell::Entry entry;
            entry.values = {slew + load, slew + load, slew + load, slew + load};
            arc.samples[{slew, load}] = entry;
            if (slew != 0.4 && load != 0.02)
                direct.samples["Y_A_neg"][{slew, load}] = entry;
        }
    direct.samples["Y_A_neg"][{0.4, 0.02}] = arc.samples.at({0.4, 0.02});

    const auto entries = study::compare_arc(arc, direct);
    ASSERT_EQ(entries.size(), 20u);
    for (const auto& entry : entries) {
        EXPECT_TRUE(direct.samples["Y_A_neg"].count({entry.slew, entry.load}));
        EXPECT_FALSE(entry.midpoint);
    }
}
