#include <gtest/gtest.h>

#include <cstdlib>

#include <filesystem>
#include <map>
#include <set>
#include <string>

#include "common/process.h"
#include "common/text.h"
#include "kit/extraction.h"
#include "kit/model_library.h"
#include "study/config.h"
#include "study/run.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace orvts;
using namespace orvts::testing;

namespace {

const fs::path cases = "tests/cases/extraction";
const fs::path fixtures = "tests/fixtures/extracted";
const fs::path lvs_reports = "tests/fixtures/lvs";
const std::string a21oi = "sky130_fd_sc_hd__a21oi_1";

kit::ExtractionPlan plan_in(const Scratch& scratch, const std::string& cell)
{
    auto plan = kit::kit_extraction_plan(kit::kit_root(study::pdk_root_from_environment(), "sky130A"), "sky130A", cell);
    plan.scripts = fs::current_path() / "tcl";
    plan.folder = scratch.path / "netlists";
    plan.failed = scratch.path / "failed";
    fs::create_directories(plan.folder);
    return plan;
}

// A project root in the scratch folder with the project's tcl/ and a study output whose netlists are those of a run
// before. The staging folder of the extraction lies in its build/.
struct ExtractedRoot {
    fs::path root;
    fs::path netlists;
    std::map<std::string, std::string> before;
    explicit ExtractedRoot(const Scratch& scratch) : root(scratch.path), netlists(scratch.path / "out/netlists")
    {
        fs::create_directory_symlink(fs::current_path() / "tcl", root / "tcl");
        write_text(netlists / (a21oi + ".spice"), "* the run before\n");
        write_text(netlists / (a21oi + ".lvs"), "the run before\n");
        before = folder_contents(netlists);
    }
};

// PDK_ROOT names another folder for the life of the object
struct PdkRoot {
    std::string saved;
    explicit PdkRoot(const fs::path& folder) : saved(study::pdk_root_from_environment().string())
    {
        setenv("PDK_ROOT", folder.c_str(), 1);
    }
    ~PdkRoot() { setenv("PDK_ROOT", saved.c_str(), 1); }
};

}

// reader

TEST(ExtractedNetlist, MagicFormGivesTheKitNetlistsDevices)
{
    for (const std::string cell : {"a21oi_1", "xnor2_1"}) {
        const auto extracted = kit::read_extracted_netlist(fixtures / ("sky130_fd_sc_hd__" + cell + ".spice"),
                                                           "sky130_fd_sc_hd__" + cell);
        const auto& plain = kit_netlist(cell);
        EXPECT_EQ(extracted.ports, plain.ports) << cell;
        EXPECT_EQ(extracted.devices.size(), plain.devices.size()) << cell;
        EXPECT_EQ(extracted.flavours(), plain.flavours()) << cell;
        EXPECT_EQ(extracted.geometries(), plain.geometries()) << cell;
        EXPECT_EQ(extracted.stages.size(), plain.stages.size()) << cell;
        EXPECT_FALSE(extracted.capacitors.empty()) << cell;
        EXPECT_TRUE(plain.capacitors.empty()) << cell;
    }
}

TEST(ExtractedNetlist, TimingGroupsDriveAsInTheKitNetlist)
{
    const auto config = study::read_config("config/extracted.toml");
    const auto setup = study::load_setup(study::read_config("config/ci.toml"), fs::current_path());
    for (const auto& cell : config.cells) {
        const auto extracted = kit::read_extracted_netlist(fixtures / (cell + ".spice"), cell);
        for (const auto& group : setup.groups.at(cell))
            EXPECT_EQ(study::drive_summary(extracted, group), study::drive_summary(setup.netlists.at(cell), group))
                << cell << " " << group.id();
    }
}

TEST(ExtractedNetlist, OutputCapacitanceIsTheSumOfMagicsCapacitorsOnY)
{
    // Magic's capacitors on Y of a21oi_1, from the fixture, in fF:
    // A1 0.08125, A2 0.00122, B1 0.1126, VGND 0.06556, VNB 0.05443, VPB 0.01464, VPWR 0.0448,
    // a_113_297# 0.09093, a_199_47# 0.00151; their sum is 0.46694 fF
    const auto netlist = kit::read_extracted_netlist(fixtures / (a21oi + ".spice"), a21oi);
    EXPECT_NEAR(netlist.capacitance_on("Y"), 0.46694e-15, 1e-21);

    // a capacitor with both ends on the net adds nothing to it
    const auto looped = kit::parse_subckt(".subckt demo A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 "
                                          "l=0.15\nC0 Y Y 1f\nC1 Y A 2f\nC2 A VGND 4f\n.ends\n",
                                          "looped");
    EXPECT_NEAR(looped.capacitance_on("Y"), 2e-15, 1e-21);
    EXPECT_NEAR(looped.capacitance_on("A"), 6e-15, 1e-21);
}

TEST(ExtractedNetlist, LineOfAnUnknownFormFails)
{
    const auto file = cases / "unknown_line.spice";
    const auto read = error_of([&] { kit::read_extracted_netlist(file, a21oi); });
    EXPECT_TRUE(has(read, "unknown_line.spice:9:")) << read;
    EXPECT_TRUE(has(read, "R0")) << read;
    const auto ordered = error_of([&] { kit::ordered_netlist(read_whole_file(file), "unknown_line.spice"); });
    EXPECT_TRUE(has(ordered, "unknown_line.spice:9:")) << ordered;
}

TEST(ExtractedNetlist, GarbledDeviceAndCapacitorLinesFail)
{
    const std::string head = ".subckt demo A Y\n";
    const std::string device = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n";
    auto fails_at_line_2 = [&](const std::string& line) {
        return has(error_of([&] { kit::parse_subckt(head + line + ".ends\n", "g"); }), "g:2:");
    };
    EXPECT_TRUE(fails_at_line_2("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 nrd=1 w=0.65 l=0.15\n"));
    EXPECT_TRUE(fails_at_line_2("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=-0.1 w=0.65 l=0.15\n"));
    EXPECT_TRUE(fails_at_line_2("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 ad=0.1 w=0.65 l=0.15\n"));
    EXPECT_TRUE(fails_at_line_2("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 l=0.15\n"));
    EXPECT_TRUE(fails_at_line_2("C0 Y A\n"));
    EXPECT_TRUE(fails_at_line_2("C0 Y A 1x\n"));
    EXPECT_TRUE(fails_at_line_2("C0 Y A -1f\n"));
    EXPECT_TRUE(has(error_of([&] { kit::parse_subckt(head + device + "C0 Y A 1f\nC0 Y VGND 1f\n.ends\n", "g"); }),
                    "g:4:"));
    EXPECT_NO_THROW(kit::parse_subckt(head + device + "C0 Y A 1f\nC1 Y VGND 0\n.ends\n", "g"));
}

TEST(ExtractedNetlist, NetlistOfAnotherCellFails)
{
    const auto error = error_of(
        [] { kit::read_extracted_netlist(fixtures / (a21oi + ".spice"), "sky130_fd_sc_hd__xnor2_1"); });
    EXPECT_TRUE(has(error, "holds sky130_fd_sc_hd__a21oi_1")) << error;
    EXPECT_TRUE(has(error_of([] { kit::read_extracted_netlist(cases / "absent.spice", a21oi); }), "absent.spice"));
}

TEST(ExtractedNetlist, OrderIsFixedWhateverOrderMagicWrites)
{
    const std::string one = "* first\n.subckt demo A Y\nX7 Y A VGND VNB n w=1 l=1\nX2 VPWR A Y VPB p w=1 l=1\n"
                            "C9 Y A 1f\nC1 VGND Y 2f\n.ends\n";
    const std::string other = ".subckt demo A Y\nX0 VPWR A Y VPB p w=1 l=1\nX1 Y A VGND VNB n w=1 l=1\n"
                              "C0 Y VGND 2f\nC1 A Y 1f\n.ends\n";
    const auto ordered = kit::ordered_netlist(one, "demo.spice");
    EXPECT_EQ(ordered, kit::ordered_netlist(other, "demo.spice"));
    EXPECT_TRUE(has(ordered, "X0 VPWR A Y VPB p w=1 l=1\nX1 Y A VGND VNB n w=1 l=1\nC0 A Y 1f\nC1 VGND Y 2f\n"))
        << ordered;
    EXPECT_TRUE(has(error_of([] { kit::ordered_netlist("X0 Y A VGND VNB n w=1 l=1\n", "bare"); }), "bare:1:"));
    EXPECT_TRUE(has(error_of([] { kit::ordered_netlist(".subckt demo A Y\n", "open"); }), "open"));
}

// netgen's verdict

TEST(ExtractionLvs, StoredReportsOfAlteredNetlistsAreRefusedNamingEachFailedRule)
{
    EXPECT_EQ(kit::lvs_problem(read_whole_file(lvs_reports / "matching.lvs")), "");

    const auto port = kit::lvs_problem(read_whole_file(lvs_reports / "extra_port.lvs"));
    EXPECT_EQ(port, "netgen: \"Netlists match uniquely with port errors.\" where an unqualified \"Netlists match "
                    "uniquely.\" is needed");

    const auto swapped = kit::lvs_problem(read_whole_file(lvs_reports / "inputs_swapped.lvs"));
    EXPECT_EQ(swapped, "netgen: pins marked **Mismatch** (A1 against A2, A2 against A1); the final result \"Top level "
                       "cell failed pin matching.\" where \"Circuits match uniquely.\" is needed");

    const auto renamed = kit::lvs_problem(read_whole_file(lvs_reports / "output_renamed.lvs"));
    EXPECT_EQ(renamed, "netgen: pins marked **Mismatch** (Z against Y); the final result \"Top level cell failed pin "
                       "matching.\" where \"Circuits match uniquely.\" is needed");

    const auto length = kit::lvs_problem(read_whole_file(lvs_reports / "length_changed.lvs"));
    EXPECT_EQ(length, "netgen: \"Netlists match uniquely with property errors.\" where an unqualified \"Netlists match "
                      "uniquely.\" is needed; \"Property errors were found.\" (sky130_fd_pr__nfet_01v8:2 vs. "
                      "sky130_fd_pr__nfet_01v8:3: l circuit1: 0.18   circuit2: 0.15   (delta=18.2%, cutoff=1%))");
}

TEST(ExtractionLvs, EachRuleBrokenAloneRefusesTheReport)
{
    const auto matching = read_whole_file(lvs_reports / "matching.lvs");
    auto altered = [&](const std::string& from, const std::string& to) {
        auto text = matching;
        const auto at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        return kit::lvs_problem(at == std::string::npos ? text : text.replace(at, from.size(), to));
    };
    auto one_failure = [](const std::string& reason, const std::string& part) {
        return has(reason, part) && !has(reason, "; ");
    };

    // the netlist comparison
    const std::string unique = "Netlists match uniquely.\n";
    EXPECT_TRUE(one_failure(altered(unique, "Netlists match uniquely with port errors.\n"), "port errors"));
    EXPECT_TRUE(one_failure(altered(unique, "Netlists match uniquely\n"), "\"Netlists match uniquely\" where"));
    EXPECT_TRUE(one_failure(altered(unique, "Netlists match with 2 symmetries.\n"), "symmetries"));
    EXPECT_TRUE(one_failure(altered(unique, unique + "Netlists do not match.\n"), "do not match"));
    EXPECT_TRUE(one_failure(altered(unique, "\n"), "no line \"Netlists match uniquely.\""));
    EXPECT_EQ(altered(unique, "  Netlists match uniquely.  \n"), "");

    // the pin table
    EXPECT_TRUE(one_failure(altered("|Y ", "|Y **Mismatch** "), "pins marked **Mismatch** (Y against Y)"));
    EXPECT_EQ(altered("|Y ", "|Y *Mismatch* "), "");

    // the final result
    const std::string final_result = "Final result: Circuits match uniquely.\n";
    EXPECT_TRUE(one_failure(altered(final_result, "Final result: Circuits match uniquely with port errors.\n"),
                            "\"Circuits match uniquely with port errors.\" where"));
    EXPECT_TRUE(one_failure(altered(final_result, "Final result: Circuits match uniquely\n"), "final result"));
    EXPECT_TRUE(one_failure(altered(final_result, "Final result: Top level cell failed pin matching.\n" + final_result),
                            "failed pin matching"));
    EXPECT_TRUE(one_failure(altered(final_result, final_result + "Final result: Subcell(s) failed matching.\n"),
                            "Subcell(s) failed matching."));
    EXPECT_TRUE(one_failure(altered(final_result, "Circuits match uniquely.\n"), "no final result"));
    EXPECT_EQ(altered(final_result, "Final result: \nCircuits match uniquely.\n"), "");

    // property errors
    EXPECT_TRUE(one_failure(altered(final_result, final_result + "Property errors were found.\n"),
                            "\"Property errors were found.\""));
    EXPECT_EQ(altered(final_result, final_result + "No property errors were found.\n"), "");
}

TEST(ExtractionLvs, EmptyOrGarbledReportFails)
{
    const std::string neither = "netgen: no line \"Netlists match uniquely.\"; no final result";
    EXPECT_EQ(kit::lvs_problem(""), neither);
    EXPECT_EQ(kit::lvs_problem("\x01\x02 garbled\n\n"), neither);

    // a report cut off after its netlist comparison
    const auto matching = read_whole_file(lvs_reports / "matching.lvs");
    const auto cut = matching.substr(0, matching.find("Subcircuit pins:", matching.find("Netlists match uniquely.")));
    EXPECT_EQ(kit::lvs_problem(cut), "netgen: no final result");
    EXPECT_EQ(kit::lvs_problem(matching.substr(0, matching.rfind("uniquely.") + 8)),
              "netgen: the final result \"Circuits match uniquely\" where \"Circuits match uniquely.\" is needed");
    EXPECT_TRUE(has(kit::lvs_problem("Final result: \n"), "the final result \"\""));
}

// Magic and netgen

TEST(Extraction, KitLayoutsMatchTheirSchematicsInAFixedOrder)
{
    Scratch scratch;
    for (const std::string cell : {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__xnor2_1"}) {
        const auto plan = plan_in(scratch, cell);
        const auto netlist = kit::extract_cell(plan);
        EXPECT_EQ(netlist.name, cell);
        EXPECT_EQ(read_whole_file(plan.folder / (cell + ".spice")), read_whole_file(fixtures / (cell + ".spice")))
            << cell;
        EXPECT_TRUE(fs::is_regular_file(plan.folder / (cell + ".ext")));
    }
}

TEST(Extraction, MissingLayoutFailsNamingThePath)
{
    Scratch scratch;
    auto plan = plan_in(scratch, a21oi);
    plan.layout = cases / "absent" / (a21oi + ".mag");
    write_text(plan.folder / "sky130_fd_sc_hd__xnor2_1.spice", "* another cell's netlist\n");
    const auto error = error_of([&] { kit::extract_cell(plan); });
    EXPECT_TRUE(has(error, (cases / "absent" / (a21oi + ".mag")).string())) << error;
    EXPECT_TRUE(fs::is_regular_file(plan.failed / ("extracted_" + a21oi) / (a21oi + ".magic.log"))) << error;
    EXPECT_FALSE(fs::exists(plan.failed / ("extracted_" + a21oi) / "sky130_fd_sc_hd__xnor2_1.spice"));
}

TEST(Extraction, FailedExtractionInARunLeavesTheOutputsNetlistsAsTheyWere)
{
    // a kit whose cell library has no layouts
    Scratch scratch;
    const ExtractedRoot project(scratch);
    const auto kit = kit::kit_root(study::pdk_root_from_environment(), "sky130A");
    const auto copy = scratch.path / "pdk/sky130A";
    const fs::path library = "libs.ref/sky130_fd_sc_hd";
    fs::create_directories(copy / library);
    fs::create_directory_symlink(kit / "libs.tech", copy / "libs.tech");
    for (const std::string folder : {"lib", "spice"})
        fs::create_directory_symlink(kit / library / folder, copy / library / folder);
    const PdkRoot pdk_root(scratch.path / "pdk");

    study::Options options;
    options.root = project.root;
    const auto config = study::read_config(fs::current_path() / "tests/cases/study/extracted_one.toml");
    const auto error = error_of([&] { study::run_study(config, options); });
    EXPECT_TRUE(has(error, "cannot read the layout " + (copy / library / "mag" / (a21oi + ".mag")).string())) << error;
    EXPECT_EQ(folder_contents(project.netlists), project.before);
    EXPECT_TRUE(fs::is_regular_file(project.root / "build/failed" / ("extracted_" + a21oi) / (a21oi + ".magic.log")));

    // no staging folder is left beside the failed cell's files
    for (const auto& entry : fs::directory_iterator(project.root / "build"))
        EXPECT_EQ(entry.path().filename(), "failed");
}

TEST(Extraction, KitExtractsInAStagingFolderAndLeavesTheOutputsNetlistsAsTheyWere)
{
    Scratch scratch;
    const ExtractedRoot project(scratch);
    const auto config = study::read_config(fs::current_path() / "tests/cases/study/extracted_one.toml");
    ::testing::internal::CaptureStdout();
    study::report_kit(config, project.root);
    const auto printed = ::testing::internal::GetCapturedStdout();
    EXPECT_TRUE(has(printed, "a21oi_1:")) << printed;
    EXPECT_EQ(folder_contents(project.netlists), project.before);
    EXPECT_FALSE(fs::exists(project.root / "build"));

    // the run receives the files that the staging folder held
    const auto setup = study::load_setup(config, project.root);
    std::set<std::string> names;
    for (const auto& [name, text] : setup.extraction_files)
        names.insert(name);
    const auto expected = kit::extraction_files(a21oi);
    EXPECT_EQ(names, std::set<std::string>(expected.begin(), expected.end()));
    EXPECT_EQ(setup.extraction_files.at(a21oi + ".spice"), read_whole_file(fixtures / (a21oi + ".spice")));
    EXPECT_FALSE(fs::exists(project.root / "build"));
}

TEST(Extraction, SchematicComparisonRefusesAMissingDeviceAndAChangedWidth)
{
    Scratch scratch;
    const auto plan = plan_in(scratch, a21oi);
    EXPECT_NO_THROW(kit::compare_with_schematic(plan, fs::absolute(cases / "matching.spice")));

    const auto missing
        = error_of([&] { kit::compare_with_schematic(plan, fs::absolute(cases / "device_missing.spice")); });
    EXPECT_TRUE(has(missing, "does not match the kit's schematic uniquely")) << missing;
    EXPECT_TRUE(fs::is_regular_file(plan.failed / ("extracted_" + a21oi) / (a21oi + ".lvs"))) << missing;

    const auto width
        = error_of([&] { kit::compare_with_schematic(plan, fs::absolute(cases / "width_changed.spice")); });
    EXPECT_TRUE(has(width, "property errors")) << width;
    EXPECT_TRUE(has(width, "0.55")) << width;
}

TEST(Extraction, SchematicComparisonRefusesPortPinAndLengthErrors)
{
    Scratch scratch;
    const auto plan = plan_in(scratch, a21oi);
    const auto kept = plan.failed / ("extracted_" + a21oi) / (a21oi + ".lvs");
    EXPECT_NO_THROW(kit::compare_with_schematic(plan, fs::absolute(cases / "matching.spice")));
    EXPECT_EQ(read_whole_file(plan.folder / (a21oi + ".lvs")), read_whole_file(lvs_reports / "matching.lvs"));

    const std::vector<std::pair<std::string, std::string>> altered = {
        {"extra_port", "with port errors"},
        {"inputs_swapped", "(A1 against A2, A2 against A1)"},
        {"output_renamed", "(Z against Y)"},
        {"length_changed", "Property errors were found"}};
    for (const auto& [name, part] : altered) {
        const auto error
            = error_of([&] { kit::compare_with_schematic(plan, fs::absolute(cases / (name + ".spice"))); });
        EXPECT_TRUE(has(error, "does not match the kit's schematic uniquely")) << error;
        EXPECT_TRUE(has(error, part)) << error;
        EXPECT_EQ(read_whole_file(kept), read_whole_file(lvs_reports / (name + ".lvs"))) << name;
    }
}

// study file

TEST(ExtractedStudy, NetlistsAndMethodsKeys)
{
    const auto config = study::read_config("config/extracted.toml");
    EXPECT_EQ(config.netlists, study::Netlists::extracted);
    EXPECT_TRUE(config.methods.empty());
    EXPECT_EQ(study::extracted_netlist_folder(config), fs::path("build/extracted/netlists"));
    const auto plain = study::read_config("config/ci.toml");
    EXPECT_EQ(plain.netlists, study::Netlists::kit);
    EXPECT_EQ(plain.methods.size(), 2u);

    Scratch scratch;
    const std::string start = "[study]\nname = \"x\"\nkit = \"sky130A\"\nanchor = \"tt_1v80_27c\"\n"
                              "cells = [\"sky130_fd_sc_hd__a21oi_1\"]\nconditions = [\"tt_1v80_27c\"]\n"
                              "index = \"index\"\noutput = \"build/x\"\n";
    auto error_for = [&](const std::string& line) {
        write_text(scratch.path / "study.toml", start + line + "\n");
        return error_of([&] { study::read_config(scratch.path / "study.toml"); });
    };
    EXPECT_TRUE(has(error_for("netlists = \"layout\""), "study.toml:9:"));
    EXPECT_TRUE(has(error_for("methods = [\"alpha\", \"cubic\"]"), "cubic"));
    EXPECT_TRUE(has(error_for("methods = [\"alpha\", \"alpha\"]"), "twice"));
    EXPECT_TRUE(has(error_for("methods = \"alpha\""), "list"));
    write_text(scratch.path / "study.toml", start + "methods = [\"square\"]\n");
    EXPECT_EQ(study::read_config(scratch.path / "study.toml").methods,
              std::vector<predict::Method>{predict::Method::square});
}

// programs

TEST(ProgramRun, OutputAndErrorsAreBothCaptured)
{
    const auto run = run_program({"sh", "-c", "echo out; echo error >&2; exit 3"}, {});
    EXPECT_EQ(run.output, "out\nerror\n");
    EXPECT_EQ(run.status, 3);
    EXPECT_TRUE(has(error_of([] { run_program({"/nonexistent/program"}, {}); }), "/nonexistent/program"));
}
