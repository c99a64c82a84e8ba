#include <gtest/gtest.h>

#include <filesystem>

#include "common/text.h"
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
