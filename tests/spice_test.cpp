#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"
#include "spice/pool.h"
#include "spice/result.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace orvts::testing;
using namespace orvts;
using namespace orvts::spice;

namespace {

std::string case_log(const std::string& name)
{
    return read_whole_file(fs::path(ORVTS_SOURCE_DIR) / "tests/cases/spice" / name);
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the log");
    return text.replace(at, from.size(), to);
}

std::string removed_line(const std::string& text, const std::string& start)
{
    const auto at = text.find(start);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + start + "' in the log");
    return text.substr(0, at) + text.substr(text.find('\n', at) + 1);
}

// the plan of good_two_points.out
Expectation good_plan()
{
    Expectation expect;
    expect.temperature = 27;
    expect.points = {{1.8, 1.66667e-11, "", {}}, {1.62, 5.00002e-11, "", {}}};
    return expect;
}

}

// deck rendering

TEST(SpiceRender, FillsPlaceholdersAndLeavesSpiceSyntax)
{
    const std::string text = "* @cell@ at @vdd@ V\n"
                             ".param vdd=@vdd@\n"
                             "vdd vpwr 0 {vdd}\n"
                             "let t = @va[pulse]\n"
                             "* mail@host and a lone @ stay\n";
    const auto out = render(text, {{"cell", "clkinv_8"}, {"vdd", "1.8"}}, "arc_table.sp");
    EXPECT_EQ(out, "* clkinv_8 at 1.8 V\n"
                   ".param vdd=1.8\n"
                   "vdd vpwr 0 {vdd}\n"
                   "let t = @va[pulse]\n"
                   "* mail@host and a lone @ stay\n");
}

TEST(SpiceRender, InsertsValuesVerbatim)
{
    EXPECT_EQ(render("a @x@ b", {{"x", "@y@ {z}"}}, "t.sp"), "a @y@ {z} b");
}

TEST(SpiceRender, PlaceholderWithoutValueFails)
{
    const auto message = error_of([] { render("v1 a 0 @vdd@ @slew@", {{"vdd", "1.8"}}, "arc_table.sp"); });
    EXPECT_NE(message.find("arc_table.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("slew"), std::string::npos) << message;
}

TEST(SpiceRender, ValueWithoutPlaceholderFails)
{
    const auto message = error_of([] { render("v1 a 0 @vdd@", {{"vdd", "1.8"}, {"load", "5f"}}, "pin_cap.sp"); });
    EXPECT_NE(message.find("pin_cap.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("load"), std::string::npos) << message;
}

TEST(SpiceRender, BracketEndsTheName)
{
    // @va[pulse] is no placeholder, so the value for va finds none
    EXPECT_THROW(render("let t = @va[pulse]", {{"va", "x"}}, "t.sp"), Error);
}

TEST(SpiceTemplate, ReadsFromDecksBelowTheWorkingFolder)
{
    Scratch scratch("template");
    write_text(scratch.path / "decks/probe.sp", "* probe @x@\n");
    const auto previous = fs::current_path();
    fs::current_path(scratch.path);
    std::string text;
    std::string missing;
    try {
        text = read_template("probe.sp");
        missing = error_of([] { read_template("absent.sp"); });
    } catch (...) {
        fs::current_path(previous);
        throw;
    }
    fs::current_path(previous);
    EXPECT_EQ(text, "* probe @x@\n");
    EXPECT_NE(missing.find("absent.sp"), std::string::npos) << missing;
}

// log parsing

TEST(SpiceParse, GoodTwoPointLog)
{
    const auto result = parse_output(case_log("good_two_points.out"), good_plan(), "tt_1v80_27c/inv/Y_A");
    ASSERT_EQ(result.points.size(), 2u);
    EXPECT_EQ(result.points[0].index, 0);
    EXPECT_EQ(result.points[1].index, 1);
    EXPECT_DOUBLE_EQ(result.points[0].value("cell_fall"), 3.34765e-11);
    EXPECT_DOUBLE_EQ(result.points[1].value("cell_fall"), 5.87854e-11);
    EXPECT_DOUBLE_EQ(result.points[1].value("vdd_applied"), 1.62);
    EXPECT_DOUBLE_EQ(result.points[1].value("charge"), -2.5e-15);
    EXPECT_EQ(result.points[0].values.size(), 4u);
    EXPECT_EQ(result.points[0].values.count("m_tf"), 0u);
    EXPECT_THROW(result.points[0].value("cell_rise"), Error);
}

TEST(SpiceParse, PlanWithoutSupplyOrSlewNeedsNoAppliedValues)
{
    auto log = case_log("good_two_points.out");
    log = removed_line(removed_line(log, "vdd_applied = 1.8"), "slew_applied = 1.66667E-11");
    auto expect = good_plan();
    expect.points[0] = {};
    EXPECT_EQ(parse_output(log, expect, "job").points.size(), 2u);
}

TEST(SpiceParse, ResetTempCaseFails)
{
    Expectation expect;
    expect.temperature = 125;
    expect.points = {{1.8, 1.66667e-11, "", {}}, {1.8, 1.66667e-11, "", {}}};
    const auto log = case_log("reset_temp.out");
    const auto message = error_of([&] { parse_output(log, expect, "reset_temp"); });
    EXPECT_NE(message.find("reset_temp"), std::string::npos) << message;

    // the TEMP line alone rejects it as well
    const auto quiet = removed_line(log, "Reset re-loads circuit");
    const auto temperature = error_of([&] { parse_output(quiet, expect, "reset_temp"); });
    EXPECT_NE(temperature.find("27 C"), std::string::npos) << temperature;
    EXPECT_NE(temperature.find("125 C"), std::string::npos) << temperature;
}

TEST(SpiceParse, AlterparamCaseFails)
{
    Expectation expect;
    expect.temperature = 27;
    expect.points = {{1.8, std::nullopt, "", {}}, {1.62, std::nullopt, "", {}}};
    const auto log = case_log("alterparam_noop.out");
    const auto message = error_of([&] { parse_output(log, expect, "alterparam_noop"); });
    EXPECT_NE(message.find("alterparam_noop"), std::string::npos) << message;
    EXPECT_NE(message.find("vdd_applied"), std::string::npos) << message;
    EXPECT_NE(message.find("point 1"), std::string::npos) << message;

    // the same log passes against the plan it did apply
    expect.points[1].supply = 1.8;
    EXPECT_EQ(parse_output(log, expect, "alterparam_noop").points.size(), 2u);
}

TEST(SpiceParse, FailedMeasurementFails)
{
    Expectation expect;
    expect.temperature = 27;
    expect.points = {{}};
    const auto message = error_of([&] { parse_output(case_log("measure_failed.out"), expect, "measure_failed"); });
    EXPECT_NE(message.find("measure_failed"), std::string::npos) << message;
    EXPECT_NE(message.find("out of interval"), std::string::npos) << message;

    const auto log = replaced(case_log("good_two_points.out"), "point = 1\n",
                              " meas tran m_tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!\n"
                              "point = 1\n");
    EXPECT_THROW(parse_output(log, good_plan(), "job"), Error);
}

TEST(SpiceParse, UnknownLineFails)
{
    const auto log = replaced(case_log("good_two_points.out"), "point = 1\n", "Trying gmin stepping\npoint = 1\n");
    const auto message = error_of([&] { parse_output(log, good_plan(), "tt_1v80_27c/inv/Y_A"); });
    EXPECT_NE(message.find("tt_1v80_27c/inv/Y_A"), std::string::npos) << message;
    EXPECT_NE(message.find("Trying gmin stepping"), std::string::npos) << message;
    EXPECT_NE(message.find("line 34"), std::string::npos) << message;
}

TEST(SpiceParse, ErrorAndWarningLinesFail)
{
    const auto good = case_log("good_two_points.out");
    for (const std::string line :
         {"Error on line 5 or its substitute:", "Warning: node y is floating", "  ERROR: fatal Error: in ngspice",
          "doAnalyses: TRAN:  Timestep too small; failed!"}) {
        const auto log = replaced(good, "point = 1\n", line + "\npoint = 1\n");
        EXPECT_THROW(parse_output(log, good_plan(), "job"), Error) << line;
    }
}

TEST(SpiceParse, ValueThatIsNotANumberFails)
{
    const auto good = case_log("good_two_points.out");
    for (const std::string line :
         {"tf = $&tf", "tf = ", "tf = 1.2.3", "tf = nan", "tf = inf", "tf = 1e", "tf = 0x10", "tf = 1.8 V"}) {
        const auto log = replaced(good, "charge = 3.21E-15\n", line + "\n");
        EXPECT_THROW(parse_output(log, good_plan(), "job"), Error) << line;
    }
}

TEST(SpiceParse, GarbledMeasurementPrintoutFails)
{
    const auto good = case_log("good_two_points.out");
    for (const std::string line :
         {"m_tf = $&m_tf", "m_tf = 3e-11 targ=", "m_tf = 3e-11 when= 1e-9", "m_tf = 3e-11 targ= x"}) {
        const auto log = replaced(good, "point = 1\n", line + "\npoint = 1\n");
        EXPECT_THROW(parse_output(log, good_plan(), "job"), Error) << line;
    }
}

TEST(SpiceParse, RepeatedNameInOnePointFails)
{
    const auto log
        = replaced(case_log("good_two_points.out"), "charge = -2.5e-15\n", "charge = -2.5e-15\ncharge = -2.5e-15\n");
    const auto message = error_of([&] { parse_output(log, good_plan(), "job"); });
    EXPECT_NE(message.find("charge"), std::string::npos) << message;
}

TEST(SpiceParse, WrongPointCountFails)
{
    auto three = good_plan();
    three.points.push_back({});
    EXPECT_THROW(parse_output(case_log("good_two_points.out"), three, "job"), Error);

    auto one = good_plan();
    one.points.pop_back();
    EXPECT_THROW(parse_output(case_log("good_two_points.out"), one, "job"), Error);
}

TEST(SpiceParse, PointsOutOfOrderFail)
{
    const auto good = case_log("good_two_points.out");
    auto plan = good_plan();
    plan.points.push_back({});
    EXPECT_THROW(parse_output(replaced(good, "point = 1\n", "point = 2\n"), plan, "job"), Error);
    EXPECT_THROW(parse_output(replaced(good, "point = 0\n", "point = 1\n"), good_plan(), "job"), Error);
    EXPECT_THROW(parse_output(replaced(good, "point = 1\n", "point = 0\n"), good_plan(), "job"), Error);
    EXPECT_THROW(parse_output(replaced(good, "point = 1\n", "point = -1\n"), good_plan(), "job"), Error);
}

TEST(SpiceParse, ValueBeforeFirstPointFails)
{
    const auto log = replaced(case_log("good_two_points.out"), "point = 0\n", "cell_rise = 1e-11\npoint = 0\n");
    EXPECT_THROW(parse_output(log, good_plan(), "job"), Error);
}

TEST(SpiceParse, TemperatureMustMatchEveryAnalysis)
{
    const auto good = case_log("good_two_points.out");
    for (const double temperature : {26.999998, 27.000002, -40.0, 125.0}) {
        auto plan = good_plan();
        plan.temperature = temperature;
        EXPECT_THROW(parse_output(good, plan, "job"), Error) << temperature;
    }
    auto close = good_plan();
    close.temperature = 27.0000005;
    EXPECT_NO_THROW(parse_output(good, close, "job"));

    // only the second analysis is off
    const auto second = good.rfind("TEMP = 27.000000");
    auto log = good;
    log.replace(second, 16, "TEMP = 125.000000");
    EXPECT_THROW(parse_output(log, good_plan(), "job"), Error);
}

TEST(SpiceParse, LogWithoutTemperatureLineFails)
{
    auto log = case_log("good_two_points.out");
    log = removed_line(removed_line(log, "Doing analysis at TEMP"), "Doing analysis at TEMP");
    const auto message = error_of([&] { parse_output(log, good_plan(), "job"); });
    EXPECT_NE(message.find("TEMP"), std::string::npos) << message;
}

TEST(SpiceParse, MissingAppliedValuesFail)
{
    const auto good = case_log("good_two_points.out");
    const auto supply = error_of([&] { parse_output(removed_line(good, "vdd_applied = 1.62"), good_plan(), "job"); });
    EXPECT_NE(supply.find("vdd_applied"), std::string::npos) << supply;
    const auto slew
        = error_of([&] { parse_output(removed_line(good, "slew_applied = 5.00002E-11"), good_plan(), "job"); });
    EXPECT_NE(slew.find("slew_applied"), std::string::npos) << slew;
}

TEST(SpiceParse, SupplyLimitIsOneTenThousandth)
{
    const auto good = case_log("good_two_points.out");
    for (const double sign : {1.0, -1.0}) {
        auto past = good_plan();
        past.points[0].supply = 1.8 * (1 + sign * 1.5e-4);
        EXPECT_THROW(parse_output(good, past, "job"), Error) << sign;

        auto inside = good_plan();
        inside.points[0].supply = 1.8 * (1 + sign * 0.5e-4);
        EXPECT_NO_THROW(parse_output(good, inside, "job")) << sign;
    }
}

TEST(SpiceParse, SlewLimitIsOnePercent)
{
    const auto good = case_log("good_two_points.out");
    for (const double sign : {1.0, -1.0}) {
        auto past = good_plan();
        past.points[1].slew = 5.00002e-11 * (1 + sign * 0.015);
        EXPECT_THROW(parse_output(good, past, "job"), Error) << sign;

        auto inside = good_plan();
        inside.points[1].slew = 5.00002e-11 * (1 + sign * 0.005);
        EXPECT_NO_THROW(parse_output(good, inside, "job")) << sign;
    }
}

TEST(SpiceParse, PlanWithoutTemperatureFails)
{
    auto plan = good_plan();
    plan.temperature.reset();
    const auto message = error_of([&] { parse_output(case_log("good_two_points.out"), plan, "job"); });
    EXPECT_NE(message.find("no temperature"), std::string::npos) << message;
}

TEST(SpiceParse, ShortWindowIsNoCrossingOnlyInAnOtherwiseCleanLog)
{
    const auto good = case_log("good_two_points.out");
    const auto values = "vdd_applied = 1.62\nslew_applied = 5.00002E-11\ncell_fall = 5.87854E-11\ncharge = -2.5e-15\n";
    const auto short_log = replaced(good, values, "window_short = 1\n");
    try {
        parse_output(short_log, good_plan(), "job");
        ADD_FAILURE() << "a short window parsed";
    } catch (const NoCrossing& error) {
        EXPECT_NE(std::string(error.what()).find("point 1"), std::string::npos) << error.what();
    }

    // an error line anywhere makes it an ordinary failure
    const auto with_error
        = replaced(short_log, "point = 1\n", "Error: TSTOP is invalid, must be greater than zero.\npoint = 1\n");
    EXPECT_THROW(parse_output(with_error, good_plan(), "job"), Error);
    try {
        parse_output(with_error, good_plan(), "job");
    } catch (const NoCrossing&) {
        ADD_FAILURE() << "an ngspice error was taken for a short window";
    } catch (const Error&) {
    }

    // a failed measurement is no short window either
    Expectation one;
    one.temperature = 27;
    one.points = {{}};
    try {
        parse_output(case_log("measure_failed.out"), one, "measure_failed");
        ADD_FAILURE() << "a failed measurement parsed";
    } catch (const NoCrossing&) {
        ADD_FAILURE() << "a failed measurement was taken for a short window";
    } catch (const Error&) {
    }

    // window_short beside measured values is garbled
    const auto mixed = replaced(good, "charge = -2.5e-15\n", "charge = -2.5e-15\nwindow_short = 1\n");
    const auto message = error_of([&] { parse_output(mixed, good_plan(), "job"); });
    EXPECT_NE(message.find("window_short"), std::string::npos) << message;
}

TEST(SpiceParse, EmptyAndGarbledLogsFail)
{
    EXPECT_THROW(parse_output("", good_plan(), "job"), Error);
    Expectation none;
    EXPECT_THROW(parse_output("", none, "job"), Error);
    EXPECT_THROW(parse_output(std::string("\x01\xff\xfe garbage\n"), good_plan(), "job"), Error);

    const auto good = case_log("good_two_points.out");
    EXPECT_THROW(parse_output(good.substr(0, good.find("point = 1")), good_plan(), "job"), Error);
    EXPECT_THROW(parse_output(replaced(good, " Reference value :  0.00000e+00\r",
                                       " Reference value :  0.00000e+00\rNo. of Data"),
                              good_plan(), "job"),
                 Error);
}

// job key

TEST(SpiceKey, SameForTwoCopiesOfAProject)
{
    Scratch scratch("key");
    for (const auto* copy : {"one", "two"}) {
        write_text(scratch.path / copy / "decks/divider.sp", "divider\n.include \"parts/lower.inc\"\n.end\n");
        write_text(scratch.path / copy / "parts/lower.inc", "r2 out 0 1k\n");
        write_text(scratch.path / copy / "parts/upper.inc", "r1 in out 1k\n");
    }
    const auto job_in = [&](const std::string& copy, bool reversed) {
        Job job;
        job.name = "divider";
        job.deck = read_whole_file(scratch.path / copy / "decks/divider.sp");
        job.inputs = {scratch.path / copy / "parts/lower.inc", scratch.path / copy / "parts/upper.inc"};
        if (reversed)
            std::swap(job.inputs[0], job.inputs[1]);
        return job;
    };
    const std::string version = "** ngspice-45 : Circuit level simulation program";
    const auto key = job_key(job_in("one", false), version);
    EXPECT_EQ(key.size(), 64u);
    EXPECT_EQ(key, job_key(job_in("two", false), version));
    EXPECT_EQ(key, job_key(job_in("two", true), version));

    write_text(scratch.path / "two/parts/lower.inc", "r2 out 0 2k\n");
    EXPECT_NE(key, job_key(job_in("two", false), version));
    EXPECT_NE(key, job_key(job_in("one", false), "** ngspice-44 : Circuit level simulation program"));

    auto other_deck = job_in("one", false);
    other_deck.deck += "* changed\n";
    EXPECT_NE(key, job_key(other_deck, version));

    auto missing = job_in("one", false);
    missing.inputs.push_back(scratch.path / "one/parts/absent.inc");
    EXPECT_THROW(job_key(missing, version), Error);
}

TEST(SpiceVersion, ReadsTheVersionLine)
{
    const auto version = ngspice_version("ngspice");
    EXPECT_NE(version.find("ngspice-"), std::string::npos) << version;
    EXPECT_EQ(version.find('\n'), std::string::npos);
    EXPECT_THROW(ngspice_version("/nonexistent/ngspice"), Error);
    EXPECT_THROW(ngspice_version("true"), Error);
}

// job pool

namespace {

const char* divider_deck = "resistor divider\n"
                           ".option noinit\n"
                           ".temp 27\n"
                           ".include \"parts/lower.inc\"\n"
                           "vdd in 0 1.8\n"
                           "r1 in out 1k\n"
                           ".control\n"
                           "op\n"
                           "echo \"point = 0\"\n"
                           "echo \"vdd_applied = $&v(in)\"\n"
                           "echo \"vout = $&v(out)\"\n"
                           ".endc\n"
                           ".end\n";

Job divider_job(const fs::path& root)
{
    Job job;
    job.name = "divider";
    job.deck = divider_deck;
    job.inputs = {root / "parts/lower.inc"};
    job.expect.temperature = 27;
    job.expect.points = {{1.8, std::nullopt, "", {}}};
    return job;
}

PoolOptions pool_options(const fs::path& root, const std::string& ngspice = "ngspice")
{
    PoolOptions options;
    options.root = root;
    options.build = root / "build";
    options.workers = 2;
    options.ngspice = ngspice;
    return options;
}

}

TEST(SpicePool, GoodJobRunsAndIsCached)
{
    Scratch scratch("pool_good");
    write_text(scratch.path / "parts/lower.inc", "r2 out 0 1k\n");

    Pool pool(pool_options(scratch.path));
    const auto first = pool.run({divider_job(scratch.path)}, "divider");
    ASSERT_EQ(first.size(), 1u);
    ASSERT_TRUE(first[0].ok) << first[0].error << "\n" << first[0].log;
    EXPECT_FALSE(first[0].cached);
    EXPECT_GT(first[0].seconds, 0);
    EXPECT_NEAR(first[0].result.points.at(0).value("vout"), 0.9, 1e-9);
    const auto entry = scratch.path / "build/cache" / (first[0].key + ".log");
    ASSERT_TRUE(fs::exists(entry));
    EXPECT_EQ(read_whole_file(entry), first[0].log);
    EXPECT_FALSE(fs::exists(scratch.path / "build/failed" / first[0].key));
    EXPECT_TRUE(fs::exists(scratch.path / "build/run/w0/.spiceinit"));

    // a stand-in that answers -v and leaves a mark if it is ever asked to simulate
    const auto stand_in = scratch.path / "ngspice_stand_in";
    const auto mark = scratch.path / "simulated";
    write_text(stand_in, "#!/bin/sh\n"
                         "if [ \"$1\" = -v ]; then exec ngspice -v; fi\n"
                         "touch '"
                             + mark.string()
                             + "'\n"
                               "exit 1\n");
    fs::permissions(stand_in, fs::perms::owner_all);

    Pool again(pool_options(scratch.path, stand_in.string()));
    const auto second = again.run({divider_job(scratch.path), divider_job(scratch.path)}, "divider");
    ASSERT_EQ(second.size(), 2u);
    for (const auto& outcome : second) {
        EXPECT_TRUE(outcome.ok) << outcome.error;
        EXPECT_TRUE(outcome.cached);
        EXPECT_EQ(outcome.seconds, 0);
        EXPECT_EQ(outcome.key, first[0].key);
        EXPECT_NEAR(outcome.result.points.at(0).value("vout"), 0.9, 1e-9);
    }
    EXPECT_FALSE(fs::exists(mark));
    EXPECT_EQ(again.totals().cached, 2);
    EXPECT_EQ(again.totals().points, 0);

    // totals add up over calls
    again.run({divider_job(scratch.path)}, "divider");
    EXPECT_EQ(again.totals().jobs, 3);
    EXPECT_EQ(again.totals().cached, 3);
    EXPECT_EQ(again.totals().failed, 0);
    EXPECT_EQ(pool.totals().jobs, 1);
    EXPECT_EQ(pool.totals().points, 1);
}

TEST(SpicePool, FailingJobIsKeptAndNotCached)
{
    Scratch scratch("pool_failed");
    write_text(scratch.path / "parts/lower.inc", "r2 out 0 1k\n");

    auto broken = divider_job(scratch.path);
    broken.name = "broken";
    broken.deck = replaced(broken.deck, "r1 in out 1k\n", "r1 in out\nq7 a b\n");
    auto mismatched = divider_job(scratch.path);
    mismatched.name = "mismatched";
    mismatched.deck = replaced(mismatched.deck, ".temp 27\n", ".temp 28\n");

    Pool pool(pool_options(scratch.path));
    const auto outcomes = pool.run({divider_job(scratch.path), broken, mismatched}, "mixed");
    ASSERT_EQ(outcomes.size(), 3u);
    EXPECT_TRUE(outcomes[0].ok) << outcomes[0].error;

    for (const std::size_t i : {1u, 2u}) {
        const auto& outcome = outcomes[i];
        EXPECT_FALSE(outcome.ok);
        EXPECT_FALSE(outcome.cached);
        EXPECT_TRUE(outcome.result.points.empty());
        const auto folder = scratch.path / "build/failed" / outcome.key;
        ASSERT_TRUE(fs::exists(folder / "reason.txt")) << folder;
        EXPECT_EQ(read_whole_file(folder / "deck.sp"), i == 1 ? broken.deck : mismatched.deck);
        EXPECT_EQ(read_whole_file(folder / "run.log"), outcome.log);
        EXPECT_EQ(read_whole_file(folder / "reason.txt"), outcome.error + "\n");
        EXPECT_FALSE(fs::exists(scratch.path / "build/cache" / (outcome.key + ".log")));
    }
    EXPECT_NE(outcomes[1].error.find("broken"), std::string::npos) << outcomes[1].error;
    EXPECT_NE(outcomes[1].error.find("status"), std::string::npos) << outcomes[1].error;
    EXPECT_NE(outcomes[2].error.find("mismatched"), std::string::npos) << outcomes[2].error;
    EXPECT_NE(outcomes[2].error.find("28 C"), std::string::npos) << outcomes[2].error;

    EXPECT_EQ(pool.totals().jobs, 3);
    EXPECT_EQ(pool.totals().failed, 2);
    EXPECT_EQ(pool.totals().points, 1);

    // a failed job is simulated again on the next run
    const auto again = pool.run({broken}, "mixed");
    EXPECT_FALSE(again[0].ok);
    EXPECT_FALSE(again[0].cached);
    EXPECT_GT(again[0].seconds, 0);
}

TEST(SpicePool, SweepFileIsCachedWithItsLog)
{
    Scratch scratch("pool_sweep");
    Job job;
    job.name = "sweep";
    job.deck = "resistor sweep\n"
               ".option noinit\n"
               ".temp 27\n"
               "vin in 0 0\n"
               "r1 in 0 1k\n"
               ".control\n"
               "set wr_singlescale\n"
               "set wr_vecnames\n"
               "dc vin 0 1 0.25\n"
               "wrdata sweep.txt i(vin)\n"
               "echo \"point = 0\"\n"
               ".endc\n"
               ".end\n";
    job.expect.temperature = 27;
    job.expect.points = {{}};
    SweepPlan plan;
    plan.file = "sweep.txt";
    plan.columns = {"i(vin)"};
    plan.step = 0.25;
    plan.rows = 5;
    job.expect.sweeps = {plan};

    Pool pool(pool_options(scratch.path));
    const auto first = pool.run({job}, "sweep");
    ASSERT_TRUE(first[0].ok) << first[0].error << "\n" << first[0].log;
    EXPECT_NEAR(first[0].result.sweeps.at("sweep.txt").column("i(vin)").at(4), -1e-3, 1e-9);
    const auto entry = scratch.path / "build/cache" / (first[0].key + ".sweep.txt");
    ASSERT_TRUE(fs::exists(entry));

    const auto again = pool.run({job}, "sweep");
    EXPECT_TRUE(again[0].cached);
    EXPECT_NEAR(again[0].result.sweeps.at("sweep.txt").column("i(vin)").at(2), -0.5e-3, 1e-9);

    // an entry without its file is simulated again
    fs::remove(entry);
    const auto third = pool.run({job}, "sweep");
    EXPECT_TRUE(third[0].ok) << third[0].error;
    EXPECT_FALSE(third[0].cached);
    EXPECT_TRUE(fs::exists(entry));

    // a deck that writes no file fails and keeps its log
    auto silent = job;
    silent.deck = replaced(silent.deck, "wrdata sweep.txt i(vin)\n", "");
    const auto failed = pool.run({silent}, "sweep");
    EXPECT_FALSE(failed[0].ok);
    EXPECT_NE(failed[0].error.find("wrote no sweep.txt"), std::string::npos) << failed[0].error;
}

TEST(SpicePool, MissingProjectRootFails)
{
    EXPECT_THROW(Pool(pool_options(fs::temp_directory_path() / "orvts_spice_no_such_root")), Error);
    Scratch scratch("pool_options");
    auto options = pool_options(scratch.path);
    options.workers = 0;
    EXPECT_THROW(Pool{options}, Error);
}

TEST(SpicePool, DamagedCacheEntryIsSimulatedAgain)
{
    Scratch scratch("pool_damaged");
    write_text(scratch.path / "parts/lower.inc", "r2 out 0 1k\n");

    Pool pool(pool_options(scratch.path));
    const auto first = pool.run({divider_job(scratch.path)}, "divider");
    ASSERT_TRUE(first[0].ok) << first[0].error;
    const auto entry = scratch.path / "build/cache" / (first[0].key + ".log");

    for (const std::string damage : {"", "point = 0\nvout = garbage\n"}) {
        write_text(entry, damage);
        const auto again = pool.run({divider_job(scratch.path)}, "divider");
        ASSERT_TRUE(again[0].ok) << again[0].error;
        EXPECT_FALSE(again[0].cached);
        EXPECT_GT(again[0].seconds, 0);
        EXPECT_NEAR(again[0].result.points.at(0).value("vout"), 0.9, 1e-9);
        EXPECT_EQ(read_whole_file(entry), again[0].log);
        EXPECT_FALSE(fs::exists(scratch.path / "build/failed" / first[0].key));
    }
}

TEST(SpiceSweepFile, EmptyFileNamesNoLineAndAnOpenLastLineNamesItsLine)
{
    SweepPlan plan;
    plan.file = "sweep.txt";
    plan.columns = {"i(vin)"};
    plan.step = 0.25;
    plan.rows = 2;
    const auto empty = error_of([&] { parse_sweep("", plan, "job"); });
    EXPECT_TRUE(has(empty, "sweep.txt: the file is empty")) << empty;
    EXPECT_FALSE(has(empty, ":0")) << empty;
    const auto open = error_of([&] { parse_sweep("v-sweep i(vin)\n0 1e-3\n0.25 2e-3", plan, "job"); });
    EXPECT_TRUE(has(open, "sweep.txt:3: the last line has no newline")) << open;
}

// time left of a batch

TEST(SpiceTimeLeft, CachedJobsAreLeftOutOfTheMean)
{
    const std::vector<FinishedJob> finished{{true, 0}, {true, 0}, {false, 30}, {false, 50}};
    // 40 s a simulated job, 6 jobs left on 2 workers; with the cached jobs in the mean it would be 60 s
    const auto left = seconds_left(finished, 10, 2);
    ASSERT_TRUE(left.has_value());
    EXPECT_DOUBLE_EQ(*left, 120);
    EXPECT_EQ(time_left_text(left, 6), "about 2 min left");

    const std::vector<FinishedJob> reversed{{false, 50}, {false, 30}, {true, 0}, {true, 0}};
    EXPECT_DOUBLE_EQ(seconds_left(reversed, 10, 2).value(), 120);
}

TEST(SpiceTimeLeft, NoSimulatedJobGivesNoEstimate)
{
    EXPECT_FALSE(seconds_left({}, 5, 2).has_value());
    EXPECT_FALSE(seconds_left({{true, 0}, {true, 0}}, 5, 2).has_value());
    EXPECT_EQ(time_left_text(std::nullopt, 3), "no estimate before a simulated job finishes");
}

TEST(SpiceTimeLeft, NoJobLeftIsNoneLeft)
{
    EXPECT_DOUBLE_EQ(seconds_left({{true, 0}, {true, 0}}, 2, 2).value(), 0);
    EXPECT_DOUBLE_EQ(seconds_left({{false, 4}, {true, 0}}, 2, 2).value(), 0);
    EXPECT_EQ(time_left_text(0.0, 0), "none left");
    EXPECT_EQ(time_left_text(std::nullopt, 0), "none left");
}

TEST(SpiceTimeLeft, WorkersAboveTheJobsLeftCountAsTheJobsLeft)
{
    const std::vector<FinishedJob> finished(8, FinishedJob{false, 10});
    EXPECT_DOUBLE_EQ(seconds_left(finished, 10, 1).value(), 20);
    EXPECT_DOUBLE_EQ(seconds_left(finished, 10, 2).value(), 10);
    EXPECT_DOUBLE_EQ(seconds_left(finished, 10, 3).value(), 10);
    EXPECT_DOUBLE_EQ(seconds_left(finished, 10, 8).value(), 10);
}

TEST(SpiceTimeLeft, EstimateAgainstHandCalculation)
{
    // 5 simulated jobs of 62.0 s in all, 12.4 s each; 102 - 6 = 96 jobs left on 3 workers: 12.4 * 96 / 3 = 396.8 s
    const std::vector<FinishedJob> finished{{false, 12.0}, {false, 15.5}, {true, 0},
                                            {false, 9.5},  {false, 14.0}, {false, 11.0}};
    const auto left = seconds_left(finished, 102, 3);
    ASSERT_TRUE(left.has_value());
    EXPECT_NEAR(*left, 396.8, 1e-9);
    EXPECT_EQ(time_left_text(left, 96), "about 7 min left");
}

TEST(SpiceTimeLeft, TextChangesUnitWhereTheLowerWouldRoundTo60)
{
    EXPECT_EQ(time_left_text(0.2, 1), "about 1 s left");
    EXPECT_EQ(time_left_text(59.4, 1), "about 59 s left");
    EXPECT_EQ(time_left_text(59.5, 1), "about 1 min left");
    EXPECT_EQ(time_left_text(720, 1), "about 12 min left");
    EXPECT_EQ(time_left_text(3569, 1), "about 59 min left");
    EXPECT_EQ(time_left_text(3570, 1), "about 1.0 h left");
    EXPECT_EQ(time_left_text(9000, 1), "about 2.5 h left");
}

TEST(SpiceTimeLeft, GarbledCountsFail)
{
    EXPECT_THROW(seconds_left({{false, 1}}, 4, 0), Error);
    EXPECT_THROW(seconds_left({{false, 1}, {false, 1}}, 1, 2), Error);
    EXPECT_THROW(seconds_left({}, -1, 2), Error);
    EXPECT_THROW(seconds_left({{false, -1}}, 4, 2), Error);
    EXPECT_THROW(seconds_left({{false, std::nan("")}}, 4, 2), Error);
    EXPECT_THROW(time_left_text(10.0, -1), Error);
    EXPECT_THROW(time_left_text(-10.0, 1), Error);
    EXPECT_THROW(time_left_text(std::nan(""), 1), Error);
}

TEST(SpicePool, ProgressLinesGiveTheTimeLeft)
{
    Scratch scratch("pool_progress");
    write_text(scratch.path / "parts/lower.inc", "r2 out 0 1k\n");

    // two jobs of one deck finish together, the first with the deck's ngspice time and the second with none
    Pool pool(pool_options(scratch.path));
    ::testing::internal::CaptureStderr();
    const auto first = pool.run({divider_job(scratch.path), divider_job(scratch.path)}, "divider");
    const auto simulated = ::testing::internal::GetCapturedStderr();
    ASSERT_TRUE(first[0].ok) << first[0].error;
    const auto lines = split_lines(simulated);
    ASSERT_EQ(lines.size(), 2u) << simulated;
    EXPECT_TRUE(has(lines[0], "divider: 1/2 jobs, 0 cached, 0 failed, about ")) << simulated;
    EXPECT_TRUE(has(lines[0], " s left")) << simulated;
    EXPECT_EQ(lines[1], "divider: 2/2 jobs, 0 cached, 0 failed, none left");

    ::testing::internal::CaptureStderr();
    pool.run({divider_job(scratch.path), divider_job(scratch.path), divider_job(scratch.path)}, "divider");
    const auto cached = ::testing::internal::GetCapturedStderr();
    EXPECT_EQ(cached, "divider: 1/3 jobs, 1 cached, 0 failed, no estimate before a simulated job finishes\n"
                      "divider: 2/3 jobs, 2 cached, 0 failed, no estimate before a simulated job finishes\n"
                      "divider: 3/3 jobs, 3 cached, 0 failed, none left\n");
}
