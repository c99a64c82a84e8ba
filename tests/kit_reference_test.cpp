#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <string>

#include "cell/characterise.h"
#include "common/text.h"
#include "spice/pool.h"
#include "study/config.h"
#include "study/kit_reference.h"
#include "study/run.h"
#include "study/steps.h"
#include "study/tables.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace orvts;
using namespace orvts::testing;

namespace {

const fs::path cases = "tests/cases/kit_reference";

std::vector<study::ReferenceEntry> demo_reference(const std::string& kit)
{
    return study::kit_reference(read_whole_file(cases / "own.lib"), "own.lib", cases / kit, {"demo"});
}

study::ReferenceEntry entry(const std::string& cell, double own, double kit)
{
    return {cell, "A-Y", "negative_unate", "cell_rise", 0.01, 0.001, own, kit};
}

}

// kit library of a condition

TEST(KitReference, LibraryOfTheSameProcessSupplyAndNearestTemperature)
{
    const auto folder = cases / "lib";
    auto library = [&](const std::string& condition) {
        const auto file = study::kit_library_for(folder, cell::Condition::parse(condition));
        return file ? file->filename().string() : std::string("none");
    };
    EXPECT_EQ(library("tt_1v80_27c"), "sky130_fd_sc_hd__tt_025C_1v80.lib");
    EXPECT_EQ(library("tt_1v80_23c"), "sky130_fd_sc_hd__tt_025C_1v80.lib");
    EXPECT_EQ(library("tt_1v80_28c"), "none");
    EXPECT_EQ(library("tt_1v80_22c"), "none");
    EXPECT_EQ(library("tt_1v80_98c"), "sky130_fd_sc_hd__tt_100C_1v80.lib");
    EXPECT_EQ(library("ff_1v95_n40c"), "sky130_fd_sc_hd__ff_n40C_1v95.lib");
    EXPECT_EQ(library("ff_1v94_n40c"), "none");
    EXPECT_EQ(library("ss_1v62_125c"), "none");
    EXPECT_EQ(library("tt_1v62_27c"), "none");
}

// entries against the kit

TEST(KitReference, EntriesAgainstTheKitsTableOfTheSameSense)
{
    const auto entries = demo_reference("kit.lib");
    ASSERT_EQ(entries.size(), 12u);

    // Kit cell_rise, negative_unate, at the own points, by hand:
    // (0.01 ns, 0.001 pF): on the first slew, 1/9 of the way from 0.010 to 0.020 ns, 11.1111 ps
    // (0.05 ns, 0.01 pF): 4/9 of the way in slew and 1/3 in load, rows 0.030 and 0.070 ns, 47.7778 ps
    // (0.3 ns, 0.01 pF): the last interval of both, half way in slew and 1/3 in load, rows 0.070 and 0.120 ns, 95 ps
    auto find = [&](const std::string& table, double slew, double load) {
        for (const auto& e : entries)
            if (e.table == table && e.slew_ns == slew && e.load_pf == load)
                return e;
        ADD_FAILURE() << "no entry " << table << " " << slew << " " << load;
        return study::ReferenceEntry{};
    };
    const auto first = find("cell_rise", 0.01, 0.001);
    EXPECT_NEAR(first.kit_ps, 11.1111, 1e-3);
    EXPECT_NEAR(first.own_ps, 10, 1e-9);
    EXPECT_NEAR(first.error(), -0.1, 1e-6);
    const auto inside = find("cell_rise", 0.05, 0.01);
    EXPECT_NEAR(inside.kit_ps, 47.7778, 1e-3);
    EXPECT_NEAR(inside.error(), 40 / 47.7778 - 1, 1e-5);
    const auto last = find("cell_rise", 0.3, 0.01);
    EXPECT_NEAR(last.kit_ps, 95, 1e-9);
    EXPECT_NEAR(last.own_ps, 90, 1e-9);
    EXPECT_NEAR(find("cell_fall", 0.3, 0.01).kit_ps, 96, 1e-9);
    EXPECT_EQ(first.arc, "A-Y");
    EXPECT_EQ(first.sense, "negative_unate");

    const auto csv = study::reference_csv({first});
    EXPECT_EQ(csv, "cell,arc,timing_sense,table,slew_ns,load_pf,own_ps,kit_ps\n"
                   "demo,A-Y,negative_unate,cell_rise,0.01,0.001,10,11.1111\n");
}

TEST(KitReference, MissingGarbledOrUnmatchedKitTablesFail)
{
    EXPECT_TRUE(has(error_of([] { demo_reference("kit_other_sense.lib"); }), "no arc A-Y negative_unate"));
    EXPECT_TRUE(has(error_of([] { demo_reference("kit_no_fall.lib"); }), "no cell_fall"));
    EXPECT_TRUE(has(error_of([] { demo_reference("kit_zero.lib"); }), "is zero at 0.01 ns and 0.001 pF"));
    EXPECT_TRUE(has(error_of([] { demo_reference("kit_narrow.lib"); }), "slew 0.3 is not within [0.01, 0.2]"));
    EXPECT_TRUE(has(error_of([] { demo_reference("kit_garbled.lib"); }), "kit_garbled.lib"));
    EXPECT_TRUE(has(error_of([] { demo_reference("absent.lib"); }), "absent.lib"));
    EXPECT_TRUE(has(error_of([] {
                        study::kit_reference(read_whole_file(cases / "own.lib"), "own.lib", cases / "kit.lib",
                                             {"demo", "other"});
                    }),
                    "no cell other"));
}

TEST(KitReference, PointJustOutsideTheKitsGridNamesCellArcAndKitLibrary)
{
    // the own table's points run from 0.01 to 0.3 ns and from 0.001 to 0.01 pF; each kit grid stops just short
    const std::vector<std::pair<std::string, std::string>> narrowed{
        {"kit_slew_above_first.lib", "slew 0.01 is not within [0.0101, 0.5]"},
        {"kit_slew_below_last.lib", "slew 0.3 is not within [0.01, 0.2999]"},
        {"kit_load_above_first.lib", "load 0.001 is not within [0.00101, 0.02]"},
        {"kit_load_below_last.lib", "load 0.01 is not within [0.0005, 0.00999]"}};
    for (const auto& [file, says] : narrowed) {
        const auto error = error_of([&] { demo_reference(file); });
        EXPECT_TRUE(has(error, (cases / file).string() + ": demo A-Y negative_unate cell_")) << error;
        EXPECT_TRUE(has(error, says)) << error;
    }
    EXPECT_NO_THROW(demo_reference("kit.lib"));
}

// medians

TEST(KitReference, MedianAndWorstCellInEitherOrder)
{
    // errors 10, 30 and 20% for cell a, 50% for cell b: median of four is (20 + 30) / 2 = 25%
    const std::vector<study::ReferenceEntry> entries{entry("a", 110, 100), entry("a", 70, 100), entry("a", 120, 100),
                                                     entry("b", 150, 100)};
    const auto median = study::kit_median(entries);
    EXPECT_EQ(median.entries, 4u);
    EXPECT_NEAR(median.median_pct, 25, 1e-9);
    EXPECT_EQ(median.worst_cell, "b");
    EXPECT_NEAR(median.worst_cell_pct, 50, 1e-9);

    const std::vector<study::ReferenceEntry> reversed{entries.rbegin(), entries.rend()};
    EXPECT_NEAR(study::kit_median(reversed).median_pct, 25, 1e-9);
    EXPECT_EQ(study::kit_median(reversed).worst_cell, "b");

    // the cell with the smaller median comes first and then last
    const std::vector<study::ReferenceEntry> two{entry("c", 105, 100), entry("d", 104, 100)};
    EXPECT_EQ(study::kit_median(two).worst_cell, "c");
    const std::vector<study::ReferenceEntry> swapped{entry("c", 104, 100), entry("d", 105, 100)};
    EXPECT_EQ(study::kit_median(swapped).worst_cell, "d");
    EXPECT_NEAR(study::kit_median(swapped).median_pct, 4.5, 1e-9);

    EXPECT_TRUE(has(error_of([] { study::kit_median({}); }), "no value"));
}

// rows of conditions left out

TEST(KitReference, LeftOutConditionNeedsItsRowWithTheRunsFigures)
{
    study::KitMedian over{4084, 10.005, "sky130_fd_sc_hd__a21oi_1", 21.2};
    study::KitMedian within{3500, 10.0, "sky130_fd_sc_hd__a21oi_1", 5.68};
    const auto figures = study::left_out_figures("ff_1v95_n40c", over, 10);
    EXPECT_EQ(figures, "kit median 10.01% at ff_1v95_n40c against the 10% bound, worst cell sky130_fd_sc_hd__a21oi_1 "
                       "at 21.20%");

    const std::map<std::string, std::optional<study::KitMedian>> medians{
        {"ff_1v95_n40c", over}, {"tt_1v80_27c", within}, {"ss_1v62_125c", std::nullopt}};
    const std::map<std::string, std::string> listed{{"ff_1v95_n40c/present", figures + " (a run)"}};
    EXPECT_EQ(study::left_out_problems(medians, listed, 10), "");
    EXPECT_TRUE(has(study::left_out_problems(medians, {}, 10), "has no row ff_1v95_n40c/present"));

    auto with = [&](const std::string& item, const std::string& reason) {
        auto rows = listed;
        rows[item] = reason;
        return study::left_out_problems(medians, rows, 10);
    };
    EXPECT_TRUE(has(with("ff_1v95_n40c/present", "kit median 14.94% at ff_1v95_n40c"), "does not start with"));
    EXPECT_TRUE(has(with("tt_1v80_27c/present", "left out"), "meets the bound"));
    EXPECT_TRUE(has(with("tt_1v80_27c/present", study::left_out_figures("tt_1v80_27c", within, 10) + " (a run)"),
                    "meets the bound"));
    EXPECT_TRUE(has(with("ss_1v62_125c/present", "left out"), "no tables at ss_1v62_125c"));
    EXPECT_TRUE(has(with("tt_1v70_85c/present", "left out"), "names no condition of the study"));
    EXPECT_EQ(with("sky130_fd_sc_hd__a21oi_1/ff_1v95_n40c/present", "a cell left out"), "");
}

// small-signal output capacitance

TEST(OutputCapacitance, AddedCapacitorIsMeasuredByHand)
{
    // a21oi_1 as the kit gives it, then with 2 fF more from Y to ground: the AC difference must be 2 fF
    const auto setup = study::load_setup(study::read_config("config/ci.toml"), fs::current_path());
    auto context = study::make_context(setup, "sky130_fd_sc_hd__a21oi_1", "tt_1v80_27c");
    auto loaded = context;
    const auto ends = loaded.netlist.text.rfind(".ends");
    loaded.netlist.text.insert(ends, "C_hand Y VGND 2f\n");
    const std::map<std::string, bool> levels{{"A1", true}, {"A2", true}, {"B1", false}};

    Scratch scratch;
    spice::PoolOptions options;
    options.root = ORVTS_SOURCE_DIR;
    options.build = scratch.path / "build";
    spice::Pool pool(options);
    const auto outcomes = pool.run({cell::output_cap_ac_job(context, "Y", levels),
                                    cell::output_cap_ac_job(loaded, "Y", levels)},
                                   "output capacitance");
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    ASSERT_TRUE(outcomes[1].ok) << outcomes[1].error;
    const double plain = cell::read_output_cap_ac(outcomes[0].result);
    const double added = cell::read_output_cap_ac(outcomes[1].result) - plain;
    EXPECT_NEAR(added, 0.002, 0.00002);
    EXPECT_GT(plain, 0.0005);

    EXPECT_TRUE(has(error_of([&] { cell::output_cap_ac_job(context, "Y", {{"A1", true}}); }), "no level for A2"));
}

TEST(OutputCapacitance, AddedDelayAgreesWithinAQuarterEitherWay)
{
    EXPECT_TRUE(study::added_delay_agrees(12.49, 10));
    EXPECT_FALSE(study::added_delay_agrees(12.51, 10));
    EXPECT_TRUE(study::added_delay_agrees(7.51, 10));
    EXPECT_FALSE(study::added_delay_agrees(7.49, 10));

    // a doubled and a halved added delay
    EXPECT_FALSE(study::added_delay_agrees(20, 10));
    EXPECT_FALSE(study::added_delay_agrees(5, 10));

    // figures that are not positive and finite
    EXPECT_FALSE(study::added_delay_agrees(0, 10));
    EXPECT_FALSE(study::added_delay_agrees(10, 0));
    EXPECT_FALSE(study::added_delay_agrees(-10, -10));
    EXPECT_FALSE(study::added_delay_agrees(10, -10));
    EXPECT_FALSE(study::added_delay_agrees(std::nan(""), 10));
    EXPECT_FALSE(study::added_delay_agrees(10, std::nan("")));
    EXPECT_FALSE(study::added_delay_agrees(HUGE_VAL, 10));
    EXPECT_FALSE(study::added_delay_agrees(10, HUGE_VAL));
}

TEST(OutputCapacitance, CapacitorPlacedByHandAddsTheDelayOfTheRaisedLoad)
{
    // a21oi_1 A1 falling at 0.01 ns and 0.5 fF, with 1.631 fF placed from Y to ground by hand and as a raised load
    const auto setup = study::load_setup(study::read_config("config/ci.toml"), fs::current_path());
    const std::string cell = "sky130_fd_sc_hd__a21oi_1";
    const auto context = study::make_context(setup, cell, "tt_1v80_27c");
    auto loaded = context;
    loaded.netlist.text.insert(loaded.netlist.text.rfind(".ends"), "C_hand Y VGND 1.631f\n");
    const auto& groups = setup.groups.at(cell);
    const auto group = std::find_if(groups.begin(), groups.end(),
                                    [](const cell::TimingGroup& g) { return g.id() == "Y_A1_neg"; });
    ASSERT_NE(group, groups.end());
    const cell::GridPoint point{0.01, 0.0005};
    const cell::GridPoint raised{0.01, 0.0005 + 0.001631};

    Scratch scratch;
    spice::PoolOptions options;
    options.root = ORVTS_SOURCE_DIR;
    options.build = scratch.path / "build";
    spice::Pool pool(options);
    std::vector<study::ArcRequest> requests{study::arc_request(&context, *group, {point, raised}),
                                            study::arc_request(&loaded, *group, {point})};
    study::run_arcs(pool, requests, "added capacitor");
    const auto fall = cell::TableKind::cell_fall;
    const double plain = requests[0].samples.at(point)[fall];
    const double by_load = 1000 * (requests[0].samples.at(raised)[fall] - plain);
    const double by_hand = 1000 * (requests[1].samples.at(point)[fall] - plain);
    EXPECT_GT(by_load, 1);
    EXPECT_NEAR(by_hand, by_load, 0.001 * by_load);
    EXPECT_TRUE(study::added_delay_agrees(by_hand, by_load));
}
