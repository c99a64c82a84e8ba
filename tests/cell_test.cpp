#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>

#include "cell/arcs.h"
#include "cell/characterise.h"
#include "cell/condition.h"
#include "cell/function.h"
#include "cell/refine.h"
#include "common/error.h"
#include "study/config.h"
#include "study/frozen_index.h"
#include "study/run.h"
#include "support.h"

using namespace orvts;
namespace fs = std::filesystem;

namespace {

const fs::path source_dir{ORVTS_SOURCE_DIR};

kit::CellInfo made_up_cell(const std::string& function, std::vector<kit::TimingGrid> grids,
                           std::vector<std::string> inputs)
{
    kit::CellInfo cell;
    cell.name = "made_up";
    for (const auto& name : inputs)
        cell.pins.push_back({name, "input", "", std::nullopt, std::nullopt, {}});
    cell.pins.push_back({"Y", "output", function, std::nullopt, std::nullopt, std::move(grids)});
    return cell;
}

kit::TimingGrid grid(const std::string& pin, const std::string& sense)
{
    return {pin, sense, {0.01, 0.1, 1.0, 1.5}, {0.001, 0.01, 0.1, 1.0}};
}

// rows of cell_rise, cell_fall, rise_transition, fall_transition, first_charge and second_charge, with no
// static current and the transients ending at 1 ns
spice::Result arc_result(const std::vector<std::array<double, 6>>& rows)
{
    spice::Result result;
    int index = 0;
    for (const auto& row : rows) {
        spice::Point point;
        point.index = index++;
        point.values = {{"cell_rise", row[0]},       {"cell_fall", row[1]},    {"rise_transition", row[2]},
                        {"fall_transition", row[3]}, {"first_charge", row[4]}, {"second_charge", row[5]},
                        {"first_static", 0},         {"second_static", 0},     {"first_stop", 1e-9},
                        {"second_stop", 1e-9}};
        result.points.push_back(point);
    }
    return result;
}

}

TEST(CellFunction, EvaluatesKitForms)
{
    cell::Function a21oi("(!A1&!B1) | (!A2&!B1)");
    EXPECT_TRUE(a21oi.evaluate({{"A1", false}, {"A2", true}, {"B1", false}}));
    EXPECT_FALSE(a21oi.evaluate({{"A1", true}, {"A2", true}, {"B1", false}}));
    EXPECT_FALSE(a21oi.evaluate({{"A1", false}, {"A2", false}, {"B1", true}}));
    cell::Function xnor("!(A^B)");
    EXPECT_TRUE(xnor.evaluate({{"A", true}, {"B", true}}));
    EXPECT_FALSE(xnor.evaluate({{"A", true}, {"B", false}}));
    cell::Function juxtaposed("A B' + C");
    EXPECT_TRUE(juxtaposed.evaluate({{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_FALSE(juxtaposed.evaluate({{"A", true}, {"B", true}, {"C", false}}));
    EXPECT_EQ(a21oi.pins(), (std::set<std::string>{"A1", "A2", "B1"}));
}

TEST(CellFunction, GarbledFails)
{
    EXPECT_THROW(cell::Function("(A&B"), Error);
    EXPECT_THROW(cell::Function("A&"), Error);
    EXPECT_THROW(cell::Function("A # B"), Error);
    EXPECT_THROW(cell::Function(""), Error);
    cell::Function known("A&B");
    EXPECT_THROW(known.evaluate({{"A", true}}), Error);
}

TEST(CellCondition, ParsesNames)
{
    auto cold = cell::Condition::parse("ff_1v95_n40c");
    EXPECT_EQ(cold.process, "ff");
    EXPECT_DOUBLE_EQ(cold.vdd, 1.95);
    EXPECT_DOUBLE_EQ(cold.temperature, -40);
    auto hot = cell::Condition::parse("ss_1v62_125c");
    EXPECT_DOUBLE_EQ(hot.vdd, 1.62);
    EXPECT_DOUBLE_EQ(hot.temperature, 125);
    EXPECT_THROW(cell::Condition::parse("tt_1v8_27c"), Error);
    EXPECT_THROW(cell::Condition::parse("xx_1v80_27c"), Error);
    EXPECT_THROW(cell::Condition::parse("tt_1v80_27"), Error);
    EXPECT_THROW(cell::Condition::parse("tt_1v80_n0c"), Error);
}

TEST(CellCondition, SupplyAboveTheAbsoluteMaximumIsRefused)
{
    EXPECT_DOUBLE_EQ(cell::Condition::parse("tt_1v95_27c").vdd, 1.95);
    for (const char* name : {"tt_1v96_27c", "tt_3v30_27c"}) {
        std::string message;
        try {
            cell::Condition::parse(name);
        } catch (const Error& error) {
            message = error.what();
        }
        EXPECT_NE(message.find("absolute maximum"), std::string::npos) << name << ": " << message;
    }
}

TEST(CellCondition, SupplyAndTemperatureOutsideTheDevicesRangeAreRefused)
{
    for (const char* name : {"tt_1v00_n40c", "ff_1v95_125c", "tt_1v70_85c", "ss_1v37_n5c"})
        EXPECT_NO_THROW(cell::Condition::parse(name)) << name;
    const std::vector<std::pair<const char*, const char*>> refused{{"tt_0v99_27c", "least supply"},
                                                                   {"tt_1v80_126c", "span of the temperature model"},
                                                                   {"tt_1v80_n41c", "span of the temperature model"}};
    for (const auto& [name, reason] : refused) {
        std::string message;
        try {
            cell::Condition::parse(name);
        } catch (const Error& error) {
            message = error.what();
        }
        EXPECT_NE(message.find(reason), std::string::npos) << name << ": " << message;
    }
}

TEST(CellCondition, OnTheGridOnlyWithAGridSupplyAndTemperature)
{
    EXPECT_TRUE(cell::Condition::parse("ss_1v62_125c").on_grid());
    EXPECT_TRUE(cell::Condition::parse("ff_1v95_n40c").on_grid());
    EXPECT_FALSE(cell::Condition::parse("tt_1v70_27c").on_grid());
    EXPECT_FALSE(cell::Condition::parse("tt_1v80_85c").on_grid());
    EXPECT_FALSE(cell::Condition::parse("tt_1v70_85c").on_grid());
}

TEST(CellCondition, KitCornerNotSupportedYetSaysSo)
{
    std::string message;
    try {
        cell::Condition::parse("fs_1v80_27c");
    } catch (const Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("fs corner is not supported yet"), std::string::npos) << message;
    EXPECT_EQ(message.find("not of the form"), std::string::npos) << message;
    try {
        cell::Condition::parse("xx_1v80_27c");
    } catch (const Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("not of the form"), std::string::npos) << message;
}

TEST(CellArcs, SideStatesFromFunction)
{
    auto cell = made_up_cell("(!A1&!B1) | (!A2&!B1)",
                             {grid("A1", "negative_unate"), grid("A2", "negative_unate"), grid("B1", "negative_unate")},
                             {"A1", "A2", "B1"});
    auto groups = cell::derive_groups(cell);
    ASSERT_EQ(groups.size(), 3u);
    EXPECT_EQ(groups[0].id(), "Y_A1_neg");
    ASSERT_EQ(groups[0].states.size(), 1u);
    EXPECT_EQ(groups[0].states[0].label(), "A2=1 B1=0");
    EXPECT_EQ(groups[2].states.size(), 3u);
}

TEST(CellArcs, BinateInputGivesTwoGroups)
{
    auto cell = made_up_cell("!(A^B)",
                             {grid("A", "positive_unate"), grid("A", "negative_unate"), grid("B", "positive_unate"),
                              grid("B", "negative_unate")},
                             {"A", "B"});
    auto groups = cell::derive_groups(cell);
    ASSERT_EQ(groups.size(), 4u);
    EXPECT_EQ(groups[0].id(), "Y_A_pos");
    EXPECT_EQ(groups[0].states[0].label(), "B=1");
    EXPECT_EQ(groups[1].id(), "Y_A_neg");
    EXPECT_EQ(groups[1].states[0].label(), "B=0");
}

TEST(CellArcs, KitGroupAgainstFunctionFails)
{
    auto wrong_sense = made_up_cell("(!A)", {grid("A", "positive_unate")}, {"A"});
    EXPECT_THROW(cell::derive_groups(wrong_sense), Error);
    auto missing_group = made_up_cell("!(A|B)", {grid("A", "negative_unate")}, {"A", "B"});
    EXPECT_THROW(cell::derive_groups(missing_group), Error);
    auto foreign_pin = made_up_cell("!(A|C)", {grid("A", "negative_unate")}, {"A", "B"});
    EXPECT_THROW(cell::derive_groups(foreign_pin), Error);
}

TEST(CellArcs, WorstOverSideStatesInBothOrders)
{
    EXPECT_DOUBLE_EQ(cell::worst({0.031, 0.047}), 0.047);
    EXPECT_DOUBLE_EQ(cell::worst({0.047, 0.031}), 0.047);
    EXPECT_DOUBLE_EQ(cell::worst({-0.022, -0.009}), -0.009);
    EXPECT_DOUBLE_EQ(cell::worst({-0.009, -0.022}), -0.009);
    EXPECT_THROW(cell::worst({}), Error);
    EXPECT_THROW(cell::worst({0.01, std::nan("")}), Error);
}

TEST(CellArcs, ReadArcTakesWorstStatePerTable)
{
    cell::ArcPlan plan;
    plan.group.output = "Y";
    plan.group.input = "B1";
    plan.group.sense = "negative_unate";
    plan.group.states = {cell::SideState{{{"A1", false}}}, cell::SideState{{{"A1", true}}}};
    plan.points = {{0.01, 0.001}};
    const std::array<double, 6> first{1e-11, 5e-11, 3e-11, 2e-11, -1e-14, -3e-14};
    const std::array<double, 6> second{4e-11, 2e-11, 1e-11, 6e-11, -2e-14, -1e-14};
    auto forward = cell::read_arc(arc_result({first, second}), plan, 1.8);
    auto backward = cell::read_arc(arc_result({second, first}), plan, 1.8);
    for (const auto* samples : {&forward, &backward}) {
        const auto& entry = samples->at({0.01, 0.001});
        EXPECT_NEAR(entry[cell::TableKind::cell_rise], 0.04, 1e-12);
        EXPECT_NEAR(entry[cell::TableKind::cell_fall], 0.05, 1e-12);
        EXPECT_NEAR(entry[cell::TableKind::rise_transition], 0.03, 1e-12);
        EXPECT_NEAR(entry[cell::TableKind::fall_transition], 0.06, 1e-12);

        // the input rises first, so the first edge is the output's fall: 1.8 V x 2e-14 C = 0.036 pJ,
        // and the rise 1.8 V x 3e-14 C less 0.001 pF x 1.8^2 V^2 = 0.05076 pJ
        EXPECT_NEAR(entry.fall_energy, 0.036, 1e-12);
        EXPECT_NEAR(entry.rise_energy, 0.05076, 1e-12);
    }
    EXPECT_THROW(cell::read_arc(arc_result({first}), plan, 1.8), Error);
}

TEST(CellRefine, HalfBound)
{
    EXPECT_DOUBLE_EQ(cell::half_bound(0.1), 0.0025);
    EXPECT_DOUBLE_EQ(cell::half_bound(-0.1), 0.0025);
    EXPECT_DOUBLE_EQ(cell::half_bound(0.02), 0.001);
}

TEST(CellRefine, CentreJustPastHalfBoundJoinsIndex)
{
    std::vector<double> index_1{0.1, 0.3};
    std::vector<double> index_2{0.01, 0.03};
    cell::Samples samples;
    auto put = [&](double slew, double load, double value) {
        cell::Entry entry;
        entry.values = {value, value, value, value};
        samples[{slew, load}] = entry;
    };
    put(0.1, 0.01, 0.100);
    put(0.1, 0.03, 0.200);
    put(0.3, 0.01, 0.300);
    put(0.3, 0.03, 0.400);
    // bilinear centre is 0.25 ns; half bound of a 0.24 ns value is 6 ps
    put(0.2, 0.02, 0.25 - 0.0059);
    auto held = cell::test_centres(samples, index_1, index_2, cell::centres(index_1, index_2));
    ASSERT_EQ(held.size(), 1u);
    EXPECT_LT(held[0].ratio, 1);
    auto same_1 = index_1;
    auto same_2 = index_2;
    EXPECT_EQ(cell::add_misses(held, same_1, same_2), 0);
    EXPECT_EQ(same_1.size(), 2u);

    put(0.2, 0.02, 0.25 - 0.0063);
    auto missed = cell::test_centres(samples, index_1, index_2, cell::centres(index_1, index_2));
    EXPECT_GT(missed[0].ratio, 1);
    EXPECT_EQ(cell::add_misses(missed, index_1, index_2), 1);
    EXPECT_EQ(index_1, (std::vector<double>{0.1, 0.2, 0.3}));
    EXPECT_EQ(index_2, (std::vector<double>{0.01, 0.02, 0.03}));
}

TEST(CellRefine, WorstCentreFirstInBothOrders)
{
    std::vector<double> index_1{0.1, 0.3, 0.5};
    std::vector<double> index_2{0.01, 0.03};
    for (bool swap : {false, true}) {
        cell::Samples samples;
        auto put = [&](double slew, double load, double value) {
            cell::Entry entry;
            entry.values = {value, value, value, value};
            samples[{slew, load}] = entry;
        };
        for (double slew : index_1)
            for (double load : index_2)
                put(slew, load, slew + load);
        put(0.2, 0.02, 0.22 + (swap ? 0.01 : 0.03));
        put(0.4, 0.02, 0.42 + (swap ? 0.03 : 0.01));
        auto misses = cell::test_centres(samples, index_1, index_2, cell::centres(index_1, index_2));
        ASSERT_EQ(misses.size(), 2u);
        EXPECT_DOUBLE_EQ(misses[0].point.first, swap ? 0.4 : 0.2);
        EXPECT_GT(misses[0].ratio, misses[1].ratio);
    }
}

TEST(CellRefine, MissingSampleFails)
{
    cell::Samples samples;
    EXPECT_THROW(cell::assemble(samples, {0.1, 0.2}, {0.01, 0.02}, cell::TableKind::cell_rise), Error);
    EXPECT_THROW(cell::assemble_energy(samples, {0.1, 0.2}, {0.01, 0.02}, true), Error);
}

TEST(CellPinCap, SweepIntegratesByTrapezoid)
{
    spice::Result result;
    // 1, 3 and 2 fF at 0, 0.9 and 1.8 V: (1+3)/2*0.9 + (3+2)/2*0.9 = 4.05 fF V, over 1.8 V is 2.25 fF
    for (double c : {1e-15, 3e-15, 2e-15}) {
        spice::Point point;
        point.index = static_cast<int>(result.points.size());
        point.values["capacitance"] = c;
        result.points.push_back(point);
    }
    EXPECT_NEAR(cell::read_pin_cap_ac(result, 1.8, 2), 0.00225, 1e-15);
    EXPECT_THROW(cell::read_pin_cap_ac(result, 1.8, 3), Error);
}

TEST(CellTruthTable, OutputAgainstFunction)
{
    cell::Context context;
    context.cell = made_up_cell("(!A)", {grid("A", "negative_unate")}, {"A"});
    context.condition = cell::Condition::parse("tt_1v80_27c");
    cell::LeakageRun run;
    run.states = cell::all_states({"A"});
    run.power = {1e-3, 2e-3};
    run.output_voltage = {{{"Y", 1.8}}, {{"Y", 0.0}}};
    EXPECT_NO_THROW(cell::confirm_truth_table(context, run));
    run.output_voltage = {{{"Y", 0.0}}, {{"Y", 1.8}}};
    EXPECT_THROW(cell::confirm_truth_table(context, run), Error);
    // 10% of the rail is the limit
    run.output_voltage = {{{"Y", 1.63}}, {{"Y", 0.17}}};
    EXPECT_NO_THROW(cell::confirm_truth_table(context, run));
    run.output_voltage = {{{"Y", 1.61}}, {{"Y", 0.0}}};
    EXPECT_THROW(cell::confirm_truth_table(context, run), Error);
    run.output_voltage = {{{"Y", 1.8}}, {{"Y", 0.19}}};
    EXPECT_THROW(cell::confirm_truth_table(context, run), Error);
}

TEST(CellStates, WhenExpressions)
{
    auto states = cell::all_states({"A1", "A2", "B1"});
    ASSERT_EQ(states.size(), 8u);
    EXPECT_EQ(cell::when_expression(states[0]), "!A1&!A2&!B1");
    EXPECT_EQ(cell::when_expression(states[5]), "A1&!A2&B1");
}

TEST(StudyAgrees, JustPastEachLimit)
{
    EXPECT_TRUE(study::agrees(0.1009, 0.1, 0.01, 0.0005));
    EXPECT_FALSE(study::agrees(0.1011, 0.1, 0.01, 0.0005));
    EXPECT_FALSE(study::agrees(0.0989, 0.1, 0.01, 0.0005));
    EXPECT_TRUE(study::agrees(0.0204, 0.0200, 0.01, 0.0005));
    EXPECT_FALSE(study::agrees(0.0206, 0.0200, 0.01, 0.0005));
    EXPECT_FALSE(study::agrees(0.2, 0.1, 0.10, 0));
    EXPECT_FALSE(study::agrees(std::nan(""), 0.1, 0.10, 0));
}

TEST(StudyConfig, ReadsCiAndRefusesGarbled)
{
    auto config = study::read_config(source_dir / "config/ci.toml");
    EXPECT_EQ(config.anchor, "tt_1v80_27c");
    EXPECT_EQ(config.conditions.size(), 3u);
    EXPECT_THROW(study::read_config(source_dir / "tests/cases/study/unknown_key.toml"), Error);
    EXPECT_THROW(study::read_config(source_dir / "tests/cases/study/anchor_missing.toml"), Error);
    EXPECT_THROW(study::read_config(source_dir / "tests/cases/study/no_such_file.toml"), Error);
}

TEST(StudyConfig, FullStudyHoldsTheWholeGrid)
{
    auto config = study::read_config(source_dir / "config/study.toml");
    EXPECT_EQ(config.anchor, "tt_1v80_27c");
    std::set<std::string> grid;
    for (const auto& process : cell::grid_processes)
        for (double vdd : cell::grid_supplies)
            for (double temperature : cell::grid_temperatures)
                grid.insert(cell::Condition::name_of(process, vdd, temperature));
    EXPECT_EQ(std::set<std::string>(config.conditions.begin(), config.conditions.end()), grid);
    EXPECT_EQ(config.conditions.size(), 27u);
}

TEST(StudyFrozenIndex, RoundTripAndGarbled)
{
    auto file = fs::temp_directory_path() / "orvts_frozen_index_test.toml";
    study::FrozenGroup group{"Y_A_neg",
                             {0.01, 0.0230506, 1.5},
                             {0.0005, 0.00187299, 1.38154},
                             {{0.01652530, 0.00118650}, {0.761525, 0.691770}},
                             {0.8, 0.4},
                             {}};
    group.windows.assign(11, {{0.5, 0.001}, {0.6, 0.002}});
    {
        std::ofstream out(file);
        out << study::frozen_index_text("sky130_fd_sc_hd__clkinv_8", {group}, "generated by a unit test");
    }
    auto read = study::read_frozen_index(file);
    ASSERT_EQ(read.count("Y_A_neg"), 1u);
    EXPECT_EQ(read.at("Y_A_neg").index_1, group.index_1);
    EXPECT_EQ(read.at("Y_A_neg").index_2, group.index_2);
    EXPECT_EQ(read.at("Y_A_neg").checks, group.checks);
    fs::remove(file);
    const auto garbled = source_dir / "tests/cases/study/garbled_index.toml";
    EXPECT_TRUE(orvts::testing::has(orvts::testing::error_of([&] { study::read_frozen_index(garbled); }),
                                    garbled.string() + ":3: group Y_A_neg index_1 does not increase"));
    const auto unclosed = source_dir / "tests/cases/study/index_unclosed.toml";
    EXPECT_TRUE(orvts::testing::has(orvts::testing::error_of([&] { study::read_frozen_index(unclosed); }),
                                    unclosed.string() + ":5: "));
    EXPECT_THROW(study::read_frozen_index(source_dir / "tests/cases/study/no_such_index.toml"), Error);
}

TEST(CellWindow, DoublesUpToItsLimit)
{
    // 4 ns, four ramps of 1 ns and 80 ns/pF at 0.1 pF
    EXPECT_NEAR(cell::arc_window(1e-9, 0.1, 0), 16e-9, 1e-18);
    EXPECT_NEAR(cell::arc_window(1e-9, 0.1, 1), 32e-9, 1e-18);
    EXPECT_NEAR(cell::arc_window(1e-9, 0.1, cell::max_window_doublings), 128e-9, 1e-18);
    EXPECT_THROW(cell::arc_window(1e-9, 0.1, cell::max_window_doublings + 1), Error);
    EXPECT_THROW(cell::arc_window(1e-9, 0.1, -1), Error);
}

TEST(CellRefine, PointThatIsNoCentreFails)
{
    std::vector<double> index_1{0.1, 0.3};
    std::vector<double> index_2{0.01, 0.03};
    cell::Samples samples;
    for (double slew : {0.1, 0.2, 0.3})
        for (double load : {0.01, 0.02, 0.03}) {
            cell::Entry entry;
            entry.values = {slew, load, slew, load};
            samples[{slew, load}] = entry;
        }
    EXPECT_NO_THROW(cell::test_centres(samples, index_1, index_2, {{0.2, 0.02}}));
    EXPECT_THROW(cell::test_centres(samples, index_1, index_2, {{0.2, 0.03}}), Error);
}

namespace {

// one pin, one slew: a rising and a falling point with the output at begin and end
spice::Result input_power_result(double begin, double end)
{
    spice::Result result;
    for (int k = 0; k < 2; ++k) {
        spice::Point point;
        point.index = k;
        point.values = {{"charge", -1e-15}, {"static", 0}, {"begin_Y", begin}, {"end_Y", end}};
        result.points.push_back(point);
    }
    return result;
}

}

TEST(CellInputPower, FirstStateThatLeavesTheOutputsStill)
{
    cell::Context context;
    context.cell = made_up_cell(
        "(!A1&!B1) | (!A2&!B1)",
        {grid("A1", "negative_unate"), grid("A2", "negative_unate"), grid("B1", "negative_unate")}, {"A1", "A2", "B1"});
    const auto plans = cell::input_power_plans(context, cell::derive_groups(context.cell));
    ASSERT_EQ(plans.size(), 3u);
    EXPECT_EQ(plans[0].pin, "A1");
    EXPECT_EQ(plans[0].state.label(), "A2=0 B1=0");
    EXPECT_EQ(plans[1].state.label(), "A1=0 B1=0");
    EXPECT_EQ(plans[2].pin, "B1");
    EXPECT_EQ(plans[2].state.label(), "A1=1 A2=1");
    EXPECT_EQ(plans[2].slews, (std::vector<double>{0.01, 0.1, 1.0, 1.5}));

    cell::Context inverter;
    inverter.cell = made_up_cell("(!A)", {grid("A", "negative_unate")}, {"A"});
    EXPECT_TRUE(cell::input_power_plans(inverter, cell::derive_groups(inverter.cell)).empty());
}

TEST(CellInputPower, OutputStartsAndEndsAtOneRail)
{
    cell::Context context;
    context.cell = made_up_cell("(!A&!B)", {grid("A", "negative_unate"), grid("B", "negative_unate")}, {"A", "B"});
    context.header = orvts::testing::kit_thresholds();
    context.condition = cell::Condition::parse("tt_1v80_27c");
    const std::vector<cell::InputPowerPlan> plans{{"A", cell::SideState{{{"B", true}}}, {0.01}}};

    // 1.8 V x 1e-15 C drawn, with no static current, is 0.0018 pJ
    const auto powers = cell::read_input_power(input_power_result(0.0, 0.17), context, plans);
    ASSERT_EQ(powers.size(), 1u);
    EXPECT_NEAR(powers[0].rise.at(0), 0.0018, 1e-12);
    EXPECT_NEAR(powers[0].fall.at(0), 0.0018, 1e-12);

    // a tenth of the supply from the rail is the limit, at either end and either rail
    EXPECT_THROW(cell::read_input_power(input_power_result(0.0, 0.19), context, plans), Error);
    EXPECT_THROW(cell::read_input_power(input_power_result(0.19, 0.0), context, plans), Error);
    EXPECT_NO_THROW(cell::read_input_power(input_power_result(1.8, 1.63), context, plans));
    EXPECT_THROW(cell::read_input_power(input_power_result(1.8, 1.61), context, plans), Error);
    EXPECT_THROW(cell::read_input_power(input_power_result(1.8, 0.0), context, plans), Error);

    auto missing = input_power_result(0.0, 0.0);
    missing.points[1].values.erase("end_Y");
    EXPECT_THROW(cell::read_input_power(missing, context, plans), Error);
    auto short_run = input_power_result(0.0, 0.0);
    short_run.points.pop_back();
    EXPECT_THROW(cell::read_input_power(short_run, context, plans), Error);
}

namespace {

// one pin at two slews, rising then falling at each, with the charge that each edge draws from the supply
spice::Result input_charges(const std::vector<double>& charges)
{
    spice::Result result;
    for (std::size_t k = 0; k < charges.size(); ++k) {
        spice::Point point;
        point.index = static_cast<int>(k);
        point.values = {{"charge", charges[k]}, {"static", 0}, {"begin_Y", 0}, {"end_Y", 0}};
        result.points.push_back(point);
    }
    return result;
}

}

TEST(CellInputPower, EachEdgeHeldToItsOwnCharge)
{
    cell::Context context;
    context.cell = made_up_cell("(!A&!B)", {grid("A", "negative_unate"), grid("B", "negative_unate")}, {"A", "B"});
    context.header = orvts::testing::kit_thresholds();
    context.condition = cell::Condition::parse("tt_1v80_27c");
    const std::vector<cell::InputPowerPlan> plans{{"A", cell::SideState{{{"B", true}}}, {0.01, 0.1}}};

    // 1.8 V times the charge drawn: 1e-15 C drawn is 0.0018 pJ, and 2e-15 C returned to the supply is -0.0036 pJ
    for (const auto& [rise, fall] : {std::pair{-1e-15, 2e-15}, std::pair{2e-15, -1e-15}}) {
        const auto powers = cell::read_input_power(input_charges({rise, fall, 3 * rise, 3 * fall}), context, plans);
        ASSERT_EQ(powers.size(), 1u);
        ASSERT_EQ(powers[0].rise.size(), 2u);
        ASSERT_EQ(powers[0].fall.size(), 2u);
        EXPECT_NEAR(powers[0].rise[0], -1.8e12 * rise, 1e-12);
        EXPECT_NEAR(powers[0].fall[0], -1.8e12 * fall, 1e-12);
        EXPECT_NEAR(powers[0].rise[1], -5.4e12 * rise, 1e-12);
        EXPECT_NEAR(powers[0].fall[1], -5.4e12 * fall, 1e-12);
    }
}

TEST(CellInputPower, OneTransientOfBothEdges)
{
    cell::Context context;
    context.header = orvts::testing::kit_thresholds();

    // a 0.6 ns slew is a 1 ns ramp, and each window lasts 3 ns. 2 fJ drawn less 1 uW standing over 3 ns is
    // -0.001 pJ, and -1 fJ less 0.5 uW over 3 ns is -0.0025 pJ.
    for (const auto& [rise, fall] : {std::pair{0, 1}, std::pair{1, 0}}) {
        const std::array<std::pair<double, double>, 2> figures{std::pair{2e-15, 1e-6}, std::pair{-1e-15, 0.5e-6}};
        const std::array<double, 2> expected{-0.001, -0.0025};
        spice::Result result;
        for (int edge : {rise, fall}) {
            spice::Point point;
            point.index = static_cast<int>(result.points.size());
            point.values = {{"energy", figures[edge].first}, {"standing", figures[edge].second}};
            result.points.push_back(point);
        }
        const auto edges = cell::read_input_edges(result, context, 0.6);
        EXPECT_NEAR(edges.rise, expected[rise], 1e-12);
        EXPECT_NEAR(edges.fall, expected[fall], 1e-12);
        result.points.pop_back();
        EXPECT_THROW(cell::read_input_edges(result, context, 0.6), Error);
    }
}

TEST(CellSizing, FromTheAnchorByHand)
{
    cell::Context context;
    context.cell = made_up_cell("(!A)", {grid("A", "negative_unate")}, {"A"});
    context.header = orvts::testing::kit_thresholds();
    cell::ArcPlan plan;
    plan.group = cell::derive_groups(context.cell).front();
    plan.steps = 40;
    plan.window_steps = 1000;
    cell::Entry anchor;
    anchor[cell::TableKind::cell_fall] = 0.1;
    anchor[cell::TableKind::fall_transition] = 0.08;
    anchor[cell::TableKind::cell_rise] = 0.12;
    anchor[cell::TableKind::rise_transition] = 0.1;

    // a 0.6 ns slew is a 1 ns ramp. The output falls first, twice as slow: 20 ps + 1 ns + 1.5 x 2 x
    // (0.1 + 4 x 0.08) ns = 2.28 ns, step 2 x 0.08 ns / 40 = 4 ps. It rises at half the time, which keeps the
    // anchor's window: 20 ps + 1 ns + 1.5 x (0.12 + 4 x 0.1) ns = 1.8 ns, step 1.8 ns / 1000 = 1.8 ps.
    const auto size = cell::size_from_anchor(context, plan, 0.6, anchor, 2.0, 0.5);
    EXPECT_NEAR(size.first.stop, 2.28e-9, 1e-15);
    EXPECT_NEAR(size.first.step, 4e-12, 1e-18);
    EXPECT_NEAR(size.second.stop, 1.8e-9, 1e-15);
    EXPECT_NEAR(size.second.step, 1.8e-12, 1e-18);
    EXPECT_THROW(cell::size_from_anchor(context, plan, 0.6, anchor, 0.0, 0.5), Error);
    EXPECT_THROW(cell::size_from_anchor(context, plan, 0.6, anchor, 2.0, -1.0), Error);
}

TEST(CellEnergy, UnusableFiguresFail)
{
    EXPECT_NEAR(cell::internal_energy(-1e-15, 0, 1e-9, 1.8, 0, false), 0.0018, 1e-12);
    EXPECT_THROW(cell::internal_energy(std::nan(""), 0, 1e-9, 1.8, 0, false), Error);
    EXPECT_THROW(cell::internal_energy(-1e-15, 0, 0, 1.8, 0, false), Error);
    EXPECT_THROW(cell::internal_energy(-1e-15, 0, 1e-9, 1.8, -0.001, true), Error);
}
