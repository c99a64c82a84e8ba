#include "common/error.h"
#include "kit/model_library.h"
#include "kit/netlist.h"
#include "study/run.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <string>

namespace fs = std::filesystem;
using namespace orvts::testing;
using namespace orvts::kit;

namespace {

// both throw when PDK_ROOT is unset, which fails the test that asks
fs::path pdk_root()
{
    return orvts::study::pdk_root_from_environment();
}
fs::path kit_cells()
{
    return orvts::study::cell_netlist_file(pdk_root(), "sky130A");
}
const fs::path cases = fs::path(ORVTS_SOURCE_DIR) / "tests" / "cases" / "kit";
const fs::path mini_pdk = cases / "pdk";

std::string demo_cell(const std::string& device_line)
{
    return ".subckt demo A VGND VNB VPB VPWR Y\n" + device_line + "\n.ends\n";
}

}

// model library

TEST(KitModels, RealTypicalSectionResolves)
{
    const auto models = resolve_models(pdk_root(), "sky130A", "tt");
    EXPECT_GT(models.digests.size(), 20u);
    EXPECT_EQ(models.digests.count(models.library), 1u);

    std::size_t includes = 0;
    for (const auto& line : models.lines) {
        if (line.rfind(".param", 0) == 0)
            continue;
        ASSERT_EQ(line.rfind(".include \"", 0), 0u) << line;
        const fs::path target = line.substr(10, line.size() - 11);
        EXPECT_TRUE(target.is_absolute()) << line;
        EXPECT_TRUE(fs::is_regular_file(target)) << line;
        EXPECT_EQ(models.digests.count(target), 1u) << line;
        ++includes;
    }
    EXPECT_GT(includes, 0u);
    for (const auto& [file, digest] : models.digests)
        EXPECT_EQ(digest.size(), 64u) << file;
}

TEST(KitModels, SmallLibraryFollowsNestedIncludesAndSections)
{
    const auto models = resolve_models(mini_pdk, "minikit", "tt");
    const fs::path combined = fs::absolute(mini_pdk / "minikit" / "libs.tech" / "combined").lexically_normal();

    ASSERT_EQ(models.lines.size(), 5u);
    EXPECT_EQ(models.lines[0], ".param mc_mm_switch=0");
    EXPECT_EQ(models.lines[2], "+ process_factor=1");
    EXPECT_EQ(models.lines[3], ".include \"" + (combined / "models" / "fet_tt.spice").string() + "\"");
    EXPECT_EQ(models.lines[4], ".include \"" + (combined / "models" / "res_nom.spice").string() + "\"");
    EXPECT_EQ(models.text(), models.lines[0] + "\n" + models.lines[1] + "\n" + models.lines[2] + "\n" + models.lines[3]
                                 + "\n" + models.lines[4] + "\n");

    // the nested .lib reaches its typical section only
    EXPECT_EQ(models.digests.size(), 6u);
    EXPECT_EQ(models.digests.count(combined / "models" / "corner" / "fet_core.spice"), 1u);
    EXPECT_EQ(models.digests.count(combined / "shared" / "bins.lib.spice"), 1u);
    EXPECT_EQ(models.digests.count(combined / "shared" / "bins_typical.spice"), 1u);
    EXPECT_EQ(models.digests.count(combined / "shared" / "bins_slow.spice"), 0u);
    EXPECT_EQ(models.digests.at(combined / "models" / "res_nom.spice"),
              sha256_file(combined / "models" / "res_nom.spice"));
}

TEST(KitModels, MissingSectionFails)
{
    EXPECT_TRUE(has(error_of([] { resolve_models(mini_pdk, "minikit", "ss"); }), "'ss'"));
    // section names match exactly
    EXPECT_TRUE(has(error_of([] { resolve_models(mini_pdk, "minikit", "TT"); }), "'TT'"));
    EXPECT_TRUE(has(error_of([] { resolve_models(mini_pdk, "minikit", "t"); }), "'t'"));
}

TEST(KitModels, UnknownKitFails)
{
    EXPECT_TRUE(has(error_of([] { kit_root(pdk_root(), "nokit"); }), "nokit"));
    EXPECT_TRUE(has(error_of([] { resolve_models(pdk_root(), "nokit", "tt"); }), "nokit"));
    EXPECT_EQ(kit_root(pdk_root(), "sky130A"), pdk_root() / "sky130A");
}

TEST(KitModels, MissingNestedIncludeFails)
{
    const auto message = error_of([] { resolve_models(mini_pdk, "minikit", "broken"); });
    EXPECT_TRUE(has(message, "fet_broken.spice:2")) << message;
    EXPECT_TRUE(has(message, "absent.spice")) << message;
}

TEST(KitModels, MalformedSectionsFail)
{
    EXPECT_TRUE(has(error_of([] { resolve_models(mini_pdk, "minikit", "stray"); }), ".option"));
    EXPECT_TRUE(has(error_of([] { resolve_models(mini_pdk, "minikit", "misnamed"); }), "closed as 'tt'"));
    EXPECT_TRUE(has(error_of([] { resolve_models(mini_pdk, "minikit", "unclosed"); }), "no .endl"));
}

TEST(KitModels, BinsOfASubcircuitsModel)
{
    ModelSection section;
    section.kit = "case";
    section.section = "tt";
    section.digests[cases / "bins.spice"] = "";
    const auto bins = model_bins(section, {"nfet_demo"}).at("nfet_demo");
    ASSERT_EQ(bins.size(), 2u);
    EXPECT_NEAR(bins[0].l_min, 0.15, 1e-12);
    EXPECT_NEAR(bins[1].l_max, 8, 1e-12);
    EXPECT_NEAR(bins[1].w_max, 10, 1e-12);
    EXPECT_TRUE(bins[0].covers(0.42, 0.15));
    EXPECT_FALSE(bins[0].covers(0.4199, 0.15));
    EXPECT_FALSE(bins[0].covers(0.42, 0.1499));
    EXPECT_FALSE(bins[0].covers(0.42, 1.0001));
    EXPECT_FALSE(bins[0].covers(10.0001, 0.5));

    EXPECT_TRUE(has(error_of([&] { model_bins(section, {"pfet_garbled"}); }), "cannot read lmax"));
    EXPECT_TRUE(has(error_of([&] { model_bins(section, {"pfet_short"}); }), "lacks"));
    EXPECT_TRUE(has(error_of([&] { model_bins(section, {"pfet_unbinned"}); }), "no binned card"));
    EXPECT_TRUE(has(error_of([&] { model_bins(section, {"nfet_nokit"}); }), "no subcircuit"));
    auto twice = section;
    twice.digests[cases / "bins_again.spice"] = "";
    EXPECT_TRUE(has(error_of([&] { model_bins(twice, {"nfet_demo"}); }), "defined twice"));
    section.digests[cases / "pdk/minikit/libs.tech/combined/models/fet_tt.spice"] = "";
    section.digests[cases / "no_such_file.spice"] = "";
    EXPECT_TRUE(has(error_of([&] { model_bins(section, {"nfet_demo"}); }), "no_such_file.spice"));
}

TEST(KitModels, DigestsTellContentApart)
{
    const auto some = sha256_file(cases / "some_content.txt");
    const auto other = sha256_file(cases / "other_content.txt");
    EXPECT_NE(some, other);
    EXPECT_EQ(some, sha256_text("made-up content a\n"));
    EXPECT_EQ(sha256_text("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_TRUE(has(error_of([] { sha256_file(cases / "absent.txt"); }), "absent.txt"));
}

// netlists

TEST(KitNetlist, RealCellsUseTwoFlavours)
{
    const std::vector<std::string> names
        = {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__fa_1",
           "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__nor3_4",  "sky130_fd_sc_hd__clkinv_8"};
    const auto cells = read_netlists(kit_cells(), names);
    ASSERT_EQ(cells.size(), names.size());

    std::set<std::string> flavours;
    for (const auto& [name, cell] : cells) {
        EXPECT_EQ(cell.name, name);
        const auto used = cell.flavours();
        flavours.insert(used.begin(), used.end());
    }
    EXPECT_EQ(flavours, (std::set<std::string>{"nfet_01v8", "pfet_01v8_hvt"}));
}

TEST(KitNetlist, RealInverterAndGates)
{
    const auto cells = read_netlists(
        kit_cells(), {"sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__xnor2_1"});

    const auto& inverter = cells.at("sky130_fd_sc_hd__clkinv_8");
    ASSERT_EQ(inverter.stages.size(), 1u);
    EXPECT_EQ(inverter.stages[0].outputs, std::vector<std::string>{"Y"});
    EXPECT_EQ(inverter.stages[0].inputs, std::vector<std::string>{"A"});
    EXPECT_EQ(inverter.stages[0].devices.size(), inverter.devices.size());
    const auto sizes = inverter.geometries();
    ASSERT_EQ(sizes.size(), 2u);
    ASSERT_EQ(sizes.at("nfet_01v8").size(), 1u);
    ASSERT_EQ(sizes.at("pfet_01v8_hvt").size(), 1u);
    const auto [nfet_w, nfet_l] = *sizes.at("nfet_01v8").begin();
    const auto [pfet_w, pfet_l] = *sizes.at("pfet_01v8_hvt").begin();
    EXPECT_NEAR(nfet_w, 0.42, 1e-9);
    EXPECT_NEAR(nfet_l, 0.15, 1e-9);
    EXPECT_NEAR(pfet_w, 1.0, 1e-9);
    EXPECT_NEAR(pfet_l, 0.15, 1e-9);
    EXPECT_TRUE(inverter.devices[0].is_pmos());
    EXPECT_FALSE(inverter.devices[1].is_pmos());

    const auto& a21oi = cells.at("sky130_fd_sc_hd__a21oi_1");
    ASSERT_EQ(a21oi.stages.size(), 1u);
    EXPECT_EQ(a21oi.stages[0].inputs, (std::vector<std::string>{"A1", "A2", "B1"}));
    EXPECT_EQ(a21oi.stages[0].outputs, std::vector<std::string>{"Y"});

    const auto& xnor = cells.at("sky130_fd_sc_hd__xnor2_1");
    ASSERT_EQ(xnor.stages.size(), 2u);
    const auto& inner = xnor.stage_driving("a_47_47#");
    const auto& last = xnor.stage_driving("Y");
    EXPECT_NE(&inner, &last);
    EXPECT_EQ(inner.outputs, std::vector<std::string>{"a_47_47#"});
    EXPECT_EQ(inner.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(last.outputs, std::vector<std::string>{"Y"});
    EXPECT_EQ(last.inputs, (std::vector<std::string>{"A", "B", "a_47_47#"}));
    // internal series nodes and rails drive nothing
    EXPECT_TRUE(has(error_of([&] { xnor.stage_driving("a_377_297#"); }), "a_377_297#"));
    EXPECT_TRUE(has(error_of([&] { xnor.stage_driving("VGND"); }), "VGND"));
}

TEST(KitNetlist, MissingCellFails)
{
    const auto message = error_of([] {
        read_netlists(kit_cells(), {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nocell_1"});
    });
    EXPECT_TRUE(has(message, "sky130_fd_sc_hd__nocell_1")) << message;
    EXPECT_FALSE(has(message, "sky130_fd_sc_hd__inv_1 ")) << message;
    EXPECT_TRUE(has(error_of([] { read_netlists(cases / "absent.spice", {"demo_inv_1"}); }), "absent.spice"));
}

TEST(KitNetlist, ContinuationsCommentsAndPlainNumbers)
{
    const auto cells = read_netlists(cases / "cells.spice", {"demo_inv_1"});
    const auto& cell = cells.at("demo_inv_1");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_DOUBLE_EQ(cell.devices[0].w_um, 0.5);
    EXPECT_DOUBLE_EQ(cell.devices[0].l_um, 0.15);
    EXPECT_DOUBLE_EQ(cell.devices[1].w_um, 1.2);
    EXPECT_EQ(cell.devices[1].flavour, "pfet_01v8_hvt");
    EXPECT_EQ(cell.stage_driving("Y").devices, (std::vector<std::size_t>{0, 1}));
    EXPECT_EQ(cell.text.rfind(".subckt demo_inv_1", 0), 0u);
}

TEST(KitNetlist, SpiceSuffixes)
{
    const auto width = [](const std::string& w) {
        return parse_subckt(demo_cell("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=" + w + " l=0.15"), "inline")
            .devices[0]
            .w_um;
    };
    EXPECT_DOUBLE_EQ(width("2meg"), 2e6);
    EXPECT_DOUBLE_EQ(width("2M"), 2e-3);
    EXPECT_DOUBLE_EQ(width("2k"), 2e3);
    EXPECT_DOUBLE_EQ(width("2u"), 2e-6);
    EXPECT_DOUBLE_EQ(width("2n"), 2e-9);
    EXPECT_DOUBLE_EQ(width("2p"), 2e-12);
    EXPECT_DOUBLE_EQ(width("2f"), 2e-15);
    EXPECT_DOUBLE_EQ(width(".5e1"), 5.0);
    EXPECT_DOUBLE_EQ(width("1e+06u"), 1.0);
    for (const auto* bad : {"1e", "1x", "u", "", "1e999", "0", "-1u", "inf", "0x10"})
        EXPECT_TRUE(has(error_of([&] { width(bad); }), "inline:2")) << bad;
}

TEST(KitNetlist, GarbledLinesFailWithLineNumber)
{
    const auto bad_width = error_of([] { read_netlists(cases / "cells.spice", {"demo_bad_width"}); });
    EXPECT_TRUE(has(bad_width, "cells.spice:12:")) << bad_width;
    const auto three_nodes = error_of([] { read_netlists(cases / "cells.spice", {"demo_three_nodes"}); });
    EXPECT_TRUE(has(three_nodes, "cells.spice:18:")) << three_nodes;
    const auto unclosed = error_of([] { read_netlists(cases / "cells.spice", {"demo_unclosed"}); });
    EXPECT_TRUE(has(unclosed, "cells.spice:24:")) << unclosed;
}

TEST(KitNetlist, MalformedBlocksFail)
{
    const std::string good = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15";
    EXPECT_TRUE(has(
        error_of([] { parse_subckt(demo_cell("X0 Y A VGND VNB sky130_fd_xx__nfet_01v8 w=1 l=0.15"), "m"); }), "m:2:"));
    EXPECT_TRUE(
        has(error_of([] { parse_subckt(demo_cell("X0 Y A VGND VNB sky130_fd_pr__res_generic_po w=1 l=1"), "m"); }),
            "m:2:"));
    EXPECT_TRUE(
        has(error_of([] { parse_subckt(demo_cell("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 w=1"), "m"); }), "m:2:"));
    EXPECT_TRUE(
        has(error_of([] { parse_subckt(demo_cell("M0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1"), "m"); }), "m:2:"));
    EXPECT_TRUE(has(error_of([&] { parse_subckt(demo_cell(good + " m=2"), "m"); }), "m:2:"));
    EXPECT_TRUE(has(error_of([&] { parse_subckt(demo_cell(good + "\n" + good), "m"); }), "m:3:"));
    EXPECT_TRUE(has(error_of([&] { parse_subckt(".subckt demo A Y\n" + good + "\n", "m"); }), "no .ends"));
    EXPECT_TRUE(has(error_of([&] { parse_subckt(".subckt demo A Y\n" + good + "\n.ends other\n", "m"); }), "m:3:"));
    EXPECT_TRUE(has(error_of([&] { parse_subckt(demo_cell(good) + ".subckt again A Y\n", "m"); }), "m:4:"));
    EXPECT_TRUE(has(error_of([] { parse_subckt("* only a comment\n", "m"); }), "no .subckt"));
    EXPECT_NO_THROW(parse_subckt(demo_cell(good), "m"));
}

TEST(KitNetlist, RailsDoNotJoinStages)
{
    EXPECT_TRUE(is_rail("VPWR"));
    EXPECT_TRUE(is_rail("VNB"));
    EXPECT_FALSE(is_rail("vpwr"));
    EXPECT_FALSE(is_rail("VDD"));

    // two inverters share only the rails; the lower-case vgnd is an ordinary net and joins them
    const std::string split_text = ".subckt two A VGND VNB VPB VPWR Z\n"
                                   "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                   "X1 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                   ".ends\n";
    const auto split_cell = parse_subckt(split_text, "two");
    ASSERT_EQ(split_cell.stages.size(), 2u);
    EXPECT_EQ(split_cell.stage_driving("Y").devices, std::vector<std::size_t>{0});
    EXPECT_EQ(split_cell.stage_driving("Z").devices, std::vector<std::size_t>{1});

    std::string joined_text = split_text;
    for (auto at = joined_text.find(" VGND VNB sky"); at != std::string::npos;
         at = joined_text.find(" VGND VNB sky", at + 1))
        joined_text.replace(at, 5, " vgnd");
    EXPECT_EQ(parse_subckt(joined_text, "joined").stages.size(), 1u);
}
