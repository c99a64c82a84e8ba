#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "kit/model_library.h"
#include "predict/stage.h"
#include "study/device_plan.h"
#include "support.h"

using namespace orvts;
namespace fs = std::filesystem;
using namespace orvts::testing;

namespace {

const fs::path source = ORVTS_SOURCE_DIR;
const fs::path study_cases = source / "tests" / "cases" / "study";
const std::string o21ai = "sky130_fd_sc_hd__o21ai_1";
const std::string o21ai_line = (study_cases / "o21ai_1.toml").string() + ":5: ";

struct Study {
    study::Config config;
    study::Setup setup;
    kit::ModelSection models;
};

// a study file's config, kit and tt models, read once
const Study& study_of(const fs::path& file)
{
    static std::map<fs::path, Study> studies;
    auto found = studies.find(file);
    if (found == studies.end()) {
        Study study;
        study.config = study::read_config(file);
        study.setup = study::load_setup(study.config, source);
        study.models = kit::resolve_models(study.setup.pdk_root, study.config.kit, "tt");
        found = studies.emplace(file, std::move(study)).first;
    }
    return found->second;
}

const Study& o21ai_study()
{
    return study_of(study_cases / "o21ai_1.toml");
}

std::vector<device::Device>::const_iterator find(const std::vector<device::Device>& devices, const std::string& flavour,
                                                 double w, double l)
{
    return std::find_if(devices.begin(), devices.end(), [&](const device::Device& device) {
        return device.flavour == flavour && std::abs(device.w - w) < 1e-9 && std::abs(device.l - l) < 1e-9;
    });
}

std::vector<device::Device> without(std::vector<device::Device> devices, const std::string& flavour, double w, double l)
{
    const auto found = find(devices, flavour, w, l);
    if (found == devices.end())
        throw Error("no " + flavour + " in the plan to take out");
    devices.erase(found);
    return devices;
}

std::string drive_error(const Study& study, const std::vector<device::Device>& devices)
{
    return error_of([&] { study::check_drive_devices(study.config, study.setup, devices, study.models); });
}

std::string miss(const std::string& group, const std::string& direction, const std::string& device)
{
    return o21ai_line + o21ai + " " + group + " drives its output " + direction + " through " + device
           + ", which the device step does not plan";
}

}

// the study's own cells

TEST(DevicePlan, O21ai1DrivesB1ThroughTheNarrowHvtPullUp)
{
    const auto& netlist = o21ai_study().setup.netlists.at(o21ai);
    const auto& groups = o21ai_study().setup.groups.at(o21ai);
    const auto b1 = std::find_if(groups.begin(), groups.end(), [](const auto& g) { return g.id() == "Y_B1_neg"; });
    ASSERT_NE(b1, groups.end());
    ASSERT_TRUE(predict::single_stage(netlist, *b1));
    for (const auto& state : b1->states) {
        const auto drive = predict::stage_drive(netlist, *b1, state);
        EXPECT_EQ(drive.pull_up.flavour, "pfet_01v8_hvt") << state.label();
        EXPECT_DOUBLE_EQ(drive.pull_up.w, 0.7) << state.label();
        EXPECT_DOUBLE_EQ(drive.pull_up.l, 0.15) << state.label();
        EXPECT_EQ(drive.pull_down.flavour, "nfet_01v8") << state.label();
        EXPECT_DOUBLE_EQ(drive.pull_down.w, 0.65) << state.label();
    }
}

TEST(DevicePlan, O21ai1StudyPlansItsPullUpAndPassesTheDriveCheck)
{
    const auto& study = o21ai_study();
    const auto devices = study::plan_study_devices(study.config, study.setup, study.models);
    const auto hvt = find(devices, "pfet_01v8_hvt", 0.7, 0.15);
    ASSERT_NE(hvt, devices.end());
    EXPECT_TRUE(hvt->cell);
    EXPECT_NE(find(devices, "nfet_01v8", 0.65, 0.15), devices.end());
    EXPECT_EQ(find(devices, "pfet_01v8_hvt", 0.42, 0.15), devices.end());
    EXPECT_NO_THROW(study::check_drive_devices(study.config, study.setup, devices, study.models));
    EXPECT_EQ(study::check_device_plan(study.config, study.setup).size(), devices.size());

    ::testing::internal::CaptureStdout();
    study::report_kit(study.config, source);
    const auto printed = ::testing::internal::GetCapturedStdout();
    EXPECT_TRUE(has(printed, "devices: 21 planned, among them every device of a single-stage group\n")) << printed;
}

TEST(DevicePlan, SixCellPlanMissesTheO21ai1PullUp)
{
    const auto& six = study_of(source / "config/ci.toml");
    const auto devices = study::plan_study_devices(six.config, six.setup, six.models);
    const auto error = drive_error(o21ai_study(), devices);
    EXPECT_EQ(error, miss("Y_B1_neg", "up", "pfet_01v8_hvt 0.7/0.15"));
}

// a device missing from the plan

TEST(DevicePlan, DriveCheckNamesEachMissByCellGroupFlavourAndGeometry)
{
    const auto& study = o21ai_study();
    const auto devices = study::plan_study_devices(study.config, study.setup, study.models);

    // the pull-up of one group, then the pull-down of all three
    EXPECT_EQ(drive_error(study, without(devices, "pfet_01v8_hvt", 0.7, 0.15)),
              miss("Y_B1_neg", "up", "pfet_01v8_hvt 0.7/0.15"));
    EXPECT_EQ(drive_error(study, without(devices, "pfet_01v8_hvt", 1, 0.15)),
              miss("Y_A1_neg", "up", "pfet_01v8_hvt 1/0.15") + "; " + miss("Y_A2_neg", "up", "pfet_01v8_hvt 1/0.15"));
    EXPECT_EQ(drive_error(study, without(devices, "nfet_01v8", 0.65, 0.15)),
              miss("Y_A1_neg", "down", "nfet_01v8 0.65/0.15") + "; " + miss("Y_A2_neg", "down", "nfet_01v8 0.65/0.15")
                  + "; " + miss("Y_B1_neg", "down", "nfet_01v8 0.65/0.15"));
}

TEST(DevicePlan, DriveCheckWantsFlavourWidthAndLengthAllAlike)
{
    const auto& study = o21ai_study();
    const auto devices = study::plan_study_devices(study.config, study.setup, study.models);
    const auto place = find(devices, "pfet_01v8_hvt", 0.7, 0.15) - devices.begin();
    const auto expected = miss("Y_B1_neg", "up", "pfet_01v8_hvt 0.7/0.15");

    auto flavour = devices;
    flavour[place].flavour = "pfet_01v8";
    EXPECT_EQ(drive_error(study, flavour), expected);
    for (double w : {0.699, 0.701}) {
        auto width = devices;
        width[place].w = w;
        EXPECT_EQ(drive_error(study, width), expected) << w;
    }
    for (double l : {0.149, 0.151}) {
        auto length = devices;
        length[place].l = l;
        EXPECT_EQ(drive_error(study, length), expected) << l;
    }
}

TEST(DevicePlan, DriveCheckMapsALengthWithoutABinAsThePlanDoes)
{
    // the pull-ups as pfet_01v8_lvt, which the kit bins from L 0.35 um only
    auto study = o21ai_study();
    for (auto& device : study.setup.netlists.at(o21ai).devices)
        if (device.is_pmos()) {
            device.flavour = "pfet_01v8_lvt";
            device.model = "sky130_fd_pr__pfet_01v8_lvt";
        }
    const auto devices = study::plan_study_devices(study.config, study.setup, study.models);
    const auto lvt = find(devices, "pfet_01v8_lvt", 0.7, 0.35);
    ASSERT_NE(lvt, devices.end());
    EXPECT_DOUBLE_EQ(lvt->cell_l, 0.15);
    EXPECT_NO_THROW(study::check_drive_devices(study.config, study.setup, devices, study.models));
    EXPECT_EQ(drive_error(study, without(devices, "pfet_01v8_lvt", 0.7, 0.35)),
              o21ai_line + o21ai
                  + " Y_B1_neg drives its output up through pfet_01v8_lvt 0.7/0.15, run at L 0.35 um, which the "
                    "device step does not plan");
}

TEST(DevicePlan, DriveCheckFailsAFlavourOutsideTheStep)
{
    auto study = o21ai_study();
    for (auto& device : study.setup.netlists.at(o21ai).devices)
        if (!device.is_pmos()) {
            device.flavour = "special_nfet_01v8";
            device.model = "sky130_fd_pr__special_nfet_01v8";
        }
    const auto devices = study::plan_study_devices(study.config, study.setup, study.models);
    const auto error = drive_error(study, devices);
    EXPECT_TRUE(has(error, "o21ai_1.toml:5: " + o21ai
                               + " Y_A1_neg drives its output down through special_nfet_01v8 0.65/0.15, a flavour "
                                 "that the device step does not cover"))
        << error;
}

TEST(DevicePlan, DriveCheckNamesTheFileWhereTheCellHasNoLine)
{
    auto study = o21ai_study();
    study.config.cell_lines.clear();
    const auto devices = study::plan_study_devices(study.config, study.setup, study.models);
    const auto error = drive_error(study, without(devices, "pfet_01v8_hvt", 0.7, 0.15));
    EXPECT_TRUE(has(error, "o21ai_1.toml: " + o21ai + " Y_B1_neg drives its output up through pfet_01v8_hvt 0.7/0.15"))
        << error;
}

// the CI study's plan, which names the CI device decks and their cache keys

TEST(DevicePlan, CiPlanHoldsTheDevicesOfItsDecks)
{
    const auto& ci = study_of(source / "config/ci.toml");
    const auto devices = study::check_device_plan(ci.config, ci.setup);
    std::vector<std::string> labels;
    for (const auto& device : devices)
        labels.push_back(device.label());
    EXPECT_EQ(
        labels,
        (std::vector<std::string>{
            "nfet_01v8 0.42/0.15",     "nfet_01v8 0.65/0.15",     "nfet_01v8 5/0.15",     "nfet_01v8 5/0.5",
            "nfet_01v8 5/2",           "nfet_01v8 7/0.15",        "nfet_01v8 7/8",        "nfet_01v8_lvt 0.42/0.15",
            "nfet_01v8_lvt 0.65/0.15", "nfet_01v8_lvt 5/0.15",    "nfet_01v8_lvt 5/0.5",  "nfet_01v8_lvt 5/2",
            "pfet_01v8 0.42/0.15",     "pfet_01v8 1/0.15",        "pfet_01v8 5/0.5",      "pfet_01v8 7/0.15",
            "pfet_01v8 7/8",           "pfet_01v8_lvt 0.42/0.35", "pfet_01v8_lvt 1/0.35", "pfet_01v8_lvt 5/0.5",
            "pfet_01v8_hvt 0.42/0.15", "pfet_01v8_hvt 1/0.15",    "pfet_01v8_hvt 5/0.5",
        }));
    const auto check = find(devices, "nfet_01v8", 0.65, 0.15);
    ASSERT_NE(check, devices.end());
    EXPECT_TRUE(check->cell && check->check);
}

// a study whose cells do not use the check geometry

TEST(DevicePlan, CheckGeometryIsPlannedWhereNoCellUsesIt)
{
    const auto& inverter = study_of(study_cases / "off_grid.toml");
    const auto devices = study::check_device_plan(inverter.config, inverter.setup);
    const auto check = find(devices, "nfet_01v8", 0.65, 0.15);
    ASSERT_NE(check, devices.end());
    EXPECT_TRUE(check->check);
    EXPECT_FALSE(check->cell);
    EXPECT_EQ(find(devices, "nfet_01v8_lvt", 0.65, 0.15), devices.end());
    const auto cell = find(devices, "nfet_01v8", 0.42, 0.15);
    ASSERT_NE(cell, devices.end());
    EXPECT_TRUE(cell->cell);
}
