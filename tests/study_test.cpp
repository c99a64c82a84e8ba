#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>

#include "cell/arcs.h"
#include "cell/characterise.h"
#include "cell/refine.h"
#include "common/error.h"
#include "common/process.h"
#include "common/text.h"
#include "kit/liberty_reader.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "spice/deck.h"
#include "study/direct.h"
#include "study/config.h"
#include "study/library.h"
#include "study/run.h"
#include "study/steps.h"
#include "study/tables.h"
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

// clkinv_8 at tt_1v80_27c from the kit, with its one timing group
struct ClkinvKit {
    cell::Context context;
    cell::TimingGroup group;
};

ClkinvKit clkinv_at_anchor()
{
    spice::set_project_root(source_dir);
    const auto config = study::read_config(source_dir / "config/ci.toml");
    const auto setup = study::load_setup(config, std::filesystem::current_path());
    return {study::make_context(setup, "sky130_fd_sc_hd__clkinv_8", "tt_1v80_27c"),
            setup.groups.at("sky130_fd_sc_hd__clkinv_8").front()};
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
    const auto kit = clkinv_at_anchor();
    const auto& context = kit.context;
    const auto& group = kit.group;
    spice::Pool pool(pool_in(scratch.path));
    int asked = 0;
    const auto message = error_of([&] {
        study::run_doubling(
            pool, 1,
            [&](std::size_t, int doublings) {
                ++asked;
                auto job = cell::arc_job(
                    context, {group, {{group.index_1.front(), group.index_2.front()}}, doublings, 40, 1000, {}});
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
    const auto kit = clkinv_at_anchor();
    const auto& context = kit.context;
    const auto& group = kit.group;
    const auto normal
        = cell::arc_job(context, {group, {{group.index_1.front(), group.index_2.back()}}, 0, 40, 1000, {}});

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
        EXPECT_FALSE(fs::exists(folder));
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

TEST(StudyOutputs, PlanLeavesNoFolderAndCommitMakesThem)
{
    Scratch scratch("outputs_folders");
    const auto folder = scratch.path / "out";
    const std::vector<fs::path> plan{"liberty/direct/tt.lib", "liberty/alpha/ff.lib", "report.md"};
    { study::Outputs outputs(folder, plan); }
    EXPECT_FALSE(fs::exists(folder));

    // a folder of the run before stays, with its files
    write_text(folder / "liberty/alpha/ff.lib", "library (old) {}\n");
    const auto before = folder_contents(folder);
    { study::Outputs outputs(folder, plan); }
    EXPECT_EQ(folder_contents(folder), before);

    // a commit that fails takes away the folders that it made
    {
        study::Outputs outputs(folder, plan);
        outputs.set("liberty/direct/tt.lib", "library (tt) {}\n");
        outputs.set("liberty/alpha/ff.lib", "library (ff) {}\n");
        outputs.set("report.md", "# report\n");
        fs::create_directories(folder / "report.md");
        EXPECT_TRUE(has(error_of([&] { outputs.commit(); }), "report.md"));
    }
    fs::remove(folder / "report.md");
    EXPECT_EQ(folder_contents(folder), before);

    study::Outputs outputs(folder, plan);
    outputs.set("liberty/direct/tt.lib", "library (tt) {}\n");
    outputs.set("liberty/alpha/ff.lib", "library (ff) {}\n");
    outputs.set("report.md", "# report\n");
    outputs.commit();
    EXPECT_EQ(read_whole_file(folder / "liberty/direct/tt.lib"), "library (tt) {}\n");
    EXPECT_EQ(read_whole_file(folder / "liberty/alpha/ff.lib"), "library (ff) {}\n");
}

TEST(StudyOutputs, DroppedFileIsNotWrittenAndItsOldFileGoesAtCommit)
{
    Scratch scratch("outputs_dropped");
    const auto folder = scratch.path / "out";
    write_text(folder / "liberty/ff.lib", "library (old) {}\n");
    const std::vector<fs::path> plan{"liberty/tt.lib", "liberty/ff.lib", "report.md"};

    // a run that fails keeps the old file
    {
        study::Outputs outputs(folder, plan);
        outputs.set("liberty/tt.lib", "library (tt) {}\n");
        outputs.drop("liberty/ff.lib");
        outputs.set("report.md", "# report\n");
        EXPECT_THROW(study::promote(outputs, "the run", {"a check"}), Error);
    }
    EXPECT_EQ(folder_contents(folder), (std::map<std::string, std::string>{{"liberty/", ""},
                                                                           {"liberty/ff.lib", "library (old) {}\n"}}));

    study::Outputs outputs(folder, plan);
    EXPECT_TRUE(has(error_of([&] { outputs.drop("liberty/ss.lib"); }), "ss.lib was not planned"));
    outputs.set("liberty/tt.lib", "library (tt) {}\n");
    outputs.drop("liberty/ff.lib");
    outputs.set("report.md", "# report\n");
    EXPECT_EQ(read_whole_file(folder / "liberty/ff.lib"), "library (old) {}\n");
    study::promote(outputs, "the run", {});
    EXPECT_EQ(folder_contents(folder), (std::map<std::string, std::string>{{"liberty/", ""},
                                                                           {"liberty/tt.lib", "library (tt) {}\n"},
                                                                           {"report.md", "# report\n"}}));
}

TEST(StudyOutputs, UnplannedAndUnmadeFilesFail)
{
    Scratch scratch("outputs_plan");
    const auto folder = scratch.path / "out";
    study::Outputs outputs(folder, {"a.lib", "b.lib"});
    EXPECT_TRUE(has(error_of([&] { outputs.set("c.lib", ""); }), "c.lib"));
    outputs.set("a.lib", "library (a) {}\n");
    EXPECT_TRUE(has(error_of([&] { outputs.commit(); }), "b.lib"));
    EXPECT_FALSE(fs::exists(folder));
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

    const auto condition = cell::Condition::parse("tt_1v80_27c");
    const auto library = study::build_library(config, setup, condition, {{"demo__inv_2", result}}, "direct",
                                              study::direct_comments(config, options, setup, condition));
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

TEST(StudyLibrary, NamesDifferByNetlistsAndKind)
{
    const auto condition = cell::Condition::parse("tt_1v80_27c");
    study::Config plain;
    study::Config extracted;
    extracted.netlists = study::Netlists::extracted;
    std::set<std::string> names;
    for (const auto* config : {&plain, &extracted})
        for (const std::string kind : {"direct", "alpha", "square"})
            names.insert(study::library_name(*config, kind, condition));
    EXPECT_EQ(names.size(), 6u);
    EXPECT_EQ(study::library_name(plain, "direct", condition), "orvts_kit_direct_tt_1v80_27c");
    EXPECT_EQ(study::library_name(extracted, "direct", condition), "orvts_extracted_direct_tt_1v80_27c");
}

TEST(StudyLibrary, OpenStaReadsThePlainAndTheExtractedLibraryWithoutAWarning)
{
    Scratch scratch;
    study::Config config;
    config.file = "config/made_up.toml";
    config.anchor = "tt_1v80_27c";
    config.cells = {"demo__inv_2"};
    study::Setup setup;
    setup.shipped_liberty = cases / "liberty/cells.lib";
    setup.library = kit::read_shipped_liberty(setup.shipped_liberty, config.cells);
    const auto condition = cell::Condition::parse("tt_1v80_27c");
    std::string script;
    for (auto netlists : {study::Netlists::kit, study::Netlists::extracted}) {
        config.netlists = netlists;
        const auto library = study::build_library(config, setup, condition, {}, "direct", {"test"});
        const auto file = scratch.path / (library.name + ".lib");
        write_text(file, liberty::write_liberty(library));
        script += "read_liberty " + file.string() + "\n";
    }
    write_text(scratch.path / "read.tcl", script + "puts \"libraries [llength [get_libs *]]\"\n");
    const auto sta = run_program({"sta", "-no_init", "-no_splash", "-exit", (scratch.path / "read.tcl").string()}, {});
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_EQ(sta.output, "libraries 2\n");
}

TEST(StudyLibrary, CommentNamesWhatIsReadFromTheKit)
{
    study::Config config;
    config.file = "config/made_up.toml";
    config.anchor = "tt_1v80_27c";
    study::Setup setup;
    setup.shipped_liberty = cases / "liberty/cells.lib";
    setup.library = kit::read_shipped_liberty(setup.shipped_liberty, {});
    const auto comments_of = study::direct_comments(config, {}, setup, cell::Condition::parse("ss_1v62_125c"));
    std::string comments;
    for (const auto& line : comments_of)
        comments += line + "\n";
    EXPECT_TRUE(has(comments, "Simulated at ss_1v62_125c")) << comments;
    EXPECT_TRUE(has(comments, "Read from the kit's cells.lib")) << comments;
    EXPECT_TRUE(has(comments, "cell area, footprint")) << comments;
    EXPECT_TRUE(has(comments, "pg_pin names")) << comments;
}

// internal power

TEST(StudyPower, ClkinvRiseEnergyAtItsLargestLoadByHand)
{
    const auto kit = clkinv_at_anchor();
    const auto& context = kit.context;
    const auto& group = kit.group;
    const cell::ArcPlan plan{group, {{0.1224745, 1.38154}}, 0, 40, 1000, {}};
    const auto job = cell::arc_job(context, plan);
    const auto log = read_whole_file(cases / "spice/clkinv_8_largest_load.out");
    const auto samples = cell::read_arc(spice::parse_output(log, job.expect, job.name), plan, 1.8);
    const auto& entry = samples.at({0.1224745, 1.38154});

    // hand, from the log: the output rises on the second edge, which draws 2.5132e-12 C from the 1.8 V
    // supply, 4.52376e-12 J. The load takes 1.38154 pF x 1.8^2 V^2 = 4.47619e-12 J, and the standing current
    // of 3.97776e-11 A over 6.11397 ns takes 4.4e-19 J, which leaves 0.04757 pJ.
    EXPECT_NEAR(entry.rise_energy, 0.04757, 0.00002);

    // the fall returns 8.96989e-15 C to the supply: -1.8 x 8.96989e-15 J = -0.016146 pJ
    EXPECT_NEAR(entry.fall_energy, -0.016146, 0.00001);
}

TEST(StudyPower, MissingOrUndefinedChargeNamesCellArcAndEntry)
{
    const auto kit = clkinv_at_anchor();
    const auto& context = kit.context;
    const auto& group = kit.group;
    const auto job = cell::arc_job(context, {group, {{0.1224745, 1.38154}}, 0, 40, 1000, {}});
    const auto log = read_whole_file(cases / "spice/clkinv_8_largest_load.out");
    const auto line = std::string("second_charge = -2.5132E-12\n");
    ASSERT_NE(log.find(line), std::string::npos);

    auto missing = log;
    missing.erase(missing.find(line), line.size());
    auto undefined = log;
    undefined.replace(undefined.find(line), line.size(), "second_charge = \n");
    for (const auto& [text, what] :
         {std::pair{missing, "does not print second_charge"}, std::pair{undefined, "second_charge is not a number"}}) {
        const auto message = error_of([&] { spice::parse_output(text, job.expect, job.name); });
        EXPECT_TRUE(has(message, "sky130_fd_sc_hd__clkinv_8")) << message;
        EXPECT_TRUE(has(message, "Y_A_neg")) << message;
        EXPECT_TRUE(has(message, "slew 0.122475 ns, load 1.38154 pF")) << message;
        EXPECT_TRUE(has(message, what)) << message;
    }
}

// leakage from the source currents

TEST(StudyLeakage, SourceCurrentsSummedByHand)
{
    const auto kit = clkinv_at_anchor();
    const auto job = cell::leakage_currents_job(kit.context, 1e-17);
    const auto log = read_whole_file(cases / "spice/clkinv_8_leakage_currents.out");
    const auto power = cell::read_leakage_currents(spice::parse_output(log, job.expect, job.name), kit.context);

    // hand, from the log: with A low the 1.8 V supply delivers 3.62173e-13 A, 0.651911 pW, and with A high
    // 1.81785e-11 A, 32.7213 pW. The gate draws nothing from the input source in either state.
    ASSERT_EQ(power.size(), 2u);
    EXPECT_NEAR(power[0], 0.000651911, 1e-9);
    EXPECT_NEAR(power[1], 0.0327213, 1e-7);

    // an input source that delivers 2 pA at 1.8 V adds 3.6 pW, and at 0 V nothing
    const std::string high = "voltage_A = 1.8\ncurrent_A = 0\n";
    const std::string low = "voltage_A = 0\ncurrent_A = 0\n";
    ASSERT_NE(log.find(high), std::string::npos);
    ASSERT_NE(log.find(low), std::string::npos);
    auto drawing = log;
    drawing.replace(drawing.find(high), high.size(), "voltage_A = 1.8\ncurrent_A = -2E-12\n");
    drawing.replace(drawing.find(low), low.size(), "voltage_A = 0\ncurrent_A = -2E-12\n");
    const auto more = cell::read_leakage_currents(spice::parse_output(drawing, job.expect, job.name), kit.context);
    EXPECT_NEAR(more[0], 0.000651911, 1e-9);
    EXPECT_NEAR(more[1], 0.0363213, 1e-7);

    // a missing current, a garbled one and a missing state fail
    auto missing = log;
    missing.erase(missing.find(high) + 16, 14);
    EXPECT_THROW(spice::parse_output(missing, job.expect, job.name), Error);
    auto garbled = log;
    garbled.replace(garbled.find(high), high.size(), "voltage_A = 1.8\ncurrent_A = -2E-1x2\n");
    EXPECT_THROW(spice::parse_output(garbled, job.expect, job.name), Error);
    auto one_state = spice::parse_output(log, job.expect, job.name);
    one_state.points.pop_back();
    EXPECT_THROW(cell::read_leakage_currents(one_state, kit.context), Error);
}

TEST(StudyLibrary, InputMaxTransitionIsTheLastSlewOfItsTables)
{
    cell::TimingGroup a_pos{"Y", "A", "positive_unate", {}, {}, {}};
    cell::TimingGroup a_neg{"Y", "A", "negative_unate", {}, {}, {}};
    cell::TimingGroup b_neg{"Y", "B", "negative_unate", {}, {}, {}};
    study::CellResult result;
    result.index_1[a_pos.id()] = {0.01, 0.3, 1.2};
    result.index_1[a_neg.id()] = {0.01, 0.5, 1.5};
    result.index_1[b_neg.id()] = {0.01, 0.9};
    EXPECT_DOUBLE_EQ(study::input_max_transition({a_pos, a_neg, b_neg}, result, "A"), 1.5);
    EXPECT_DOUBLE_EQ(study::input_max_transition({b_neg, a_neg, a_pos}, result, "A"), 1.5);
    EXPECT_DOUBLE_EQ(study::input_max_transition({a_pos, a_neg, b_neg}, result, "B"), 0.9);
    EXPECT_THROW(study::input_max_transition({a_pos, a_neg, b_neg}, result, "C"), Error);
}

TEST(StudyTables, SplitDeckGivesTheWholeDecksTable)
{
    Scratch scratch("split");
    const auto kit = clkinv_at_anchor();
    const auto& context = kit.context;
    const auto& group = kit.group;

    // three points, one past a split of two transient pairs per job
    const std::vector<cell::GridPoint> points{{0.01, 0.0005}, {0.0230506, 0.0018730}, {0.0531329, 0.0070162}};
    std::vector<study::ArcRequest> whole{{&context, {group, points, 0, 40, 1000, {}}, {}, {}}};
    auto split = whole;
    spice::Pool pool(pool_in(scratch.path));
    study::run_arcs(pool, whole, "whole", 3);
    const int jobs = pool.totals().jobs;
    study::run_arcs(pool, split, "split", 2);
    EXPECT_EQ(jobs, 1);
    EXPECT_EQ(pool.totals().jobs - jobs, 2);
    ASSERT_EQ(whole[0].samples.size(), 3u);
    ASSERT_EQ(split[0].samples.size(), 3u);
    for (const auto& point : points) {
        const auto& a = whole[0].samples.at(point);
        const auto& b = split[0].samples.at(point);
        for (auto kind : cell::table_kinds)
            EXPECT_NEAR(a[kind], b[kind], 1e-6 * std::abs(a[kind])) << cell::table_name(kind);
        EXPECT_NEAR(a.rise_energy, b.rise_energy, 1e-6 * std::abs(a.rise_energy));
        EXPECT_NEAR(a.fall_energy, b.fall_energy, 1e-6 * std::abs(a.fall_energy));
    }
}

// listed misses

TEST(StudyPending, ItemsOfRowsWithAPrefix)
{
    Scratch scratch("pending");
    write_text(scratch.path / "pending", "direct:liberty:x/*/present  not built\n"
                                         "orvts:second:ci:fa_1/CIN  differs\n"
                                         "orvts:second:ci:nor3_4/A\tdiffers too\n"
                                         "orvts:study  not run\n");
    EXPECT_EQ(study::pending_items(scratch.path / "pending", "orvts:second:ci:"),
              (std::map<std::string, std::string>{{"fa_1/CIN", "differs"}, {"nor3_4/A", "differs too"}}));
    write_text(scratch.path / "bare", "orvts:second:ci:fa_1/CIN\n");
    EXPECT_THROW(study::pending_items(scratch.path / "bare", "orvts:second:ci:"), Error);
    write_text(scratch.path / "blank", "orvts:second:ci:fa_1/CIN   \n");
    EXPECT_THROW(study::pending_items(scratch.path / "blank", "orvts:second:ci:"), Error);
    write_text(scratch.path / "empty_item", "orvts:second:ci:  differs\n");
    EXPECT_THROW(study::pending_items(scratch.path / "empty_item", "orvts:second:ci:"), Error);
    write_text(scratch.path / "twice", "orvts:second:ci:fa_1/CIN  differs\norvts:second:ci:fa_1/CIN  differs again\n");
    const auto message = error_of([&] { study::pending_items(scratch.path / "twice", "orvts:second:ci:"); });
    EXPECT_TRUE(has(message, "orvts:second:ci:fa_1/CIN stands twice")) << message;
    EXPECT_THROW(study::pending_items(scratch.path / "missing", "orvts:second:ci:"), Error);
}

namespace {

// fa_1's CIN misses both capacitances, by -14.3% and -13.9%, and its A agrees
std::vector<study::SecondComparison> cin_misses(double rise = 0.0024)
{
    return {{"fa_1/A", "A rise capacitance against small-signal AC", 0.0017, 0.0018, "pF", true},
            {"fa_1/CIN", "CIN rise capacitance against small-signal AC", rise, 0.0028, "pF", false},
            {"fa_1/CIN", "CIN fall capacitance against small-signal AC", 0.00241, 0.0028, "pF", false}};
}

const std::string ci_key = "orvts:second:ci:";

const std::string cin_figures = "CIN rise capacitance against small-signal AC: 0.0024 against 0.0028 pF (-14.3%); "
                                "CIN fall capacitance against small-signal AC: 0.00241 against 0.0028 pF (-13.9%).";

}

TEST(StudyPending, MissFiguresInTheirFixedForm)
{
    EXPECT_EQ(study::miss_figures(cin_misses(), "fa_1/CIN"), cin_figures);
    EXPECT_EQ(study::miss_figures(cin_misses(), "fa_1/A"), "");
    EXPECT_EQ(study::miss_figures({{"a21oi_1/leakage", "leakage at A1", 0.000677794, 0.000561911, "nW", false}},
                                  "a21oi_1/leakage"),
              "leakage at A1: 0.0006778 against 0.0005619 nW (+20.6%).");
}

TEST(StudyPending, RowsOfAnotherStudyAreNotHeld)
{
    Scratch scratch("second_rows");
    write_text(scratch.path / "pending",
               "orvts:second:ci:fa_1/CIN  " + cin_figures + "\n"
               "orvts:second:extracted:a21oi_1/Y_A1_neg  A: 1 against 2 ps (-50.0%).\n"
               "orvts:second:extracted_plain:a21oi_1/Y_A1_neg  A: 1 against 3 ps (-66.7%).\n");
    EXPECT_EQ(study::second_rows(scratch.path / "pending", "ci"),
              (std::map<std::string, std::string>{{"fa_1/CIN", cin_figures}}));
    EXPECT_EQ(study::second_rows(scratch.path / "pending", "extracted"),
              (std::map<std::string, std::string>{{"a21oi_1/Y_A1_neg", "A: 1 against 2 ps (-50.0%)."}}));
    EXPECT_TRUE(study::second_rows(scratch.path / "pending", "low_supply").empty());

    // one cell listed by two studies with other figures in each, each held to its own
    const std::vector<study::SecondComparison> extracted{
        {"a21oi_1/Y_A1_neg", "A", 1, 2, "ps", false}};
    std::string problems;
    EXPECT_TRUE(study::misses_listed(extracted, study::second_rows(scratch.path / "pending", "extracted"),
                                     study::second_key("extracted"), problems))
        << problems;
    EXPECT_FALSE(study::misses_listed(extracted, study::second_rows(scratch.path / "pending", "extracted_plain"),
                                      study::second_key("extracted_plain"), problems));
    EXPECT_TRUE(has(problems, "the row orvts:second:extracted_plain:a21oi_1/Y_A1_neg gives other figures")) << problems;

    for (const char* garbled : {"fa_1", "/CIN", "fa_1/", "ci:fa_1/CIN"}) {
        write_text(scratch.path / "garbled", std::string("orvts:second:ci:") + garbled + "  x\n");
        EXPECT_TRUE(has(error_of([&] { study::second_rows(scratch.path / "garbled", "ci"); }),
                        "is not <cell>/<figure>"))
            << garbled;
    }
}

TEST(StudyPending, MissesMustBeListedAndListsMustMiss)
{
    const std::map<std::string, std::string> listed{{"fa_1/CIN", cin_figures + " The two methods differ there"}};
    std::string problems;
    EXPECT_TRUE(study::misses_listed(cin_misses(), listed, ci_key, problems));
    EXPECT_EQ(problems, "");

    auto unlisted = cin_misses();
    unlisted[0].agrees = false;
    EXPECT_FALSE(study::misses_listed(unlisted, listed, ci_key, problems));
    EXPECT_TRUE(has(problems, "fa_1/A misses and has no row orvts:second:ci:fa_1/A, whose reason would start with: "
                              "A rise capacitance against small-signal AC: 0.0017 against 0.0018 pF (-5.6%)."))
        << problems;

    problems.clear();
    auto agreeing = cin_misses();
    agreeing[1].agrees = agreeing[2].agrees = true;
    EXPECT_FALSE(study::misses_listed(agreeing, listed, ci_key, problems));
    EXPECT_TRUE(has(problems, "the row orvts:second:ci:fa_1/CIN stands, and fa_1/CIN has no miss")) << problems;
}

TEST(StudyPending, ListedMissIsHeldToItsFigures)
{
    const std::map<std::string, std::string> listed{{"fa_1/CIN", cin_figures + " The two methods differ there"}};
    std::string problems;

    // 0.1 percentage point further off, -14.4%
    EXPECT_FALSE(study::misses_listed(cin_misses(0.002397), listed, ci_key, problems));
    EXPECT_TRUE(has(problems, "the row orvts:second:ci:fa_1/CIN gives other figures than the run")) << problems;
    EXPECT_TRUE(has(problems, "the run expects 'CIN rise capacitance against small-signal AC: 0.002397 against 0.0028 "
                              "pF (-14.4%); CIN fall"))
        << problems;

    // 0.1 percentage point nearer, -14.2%
    problems.clear();
    EXPECT_FALSE(study::misses_listed(cin_misses(0.002403), listed, ci_key, problems));
    EXPECT_TRUE(has(problems, "(-14.2%)")) << problems;

    // twice the miss
    problems.clear();
    EXPECT_FALSE(study::misses_listed(cin_misses(0.0012), listed, ci_key, problems));
    EXPECT_TRUE(has(problems, "0.0012 against 0.0028 pF (-57.1%)")) << problems;

    // one miss of the two
    problems.clear();
    auto one = cin_misses();
    one[2].agrees = true;
    EXPECT_FALSE(study::misses_listed(one, listed, ci_key, problems));
    EXPECT_TRUE(has(problems, "the run expects 'CIN rise capacitance against small-signal AC: 0.0024 against 0.0028 "
                              "pF (-14.3%).'"))
        << problems;

    // the row's figures must come first
    problems.clear();
    EXPECT_FALSE(study::misses_listed(cin_misses(), {{"fa_1/CIN", "See below. " + cin_figures}}, ci_key, problems));
    EXPECT_TRUE(has(problems, "gives other figures than the run")) << problems;
}

TEST(StudyPending, ListedRowWithoutFiguresFails)
{
    std::string problems;
    EXPECT_FALSE(study::misses_listed(
        cin_misses(), {{"fa_1/CIN", "CIN is 14% and 13% below its small-signal capacitance"}}, ci_key, problems));
    EXPECT_TRUE(has(problems, "the row orvts:second:ci:fa_1/CIN gives no figures, and the run expects: " + cin_figures))
        << problems;
}

// the index of a group at a condition

TEST(StudyCentres, CentreThatMissedAtTheAnchorJoinsEveryConditionsIndex)
{
    study::FrozenGroup fixed;
    fixed.id = "Y_A_neg";
    fixed.index_1 = {0.01, 0.1, 1.5};
    fixed.index_2 = {0.0005, 0.005, 0.05};
    const auto miss = [](double slew, double load, double ratio) {
        cell::CentreMiss centre;
        centre.point = {slew, load};
        centre.ratio = ratio;
        return centre;
    };
    const std::vector<cell::CentreMiss> own{miss(0.05, 0.002, 1.0001), miss(0.8, 0.03, 1.0)};
    const std::vector<cell::CentreMiss> at_anchor{miss(0.3, 0.02, 1.5), miss(0.7, 0.01, 0.9)};

    const auto [index_1, index_2] = study::condition_index(fixed, own, at_anchor);
    EXPECT_EQ(index_1, (std::vector<double>{0.01, 0.05, 0.1, 0.3, 1.5}));
    EXPECT_EQ(index_2, (std::vector<double>{0.0005, 0.002, 0.005, 0.02, 0.05}));

    const auto anchor = study::condition_index(fixed, at_anchor, {});
    EXPECT_EQ(anchor.first, (std::vector<double>{0.01, 0.1, 0.3, 1.5}));
    EXPECT_EQ(anchor.second, (std::vector<double>{0.0005, 0.005, 0.02, 0.05}));
    EXPECT_EQ(study::condition_index(fixed, {}, {}).first, fixed.index_1);
}
