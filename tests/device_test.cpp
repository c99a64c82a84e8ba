#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "cell/condition.h"
#include "common/error.h"
#include "common/text.h"
#include "device/extract.h"
#include "device/sweeps.h"
#include "kit/model_library.h"
#include "kit/netlist.h"
#include "spice/pool.h"
#include "study/devices.h"
#include "study/run.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace orvts::testing;
using namespace orvts;
using namespace orvts::device;

namespace {

const fs::path cases = fs::path(ORVTS_SOURCE_DIR) / "tests" / "cases" / "device";

std::string read_case(const std::string& name)
{
    return read_whole_file(cases / name);
}

// a curve on a 1 mV grid from `from` to `to`
template <typename Current>
Curve sampled(double from, double to, Current current)
{
    Curve curve;
    const int count = static_cast<int>(std::lround((to - from) / 0.001));
    for (int i = 0; i <= count; ++i) {
        const double gate = from + 0.001 * i;
        curve.vgs.push_back(gate);
        curve.id.push_back(current(gate));
    }
    return curve;
}

spice::SweepPlan case_plan()
{
    spice::SweepPlan plan;
    plan.file = "sweep_0.txt";
    plan.columns = {"i(vd0)", "i(vd1)"};
    plan.start = 0;
    plan.step = 0.001;
    plan.rows = 5;
    return plan;
}

}

// sweep files

TEST(DeviceSweepFile, CaseParses)
{
    const auto sweep = spice::parse_sweep(read_case("sweep_good.txt"), case_plan(), "case");
    ASSERT_EQ(sweep.scale.size(), 5u);
    EXPECT_DOUBLE_EQ(sweep.scale[4], 0.004);
    EXPECT_DOUBLE_EQ(sweep.column("i(vd0)")[2], -1.1775532e-13);
    EXPECT_DOUBLE_EQ(sweep.column("i(vd1)")[4], 1.2065261e-13);
    EXPECT_THROW(sweep.column("i(vd2)"), Error);
}

TEST(DeviceSweepFile, TruncatedGarbledOrShortFails)
{
    EXPECT_TRUE(
        has(error_of([] { spice::parse_sweep(read_case("sweep_truncated.txt"), case_plan(), "case"); }), "no newline"));
    EXPECT_TRUE(has(error_of([] { spice::parse_sweep(read_case("sweep_garbled.txt"), case_plan(), "case"); }),
                    "sweep_0.txt:4"));
    EXPECT_TRUE(has(error_of([] { spice::parse_sweep(read_case("sweep_short.txt"), case_plan(), "case"); }),
                    "4 rows, planned 5"));
    EXPECT_THROW(spice::parse_sweep("", case_plan(), "case"), Error);
}

TEST(DeviceSweepFile, HeaderAndScaleHeldToThePlan)
{
    auto plan = case_plan();
    plan.columns = {"i(vd1)", "i(vd0)"};
    EXPECT_TRUE(has(error_of([&] { spice::parse_sweep(read_case("sweep_good.txt"), plan, "case"); }), "column 2"));
    plan = case_plan();
    plan.columns.push_back("i(vd2)");
    EXPECT_THROW(spice::parse_sweep(read_case("sweep_good.txt"), plan, "case"), Error);
    plan = case_plan();
    plan.step = 0.002;
    EXPECT_TRUE(has(error_of([&] { spice::parse_sweep(read_case("sweep_good.txt"), plan, "case"); }), "v-sweep is"));
    plan = case_plan();
    plan.columns = {"i(vd0)", "i(vd0)"};
    EXPECT_TRUE(has(error_of([&] { spice::parse_sweep(read_case("sweep_good.txt"), plan, "case"); }), "twice"));
}

// interpolation on a curve

TEST(DeviceCurve, InterpolatesOffTheGridAndInTheLastInterval)
{
    const Curve curve{{0.0, 0.5, 1.0, 1.5}, {1e-9, 2e-6, 7e-6, 19e-6}};
    EXPECT_NEAR(curve.current_at(0.7), 2e-6 + 0.4 * 5e-6, 1e-18);
    EXPECT_NEAR(curve.current_at(1.2), 7e-6 + 0.4 * 12e-6, 1e-18);
    EXPECT_NEAR(curve.current_at(1.5), 19e-6, 1e-18);
    EXPECT_NEAR(curve.current_at(0.0), 1e-9, 1e-18);
    EXPECT_THROW(curve.current_at(1.5001), Error);
    EXPECT_THROW(curve.current_at(-0.0001), Error);

    EXPECT_NEAR(curve.gate_for(4.5e-6), 0.75, 1e-12);
    EXPECT_NEAR(curve.gate_for(13e-6), 1.25, 1e-12);
    EXPECT_THROW(curve.gate_for(20e-6), Error);
    EXPECT_THROW(curve.gate_for(1e-9), Error);
}

// fits

TEST(DeviceFit, WindowOneShortOfFiveFails)
{
    EXPECT_TRUE(has(error_of([] { fit_line({1, 2, 3, 4}, {2, 4, 6, 8}, "four"); }), "4 points, fewer than 5"));
    const auto line = fit_line({1, 2, 3, 4, 5}, {2, 4, 6, 8, 10}, "five");
    EXPECT_NEAR(line.slope, 2, 1e-12);
    EXPECT_NEAR(line.intercept, 0, 1e-12);

    // a square-law window from Vth + 0.1 to Vth + 0.4 V that holds four points, then five
    const auto square = [](double gate) { return 1e-4 * (gate - 0.5) * (gate - 0.5); };
    Curve four{{0.6, 0.7, 0.8, 0.9, 1.2}, {}};
    for (double gate : four.vgs)
        four.id.push_back(square(gate));
    EXPECT_TRUE(has(error_of([&] { fit_square_law(four, 0.5); }), "4 points"));
    Curve five{{0.6, 0.7, 0.8, 0.85, 0.9, 1.2}, {}};
    for (double gate : five.vgs)
        five.id.push_back(square(gate));
    EXPECT_NEAR(fit_square_law(five, 0.5).k, 1e-4, 1e-12);

    // an alpha-power window from Vth + 0.2 V to the supply
    Curve alpha_four{{0.7, 0.8, 0.9, 1.0}, {1e-5, 2e-5, 3e-5, 4e-5}};
    EXPECT_TRUE(has(error_of([&] { fit_alpha_power(alpha_four, 0.5, 1.0); }), "4 points"));
}

TEST(DeviceFit, AlphaPowerWindowThatTheSupplyCutsShortIsMissingNamingConditionSupplyAndFlavour)
{
    // exponential below Vth and square above it, Vth 1.075 V, so the alpha-power window starts at 1.275 V
    const double vth = 1.075;
    const auto curve = sampled(0, 1.95, [&](double gate) {
        const double u = std::log1p(std::exp((gate - vth) / 0.07));
        return 2e-4 * u * u;
    });
    const Device hvt{"pfet_01v8_hvt", 5, 0.5, false, true};

    const auto low = study::fit_supply(curve, vth, 1.00);
    EXPECT_FALSE(low.alpha.has_value());
    EXPECT_GT(low.square.k, 0);
    EXPECT_GT(low.slope, 0);
    EXPECT_EQ(study::missing_reason(hvt, "ss", 1.00, -40, low.alpha_missing),
              "pfet_01v8_hvt 5/0.5 at ss_1v00_n40c (1.00 V): alpha power: the fit window from Vth + 0.2 V = 1.275 V "
              "to the supply holds 0 points, fewer than 5");

    // four points up to the supply, then five
    const auto four = study::fit_supply(curve, vth, 1.278);
    EXPECT_FALSE(four.alpha.has_value());
    EXPECT_TRUE(has(four.alpha_missing, "holds 4 points, fewer than 5")) << four.alpha_missing;
    const auto five = study::fit_supply(curve, vth, 1.279);
    ASSERT_TRUE(five.alpha.has_value()) << five.alpha_missing;
    EXPECT_EQ(five.alpha->points, 5);
    EXPECT_TRUE(five.alpha_missing.empty());

    // a failure that the supply does not cause still throws
    auto negative = curve;
    negative.id[1276] = -1e-6;
    EXPECT_TRUE(has(error_of([&] { study::fit_supply(negative, vth, 1.80); }), "not positive"));
}

TEST(DeviceFit, ThresholdOfSyntheticCurveWithKnownAnswer)
{
    // ID = A u^2 - B u^3 above 0.45 V: gm peaks at u = A / 3B = 0.4 V, where the tangent meets zero
    // current at 0.45 + A / 9B = 0.58333 V
    const double a = 1e-3;
    const double b = a / 1.2;
    const auto curve = sampled(0, 1.2, [&](double gate) {
        const double u = gate - 0.45;
        return u > 0 ? 1e-12 + a * u * u - b * u * u * u : 1e-12;
    });
    const auto threshold = max_gm_threshold(curve);
    EXPECT_NEAR(threshold.gate, 0.85, 1e-9);
    EXPECT_NEAR(threshold.vth, 0.45 + a / (9 * b), 0.5e-3);
    EXPECT_NEAR(threshold.gm, a * a / (3 * b), 1e-3 * a * a / (3 * b));
}

TEST(DeviceFit, ThresholdTakesTheGreaterGmPeakInBothOrders)
{
    // gm is two bumps, of 1 and 2 mS, at 0.6 and 1.2 V; ID is their integral
    const auto two_peaks = [](double first, double second) {
        return sampled(0, 1.95, [=](double gate) {
            const auto bump = [](double height, double centre, double gate) {
                return height * 0.05 * std::sqrt(M_PI) / 2 * (1 + std::erf((gate - centre) / 0.05));
            };
            return 1e-12 + bump(first, 0.6, gate) + bump(second, 1.2, gate);
        });
    };
    EXPECT_NEAR(max_gm_threshold(two_peaks(1e-3, 2e-3)).gate, 1.2, 2e-3);
    EXPECT_NEAR(max_gm_threshold(two_peaks(2e-3, 1e-3)).gate, 0.6, 2e-3);
}

TEST(DeviceFit, ThresholdWhereGmStillRisesAtTheEndFails)
{
    const auto curve = sampled(0, 1.0, [](double gate) { return 1e-4 * gate * gate; });
    EXPECT_TRUE(has(error_of([&] { max_gm_threshold(curve); }), "still rises"));
}

TEST(DeviceFit, AlphaPowerOfSyntheticLaw)
{
    const auto curve
        = sampled(0, 1.95, [](double gate) { return gate > 0.6 ? 2.5e-4 * std::pow(gate - 0.6, 1.35) : 1e-12; });
    const auto fit = fit_alpha_power(curve, 0.6, 1.8);
    EXPECT_NEAR(fit.k, 2.5e-4, 2.5e-4 * 1e-6);
    EXPECT_NEAR(fit.alpha, 1.35, 1e-6);
    EXPECT_EQ(fit.points, 1001);
    EXPECT_LT(fit.residual, 1e-9);
    EXPECT_NEAR(fit.current(1.6), 2.5e-4, 2.5e-4 * 1e-6);
}

TEST(DeviceFit, SquareLawOfSyntheticLaw)
{
    const auto curve
        = sampled(0, 1.95, [](double gate) { return gate > 0.55 ? 1.5e-4 * (gate - 0.55) * (gate - 0.55) : 0.0; });
    const auto fit = fit_square_law(curve, 0.6);
    EXPECT_NEAR(fit.k, 1.5e-4, 1.5e-4 * 1e-9);
    EXPECT_NEAR(fit.vth, 0.55, 1e-9);
    EXPECT_EQ(fit.points, 301);
}

TEST(DeviceFit, LeastSubthresholdSlopeInBothOrders)
{
    // 100 mV/decade over one half of the range below Vth and 70 mV/decade over the other
    const auto two_slopes = [](double first, double second) {
        return sampled(0, 0.8, [=](double gate) {
            return gate < 0.3 ? 1e-12 * std::pow(10, 1000 * gate / first)
                              : 1e-12 * std::pow(10, 300 / first) * std::pow(10, 1000 * (gate - 0.3) / second);
        });
    };
    EXPECT_NEAR(subthreshold_slope(two_slopes(100, 70), 0.6), 70, 1e-6);
    EXPECT_NEAR(subthreshold_slope(two_slopes(70, 100), 0.6), 70, 1e-6);
    EXPECT_NEAR(subthreshold_slope(two_slopes(100, 90), 0.6), 90, 1e-6);
}

TEST(DeviceFit, SubthresholdSlopeFailsOnACurrentThatIsNotPositive)
{
    auto curve = sampled(0, 0.8, [](double gate) { return 1e-12 * std::pow(10, 1000 * gate / 80); });
    curve.id[200] = 0;
    EXPECT_TRUE(has(error_of([&] { subthreshold_slope(curve, 0.6); }), "not positive"));
}

TEST(DeviceModel, RefusesTenMillivoltsBelowVthPlusMargin)
{
    AlphaPower alpha;
    alpha.k = 2e-4;
    alpha.alpha = 1.3;
    alpha.vth = 0.7;
    EXPECT_TRUE(has(error_of([&] { alpha.current(0.79); }), "outside the model's range"));
    EXPECT_NEAR(alpha.current(0.8), 2e-4 * std::pow(0.1, 1.3), 1e-15);

    SquareLaw square;
    square.k = 1e-4;
    square.vth = 0.95;
    EXPECT_TRUE(has(error_of([&] { square.current(1.04); }), "outside the model's range"));
    EXPECT_NEAR(square.current(1.05), 1e-6, 1e-15);
}

TEST(DeviceModel, TemperatureFitsByHand)
{
    // exact laws come back
    const auto vth = fit_linear_in_temperature({{-40, 0.8 + 0.7e-3 * 67}, {27, 0.8}, {125, 0.8 - 0.7e-3 * 98}}, "vth");
    EXPECT_NEAR(vth.at_27, 0.8, 1e-12);
    EXPECT_NEAR(vth.per_kelvin, -0.7e-3, 1e-12);
    const auto k = [](double celsius) { return 3e-4 * std::pow((celsius + 273.15) / 300.15, -1.5); };
    const auto power = fit_power_of_temperature({{-40, k(-40)}, {27, k(27)}, {125, k(125)}}, "k");
    EXPECT_NEAR(power.at_27, 3e-4, 1e-12);
    EXPECT_NEAR(power.m, 1.5, 1e-9);
    EXPECT_NEAR(power.at(80), k(80), 1e-12);

    // three points off a line: the least-squares slope by hand is sum(dx dy) / sum(dx^2)
    const double xs[] = {-67, 0, 98};
    const double ys[] = {0.80, 0.75, 0.68};
    const double mean_x = (xs[0] + xs[1] + xs[2]) / 3;
    const double mean_y = (ys[0] + ys[1] + ys[2]) / 3;
    double sxy = 0;
    double sxx = 0;
    for (int i = 0; i < 3; ++i) {
        sxy += (xs[i] - mean_x) * (ys[i] - mean_y);
        sxx += (xs[i] - mean_x) * (xs[i] - mean_x);
    }
    const auto fitted = fit_linear_in_temperature({{-40, 0.80}, {27, 0.75}, {125, 0.68}}, "vth");
    EXPECT_NEAR(fitted.per_kelvin, sxy / sxx, 1e-12);
    EXPECT_NEAR(fitted.at_27, mean_y - sxy / sxx * mean_x, 1e-12);

    EXPECT_TRUE(has(error_of([] { fit_linear_in_temperature({{-40, 0.8}, {125, 0.7}}, "vth"); }), "2 points"));
    EXPECT_THROW(fit_power_of_temperature({{-40, 1e-4}, {27, 0.0}, {125, 1e-4}}, "k"), Error);
}

// ZTC and corners

TEST(DeviceCrossing, KnownCrossingAndNone)
{
    // the lines cross at 0.9004 V, between two points of the sweep, where both carry 28.016 uA
    const auto cold = sampled(0, 1.95, [](double gate) { return -0.8e-5 + 4e-5 * gate; });
    const auto hot = sampled(0, 1.95, [](double gate) { return 1.0008e-5 + 2e-5 * gate; });
    const auto crossing = temperature_crossing(cold, hot);
    ASSERT_TRUE(crossing.found);
    EXPECT_NEAR(crossing.gate, 0.9004, 1e-9);
    EXPECT_NEAR(crossing.current, 2.8016e-5, 1e-15);

    // and in the last interval of the sweep, at 1.9496 V
    const auto late = sampled(0, 1.95, [](double gate) { return 2e-5 * (gate - 1.9496) + 3e-5; });
    const auto steep = sampled(0, 1.95, [](double gate) { return 5e-5 * (gate - 1.9496) + 3e-5; });
    const auto last = temperature_crossing(steep, late);
    ASSERT_TRUE(last.found);
    EXPECT_NEAR(last.gate, 1.9496, 1e-9);
    EXPECT_NEAR(last.current, 3e-5, 1e-15);

    const auto weak = sampled(0, 1.95, [](double gate) { return 1e-5 + 1e-5 * gate; });
    const auto none = temperature_crossing(weak, hot);
    EXPECT_FALSE(none.found);
    EXPECT_NEAR(none.ratio, (1.0008e-5 + 2e-5 * 1.95) / (1e-5 + 1e-5 * 1.95), 1e-12);
}

TEST(DeviceCrossing, HotRisingAboveColdOrTwoCrossingsFail)
{
    const auto cold = sampled(0, 1.95, [](double gate) { return -0.8e-5 + 4e-5 * gate; });
    const auto hot = sampled(0, 1.95, [](double gate) { return 1e-5 + 2e-5 * gate; });
    EXPECT_TRUE(has(error_of([&] { temperature_crossing(hot, cold); }), "rises above"));
    const auto wavy = sampled(0, 1.95, [](double gate) { return 2.8e-5 + 1e-6 * std::sin(20 * (gate - 0.9)); });
    const auto flat = sampled(0, 1.95, [](double) { return 2.8e-5; });
    EXPECT_TRUE(has(error_of([&] { temperature_crossing(flat, wavy); }), "times"));
    const auto shorter = sampled(0, 1.9, [](double gate) { return 1e-5 + 2e-5 * gate; });
    EXPECT_THROW(temperature_crossing(cold, shorter), Error);
}

TEST(DeviceCorners, RatioAtTheTypicalBiasByHand)
{
    const auto typical
        = sampled(0, 1.95, [](double gate) { return gate > 0.5 ? 1e-4 * (gate - 0.5) * (gate - 0.5) : 0.0; });
    const auto slow
        = sampled(0, 1.95, [](double gate) { return gate > 0.55 ? 1e-4 * (gate - 0.55) * (gate - 0.55) : 0.0; });
    // 50 uA at 0.5 + sqrt(0.5) V at tt; the slow curve there carries 1e-4 (sqrt(0.5) - 0.05)^2
    const double gate = 0.5 + std::sqrt(0.5);
    const double expected = 1e-4 * (gate - 0.55) * (gate - 0.55) / 50e-6;
    EXPECT_NEAR(corner_ratio(typical, slow, 50e-6), expected, 1e-5);
    EXPECT_THROW(corner_ratio(typical, slow, 5e-4), Error);
}

// checks

TEST(DeviceChecks, VthSpreadJustPastItsLimitInBothOrders)
{
    EXPECT_TRUE(study::vth_spread_holds(0.8, 0.7499));
    EXPECT_FALSE(study::vth_spread_holds(0.8, 0.7501));
    EXPECT_TRUE(study::vth_spread_holds(0.7499, 0.8));
    EXPECT_FALSE(study::vth_spread_holds(0.7501, 0.8));
}

TEST(DeviceChecks, ZtcMarkJustPastEachLimit)
{
    EXPECT_TRUE(study::meets_ztc_mark(0.934, 24.7));
    EXPECT_TRUE(study::meets_ztc_mark(0.9389, 25.19));
    EXPECT_TRUE(study::meets_ztc_mark(0.9291, 24.21));
    EXPECT_FALSE(study::meets_ztc_mark(0.9391, 24.7));
    EXPECT_FALSE(study::meets_ztc_mark(0.9289, 24.7));
    EXPECT_FALSE(study::meets_ztc_mark(0.934, 25.21));
    EXPECT_FALSE(study::meets_ztc_mark(0.934, 24.19));
}

TEST(DeviceChecks, GreatestInBothOrders)
{
    EXPECT_EQ(study::greatest({{"a", -0.5e-3}, {"b", -0.2e-3}}).label, "b");
    EXPECT_EQ(study::greatest({{"b", -0.2e-3}, {"a", -0.5e-3}}).label, "b");
    EXPECT_EQ(study::greatest({{"c", 1e-6}, {"a", -0.5e-3}}).label, "c");
    EXPECT_THROW(study::greatest({}), Error);
}

namespace {

study::CornerFigures sensed(const std::string& label, double ss_ratio, double ff_ratio, double ss_shift,
                            double ff_shift)
{
    study::CornerFigures figures;
    figures.label = label;
    figures.w = 1;
    figures.ratios = study::CornerRatios{1.0, ss_ratio, ff_ratio};
    figures.ss_shift = ss_shift;
    figures.ff_shift = ff_shift;
    return figures;
}

}

TEST(DeviceChecks, CornerSenseJustPastEachLimit)
{
    EXPECT_TRUE(study::corner_sense_holds(sensed("a", 0.9999, 1.0001, 1e-6, -1e-6)));
    EXPECT_FALSE(study::corner_sense_holds(sensed("a", 1.0, 1.0001, 1e-6, -1e-6)));
    EXPECT_FALSE(study::corner_sense_holds(sensed("a", 0.9999, 1.0, 1e-6, -1e-6)));
    EXPECT_FALSE(study::corner_sense_holds(sensed("a", 0.9999, 1.0001, 0.0, -1e-6)));
    EXPECT_FALSE(study::corner_sense_holds(sensed("a", 0.9999, 1.0001, 1e-6, 0.0)));
    EXPECT_FALSE(study::corner_sense_holds(sensed("a", 1.2, 0.8, 1e-6, -1e-6)));
    EXPECT_FALSE(study::corner_sense_holds(sensed("a", 0.8, 1.2, -1e-6, 1e-6)));
    EXPECT_FALSE(study::corner_sense_holds(sensed("a", std::nan(""), 1.2, 1e-6, -1e-6)));

    // no ratio where the tt curve never reaches the bias, and the shifts are still held
    auto unreached = sensed("a", 0.8, 1.2, 1e-6, -1e-6);
    unreached.ratios.reset();
    EXPECT_TRUE(study::corner_sense_holds(unreached));
    unreached.ss_shift = 0;
    EXPECT_FALSE(study::corner_sense_holds(unreached));
    unreached.ss_shift = 1e-6;
    unreached.ff_shift = 0;
    EXPECT_FALSE(study::corner_sense_holds(unreached));
}

TEST(DeviceChecks, CornerRowPutsEachCornerUnderItsColumn)
{
    study::CornerFigures figures;
    figures.label = "nfet_01v8 0.42/0.15";
    figures.w = 0.42;
    figures.ztc[0] = {true, 1.151, 116.96e-6 * 0.42, 0};
    figures.ztc[1] = {false, 0, 0, 1.09};
    figures.ztc[2] = {true, 1.100, 141.20e-6 * 0.42, 0};
    figures.reach = 3e-4;
    figures.ratios = study::CornerRatios{1.1582, 0.652, 1.409};
    figures.ss_shift = 0.0623;
    figures.ff_shift = -0.0415;
    const auto row = study::corner_row(figures);
    EXPECT_EQ(row, "| nfet_01v8 0.42/0.15 | 1.151 V, 116.96 uA/um | none, 1.09x | 1.100 V, 141.20 uA/um | 1.1582 V | "
                   "0.652x (+62.3 mV) | 1.409x (-41.5 mV) |\n");

    const auto head = split_lines(study::corner_table_head());
    ASSERT_EQ(head.size(), 2u);
    const auto columns = split_fields(head[0], '|');
    const auto cells = split_fields(split_lines(row)[0], '|');
    ASSERT_EQ(cells.size(), columns.size());
    const auto cell_under = [&](const std::string& column) {
        for (std::size_t k = 0; k < columns.size(); ++k)
            if (trim(columns[k]) == column)
                return std::string(trim(cells[k]));
        return std::string("no column " + column);
    };
    EXPECT_EQ(cell_under("ZTC tt"), "1.151 V, 116.96 uA/um");
    EXPECT_EQ(cell_under("ZTC ss"), "none, 1.09x");
    EXPECT_EQ(cell_under("ZTC ff"), "1.100 V, 141.20 uA/um");
    EXPECT_EQ(cell_under("tt gate for 50 uA"), "1.1582 V");
    EXPECT_EQ(cell_under("ss ratio (dVth)"), "0.652x (+62.3 mV)");
    EXPECT_EQ(cell_under("ff ratio (dVth)"), "1.409x (-41.5 mV)");

    figures.label = "pfet_01v8 7/8";
    figures.w = 7;
    figures.ztc[1] = {true, 1.940, 3.10e-6 * 7, 0};
    figures.ztc[2] = {true, 1.920, 3.17e-6 * 7, 0};
    figures.ztc[0] = {true, 1.930, 3.13e-6 * 7, 0};
    figures.reach = 22.5e-6;
    figures.ratios.reset();
    const auto unreached = study::corner_row(figures);
    EXPECT_EQ(unreached, "| pfet_01v8 7/8 | 1.930 V, 3.13 uA/um | 1.940 V, 3.10 uA/um | 1.920 V, 3.17 uA/um | "
                         "not reached, 22.5 uA at 1.95 V | | |\n");
    EXPECT_EQ(split_fields(split_lines(unreached)[0], '|').size(), columns.size());
}

TEST(DeviceChecks, CornerFiguresTakeEachCornerFromItsOwnCurves)
{
    // one device on the square law with Vth 0.5 V at tt, 0.55 V at ss and 0.45 V at ff, and one with a hundredth
    // of its current that never reaches 50 uA; the hot curve carries 0.9, 0.8 and 0.7 of the cold one
    study::DeviceData data;
    data.devices = {{"nfet_01v8", 5, 0.5}, {"nfet_01v8", 5, 2}};
    const std::map<std::string, double> vth{{"tt", 0.5}, {"ss", 0.55}, {"ff", 0.45}};
    const std::map<std::string, double> hot_share{{"tt", 0.9}, {"ss", 0.8}, {"ff", 0.7}};
    for (const auto& process : cell::grid_processes) {
        data.curves.emplace_back();
        data.fits.emplace_back();
        for (double temperature : cell::grid_temperatures) {
            const double share = temperature == 125 ? hot_share.at(process) : 1.0;
            std::vector<std::vector<Curve>> points;
            for (std::size_t point = 0; point < sweep_biases().size(); ++point) {
                std::vector<Curve> curves;
                for (double scale : {1e-4, 1e-6})
                    curves.push_back(sampled(0, 1.95, [&](double gate) {
                        const double overdrive = std::max(gate - vth.at(process), 0.0);
                        return share * (1e-12 + scale * overdrive * overdrive);
                    }));
                points.push_back(curves);
            }
            data.curves.back().push_back(points);
            std::vector<study::DeviceFits> fits(2);
            for (auto& fit : fits)
                fit.threshold.vth = vth.at(process);
            data.fits.back().push_back(fits);
        }
    }

    const auto figures = study::corner_figures(data, 0);
    EXPECT_EQ(figures.label, "nfet_01v8 5/0.5");
    EXPECT_FALSE(figures.ztc[0].found);
    EXPECT_NEAR(figures.ztc[0].ratio, 0.9, 1e-9);
    EXPECT_NEAR(figures.ztc[1].ratio, 0.8, 1e-9);
    EXPECT_NEAR(figures.ztc[2].ratio, 0.7, 1e-9);
    ASSERT_TRUE(figures.ratios.has_value());
    const double gate = 0.5 + std::sqrt(0.5);
    EXPECT_NEAR(figures.ratios->gate, gate, 1e-5);
    EXPECT_NEAR(figures.ratios->ss, 1e-4 * (gate - 0.55) * (gate - 0.55) / 50e-6, 1e-4);
    EXPECT_NEAR(figures.ratios->ff, 1e-4 * (gate - 0.45) * (gate - 0.45) / 50e-6, 1e-4);
    EXPECT_NEAR(figures.ss_shift, 0.05, 1e-12);
    EXPECT_NEAR(figures.ff_shift, -0.05, 1e-12);
    EXPECT_TRUE(study::corner_sense_holds(figures));

    const auto weak = study::corner_figures(data, 1);
    EXPECT_FALSE(weak.ratios.has_value());
    EXPECT_NEAR(weak.reach, 1e-12 + 1e-6 * 1.45 * 1.45, 1e-12);
    EXPECT_NEAR(weak.ss_shift, 0.05, 1e-12);
    EXPECT_TRUE(study::corner_sense_holds(weak));
    EXPECT_THROW(study::corner_figures(data, 2), std::out_of_range);
}

TEST(DeviceChecks, CornerSenseRowRangesInBothOrders)
{
    const auto first = sensed("nfet_01v8 0.42/0.15", 0.7, 1.3, 0.020, -0.030);
    const auto second = sensed("pfet_01v8 1/0.15", 0.9, 1.1, 0.010, -0.010);
    auto unreached = sensed("pfet_01v8 7/8", 0.5, 1.5, 0.015, -0.015);
    unreached.ratios.reset();
    unreached.reach = 22.5e-6;
    for (bool reversed : {false, true}) {
        std::vector<study::CornerFigures> corners{first, second, unreached};
        if (reversed)
            std::reverse(corners.begin(), corners.end());
        const auto check = study::corner_sense_check(corners);
        EXPECT_TRUE(check.holds);
        EXPECT_TRUE(has(check.row, "ratio 0.700x to 0.900x at ss and 1.100x to 1.300x at ff")) << check.row;
        EXPECT_TRUE(has(check.row, "dVth +10.0 to +20.0 mV at ss and -30.0 to -10.0 mV at ff")) << check.row;
        EXPECT_TRUE(
            has(check.row, "ratio not defined for pfet_01v8 7/8, whose tt curve reaches only 22.5 uA at 1.95 V"))
            << check.row;
        EXPECT_TRUE(has(check.row, "| holds |\n"));
    }

    // a swapped pair fails and is named
    const auto swapped = sensed("nfet_01v8 5/0.5", 1.2, 0.8, -0.015, 0.015);
    for (bool reversed : {false, true}) {
        std::vector<study::CornerFigures> corners{first, swapped};
        if (reversed)
            std::reverse(corners.begin(), corners.end());
        const auto check = study::corner_sense_check(corners);
        EXPECT_FALSE(check.holds);
        EXPECT_TRUE(has(check.row, "against the sense: nfet_01v8 5/0.5 | ")) << check.row;
        EXPECT_TRUE(has(check.row, "| FAILS |\n"));
    }

    // a check with no ratio to judge fails
    const auto none = study::corner_sense_check({unreached});
    EXPECT_FALSE(none.holds);
    EXPECT_TRUE(has(none.row, "no device with a ratio")) << none.row;
    EXPECT_FALSE(study::corner_sense_check({}).holds);
}

// playback

TEST(DevicePlayback, WorstPointInBothOrdersAndRange)
{
    const std::vector<Device> devices{{"nfet_01v8", 0.65, 0.15, true}};
    const std::vector<Playback> models{{0, Method::alpha, 0.7, 2e-4, 1.3}};
    EXPECT_NEAR(playback_gate(models[0], 1.8, 0), 0.8, 1e-12);
    EXPECT_NEAR(playback_gate(models[0], 1.8, playback_gates - 1), 1.8, 1e-12);
    EXPECT_THROW(playback_gate({0, Method::alpha, 1.55, 2e-4, 1.3}, 1.62, 0), Error);
    EXPECT_NO_THROW(playback_gate({0, Method::alpha, 1.51, 2e-4, 1.3}, 1.62, 0));

    const auto result = [&](bool reversed) {
        spice::Result result;
        spice::Point point;
        point.values["vds_0"] = 1.8;
        result.points.push_back(point);
        spice::Sweep sweep;
        std::vector<double> transistor;
        std::vector<double> model;
        for (int k = 0; k < playback_gates; ++k) {
            sweep.scale.push_back(k);
            transistor.push_back(-1e-4);
            model.push_back(1e-4);
        }
        model[reversed ? 8 : 1] = 0.9e-4;
        model[reversed ? 1 : 8] = 1.05e-4;
        sweep.columns["i(vd0)"] = transistor;
        sweep.columns["v(m0)"] = model;
        result.sweeps["playback.txt"] = sweep;
        return result;
    };
    for (bool reversed : {false, true}) {
        const auto worst = read_playback(result(reversed), devices, models, 1.8);
        ASSERT_EQ(worst.size(), 1u);
        EXPECT_NEAR(worst[0].error, -0.1, 1e-12);
        EXPECT_NEAR(worst[0].gate, playback_gate(models[0], 1.8, reversed ? 8 : 1), 1e-12);
    }

    auto wrong_bias = result(false);
    wrong_bias.points[0].values["vds_0"] = 1.8 * (1 + 1.1e-4);
    EXPECT_TRUE(has(error_of([&] { read_playback(wrong_bias, devices, models, 1.8); }), "planned 1.8"));
    wrong_bias.points[0].values["vds_0"] = 1.8 * (1 - 0.9e-4);
    EXPECT_NO_THROW(read_playback(wrong_bias, devices, models, 1.8));
    wrong_bias.points[0].values.erase("vds_0");
    EXPECT_TRUE(has(error_of([&] { read_playback(wrong_bias, devices, models, 1.8); }), "no value vds_0"));
}

TEST(DevicePlayback, WorstRowInBothOrders)
{
    const auto row = [](std::size_t device, double error, double at_supply) {
        study::PlaybackResult result;
        result.condition = "tt_1v80_27c";
        result.device = device;
        result.error = PlaybackError{1.0, 1e-4, 1e-4 * (1 + error), error, at_supply};
        return result;
    };
    const auto every = [](const study::PlaybackResult&) { return true; };
    for (bool reversed : {false, true}) {
        std::vector<study::PlaybackResult> rows{row(0, -0.20, 0.01), row(1, 0.15, -0.03)};
        study::PlaybackResult skipped;
        skipped.device = 2;
        rows.push_back(skipped);
        if (reversed)
            std::reverse(rows.begin(), rows.end());
        EXPECT_EQ(study::worst_playback(rows, every)->device, 0u);
        EXPECT_EQ(study::worst_playback(rows, every, true)->device, 1u);
        const auto only = [](const study::PlaybackResult& r) { return r.device == 1; };
        EXPECT_EQ(study::worst_playback(rows, only)->device, 1u);
    }
    EXPECT_FALSE(study::worst_playback({}, every).has_value());
}

TEST(DevicePlayback, AlphaAtTheSupplyJustInsideAndPastItsBound)
{
    const std::vector<Device> devices{{"nfet_01v8", 0.65, 0.15, true}, {"pfet_01v8_hvt", 1, 0.15, true}};
    const auto row = [](std::size_t device, Method method, double at_supply) {
        study::PlaybackResult result;
        result.condition = device ? "ff_1v95_n40c" : "ss_1v62_125c";
        result.device = device;
        result.method = method;
        result.error = PlaybackError{1.0, 1e-4, 1e-4, -0.3, at_supply};
        return result;
    };
    const auto check = [&](double first, double second, bool reversed) {
        std::vector<study::PlaybackResult> rows{row(0, Method::alpha, first), row(1, Method::alpha, second),
                                                row(1, Method::square, 1.144)};
        if (reversed)
            std::reverse(rows.begin(), rows.end());
        return study::alpha_supply_check(rows, devices);
    };
    for (bool reversed : {false, true}) {
        const auto inside = check(0.0999, -0.05, reversed);
        EXPECT_TRUE(inside.holds);
        EXPECT_TRUE(has(inside.row, "| +10.0%, nfet_01v8 0.65/0.15 at ss_1v62_125c; 2 of 2 models played back, 0 left "
                                    "out whose range starts above the supply | within 10% either way | holds |"))
            << inside.row;
        const auto past = check(0.05, -0.1001, reversed);
        EXPECT_FALSE(past.holds);
        EXPECT_TRUE(has(past.row, "| -10.0%, pfet_01v8_hvt 1/0.15 at ff_1v95_n40c; 2 of 2 models played back"))
            << past.row;
        EXPECT_TRUE(has(past.row, " | within 10% either way | FAILS |")) << past.row;
        EXPECT_FALSE(check(-0.1001, 0.0999, reversed).holds);
        EXPECT_TRUE(check(-0.0999, 0.05, reversed).holds);
        EXPECT_TRUE(has(check(-0.086, 0.02, reversed).row, "| -8.6%, nfet_01v8 0.65/0.15"));
    }

    // every model left out, no alpha-power playback, or one that is not a number, fails
    study::PlaybackResult skipped;
    skipped.condition = "ss_1v62_125c";
    const auto none = study::alpha_supply_check({skipped, row(0, Method::square, 0.01)}, devices);
    EXPECT_FALSE(none.holds);
    EXPECT_TRUE(has(none.row, "no alpha-power model played back; 0 of 1 models played back, 1 left out whose range "
                              "starts above the supply | within 10% either way | FAILS |"))
        << none.row;
    const auto one_judged = study::alpha_supply_check({skipped, skipped, row(0, Method::alpha, 0.05)}, devices);
    EXPECT_TRUE(one_judged.holds);
    EXPECT_TRUE(has(one_judged.row, "1 of 3 models played back, 2 left out whose range starts above the supply"))
        << one_judged.row;
    EXPECT_FALSE(study::alpha_supply_check({}, devices).holds);

    // missing models are counted, and the check fails where they leave nothing to judge
    auto missing = row(1, Method::alpha, 0);
    missing.error.reset();
    missing.missing = "pfet_01v8_hvt 1/0.15 at ss_1v62_n40c (1.62 V): alpha power: the fit window holds 0 points";
    const auto counted = study::alpha_supply_check({missing, row(0, Method::alpha, 0.05), missing}, devices);
    EXPECT_TRUE(counted.holds);
    EXPECT_TRUE(has(counted.row, "| +5.0%, nfet_01v8 0.65/0.15 at ss_1v62_125c; 1 of 3 models played back, 0 left out "
                                 "whose range starts above the supply, 2 missing | within"))
        << counted.row;
    const auto only_missing = study::alpha_supply_check({missing, row(0, Method::square, 0.01)}, devices);
    EXPECT_FALSE(only_missing.holds);
    EXPECT_TRUE(has(only_missing.row, "no alpha-power model played back; 0 of 1 models played back, 0 left out whose "
                                      "range starts above the supply, 1 missing | within 10% either way | FAILS |"))
        << only_missing.row;
    const auto garbled
        = study::alpha_supply_check({row(0, Method::alpha, 0.01), row(1, Method::alpha, std::nan(""))}, devices);
    EXPECT_FALSE(garbled.holds);
    EXPECT_TRUE(has(garbled.row, "not a number for pfet_01v8_hvt 1/0.15")) << garbled.row;
}

// devices from the kit

TEST(DevicePlan, FlavoursAtTheCellsGeometriesAndLabGeometries)
{
    const auto pdk_root = study::pdk_root_from_environment();
    const auto netlists = kit::read_netlists(study::cell_netlist_file(pdk_root, "sky130A"), six_cells);
    const auto models = kit::resolve_models(pdk_root, "sky130A", "tt");
    const std::vector<std::string> names(flavours.begin(), flavours.end());
    const auto bins = kit::model_bins(models, names);
    const auto devices = plan_devices(netlists, bins);

    const auto find = [&](const std::string& flavour, double w, double l) -> const Device* {
        for (const auto& device : devices)
            if (device.flavour == flavour && std::abs(device.w - w) < 1e-9 && std::abs(device.l - l) < 1e-9)
                return &device;
        return nullptr;
    };
    for (const auto& flavour : {"nfet_01v8", "nfet_01v8_lvt"})
        for (double w : {0.42, 0.65}) {
            ASSERT_NE(find(flavour, w, 0.15), nullptr) << flavour << " " << w;
            EXPECT_TRUE(find(flavour, w, 0.15)->cell);
        }
    for (const auto& flavour : {"pfet_01v8", "pfet_01v8_hvt"})
        for (double w : {0.42, 1.0})
            ASSERT_NE(find(flavour, w, 0.15), nullptr) << flavour << " " << w;
    for (double w : {0.42, 1.0}) {
        const auto* lvt = find("pfet_01v8_lvt", w, 0.35);
        ASSERT_NE(lvt, nullptr) << w;
        EXPECT_DOUBLE_EQ(lvt->cell_l, 0.15);
        EXPECT_EQ(find("pfet_01v8_lvt", w, 0.15), nullptr);
    }
    for (const auto& flavour : {"nfet_01v8", "nfet_01v8_lvt"})
        for (double l : {0.15, 0.5, 2.0})
            ASSERT_NE(find(flavour, 5, l), nullptr) << flavour << " " << l;
    for (const auto& flavour : {"pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"}) {
        ASSERT_NE(find(flavour, 5, 0.5), nullptr) << flavour;
        EXPECT_TRUE(find(flavour, 5, 0.5)->lab);
    }
    EXPECT_EQ(devices.size(), 23u);

    auto narrow = bins;
    for (auto& bin : narrow["nfet_01v8"])
        bin.w_min = std::max(bin.w_min, 0.5);
    EXPECT_TRUE(has(error_of([&] { plan_devices(netlists, narrow); }), "nfet_01v8 at W 0.42"));
    EXPECT_TRUE(has(error_of([&] { kit::model_bins(models, {"nfet_nokit"}); }), "sky130_fd_pr__nfet_nokit"));
}

TEST(DeviceCondition, NamesRoundTrip)
{
    EXPECT_EQ(cell::Condition::name_of("ff", 1.95, -40), "ff_1v95_n40c");
    EXPECT_EQ(cell::Condition::name_of("tt", 1.8, 27), "tt_1v80_27c");
    EXPECT_EQ(cell::Condition::name_of("ss", 1.62, 125), "ss_1v62_125c");
    EXPECT_THROW(cell::Condition::name_of("tt", 1.805, 27), Error);
}

// the Lab 1 worked example, on this kit's own curves

TEST(DeviceLab, WorkedExampleByHandFromTheFittedPmos)
{
    const auto pdk_root = study::pdk_root_from_environment();
    const auto models = kit::resolve_models(pdk_root, "sky130A", "tt");
    const std::vector<Device> devices{{"pfet_01v8", 5, 0.5, false, true}};
    Scratch scratch("lab");
    spice::PoolOptions options;
    options.root = ORVTS_SOURCE_DIR;
    options.build = scratch.path;
    options.workers = 1;
    spice::Pool pool(options);
    const auto outcomes = pool.run({sweep_job(models, 27, devices)}, "lab");
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    const auto curves = read_sweeps(outcomes[0].result, devices);
    const auto& linear = curves[bias_point(linear_bias)][0];
    const auto& saturation = curves[bias_point(lab_bias)][0];

    const auto threshold = max_gm_threshold(linear);
    const auto fit = fit_square_law(saturation, threshold.vth);
    const double ucox = mobility_capacitance(fit, 5, 0.5);
    const auto bias = square_law_bias(50e-6, ucox, 5, 0.5, fit.vth);

    // the hand calculation
    const double overdrive = std::sqrt(2 * 50e-6 / (ucox * 5 / 0.5));
    EXPECT_NEAR(ucox, 2 * fit.k * 0.5 / 5, 1e-15);
    EXPECT_NEAR(bias.overdrive, overdrive, 1e-12);
    EXPECT_NEAR(bias.gate, std::abs(fit.vth) + overdrive, 1e-12);
    EXPECT_NEAR(bias.gm, 2 * 50e-6 / overdrive, 1e-12);

    // against the simulated curve: the gate voltage to the millivolt range, gm within 5%
    EXPECT_NEAR(bias.gate, saturation.gate_for(50e-6), 0.005);
    const double gm = saturation.gm_at(saturation.gate_for(50e-6));
    EXPECT_NEAR(bias.gm, gm, 0.05 * gm);
    EXPECT_GT(threshold.vth, fit.vth);
}
