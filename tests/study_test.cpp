#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>

#include "cell/arcs.h"
#include "cell/characterise.h"
#include "cell/refine.h"
#include "common/error.h"
#include "common/text.h"
#include "kit/liberty_reader.h"
#include "liberty/parser.h"
#include "spice/deck.h"
#include "study/config.h"
#include "study/library.h"
#include "study/run.h"
#include "study/steps.h"
#include "support.h"

using namespace orvts;
namespace fs = std::filesystem;
using namespace orvts::testing;

namespace {

const fs::path source_dir{ORVTS_SOURCE_DIR};
const fs::path cases = source_dir / "tests" / "cases";

// every entry of a folder, temporaries included
std::vector<fs::path> everything_in(const fs::path& folder)
{
    std::vector<fs::path> found;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (!entry.is_directory())
            found.push_back(fs::relative(entry.path(), folder));
    return found;
}

spice::PoolOptions pool_in(const fs::path& root)
{
    spice::PoolOptions options;
    options.root = root;
    options.build = root / "build";
    options.workers = 2;
    return options;
}

// rc step of tau 1 ns with a window of 0.5 ns times 2^doublings
spice::Job rc_job(const std::string& name, const std::string& capacitance, int doublings,
                  const std::string& temperature = "27")
{
    spice::Job job;
    job.name = name;
    job.deck = spice::render(read_whole_file(cases / "spice/rc_window.sp"),
                             {{"temperature", temperature},
                              {"capacitance", capacitance},
                              {"stop", std::to_string(0.5 * std::pow(2.0, doublings)) + "n"}},
                             "rc_window.sp");
    job.expect.temperature = 27;
    job.expect.points = {{}};
    return job;
}

}

// window doublings

TEST(StudyDoubling, NoCrossingIsRunAgainWithTheWindowDoubled)
{
    Scratch scratch("doubling_crosses");
    spice::Pool pool(pool_in(scratch.path));
    int asked = 0;
    const auto results = study::run_doubling(
        pool, 1, [&](std::size_t, int doublings) { return ++asked, rc_job("rc", "1p", doublings); }, "rc", 3);
    // the output settles past 80% at tau ln 5 = 1.61 ns, inside the third window of 2 ns
    EXPECT_EQ(asked, 3);
    EXPECT_EQ(pool.totals().jobs, 3);
    ASSERT_EQ(results.size(), 1u);

    // hand: the 50% point of 1 - exp(-t / tau) is tau ln 2 = 0.6931 ns after the step
    EXPECT_NEAR(results[0].points.at(0).value("cell_rise"), 1e-9 * std::log(2.0), 0.02e-9);
}

TEST(StudyDoubling, NoCrossingAfterTheLastDoublingFails)
{
    Scratch scratch("doubling_never");
    spice::Pool pool(pool_in(scratch.path));
    const auto message = error_of([&] {
        study::run_doubling(
            pool, 1, [&](std::size_t, int doublings) { return rc_job("slow_rc", "100p", doublings); }, "rc", 3);
    });
    EXPECT_TRUE(has(message, "did not cross within 3 doublings")) << message;
    EXPECT_TRUE(has(message, "slow_rc")) << message;
    EXPECT_EQ(pool.totals().jobs, 4);
}

TEST(StudyDoubling, NgspiceErrorIsNotRunAgain)
{
    Scratch scratch("doubling_error");
    spice::Pool pool(pool_in(scratch.path));
    int asked = 0;
    const auto message = error_of([&] {
        study::run_doubling(
            pool, 2,
            [&](std::size_t item, int doublings) {
                ++asked;
                if (item == 1)
                    return rc_job("rc", "1p", doublings);
                spice::Job job;
                job.name = "unknown_model";
                job.deck = read_whole_file(cases / "spice/unknown_model.sp");
                job.expect.temperature = 27;
                job.expect.points = {{}};
                return job;
            },
            "mixed", 3);
    });
    EXPECT_EQ(asked, 2);
    EXPECT_EQ(pool.totals().jobs, 2);
    EXPECT_TRUE(has(message, "unknown_model")) << message;
    EXPECT_TRUE(has(message, "status")) << message;
    EXPECT_FALSE(has(message, "doublings")) << message;
}

TEST(StudyDoubling, ArcDeckWithAnNgspiceErrorIsNotRunAgain)
{
    Scratch scratch("doubling_arc");
    spice::set_project_root(source_dir);
    const auto config = study::read_config(source_dir / "config/ci.toml");
    const auto setup = study::load_setup(config);
    const auto context = study::make_context(setup, "sky130_fd_sc_hd__clkinv_8", "tt_1v80_27c");
    const auto& group = setup.groups.at("sky130_fd_sc_hd__clkinv_8").front();
    spice::Pool pool(pool_in(scratch.path));
    int asked = 0;
    const auto message = error_of([&] {
        study::run_doubling(
            pool, 1,
            [&](std::size_t, int doublings) {
                ++asked;
                auto job
                    = cell::arc_job(context, {group, {{group.index_1.front(), group.index_2.front()}}, doublings, 40});
                const auto at = job.deck.find("xcell ");
                job.deck.insert(at, "m_stray Y A 0 0 nokit_nfet w=1u l=0.15u\n");
                return job;
            },
            "tables", 3);
    });
    EXPECT_EQ(asked, 1);
    EXPECT_EQ(pool.totals().jobs, 1);
    EXPECT_TRUE(has(message, "clkinv_8")) << message;
    EXPECT_FALSE(has(message, "doublings")) << message;
}

TEST(StudyDoubling, ArcDeckWithAShortWindowSaysSo)
{
    Scratch scratch("short_arc");
    spice::set_project_root(source_dir);
    const auto config = study::read_config(source_dir / "config/ci.toml");
    const auto setup = study::load_setup(config);
    const auto context = study::make_context(setup, "sky130_fd_sc_hd__clkinv_8", "tt_1v80_27c");
    const auto& group = setup.groups.at("sky130_fd_sc_hd__clkinv_8").front();
    const auto normal = cell::arc_job(context, {group, {{group.index_1.front(), group.index_2.back()}}, 0, 40});

    // both coarse windows cut to 40 ps, which the output at the largest load cannot settle in
    auto cut = normal;
    cut.name = "cut";
    const std::regex step(R"(let m_tmax = [0-9.e+-]+/)");
    const std::regex stop(R"(tran \$&m_tmax [0-9.e+-]+ 0 )");
    cut.deck = std::regex_replace(normal.deck, step, "let m_tmax = 40e-12/");
    cut.deck = std::regex_replace(cut.deck, stop, "tran $$&m_tmax 40e-12 0 ");
    ASSERT_NE(cut.deck, normal.deck);

    spice::Pool pool(pool_in(scratch.path));
    const auto outcomes = pool.run({normal, cut}, "tables");
    EXPECT_TRUE(outcomes[0].ok) << outcomes[0].error;
    EXPECT_FALSE(outcomes[1].ok);
    EXPECT_TRUE(outcomes[1].no_crossing) << outcomes[1].error;
    EXPECT_TRUE(has(outcomes[1].error, "did not settle")) << outcomes[1].error;
}

TEST(StudyDoubling, TemperatureMismatchIsNotRunAgain)
{
    Scratch scratch("doubling_temperature");
    spice::Pool pool(pool_in(scratch.path));
    const auto message = error_of([&] {
        study::run_doubling(
            pool, 1, [&](std::size_t, int doublings) { return rc_job("warm", "1p", doublings, "28"); }, "rc", 3);
    });
    EXPECT_EQ(pool.totals().jobs, 1);
    EXPECT_TRUE(has(message, "28 C")) << message;
    EXPECT_FALSE(has(message, "doublings")) << message;
}

// outputs

TEST(StudyOutputs, WritesEveryFileAtCommitAndNothingBefore)
{
    Scratch scratch("outputs_commit");
    const auto folder = scratch.path / "out";
    {
        study::Outputs outputs(folder, {"liberty/a.lib", "report.md"});
        outputs.set("liberty/a.lib", "library (a) {}\n");
        outputs.set("report.md", "# report\n");
        EXPECT_TRUE(everything_in(folder).empty());
        outputs.commit();
    }
    EXPECT_EQ(read_whole_file(folder / "liberty/a.lib"), "library (a) {}\n");
    EXPECT_EQ(read_whole_file(folder / "report.md"), "# report\n");
    EXPECT_EQ(everything_in(folder).size(), 2u);
}

TEST(StudyOutputs, UnwritableFolderFailsWithItsName)
{
    Scratch scratch("outputs_unwritable");
    write_text(scratch.path / "blocked", "a file where the output folder should be\n");
    const auto message = error_of([&] { study::Outputs outputs(scratch.path / "blocked/out", {"report.md"}); });
    EXPECT_TRUE(has(message, (scratch.path / "blocked/out").string())) << message;
}

TEST(StudyOutputs, FolderInTheWayOfOneLibraryLeavesNothing)
{
    Scratch scratch("outputs_in_the_way");
    const auto folder = scratch.path / "out";
    fs::create_directories(folder / "liberty/ff.lib");
    const auto message = error_of([&] {
        study::Outputs outputs(folder, {"liberty/tt.lib", "liberty/ff.lib", "report.md"});
    });
    EXPECT_TRUE(has(message, "ff.lib")) << message;
    EXPECT_TRUE(everything_in(folder).empty());
}

TEST(StudyOutputs, LibraryThatCannotBeWrittenLeavesNoOtherOutput)
{
    Scratch scratch("outputs_late");
    const auto folder = scratch.path / "out";
    {
        study::Outputs outputs(folder, {"liberty/tt.lib", "liberty/ff.lib", "report.md"});
        outputs.set("liberty/tt.lib", "library (tt) {}\n");
        outputs.set("liberty/ff.lib", "library (ff) {}\n");
        outputs.set("report.md", "# report\n");

        // the ff library's place is taken after the plan, while the run simulates
        fs::create_directories(folder / "liberty/ff.lib");
        const auto message = error_of([&] { outputs.commit(); });
        EXPECT_TRUE(has(message, "ff.lib")) << message;
    }
    EXPECT_EQ(everything_in(folder), std::vector<fs::path>{});
}

TEST(StudyOutputs, UnplannedAndUnmadeFilesFail)
{
    Scratch scratch("outputs_plan");
    const auto folder = scratch.path / "out";
    study::Outputs outputs(folder, {"a.lib", "b.lib"});
    EXPECT_TRUE(has(error_of([&] { outputs.set("c.lib", ""); }), "c.lib"));
    outputs.set("a.lib", "library (a) {}\n");
    EXPECT_TRUE(has(error_of([&] { outputs.commit(); }), "b.lib"));
    EXPECT_TRUE(everything_in(folder).empty());
    EXPECT_THROW(study::Outputs(folder, {"/abs.lib"}), Error);
}

TEST(StudyRun, UnwritableOutputFailsBeforeTheFirstJob)
{
    Scratch scratch("run_unwritable");
    write_text(scratch.path / "blocked", "a file where the output folder should be\n");
    auto config = study::read_config(cases / "study/blocked_output.toml");
    study::Options options;
    options.root = scratch.path;
    const auto message = error_of([&] { study::run_study(config, options); });
    EXPECT_TRUE(has(message, "blocked/out")) << message;
    EXPECT_FALSE(fs::exists(scratch.path / "build"));
}

// study file

TEST(StudyConfig, GarbledFileNamesItsLine)
{
    const auto message = error_of([] { study::read_config(cases / "study/garbled.toml"); });
    EXPECT_TRUE(has(message, "garbled.toml:4:")) << message;
    const auto unknown = error_of([] { study::read_config(cases / "study/unknown_key.toml"); });
    EXPECT_TRUE(has(unknown, "unknown_key.toml:9:")) << unknown;
    const auto condition = error_of([] { study::read_config(cases / "study/above_maximum.toml"); });
    EXPECT_TRUE(has(condition, "above_maximum.toml:7:")) << condition;
    EXPECT_TRUE(has(condition, "1.96 V")) << condition;
}

TEST(StudyConfig, FoldersMustLieBelowTheRoot)
{
    const auto message = error_of([] { study::read_config(cases / "study/output_outside.toml"); });
    EXPECT_TRUE(has(message, "output_outside.toml:8:")) << message;
    EXPECT_TRUE(has(message, "study.output")) << message;
}

TEST(StudyConfig, ProjectRootIsFoundFromTheStudyFile)
{
    EXPECT_EQ(study::project_root_of(cases / "study/garbled.toml"), source_dir.lexically_normal());
    EXPECT_EQ(study::project_root_of(source_dir / "config/ci.toml"), source_dir.lexically_normal());
    Scratch scratch("no_root");
    write_text(scratch.path / "study.toml", "[study]\n");
    EXPECT_TRUE(has(error_of([&] { study::project_root_of(scratch.path / "study.toml"); }), "project root"));
}

// written library

TEST(StudyLibrary, CellLeakagePowerIsTheMeanOfTheWrittenStates)
{
    study::Config config;
    config.file = "config/made_up.toml";
    config.anchor = "tt_1v80_27c";
    config.cells = {"demo__inv_2"};
    study::Options options;
    study::Setup setup;
    setup.shipped_liberty = cases / "liberty/cells.lib";
    setup.library = kit::read_shipped_liberty(setup.shipped_liberty, config.cells);
    setup.groups["demo__inv_2"] = cell::derive_groups(setup.library.cells.at("demo__inv_2"));
    const auto& group = setup.groups.at("demo__inv_2").front();

    study::CellResult result;
    result.caps = {{"A", 0.0021, 0.0023}};
    result.leakage.states = {{{"A", false}}, {{"A", true}}};
    result.leakage.power = {0.75, 3.25};
    result.index_1[group.id()] = group.index_1;
    result.index_2[group.id()] = group.index_2;
    double value = 0.01;
    for (const auto& point : cell::grid_points(group.index_1, group.index_2)) {
        cell::Entry entry;
        for (auto kind : cell::table_kinds)
            entry[kind] = value += 0.001;
        result.samples[group.id()][point] = entry;
    }

    const auto library = study::build_library(config, options, setup, cell::Condition::parse("tt_1v80_27c"),
                                              {{"demo__inv_2", result}});
    const auto document = liberty::parse_liberty(liberty::write_liberty(library), "written");
    const auto cells = document.library.children("cell");
    ASSERT_EQ(cells.size(), 1u);
    std::vector<double> states;
    for (const auto* state : cells.front()->children("leakage_power"))
        states.push_back(liberty::number_of(*state->find("value"), "written"));
    ASSERT_EQ(states, (std::vector<double>{0.75, 3.25}));

    // hand: (0.75 + 3.25) / 2 = 2.0 nW
    EXPECT_DOUBLE_EQ(liberty::number_of(*cells.front()->find("cell_leakage_power"), "written"), 2.0);
}

TEST(StudyLibrary, CommentNamesWhatIsReadFromTheKit)
{
    study::Config config;
    config.file = "config/made_up.toml";
    config.anchor = "tt_1v80_27c";
    study::Setup setup;
    setup.shipped_liberty = cases / "liberty/cells.lib";
    setup.library = kit::read_shipped_liberty(setup.shipped_liberty, {});
    const auto library = study::build_library(config, {}, setup, cell::Condition::parse("ss_1v62_125c"), {});
    std::string comments;
    for (const auto& line : library.comments)
        comments += line + "\n";
    EXPECT_TRUE(has(comments, "Simulated at ss_1v62_125c")) << comments;
    EXPECT_TRUE(has(comments, "Read from the kit's cells.lib")) << comments;
    EXPECT_TRUE(has(comments, "cell area, footprint")) << comments;
    EXPECT_TRUE(has(comments, "pg_pin names")) << comments;
}
