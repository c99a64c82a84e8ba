#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

#include "common/error.h"
#include "common/text.h"
#include "kit/liberty_reader.h"
#include "liberty/parser.h"
#include "liberty/table.h"
#include "liberty/writer.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace orvts::testing;
using orvts::Error;
using namespace orvts::liberty;

namespace {

fs::path case_file(const std::string& name)
{
    return fs::path(ORVTS_SOURCE_DIR) / "tests" / "cases" / "liberty" / name;
}

fs::path kit_library()
{
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr)
        throw Error("PDK_ROOT is not set");
    return fs::path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib";
}

std::size_t line_holding(const fs::path& file, const std::string& needle)
{
    std::istringstream lines(orvts::read_whole_file(file));
    std::string line;
    for (std::size_t number = 1; std::getline(lines, line); ++number)
        if (line.find(needle) != std::string::npos)
            return number;
    throw Error(file.string() + " does not hold " + needle);
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    std::size_t at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
        throw Error("test edit needs exactly one '" + from + "'");
    return text.replace(at, from.size(), to);
}

// a scratch folder per test, removed at the end
struct Finished {
    int status = -1;
    std::string output;
};

Finished run(const std::string& command)
{
    Finished result;
    FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
    if (pipe == nullptr)
        throw Error("cannot start: " + command);
    char buffer[4096];
    while (std::size_t count = std::fread(buffer, 1, sizeof buffer, pipe))
        result.output.append(buffer, count);
    result.status = ::pclose(pipe);
    return result;
}

// table: index_1 {0.1, 0.3, 0.7}, index_2 {0.01, 0.05, 0.13}; no row or column is linear
Table sample_table()
{
    Table table({0.1, 0.3, 0.7}, {0.01, 0.05, 0.13});
    const double values[3][3] = {{1, 2, 6}, {3, 5, 9}, {8, 12, 17}};
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j)
            table.at(i, j) = values[i][j];
    return table;
}

}

// table

TEST(LibertyTable, SizesValuesToIndex)
{
    Table table({0.1, 0.2, 0.3}, {0.01, 0.02, 0.03, 0.04});
    EXPECT_EQ(table.values.size(), 12u);
    table.at(2, 3) = 7.5;
    EXPECT_EQ(table.values[11], 7.5);
    EXPECT_THROW(table.at(3, 0), Error);
    EXPECT_THROW(table.at(0, 4), Error);
}

TEST(LibertyTable, RefusesShortOrNonIncreasingIndex)
{
    EXPECT_NO_THROW(Table({0.1, 0.2}, {0.01, 0.02}));
    EXPECT_THROW(Table({0.1}, {0.01, 0.02}), Error);
    EXPECT_THROW(Table({0.1, 0.2}, {0.01}), Error);
    EXPECT_THROW(Table({}, {0.01, 0.02}), Error);
    EXPECT_THROW(Table({0.1, 0.1, 0.2}, {0.01, 0.02}), Error);
    EXPECT_THROW(Table({0.1, 0.2}, {0.02, 0.02}), Error);
    EXPECT_THROW(Table({0.2, 0.1}, {0.01, 0.02}), Error);
    EXPECT_THROW(Table({0.1, 0.2}, {0.02, 0.01}), Error);
    EXPECT_THROW(Table({0.1, std::nan("")}, {0.01, 0.02}), Error);
}

TEST(LibertyTable, BilinearOffGridInBothAxes)
{
    Table table = sample_table();

    // slew 0.15: t = (0.15 - 0.1) / (0.3 - 0.1) = 0.25; load 0.03: u = (0.03 - 0.01) / (0.05 - 0.01) = 0.5
    // corners v(0.1, 0.01) = 1, v(0.3, 0.01) = 3, v(0.1, 0.05) = 2, v(0.3, 0.05) = 5
    // 0.75 * 0.5 * 1 + 0.25 * 0.5 * 3 + 0.75 * 0.5 * 2 + 0.25 * 0.5 * 5 = 0.375 + 0.375 + 0.75 + 0.625 = 2.125
    EXPECT_NEAR(table.interpolate(0.15, 0.03), 2.125, 1e-12);

    // slew 0.2: t = 0.5 in the first interval; load 0.09: u = (0.09 - 0.05) / (0.13 - 0.05) = 0.5 in the last
    // corners 2, 5, 6, 9: 0.25 * (2 + 5 + 6 + 9) = 5.5
    EXPECT_NEAR(table.interpolate(0.2, 0.09), 5.5, 1e-12);
}

TEST(LibertyTable, BilinearInLastIntervalOfBothAxes)
{
    Table table = sample_table();

    // slew 0.6: t = (0.6 - 0.3) / (0.7 - 0.3) = 0.75; load 0.07: u = (0.07 - 0.05) / (0.13 - 0.05) = 0.25
    // corners v(0.3, 0.05) = 5, v(0.7, 0.05) = 12, v(0.3, 0.13) = 9, v(0.7, 0.13) = 17
    // 0.25 * 0.75 * 5 + 0.75 * 0.75 * 12 + 0.25 * 0.25 * 9 + 0.75 * 0.25 * 17
    //   = 0.9375 + 6.75 + 0.5625 + 3.1875 = 11.4375
    EXPECT_NEAR(table.interpolate(0.6, 0.07), 11.4375, 1e-12);

    // upper slew edge, load u = 0.5: 0.5 * 12 + 0.5 * 17 = 14.5
    EXPECT_NEAR(table.interpolate(0.7, 0.09), 14.5, 1e-12);
    // upper load edge, slew t = (0.5 - 0.3) / 0.4 = 0.5: 0.5 * 9 + 0.5 * 17 = 13
    EXPECT_NEAR(table.interpolate(0.5, 0.13), 13.0, 1e-12);
}

TEST(LibertyTable, GridPointsAreExact)
{
    Table table = sample_table();
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j)
            EXPECT_EQ(table.interpolate(table.index_1[i], table.index_2[j]), table.at(i, j)) << i << "," << j;
}

TEST(LibertyTable, RefusesPointJustOutsideEachEdge)
{
    Table table = sample_table();
    EXPECT_THROW(table.interpolate(std::nextafter(0.1, 0.0), 0.05), Error);
    EXPECT_THROW(table.interpolate(std::nextafter(0.7, 1.0), 0.05), Error);
    EXPECT_THROW(table.interpolate(0.3, std::nextafter(0.01, 0.0)), Error);
    EXPECT_THROW(table.interpolate(0.3, std::nextafter(0.13, 1.0)), Error);
    EXPECT_THROW(table.interpolate(std::nan(""), 0.05), Error);
    EXPECT_NO_THROW(table.interpolate(0.1, 0.13));
}

TEST(LibertyTable, RefusesValuesThatDoNotFitTheIndex)
{
    Table table = sample_table();
    table.values.pop_back();
    EXPECT_THROW(table.interpolate(0.2, 0.03), Error);
    EXPECT_THROW(table.at(0, 0), Error);
}

// parser

TEST(LibertyParser, ReadsGroupsAndAttributes)
{
    const std::string text = "library (demo) {\n"
                             "  /* a comment\n"
                             "     over two lines */\n"
                             "  time_unit : \"1ns\" ;\n"
                             "  default_wire_load_mode : top;\n"
                             "  capacitive_load_unit (1.0, \"pf\");\n"
                             "  cell (\"x\") {\n"
                             "    timing () {\n"
                             "      values (\"1, 2\", \\\n"
                             "              \"3, 4\");\n"
                             "    }\n"
                             "  }\n"
                             "}\n";
    Document document = parse_liberty(text, "inline.lib");
    const Group& library = document.library;
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name("inline.lib"), "demo");

    ASSERT_NE(library.find("time_unit"), nullptr);
    EXPECT_EQ(library.find("time_unit")->values.front().text, "1ns");
    EXPECT_TRUE(library.find("time_unit")->values.front().quoted);
    EXPECT_EQ(library.find("time_unit")->line, 4u);
    EXPECT_EQ(library.find("default_wire_load_mode")->values.front().text, "top");
    EXPECT_FALSE(library.find("default_wire_load_mode")->values.front().quoted);

    const Attribute* load_unit = library.find("capacitive_load_unit");
    ASSERT_NE(load_unit, nullptr);
    EXPECT_TRUE(load_unit->complex);
    ASSERT_EQ(load_unit->values.size(), 2u);
    EXPECT_EQ(to_number(load_unit->values[0], "inline.lib"), 1.0);
    EXPECT_EQ(load_unit->values[1].text, "pf");

    ASSERT_EQ(library.children("cell").size(), 1u);
    const Group& cell = *library.children("cell").front();
    EXPECT_EQ(cell.line, 7u);
    ASSERT_EQ(cell.children("timing").size(), 1u);
    const Group& timing = *cell.children("timing").front();
    EXPECT_TRUE(timing.args.empty());
    const Attribute* values = timing.find("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ(values->values[1].line, 10u);
    EXPECT_EQ(number_rows(*values, "inline.lib"), (std::vector<std::vector<double>>{{1, 2}, {3, 4}}));
    EXPECT_EQ(library.find("missing"), nullptr);
}

TEST(LibertyParser, FailsWithFileAndLine)
{
    struct Case {
        const char* what;
        std::string text;
        std::string place;
    };
    const Case cases[] = {
        {"attribute with no value", "library (a) {\n  area : ;\n}\n", "bad.lib:2:"},
        {"complex attribute with no value", "library (a) {\n  x (1);\n  index_1 ();\n}\n", "bad.lib:3:"},
        {"missing ';' on one line", "library (a) {\n  area : 1 time_unit : \"1ns\";\n}\n", "bad.lib:2:"},
        {"missing ';' after complex", "library (a) {\n\n  index_1 (\"1\")\n  area : 1;\n}\n", "bad.lib:3:"},
        {"group not closed", "library (a) {\n  cell (b) {\n    area : 1;\n}\n", "bad.lib:1:"},
        {"extra closing brace", "library (a) {\n  area : 1;\n}\n}\n", "bad.lib:4:"},
        {"string not closed", "library (a) {\n  time_unit : \"1ns;\n  area : 1;\n}\n", "bad.lib:2:"},
        {"comment not closed", "library (a) {\n  area : 1;\n  /* open\n  area : 2;\n}\n", "bad.lib:3:"},
        {"stray backslash", "library (a) {\n  area : 1; \\ x\n}\n", "bad.lib:2:"},
        {"trailing comma", "library (a) {\n  x (1, );\n}\n", "bad.lib:2:"},
        {"missing comma", "library (a) {\n  x (1 2);\n}\n", "bad.lib:2:"},
        {"attribute at the top", "area : 1;\n", "bad.lib:1:"},
        {"empty file", "\n\n", "bad.lib:3:"},
    };
    for (const Case& item : cases) {
        std::string message = error_of([&] { parse_liberty(item.text, "bad.lib"); });
        EXPECT_EQ(message.rfind(item.place, 0), 0u) << item.what << ": " << message;
    }
}

TEST(LibertyParser, NumbersAreStrict)
{
    auto value = [](const std::string& text) { return Value{text, false, 7}; };
    EXPECT_EQ(to_number(value("-1.5e-3"), "n.lib"), -1.5e-3);
    EXPECT_EQ(to_number(value("+2"), "n.lib"), 2.0);
    EXPECT_EQ(to_number(value(" 80.00000000"), "n.lib"), 80.0);
    for (const char* bad : {"0.02x", "", "abc", "nan", "inf", "1e400", "+-1", "1,2"})
        EXPECT_EQ(error_of([&] { to_number(value(bad), "n.lib"); }).rfind("n.lib:7:", 0), 0u) << bad;

    Attribute list{"index_1", true, {value("0.01, 0.02"), value("0.03")}, 7};
    EXPECT_EQ(number_list(list, "n.lib"), (std::vector<double>{0.01, 0.02, 0.03}));
    list.values[0].text = "0.01,, 0.02";
    EXPECT_THROW(number_list(list, "n.lib"), Error);
}

TEST(LibertyParser, ReadsKitLibrary)
{
    Document document = read_liberty(kit_library());
    EXPECT_EQ(document.library.name(document.source), "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_GT(document.library.children("cell").size(), 400u);
}

// shipped Liberty reader

TEST(LibertyReader, KitHeader)
{
    orvts::kit::ShippedLibrary shipped = orvts::kit::read_shipped_liberty(kit_library(), {});
    const orvts::kit::LibertyHeader& header = shipped.header;
    EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1mA");
    EXPECT_EQ(header.leakage_power_unit, "1nW");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(header.capacitive_load_scale, 1.0);
    EXPECT_EQ(header.capacitive_load_unit, "pf");
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_EQ(header.output_threshold_pct_fall, 50.0);
    EXPECT_EQ(header.slew_derate_from_library, 1.0);
    EXPECT_EQ(header.default_max_transition, 1.5);
    EXPECT_TRUE(shipped.cells.empty());
}

TEST(LibertyReader, KitClkinv8)
{
    const std::string name = "sky130_fd_sc_hd__clkinv_8";
    orvts::kit::ShippedLibrary shipped = orvts::kit::read_shipped_liberty(kit_library(), {name});
    ASSERT_EQ(shipped.cells.count(name), 1u);
    const orvts::kit::CellInfo& cell = shipped.cells.at(name);
    EXPECT_EQ(cell.name, name);
    EXPECT_EQ(cell.footprint, "sky130_fd_sc_hd__clkinv");
    EXPECT_GT(cell.area, 0.0);
    ASSERT_EQ(cell.pg_pins.size(), 4u);
    EXPECT_EQ(cell.pg_pins.front().name, "VGND");
    EXPECT_EQ(cell.pg_pins.front().pg_type, "primary_ground");
    EXPECT_EQ(cell.pg_pins.front().voltage_name, "VGND");

    EXPECT_EQ(cell.pin("A").direction, "input");
    EXPECT_TRUE(cell.pin("A").grids.empty());
    const orvts::kit::PinInfo& y = cell.pin("Y");
    EXPECT_EQ(y.direction, "output");
    EXPECT_EQ(y.function, "(!A)");
    ASSERT_TRUE(y.max_capacitance.has_value());
    ASSERT_TRUE(y.max_transition.has_value());
    ASSERT_EQ(y.grids.size(), 1u);
    const orvts::kit::TimingGrid& grid = y.grids.front();
    EXPECT_EQ(grid.related_pin, "A");
    EXPECT_EQ(grid.timing_sense, "negative_unate");
    ASSERT_EQ(grid.index_1.size(), 7u);
    ASSERT_EQ(grid.index_2.size(), 7u);
    EXPECT_EQ(grid.index_1.front(), 0.01);
    EXPECT_EQ(grid.index_2.front(), 0.0005);
    EXPECT_THROW(cell.pin("Z"), Error);
}

TEST(LibertyReader, CaseFileCells)
{
    orvts::kit::ShippedLibrary shipped
        = orvts::kit::read_shipped_liberty(case_file("cells.lib"), {"demo__inv_2", "demo__and2_1"});
    const orvts::kit::CellInfo& inverter = shipped.cells.at("demo__inv_2");
    EXPECT_EQ(inverter.area, 3.7536);
    EXPECT_EQ(inverter.pin("A").max_transition.value(), 1.5);
    EXPECT_FALSE(inverter.pin("A").max_capacitance.has_value());
    EXPECT_EQ(inverter.pin("Y").max_capacitance.value(), 0.25);
    EXPECT_EQ(inverter.pin("Y").max_transition.value(), 1.49);

    const orvts::kit::PinInfo& x = shipped.cells.at("demo__and2_1").pin("X");
    EXPECT_FALSE(x.max_transition.has_value());
    EXPECT_FALSE(x.max_capacitance.has_value());
    ASSERT_EQ(x.grids.size(), 2u);
    EXPECT_EQ(x.grids[0].related_pin, "A");
    EXPECT_EQ(x.grids[1].related_pin, "B");
    EXPECT_EQ(x.grids[0].timing_sense, "positive_unate");
    EXPECT_EQ(x.grids[0].index_2, (std::vector<double>{0.0005, 0.02, 0.15}));
    EXPECT_EQ(x.grids[1].index_2, (std::vector<double>{0.0005, 0.02, 0.08}));
}

TEST(LibertyReader, GarbledAttributeFailsWithItsLine)
{
    for (const auto& [file, needle] :
         {std::pair<std::string, std::string>{"garbled_capacitance.lib", "0.02x"}, {"garbled_index.lib", "abc"}}) {
        fs::path path = case_file(file);
        std::string place = path.string() + ":" + std::to_string(line_holding(path, needle)) + ":";
        std::string message = error_of([&] {
            orvts::kit::read_shipped_liberty(path, {"demo__inv_2", "demo__and2_1"});
        });
        EXPECT_EQ(message.rfind(place, 0), 0u) << message;
    }
}

TEST(LibertyReader, MissingCellFails)
{
    std::string message = error_of([] {
        orvts::kit::read_shipped_liberty(case_file("cells.lib"), {"demo__inv_2", "demo__nor2_1"});
    });
    EXPECT_NE(message.find("demo__nor2_1"), std::string::npos) << message;
    EXPECT_THROW(orvts::kit::read_shipped_liberty(kit_library(), {"sky130_fd_sc_hd__clkinv_3"}), Error);
}

TEST(LibertyReader, MissingFileFails)
{
    std::string message = error_of([] { orvts::kit::read_shipped_liberty(case_file("absent.lib"), {}); });
    EXPECT_NE(message.find("absent.lib"), std::string::npos) << message;
}

TEST(LibertyReader, BrokenHeaderOrCellFails)
{
    Scratch scratch;
    const std::string original = orvts::read_whole_file(case_file("cells.lib"));
    struct Edit {
        const char* what;
        std::string from;
        std::string to;
        std::string needle;  // text on the line the message must name, empty for no line check
    };
    const Edit edits[] = {
        {"missing time_unit", "    time_unit : \"1ns\";\n", "", ""},
        {"missing threshold", "    slew_lower_threshold_pct_rise : 20.000000000;\n", "", ""},
        {"garbled derate", "slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1.0o;", "1.0o"},
        {"quoted garbled threshold", "input_threshold_pct_rise : 50.000000000;",
         "input_threshold_pct_rise : \"fifty\";", "fifty"},
        {"load unit without unit", "capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(1.0000000000);",
         "capacitive_load_unit"},
        {"load scale not a number", "capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(one, \"pf\");",
         "capacitive_load_unit"},
        {"garbled area", "area : 3.7536000000;", "area : 3.75.36;", "3.75.36"},
        {"garbled leakage value", "value : 0.0031000000;", "value : 0.0031e;", "0.0031e"},
        {"output without function", "function : \"(!A)\";", "", "pin (\"Y\") {"},
        {"timing without sense", "timing_sense : \"negative_unate\";", "", "timing () {"},
        {"short values row", "values(\"0.0250000000, 0.0400000000, 0.1800000000\", \\",
         "values(\"0.0250000000, 0.0400000000\", \\", "0.0250000000, 0.0400000000\""},
        {"one-point index",
         "cell_rise (\"del_1_3_3\") {\n                    index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");",
         "cell_rise (\"del_1_3_3\") {\n                    index_1(\"0.0100000000\");", "cell_rise ("},
        {"index out of order",
         "cell_rise (\"del_1_3_3\") {\n                    index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");",
         "cell_rise (\"del_1_3_3\") {\n                    index_1(\"0.1000000000, 0.0100000000, 1.0000000000\");",
         "cell_rise ("},
        {"missing table",
         "                rise_transition (\"del_1_3_3\") {\n"
         "                    index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");",
         "                other_table (\"del_1_3_3\") {\n"
         "                    index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");",
         "timing () {"},
    };
    for (const Edit& edit : edits) {
        fs::path file = scratch.path / "edited.lib";
        write_text(file, replaced(original, edit.from, edit.to));
        std::string message = error_of([&] {
            orvts::kit::read_shipped_liberty(file, {"demo__inv_2", "demo__and2_1"});
        });
        EXPECT_EQ(message.rfind(file.string() + ":", 0), 0u) << edit.what << ": " << message;
        if (!edit.needle.empty()) {
            std::string place = file.string() + ":" + std::to_string(line_holding(file, edit.needle)) + ":";
            EXPECT_EQ(message.rfind(place, 0), 0u) << edit.what << ": " << message;
        }
    }
}

TEST(LibertyReader, IndexThatDiffersInOneTableFails)
{
    Scratch scratch;
    std::string text = orvts::read_whole_file(case_file("cells.lib"));
    const std::string fall_table = "                fall_transition (\"del_1_3_3\") {\n"
                                   "                    index_1(\"0.0100000000, 0.1000000000, 1.0000000000\");\n"
                                   "                    index_2(\"0.0010000000, 0.0100000000, 0.1000000000\");";
    for (const auto& [from, to] : {std::pair<std::string, std::string>{"0.1000000000\");", "0.1200000000\");"},
                                   {"0.0100000000, 0.1000000000, 1.0", "0.0100000000, 0.1100000000, 1.0"}}) {
        std::string edited_table = fall_table;
        std::size_t at = edited_table.find(from);
        ASSERT_NE(at, std::string::npos);
        edited_table.replace(at, from.size(), to);
        fs::path file = scratch.path / "edited.lib";
        write_text(file, replaced(text, fall_table, edited_table));
        std::string place = file.string() + ":" + std::to_string(line_holding(file, "fall_transition (")) + ":";
        std::string message = error_of([&] { orvts::kit::read_shipped_liberty(file, {"demo__inv_2"}); });
        EXPECT_EQ(message.rfind(place, 0), 0u) << message;
        EXPECT_NE(message.find("fall_transition"), std::string::npos) << message;
    }
}

// writer

namespace {

orvts::kit::LibertyHeader demo_header()
{
    orvts::kit::LibertyHeader header;
    header.library_name = "demo";
    header.time_unit = "1ns";
    header.voltage_unit = "1V";
    header.current_unit = "1mA";
    header.leakage_power_unit = "1nW";
    header.pulling_resistance_unit = "1kohm";
    header.capacitive_load_scale = 1;
    header.capacitive_load_unit = "pf";
    header.input_threshold_pct_rise = 50;
    header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = 50;
    header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = 20;
    header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_rise = 80;
    header.slew_upper_threshold_pct_fall = 80;
    header.slew_derate_from_library = 1;
    header.default_max_transition = 1.5;
    return header;
}

// made-up values, each distinct, with more digits than %.10g keeps
Table demo_table(std::vector<double> slews, std::vector<double> loads, double base)
{
    Table table(std::move(slews), std::move(loads));
    for (std::size_t i = 0; i < table.index_1.size(); ++i)
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            table.at(i, j) = base + 0.0312345678912 * static_cast<double>(i) + 0.71234567891 * table.index_2[j]
                             + 1e-4 * static_cast<double>(i * j);
    return table;
}

TimingArc demo_arc(const std::string& related_pin, const std::string& sense, std::vector<double> loads, double base)
{
    std::vector<double> slews = {0.01, 0.0230506, 0.1224740, 1.5};
    TimingArc arc;
    arc.related_pin = related_pin;
    arc.timing_sense = sense;
    arc.cell_rise = demo_table(slews, loads, base);
    arc.cell_fall = demo_table(slews, loads, base + 0.001);
    arc.rise_transition = demo_table(slews, loads, base + 0.002);
    arc.fall_transition = demo_table(slews, loads, base + 0.003);
    return arc;
}

InternalPower demo_power(const std::string& related_pin, const std::string& when, std::vector<double> loads,
                         double base)
{
    std::vector<double> slews = {0.01, 0.0230506, 0.1224740, 1.5};
    return {related_pin, when, demo_table(slews, loads, base), demo_table(slews, loads, base - 0.002)};
}

std::vector<orvts::kit::PgPin> demo_pg_pins()
{
    return {{"VGND", "primary_ground", "VGND"},
            {"VNB", "pwell", "VNB"},
            {"VPB", "nwell", "VPB"},
            {"VPWR", "primary_power", "VPWR"}};
}

Library demo_library()
{
    Library library;
    library.name = "demo_direct_tt_1v80_27c";
    library.comments = {"made-up values for the writer's tests"};
    library.header = demo_header();
    library.condition = {"tt_1v80_27c", "tt", 1.8, 27};

    Cell inverter;
    inverter.name = "sky130_fd_sc_hd__clkinv_8";
    inverter.area = 16.2656;
    inverter.footprint = "sky130_fd_sc_hd__clkinv";
    inverter.pg_pins = demo_pg_pins();
    inverter.inputs = {{"A", 0.02021123456, 0.02158123456, 0.01884123456, 1.5, {}, {}, {}}};
    OutputPin y{"Y", "(!A)", 1.38154, 1.4998770001, {}, {}};
    y.arcs.push_back(demo_arc("A", "negative_unate", {0.0005, 0.0070162, 0.0984538, 1.38154}, 0.0177579123));
    y.power.push_back(demo_power("A", "", {0.0005, 0.0070162, 0.0984538, 1.38154}, -0.0229377123));
    inverter.outputs = {y};
    inverter.leakage = {{"A", 0.0094544123}, {"!A", 0.0043300456}};
    inverter.cell_leakage_power = 0.0068922289;

    Cell and_gate;
    and_gate.name = "sky130_fd_sc_hd__and2_1";
    and_gate.area = 6.256;
    and_gate.footprint = "sky130_fd_sc_hd__and2";
    and_gate.pg_pins = demo_pg_pins();
    const std::vector<double> slews{0.01, 0.0230506, 0.1224740, 1.5};
    and_gate.inputs = {{"A",
                        0.0015,
                        0.00155,
                        0.00145,
                        1.5,
                        slews,
                        {0.0012, 0.0013, 0.0015, 0.0021},
                        {-0.0011, -0.0012, -0.0014, -0.0019}},
                       {"B", 0.0016, 0.00165, 0.00155, 1.5, {}, {}, {}}};
    OutputPin x{"X", "(A&B)", 0.3, 1.5, {}, {}};
    x.arcs.push_back(demo_arc("A", "positive_unate", {0.0005, 0.02, 0.3}, 0.09123456789));
    x.arcs.push_back(demo_arc("B", "positive_unate", {0.0005, 0.0123, 0.04, 0.3}, 0.10987654321));
    x.power.push_back(demo_power("A", "", {0.0005, 0.02, 0.3}, 0.0031234567));
    x.power.push_back(demo_power("B", "A", {0.0005, 0.0123, 0.04, 0.3}, 0.0041234567));
    and_gate.outputs = {x};
    and_gate.leakage = {{"!A&!B", 0.0021}, {"!A&B", 0.0022}, {"A&!B", 0.0023}, {"A&B", 0.0024}};
    and_gate.cell_leakage_power = 0.00225;

    library.cells = {inverter, and_gate};
    return library;
}

void expect_close(double read, double written, const std::string& what)
{
    EXPECT_LE(std::fabs(read - written), 1e-9 * std::fabs(written)) << what << ": " << read << " vs " << written;
}

double number_at(const Group& group, const std::string& name)
{
    const Attribute* attribute = group.find(name);
    if (attribute == nullptr)
        throw Error(group.type + " has no " + name);
    return number_of(*attribute, "written");
}

std::string text_at(const Group& group, const std::string& name)
{
    const Attribute* attribute = group.find(name);
    if (attribute == nullptr)
        throw Error(group.type + " has no " + name);
    return single_value(*attribute, "written").text;
}

const Group& child(const Group& group, const std::string& type, const std::string& name)
{
    for (const Group* candidate : group.children(type))
        if (candidate->name("written") == name)
            return *candidate;
    throw Error(group.type + " has no " + type + " " + name);
}

void expect_table(const Group& timing, const std::string& kind, const Table& written)
{
    std::vector<const Group*> found = timing.children(kind);
    ASSERT_EQ(found.size(), 1u) << kind;
    const Group& table = *found.front();
    const std::string prefix = kind == "rise_power" || kind == "fall_power" ? "power_" : "del_";
    EXPECT_EQ(table.name("written"),
              prefix + std::to_string(written.index_1.size()) + "_" + std::to_string(written.index_2.size()));
    std::vector<double> index_1 = number_list(*table.find("index_1"), "written");
    std::vector<double> index_2 = number_list(*table.find("index_2"), "written");
    std::vector<std::vector<double>> rows = number_rows(*table.find("values"), "written");
    ASSERT_EQ(index_1.size(), written.index_1.size());
    ASSERT_EQ(index_2.size(), written.index_2.size());
    ASSERT_EQ(rows.size(), written.index_1.size());
    for (std::size_t i = 0; i < index_1.size(); ++i)
        expect_close(index_1[i], written.index_1[i], kind + " index_1");
    for (std::size_t j = 0; j < index_2.size(); ++j)
        expect_close(index_2[j], written.index_2[j], kind + " index_2");
    for (std::size_t i = 0; i < rows.size(); ++i) {
        ASSERT_EQ(rows[i].size(), written.index_2.size());
        for (std::size_t j = 0; j < rows[i].size(); ++j)
            expect_close(rows[i][j], written.at(i, j), kind + " value " + std::to_string(i) + "," + std::to_string(j));
    }
}

fs::path write_demo(const Scratch& scratch)
{
    fs::path file = scratch.path / "demo.lib";
    write_text(file, write_liberty(demo_library()));
    return file;
}

}

TEST(LibertyWriter, RoundTripGivesBackTheNumbers)
{
    Library library = demo_library();
    Document document = parse_liberty(write_liberty(library), "written");
    const Group& root = document.library;
    EXPECT_EQ(root.name("written"), library.name);

    // header
    EXPECT_EQ(text_at(root, "delay_model"), "table_lookup");
    EXPECT_EQ(text_at(root, "time_unit"), "1ns");
    EXPECT_EQ(text_at(root, "pulling_resistance_unit"), "1kohm");
    const Attribute* load_unit = root.find("capacitive_load_unit");
    ASSERT_NE(load_unit, nullptr);
    EXPECT_EQ(to_number(load_unit->values[0], "written"), 1.0);
    EXPECT_EQ(load_unit->values[1].text, "pf");
    EXPECT_EQ(number_at(root, "slew_lower_threshold_pct_fall"), 20.0);
    EXPECT_EQ(number_at(root, "slew_upper_threshold_pct_rise"), 80.0);
    EXPECT_EQ(number_at(root, "slew_derate_from_library"), 1.0);
    EXPECT_EQ(number_at(root, "nom_voltage"), 1.8);
    EXPECT_EQ(number_at(root, "nom_temperature"), 27.0);
    EXPECT_EQ(text_at(root, "default_operating_conditions"), "tt_1v80_27c");
    const Group& condition = child(root, "operating_conditions", "tt_1v80_27c");
    EXPECT_EQ(number_at(condition, "voltage"), 1.8);
    EXPECT_EQ(number_at(condition, "temperature"), 27.0);
    std::vector<std::string> templates;
    for (const Group* group : root.children("lu_table_template"))
        templates.push_back(group->name("written"));
    EXPECT_EQ(templates, (std::vector<std::string>{"del_4_3", "del_4_4"}));
    std::vector<std::string> power_templates;
    for (const Group* group : root.children("power_lut_template"))
        power_templates.push_back(group->name("written"));
    EXPECT_EQ(power_templates, (std::vector<std::string>{"power_4_3", "power_4_4", "power_4"}));

    // cells
    ASSERT_EQ(root.children("cell").size(), library.cells.size());
    for (const Cell& cell : library.cells) {
        const Group& group = child(root, "cell", cell.name);
        expect_close(number_at(group, "area"), cell.area, cell.name + " area");
        expect_close(number_at(group, "cell_leakage_power"), cell.cell_leakage_power, cell.name + " leakage");
        EXPECT_EQ(text_at(group, "cell_footprint"), cell.footprint);
        std::vector<const Group*> states = group.children("leakage_power");
        ASSERT_EQ(states.size(), cell.leakage.size());
        for (std::size_t k = 0; k < states.size(); ++k) {
            EXPECT_EQ(text_at(*states[k], "when"), cell.leakage[k].when);
            expect_close(number_at(*states[k], "value"), cell.leakage[k].value, cell.name + " leakage state");
        }
        EXPECT_EQ(group.children("pg_pin").size(), 4u);
        EXPECT_EQ(text_at(child(group, "pg_pin", "VPB"), "pg_type"), "nwell");

        for (const InputPin& pin : cell.inputs) {
            const Group& read = child(group, "pin", pin.name);
            EXPECT_EQ(text_at(read, "direction"), "input");
            expect_close(number_at(read, "capacitance"), pin.capacitance, pin.name + " capacitance");
            expect_close(number_at(read, "rise_capacitance"), pin.rise_capacitance, pin.name + " rise");
            expect_close(number_at(read, "fall_capacitance"), pin.fall_capacitance, pin.name + " fall");
            expect_close(number_at(read, "max_transition"), pin.max_transition, pin.name + " max_transition");
            std::vector<const Group*> powers = read.children("internal_power");
            ASSERT_EQ(powers.size(), pin.power_index.empty() ? 0u : 1u) << pin.name;
            if (powers.empty())
                continue;
            for (const auto& [kind, values] :
                 {std::pair<std::string, std::vector<double>>{"rise_power", pin.rise_power},
                  {"fall_power", pin.fall_power}}) {
                const std::vector<const Group*> tables = powers.front()->children(kind);
                ASSERT_EQ(tables.size(), 1u) << kind;
                EXPECT_EQ(tables.front()->name("written"), "power_4");
                const auto index = number_list(*tables.front()->find("index_1"), "written");
                const auto written = number_list(*tables.front()->find("values"), "written");
                ASSERT_EQ(index.size(), pin.power_index.size());
                ASSERT_EQ(written.size(), values.size());
                for (std::size_t k = 0; k < values.size(); ++k) {
                    expect_close(index[k], pin.power_index[k], pin.name + " power index");
                    expect_close(written[k], values[k], pin.name + " " + kind);
                }
            }
        }
        for (const OutputPin& pin : cell.outputs) {
            const Group& read = child(group, "pin", pin.name);
            EXPECT_EQ(text_at(read, "direction"), "output");
            EXPECT_EQ(text_at(read, "function"), pin.function);
            expect_close(number_at(read, "max_capacitance"), pin.max_capacitance, pin.name + " max_capacitance");
            expect_close(number_at(read, "max_transition"), pin.max_transition, pin.name + " max_transition");
            std::vector<const Group*> timings = read.children("timing");
            ASSERT_EQ(timings.size(), pin.arcs.size());
            for (std::size_t k = 0; k < timings.size(); ++k) {
                const TimingArc& arc = pin.arcs[k];
                EXPECT_EQ(text_at(*timings[k], "related_pin"), arc.related_pin);
                EXPECT_EQ(text_at(*timings[k], "timing_sense"), arc.timing_sense);
                EXPECT_EQ(text_at(*timings[k], "timing_type"), "combinational");
                expect_table(*timings[k], "cell_rise", arc.cell_rise);
                expect_table(*timings[k], "cell_fall", arc.cell_fall);
                expect_table(*timings[k], "rise_transition", arc.rise_transition);
                expect_table(*timings[k], "fall_transition", arc.fall_transition);
            }
            std::vector<const Group*> powers = read.children("internal_power");
            ASSERT_EQ(powers.size(), pin.power.size());
            for (std::size_t k = 0; k < powers.size(); ++k) {
                const InternalPower& power = pin.power[k];
                EXPECT_EQ(text_at(*powers[k], "related_pin"), power.related_pin);
                if (power.when.empty())
                    EXPECT_EQ(powers[k]->find("when"), nullptr);
                else
                    EXPECT_EQ(text_at(*powers[k], "when"), power.when);
                expect_table(*powers[k], "rise_power", power.rise_power);
                expect_table(*powers[k], "fall_power", power.fall_power);
            }
        }
    }
}

TEST(LibertyWriter, OpenStaReadsWithoutWarning)
{
    Scratch scratch;
    fs::path library = write_demo(scratch);
    fs::path script = scratch.path / "read.tcl";
    write_text(script, "read_liberty " + library.string()
                           + "\n"
                             "puts \"cells [llength [get_lib_cells demo_direct_tt_1v80_27c/*]]\"\n");
    Finished result = run("sta -no_init -no_splash -exit " + script.string());
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_EQ(result.output, "cells 2\n");
}

TEST(LibertyWriter, YosysReadsIt)
{
    Scratch scratch;
    fs::path library = write_demo(scratch);
    Finished result = run("yosys -q -p \"read_liberty -lib " + library.string() + "\"");
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_EQ(result.output, "");
}

// a method's library where no arc is admitted holds its header alone
TEST(LibertyWriter, LibraryWithNoCellIsReadByOpenStaAndYosys)
{
    Scratch scratch;
    Library library = demo_library();
    library.name = "demo_alpha_ss_1v62_125c";
    library.cells.clear();
    const fs::path file = scratch.path / "empty.lib";
    write_text(file, write_liberty(library));
    const fs::path script = scratch.path / "read.tcl";
    write_text(script, "read_liberty " + file.string()
                           + "\n"
                             "puts \"libraries [llength [get_libs demo_alpha_ss_1v62_125c]]\"\n");
    Finished sta = run("sta -no_init -no_splash -exit " + script.string());
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_EQ(sta.output, "libraries 1\n");
    Finished yosys = run("yosys -q -p \"read_liberty -lib " + file.string() + "\"");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_EQ(yosys.output, "");
}

TEST(LibertyWriter, RefusesWhatItCannotWrite)
{
    auto message = [](const std::function<void(Library&)>& spoil) {
        Library library = demo_library();
        spoil(library);
        return error_of([&] { write_liberty(library); });
    };
    auto fails = [&](const std::function<void(Library&)>& spoil, const std::string& what) {
        std::string text = message(spoil);
        EXPECT_EQ(text.rfind("Liberty writer: ", 0), 0u) << what << ": " << text;
    };

    EXPECT_NO_THROW(write_liberty(demo_library()));
    fails([](Library& l) { l.cells[1].outputs[0].arcs[1].cell_fall.at(2, 3) = std::nan(""); }, "NaN value");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].fall_transition.at(0, 0) = HUGE_VAL; }, "inf value");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].cell_rise.index_2[1] = std::nan(""); }, "NaN index");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].rise_transition.values.pop_back(); }, "values short");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].cell_rise.values.push_back(0.1); }, "values long");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].cell_rise.index_1.pop_back(); }, "index short");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].cell_rise.index_1.resize(1); }, "one-point index");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].cell_fall.index_1[1] = 0.01; }, "repeated index point");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].cell_fall.index_2[2] = 1e-4; }, "index out of order");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].cell_fall.index_1[1] = 0.01 + 1e-13; }, "merged as written");
    fails([](Library& l) { l.cells[0].outputs.clear(); }, "no output pin");
    fails([](Library& l) { l.cells[0].inputs[0].max_transition = 0; }, "no input max_transition");
    fails([](Library& l) { l.cells[1].inputs[0].rise_power.pop_back(); }, "input power short");
    fails([](Library& l) { l.cells[1].inputs[0].power_index[2] = 0.01; }, "input power index out of order");
    fails([](Library& l) { l.cells[0].outputs[0].power[0].rise_power.at(1, 1) = std::nan(""); }, "NaN energy");
    fails([](Library& l) { l.cells[0].outputs[0].power[0].related_pin = "C"; }, "power from no input");
    fails([](Library& l) { l.cells[0].area = std::nan(""); }, "NaN area");
    fails([](Library& l) { l.cells[0].inputs[0].rise_capacitance = std::nan(""); }, "NaN capacitance");
    fails([](Library& l) { l.cells[0].leakage[1].value = -HUGE_VAL; }, "inf leakage");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].related_pin = "B"; }, "arc from no input");
    fails([](Library& l) { l.cells[0].outputs[0].arcs[0].timing_sense = ""; }, "no timing sense");
    fails([](Library& l) { l.cells[0].outputs[0].function = ""; }, "no function");
    fails([](Library& l) { l.cells[0].pg_pins[0].voltage_name = "KAPWR"; }, "voltage with no map");
    fails([](Library& l) { l.condition.temperature = std::nan(""); }, "NaN temperature");
    fails([](Library& l) { l.header.slew_upper_threshold_pct_fall = 0; }, "threshold missing");
    fails([](Library& l) { l.comments.push_back("closes */ early"); }, "comment");
}
