#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <functional>

#include "cell/refine.h"
#include "common/text.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "predict/model.h"
#include "predict/parameters.h"
#include "predict/stage.h"
#include "study/admission.h"
#include "study/ledger.h"
#include "study/predictions.h"
#include "study/report.h"
#include "support.h"

using namespace orvts;
namespace fs = std::filesystem;
using namespace orvts::testing;
using cell::TableKind;

namespace {

const fs::path source_dir = ORVTS_SOURCE_DIR;
const fs::path cases = source_dir / "tests" / "cases";

predict::DeviceTable device_case()
{
    const auto file = cases / "predict/devices.csv";
    return predict::DeviceTable::parse(read_whole_file(file), file.string());
}

// clkinv_8: eight nfet_01v8 0.42/0.15 and twelve pfet_01v8_hvt 1/0.15, all in parallel
predict::StageDrive inverter_drive()
{
    return {{"nfet_01v8", 0.42, 0.15, 8}, {"pfet_01v8_hvt", 1, 0.15, 12}};
}

cell::TimingGroup inverter_group()
{
    cell::TimingGroup group;
    group.output = "Y";
    group.input = "A";
    group.sense = "negative_unate";
    group.states = {cell::SideState{}};
    return group;
}

struct AnchorTable {
    std::vector<double> index_1, index_2;
    cell::Samples samples;
};

// one table of a cell's timing group with a related pin, from the committed sample of the direct library at
// tt_1v80_27c
AnchorTable committed_table(const std::string& cell_name, const std::string& related_pin, TableKind kind)
{
    static const auto document = liberty::read_liberty(source_dir / "reports/liberty/direct_tt_1v80_27c.lib");
    for (const auto* cell : document.library.children("cell")) {
        if (cell->name(document.source) != cell_name)
            continue;
        for (const auto* pin : cell->children("pin"))
            for (const auto* timing : pin->children("timing")) {
                if (liberty::single_value(*timing->find("related_pin"), document.source).text != related_pin)
                    continue;
                const auto* group = timing->children(cell::table_name(kind)).front();
                AnchorTable table;
                table.index_1 = liberty::number_list(*group->find("index_1"), document.source);
                table.index_2 = liberty::number_list(*group->find("index_2"), document.source);
                const auto rows = liberty::number_rows(*group->find("values"), document.source);
                for (std::size_t i = 0; i < table.index_1.size(); ++i)
                    for (std::size_t j = 0; j < table.index_2.size(); ++j)
                        table.samples[{table.index_1[i], table.index_2[j]}][kind] = rows.at(i).at(j);
                return table;
            }
    }
    throw Error("the committed sample has no " + cell_name + " timing related to " + related_pin);
}

AnchorTable committed_inverter_table(TableKind kind)
{
    return committed_table("sky130_fd_sc_hd__clkinv_8", "A", kind);
}

// parameters by hand from a temperature model row of devices.csv
struct Hand {
    double vth = 0, k = 0, alpha = 0, slope = 0;  // V, A/V^alpha, -, V/decade

    double current(double gate) const
    {
        const double join = vth + 0.1;
        if (gate >= join)
            return k * std::pow(gate - vth, alpha);
        return k * std::pow(0.1, alpha) * std::pow(10.0, (gate - join) / slope);
    }
};

// least-squares line through the three grid temperatures, read at t
double slope_at(double cold, double room, double hot, double t)
{
    const double xs[3] = {-40 - 27, 0, 125 - 27};
    const double ys[3] = {cold, room, hot};
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (int k = 0; k < 3; ++k) {
        sx += xs[k];
        sy += ys[k];
        sxx += xs[k] * xs[k];
        sxy += xs[k] * ys[k];
    }
    const double b = (3 * sxy - sx * sy) / (3 * sxx - sx * sx);
    const double a = (sy - b * sx) / 3;
    return (a + b * (t - 27)) / 1000;
}

double kelvin_ratio(double t)
{
    return (t + 273.15) / 300.15;
}

// the switching threshold by bisection on the log of the current ratio
double hand_vm(const Hand& n, double n_strength, const Hand& p, double p_strength, double vdd)
{
    double low = 0, high = vdd;
    for (int k = 0; k < 200; ++k) {
        const double vin = (low + high) / 2;
        if (n_strength * n.current(vin) < p_strength * p.current(vdd - vin))
            low = vin;
        else
            high = vin;
    }
    return (low + high) / 2;
}

struct HandTerms {
    double model = 0;
    double load = 0;  // V / I, ns per pF
};

// one entry of the table model by hand, in ns
HandTerms hand_model(const predict::TableFit& fit, bool input_rises, const Hand& driving, double driving_strength,
                     const Hand& n, const Hand& p, double vdd, double slew, double load)
{
    const double ramp = slew / 0.6;
    const double vm = hand_vm(n, 8, p, 12, vdd);
    const double share = vm / vdd - 0.5;
    const double threshold = (input_rises ? share : -share) * ramp;
    const double on = 1e3 * driving_strength * driving.k * std::pow(vdd - driving.vth, driving.alpha);
    const double at_vm = 1e3 * 8 * n.current(vm);
    const double c = load + fit.c0;
    const double slope = fit.p * slew * (0.5 - (1 - driving.vth / vdd) / (1 + driving.alpha));
    const double crossover = fit.x * std::sqrt(c * ramp * vdd / at_vm);
    return {threshold + slope + crossover + fit.q * c * vdd / on, vdd / on};
}

// the kit's fourth slew and fourth load of clkinv_8
constexpr double fourth_slew = 0.122474;
constexpr double fourth_load = 0.0262825;

// a device by hand from the temperature model columns of its row, and the three subthreshold slopes
Hand hand_device(double t, double vth_27, double vth_per_k, double k_27, double m, double alpha_27, double alpha_per_k,
                 double cold, double room, double hot)
{
    return {vth_27 + vth_per_k * (t - 27), k_27 * std::pow(kelvin_ratio(t), -m), alpha_27 + alpha_per_k * (t - 27),
            slope_at(cold, room, hot, t)};
}

// the same for the square law, whose alpha is two
Hand hand_square(double t, double k_27, double m, double vth_27, double vth_per_k, double cold, double room, double hot)
{
    return {vth_27 + vth_per_k * (t - 27), k_27 * std::pow(kelvin_ratio(t), -m), 2, slope_at(cold, room, hot, t)};
}

}

// The rows are those of tests/cases/predict/devices.csv: pfet_01v8_hvt 1/0.15 and nfet_01v8 0.42/0.15 at tt 1.80 V
// and ss 1.62 V. Only p, x, q and c0 come from the product's fit.
TEST(PredictHand, AlphaCellRiseOfClkinv8FromTheHvtRow)
{
    const auto anchor_table = committed_inverter_table(TableKind::cell_rise);
    const auto table = study::predict_table(
        device_case(), predict::Method::alpha, cell::Condition::parse("tt_1v80_27c"),
        cell::Condition::parse("ss_1v62_125c"), inverter_drive(), inverter_group(), TableKind::cell_rise,
        kit_thresholds(), anchor_table.samples, anchor_table.index_1, anchor_table.index_2);
    ASSERT_TRUE(table.outside.empty()) << table.outside;
    const double product
        = predict::predict_entry(table.shape, table.fit, table.anchor, table.at, fourth_slew, fourth_load).total();

    const Hand p_anchor
        = hand_device(27, 0.887331, -0.00188899, 0.000152152, 0.474024, 1.3619, 0.000423926, 68.63, 83.05, 107.6);
    const Hand p_at
        = hand_device(125, 0.949057, -0.00186366, 0.000138431, 0.579086, 1.49376, 0.000356423, 69.31, 82.81, 106.5);
    const Hand n_anchor
        = hand_device(27, 0.77056, -0.000778611, 0.000179392, 0.637652, 1.13369, 0.000542622, 67.61, 86.6, 114.6);
    const Hand n_at
        = hand_device(125, 0.830782, -0.000808995, 0.000148205, 0.719091, 1.18667, 0.00064386, 59.78, 76.14, 100.5);

    // a rising output follows a falling input; twelve pull-up devices drive it
    const double direct = anchor_table.samples.at({fourth_slew, fourth_load})[TableKind::cell_rise];
    const auto anchor = hand_model(table.fit, false, p_anchor, 12, n_anchor, p_anchor, 1.80, fourth_slew, fourth_load);
    const auto at = hand_model(table.fit, false, p_at, 12, n_at, p_at, 1.62, fourth_slew, fourth_load);
    const double hand = at.model + (direct - anchor.model) * at.load / anchor.load;
    EXPECT_NEAR(product, hand, 1e-6) << "product " << product << " ns, hand " << hand << " ns";
    std::cout << "clkinv_8 cell_rise at ss_1v62_125c, " << fourth_slew << " ns, " << fourth_load
              << " pF: " << 1000 * hand << " ps by hand, " << 1000 * product << " ps by the product\n";
}

TEST(PredictHand, SquareCellFallOfClkinv8FromTheNfetRow)
{
    const auto anchor_table = committed_inverter_table(TableKind::cell_fall);
    const auto table = study::predict_table(
        device_case(), predict::Method::square, cell::Condition::parse("tt_1v80_27c"),
        cell::Condition::parse("ss_1v62_125c"), inverter_drive(), inverter_group(), TableKind::cell_fall,
        kit_thresholds(), anchor_table.samples, anchor_table.index_1, anchor_table.index_2);
    ASSERT_TRUE(table.outside.empty()) << table.outside;
    const double product
        = predict::predict_entry(table.shape, table.fit, table.anchor, table.at, fourth_slew, fourth_load).total();

    // square_k_27, square_k_m, square_vth_27 and square_vth_per_k of the same rows
    const Hand p_anchor = hand_square(27, 0.000147022, 0.852174, 0.743807, -0.00205623, 68.63, 83.05, 107.6);
    const Hand p_at = hand_square(125, 0.000137571, 0.906629, 0.844402, -0.00199535, 69.31, 82.81, 106.5);
    const Hand n_anchor = hand_square(27, 0.000194063, 0.568805, 0.588207, -0.00056298, 67.61, 86.6, 114.6);
    const Hand n_at = hand_square(125, 0.000157688, 0.748888, 0.659631, -0.000649807, 59.78, 76.14, 100.5);

    // a falling output follows a rising input; eight pull-down devices drive it
    const double direct = anchor_table.samples.at({fourth_slew, fourth_load})[TableKind::cell_fall];
    const auto anchor = hand_model(table.fit, true, n_anchor, 8, n_anchor, p_anchor, 1.80, fourth_slew, fourth_load);
    const auto at = hand_model(table.fit, true, n_at, 8, n_at, p_at, 1.62, fourth_slew, fourth_load);
    const double hand = at.model + (direct - anchor.model) * at.load / anchor.load;
    EXPECT_NEAR(product, hand, 1e-6) << "product " << product << " ns, hand " << hand << " ns";
}

namespace {

predict::Operating operating(double vdd, double v, double alpha, double current, double vm, double crossover)
{
    return {vdd, v, alpha, current, vm, crossover};
}

predict::TableShape fall_delay()
{
    predict::TableShape shape;
    shape.delay = true;
    shape.input_rises = true;
    shape.input_threshold = 0.5;
    shape.ramp_per_slew = 1 / 0.6;
    return shape;
}

// a table made by the model itself, with entries that cross zero at slow ramps
std::vector<predict::Sample> model_table(const predict::TableShape& shape, const predict::TableFit& fit,
                                         const predict::Operating& at)
{
    std::vector<predict::Sample> entries;
    for (double slew : {0.01, 0.1, 0.5, 1.0, 1.5})
        for (double load : {0.0005, 0.005, 0.05, 0.2})
            entries.push_back({slew, load, predict::model_terms(shape, fit, at, slew, load).total()});
    return entries;
}

study::EntryError entry(double direct, double predicted, bool midpoint = false)
{
    study::EntryError e;
    e.method = "alpha";
    e.condition = "ss_1v62_125c";
    e.cell = "clkinv_8";
    e.arc = "Y_A_neg";
    e.table = TableKind::cell_fall;
    e.slew = 1.5;
    e.load = 0.0005;
    e.direct = direct;
    e.predicted = predicted;
    e.midpoint = midpoint;
    return e;
}

study::Config ledger_config()
{
    study::Config config;
    config.anchor = "tt_1v80_27c";
    config.conditions = {"tt_1v80_27c", "ss_1v62_125c"};
    config.cells = {"sky130_fd_sc_hd__clkinv_8"};
    return config;
}

// sign-off judges both methods' libraries at ss_1v62_125c in these cases
const study::JudgedConditions judged_at_ss{{"alpha", {"ss_1v62_125c"}}, {"square", {"ss_1v62_125c"}}};

// the sign-off row of the square-law library, whose method these cases leave without an arc
const std::string square_present = "square:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present  left out\n";

study::ArcVerdict verdict(bool admitted, double predicted)
{
    study::ArcVerdict v;
    v.method = "alpha";
    v.condition = "ss_1v62_125c";
    v.cell = "clkinv_8";
    v.arc = "Y_A_neg";
    v.admitted = admitted;
    v.worst = entry(0.1123, predicted);
    v.entries = 1;
    return v;
}

cell::TimingGroup group_of(const std::string& output, const std::string& input, const std::string& sense)
{
    cell::TimingGroup group;
    group.output = output;
    group.input = input;
    group.sense = sense;
    return group;
}

cell::SideState state_of(std::map<std::string, bool> levels)
{
    cell::SideState state;
    state.levels = std::move(levels);
    return state;
}

}

TEST(PredictModel, FitOverFewerEntriesThanParametersFails)
{
    const auto at = operating(1.8, 0.43, 1.13, 1.5, 0.83, 0.04);
    const std::vector<predict::Sample> three{{0.01, 0.001, 0.012}, {0.1, 0.01, 0.03}, {1.5, 0.1, 0.2}};
    EXPECT_TRUE(has(error_of([&] { predict::fit_table(fall_delay(), at, three); }), "4 parameters"));
    auto four = three;
    four.push_back({0.5, 0.05, 0.1});
    EXPECT_NO_THROW(predict::fit_table(fall_delay(), at, four));
}

// design review row 3: the table crosses zero with the slew, and the prediction follows its sign
TEST(PredictModel, FitRecoversAModelTableThatCrossesZero)
{
    const auto anchor = operating(1.8, 0.43, 1.13, 1.5, 0.78, 0.04);
    const auto at = operating(1.62, 0.46, 1.25, 0.8, 0.85, 0.016);
    const predict::TableFit made{0.30, 0.05, 0.40, 0.004, 0, {}};
    const auto entries = model_table(fall_delay(), made, anchor);
    bool negative = false, positive = false;
    for (const auto& e : entries)
        (e.value < 0 ? negative : positive) = true;
    ASSERT_TRUE(negative && positive);

    const auto fit = predict::fit_table(fall_delay(), anchor, entries);
    EXPECT_NEAR(fit.p, 0.30, 1e-6);
    EXPECT_NEAR(fit.x, 0.05, 1e-6);
    EXPECT_NEAR(fit.q, 0.40, 1e-6);
    EXPECT_NEAR(fit.c0, 0.004, 1e-6);
    EXPECT_LT(fit.rms, 1e-9);

    // hand: at 1.5 ns and 0.5 fF the threshold term is (0.85 / 1.62 - 0.5) 2.5 ns = 61.73 ps, the slope term
    // 0.3 1.5 (0.5 - 0.54 / 2.25) = 117.00 ps, the crossover term 0.05 sqrt(0.0045 2.5 1.62 / 0.016) = 53.37 ps
    // and the load term 0.4 0.0045 1.62 / 0.8 = 3.645 ps
    const auto terms = predict::predict_entry(fall_delay(), fit, anchor, at, 1.5, 0.0005);
    EXPECT_NEAR(terms.threshold, (0.85 / 1.62 - 0.5) * 2.5, 1e-9);
    EXPECT_NEAR(terms.slope, 0.3 * 1.5 * (0.5 - 0.54 / 2.25), 1e-6);
    EXPECT_NEAR(terms.crossover, 0.05 * std::sqrt(0.0045 * 2.5 * 1.62 / 0.016), 1e-6);
    EXPECT_NEAR(terms.load, 0.4 * 0.0045 * 1.62 / 0.8, 1e-6);
    EXPECT_NEAR(terms.residual, 0, 1e-9);
    const double anchor_value = predict::model_terms(fall_delay(), made, anchor, 1.5, 0.0005).total();
    EXPECT_LT(anchor_value, 0);
    EXPECT_GT(terms.total(), 0);
}

TEST(PredictModel, ResidualScalingAtOneEntryByHand)
{
    const auto anchor = operating(1.8, 0.43, 1.13, 1.5, 0.78, 0.04);
    const auto at = operating(1.95, 0.40, 0.98, 2.4, 0.88, 0.2);
    predict::TableFit fit{0.3, 0.05, 0.4, 0.004, 0, {{{0.1225, 0.0263}, 0.0031}}};

    // hand: (1.95 / 2.4) / (1.8 / 1.5) = 0.8125 / 1.2 = 0.677083, so 3.1 ps becomes 2.0990 ps
    EXPECT_NEAR(predict::residual_scale(anchor, at), 0.677083333, 1e-9);
    const auto terms = predict::predict_entry(fall_delay(), fit, anchor, at, 0.1225, 0.0263);
    EXPECT_NEAR(terms.residual, 0.0020989583, 1e-10);
    EXPECT_TRUE(
        has(error_of([&] { predict::predict_entry(fall_delay(), fit, anchor, at, 0.1225, 0.03); }), "no residual"));
}

TEST(PredictStage, EqualSidesSwitchAtHalfTheSupply)
{
    const predict::Parameters device{0.6, 2e-4, 1.3, 0.09};
    EXPECT_NEAR(predict::switching_threshold(device, 1, device, 1, 1.8), 0.9, 1e-9);
}

TEST(PredictStage, AStrongerSideMovesTheThresholdItsWay)
{
    const predict::Parameters device{0.6, 2e-4, 1.3, 0.09};
    const double even = predict::switching_threshold(device, 1, device, 1, 1.8);
    EXPECT_LT(predict::switching_threshold(device, 2, device, 1, 1.8), even);
    EXPECT_GT(predict::switching_threshold(device, 1, device, 2, 1.8), even);
    const predict::Parameters weak_up{0.8, 2e-4, 1.3, 0.09};
    EXPECT_LT(predict::switching_threshold(device, 1, weak_up, 1, 1.8), even);
}

TEST(PredictStage, SubthresholdCurrentJoinsTheSaturationModel)
{
    const predict::Parameters device{0.6, 2e-4, 1.3, 0.09};
    const double join = 0.7;
    EXPECT_NEAR(device.current(join), device.saturation(join), 1e-18);
    EXPECT_NEAR(device.current(join - 0.09) / device.current(join), 0.1, 1e-9);
    EXPECT_NO_THROW(device.saturation(0.7));
    EXPECT_TRUE(has(error_of([&] { device.saturation(0.6999); }), "outside the model's range"));
}

TEST(PredictStage, SingleStageArcsOfTheKitCells)
{
    EXPECT_TRUE(predict::single_stage(kit_netlist("clkinv_8"), group_of("Y", "A", "negative_unate")));
    EXPECT_TRUE(predict::single_stage(kit_netlist("mux2i_2"), group_of("Y", "A0", "negative_unate")));
    EXPECT_FALSE(predict::single_stage(kit_netlist("mux2i_2"), group_of("Y", "S", "negative_unate")));
    EXPECT_FALSE(predict::single_stage(kit_netlist("xnor2_1"), group_of("Y", "A", "positive_unate")));
    EXPECT_FALSE(predict::single_stage(kit_netlist("fa_1"), group_of("SUM", "CIN", "positive_unate")));
}

TEST(PredictStage, DriveOfTheKitCellsByHand)
{
    // clkinv_8: eight pull-down and twelve pull-up devices in parallel
    const auto inverter = predict::stage_drive(kit_netlist("clkinv_8"), group_of("Y", "A", "negative_unate"), {});
    EXPECT_EQ(inverter.pull_down.flavour, "nfet_01v8");
    EXPECT_DOUBLE_EQ(inverter.pull_down.w, 0.42);
    EXPECT_NEAR(inverter.pull_down.strength, 8, 1e-9);
    EXPECT_EQ(inverter.pull_up.flavour, "pfet_01v8_hvt");
    EXPECT_NEAR(inverter.pull_up.strength, 12, 1e-9);

    // a21oi_1 B1 with A1 high: B1 alone pulls down, and its pull-up is in series with A2's device
    const auto b1 = predict::stage_drive(kit_netlist("a21oi_1"), group_of("Y", "B1", "negative_unate"),
                                         state_of({{"A1", true}, {"A2", false}}));
    EXPECT_NEAR(b1.pull_down.strength, 1, 1e-9);
    EXPECT_NEAR(b1.pull_up.strength, 0.5, 1e-9);

    // with both A inputs low the two pull-up devices share the series path
    const auto both = predict::stage_drive(kit_netlist("a21oi_1"), group_of("Y", "B1", "negative_unate"),
                                           state_of({{"A1", false}, {"A2", false}}));
    EXPECT_NEAR(both.pull_up.strength, 2.0 / 3.0, 1e-9);

    // mux2i_2 A0 with S low: the select inverter's output turns on the lower pull-down pair
    const auto levels = predict::net_levels(kit_netlist("mux2i_2"), {{"A1", false}, {"S", false}});
    EXPECT_TRUE(levels.at("a_27_47#"));
    const auto a0 = predict::stage_drive(kit_netlist("mux2i_2"), group_of("Y", "A0", "negative_unate"),
                                         state_of({{"A1", false}, {"S", false}}));
    EXPECT_NEAR(a0.pull_down.strength, 1, 1e-9);
    EXPECT_NEAR(a0.pull_up.strength, 1, 1e-9);
}

TEST(PredictParameters, TemperatureModelOfOneRowByHand)
{
    const auto p
        = device_case()
              .at(predict::Method::alpha, cell::Condition::parse("ss_1v62_125c"), "pfet_01v8_hvt", 1, 0.15)
              .parameters.value();
    EXPECT_NEAR(p.vth, 0.949057 - 0.00186366 * 98, 1e-9);
    EXPECT_NEAR(p.k, 0.000138431 * std::pow(398.15 / 300.15, -0.579086), 1e-15);
    EXPECT_NEAR(p.alpha, 1.49376 + 0.000356423 * 98, 1e-9);
    EXPECT_NEAR(p.slope, slope_at(69.31, 82.81, 106.5, 125), 1e-12);
    const auto square
        = device_case()
              .at(predict::Method::square, cell::Condition::parse("ss_1v62_125c"), "pfet_01v8_hvt", 1, 0.15)
              .parameters.value();
    EXPECT_NEAR(square.vth, 0.844402 - 0.00199535 * 98, 1e-9);
    EXPECT_EQ(square.alpha, 2);
}

TEST(PredictParameters, MissingFlavourFails)
{
    std::string text;
    for (const auto& line : split_lines(read_whole_file(cases / "predict/devices.csv")))
        if (line.find(",pfet_01v8_hvt,") == std::string::npos)
            text += line + "\n";
    const auto table = predict::DeviceTable::parse(text, "no_hvt.csv");
    EXPECT_TRUE(has(error_of([&] {
                        table.at(predict::Method::alpha, cell::Condition::parse("ss_1v62_125c"), "pfet_01v8_hvt", 1,
                                 0.15);
                    }),
                    "no row of pfet_01v8_hvt 1/0.15 at ss 1.62 V at -40 C"));
}

TEST(PredictParameters, MissingTemperatureFails)
{
    std::string text;
    for (const auto& line : split_lines(read_whole_file(cases / "predict/devices.csv")))
        if (line.rfind("ss,1.62,27,", 0) != 0)
            text += line + "\n";
    const auto table = predict::DeviceTable::parse(text, "no_27.csv");
    EXPECT_TRUE(has(error_of([&] {
                        table.at(predict::Method::alpha, cell::Condition::parse("ss_1v62_125c"), "nfet_01v8", 0.42,
                                 0.15);
                    }),
                    "at 27 C"));
}

TEST(PredictParameters, GarbledNumberFails)
{
    auto text = read_whole_file(cases / "predict/devices.csv");
    const auto at = text.find("0.949057");
    ASSERT_NE(at, std::string::npos);
    text.replace(at, 8, "0.94x057");
    EXPECT_TRUE(has(error_of([&] { predict::DeviceTable::parse(text, "garbled.csv"); }), "'0.94x057' is not a number"));
    EXPECT_TRUE(has(error_of([&] { predict::DeviceTable::parse("process,vdd\ntt,1.8\n", "short.csv"); }),
                    "not that of devices.csv"));
}

TEST(PredictRange, SupplyBelowThresholdAndMarginIsOutsideTheModel)
{
    // pfet_01v8_hvt at ss 1.62 V with vth_27 raised to 1.75 V: Vth(125 C) = 1.567 V, so the model starts at 1.667 V
    std::string text;
    for (auto line : split_lines(read_whole_file(cases / "predict/devices.csv"))) {
        if (line.rfind("ss,1.62,", 0) == 0 && line.find(",pfet_01v8_hvt,1,0.15,") != std::string::npos) {
            const auto at = line.find(",0.949057,");
            ASSERT_NE(at, std::string::npos);
            line.replace(at, 10, ",1.75,");
        }
        text += line + "\n";
    }
    const auto devices = predict::DeviceTable::parse(text, "high_vth.csv");
    const auto anchor_table = committed_inverter_table(TableKind::cell_rise);
    const auto table = study::predict_table(devices, predict::Method::alpha, cell::Condition::parse("tt_1v80_27c"),
                                            cell::Condition::parse("ss_1v62_125c"), inverter_drive(), inverter_group(),
                                            TableKind::cell_rise, kit_thresholds(), anchor_table.samples,
                                            anchor_table.index_1, anchor_table.index_2);
    EXPECT_TRUE(has(table.outside, "outside the model's range")) << table.outside;
    EXPECT_TRUE(table.fit.residuals.empty());

    study::ArcPrediction arc;
    arc.condition = "ss_1v62_125c";
    arc.cell = "sky130_fd_sc_hd__clkinv_8";
    arc.group = "Y_A_neg";
    arc.omission = study::Omission::outside;
    arc.reason = table.outside;
    const auto v = study::admit(arc, {});
    EXPECT_FALSE(v.admitted);
    const auto rows = study::ledger_rows(ledger_config(), {v}, judged_at_ss);
    ASSERT_FALSE(rows.empty());
    EXPECT_EQ(rows.front().key, "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg");
    EXPECT_TRUE(has(rows.front().reason, "outside the model's range"));
}

TEST(PredictAdmission, AllowanceIsTheLargerOfFivePercentAndTwoPicoseconds)
{
    EXPECT_DOUBLE_EQ(study::allowance(0.1), 0.005);
    EXPECT_DOUBLE_EQ(study::allowance(-0.1), 0.005);
    EXPECT_DOUBLE_EQ(study::allowance(-0.01), 0.002);
    EXPECT_DOUBLE_EQ(study::allowance(0.03), 0.002);
}

TEST(PredictAdmission, GridEntryAtHalfItsAllowanceIsAdmittedAndATenthOfAPicosecondPastIsNot)
{
    EXPECT_TRUE(entry(0.2, 0.205).within());
    EXPECT_FALSE(entry(0.2, 0.2051).within());
    EXPECT_TRUE(entry(0.2, 0.195).within());
    EXPECT_FALSE(entry(0.2, 0.1949).within());
    EXPECT_TRUE(entry(-0.01, -0.011).within());
    EXPECT_FALSE(entry(-0.01, -0.0111).within());
}

TEST(PredictAdmission, MidpointAtItsWholeAllowanceIsAdmittedAndATenthOfAPicosecondPastIsNot)
{
    EXPECT_TRUE(entry(0.2, 0.21, true).within());
    EXPECT_FALSE(entry(0.2, 0.2101, true).within());
    EXPECT_TRUE(entry(0.01, 0.008, true).within());
    EXPECT_FALSE(entry(0.01, 0.0079, true).within());
}

TEST(PredictAdmission, WorstEntryIsFoundInBothOrders)
{
    // 4 ps on 0.2 ns is 0.8 of its limit; 1.5 ps on 0.01 ns is 1.5 of its 1 ps limit; 6 ps at a midpoint is 0.6
    const std::vector<study::EntryError> entries{entry(0.2, 0.204), entry(0.01, 0.0115), entry(0.2, 0.206, true)};
    const std::vector<study::EntryError> reversed(entries.rbegin(), entries.rend());
    for (const auto* list : {&entries, &reversed}) {
        const auto worst = study::worst_entry(*list);
        ASSERT_TRUE(worst);
        EXPECT_DOUBLE_EQ(worst->direct, 0.01);
    }
    EXPECT_FALSE(study::worst_entry({}));
}

TEST(PredictAdmission, ErrorsCsvRowByHand)
{
    // hand: 104 - 100 ps = +4 ps against an allowance of 5 ps; -30 ps direct and -33 ps predicted is -3 ps against 2
    const auto csv = study::errors_csv({entry(0.1, 0.104), entry(-0.03, -0.033, true)});
    const auto lines = split_lines(csv);
    ASSERT_EQ(lines.size(), 3u);
    EXPECT_EQ(lines[0], "method,condition,cell,arc,table,slew_ns,load_pf,entry,direct_ns,predicted_ns,error_ns,"
                        "allowance_ns");
    EXPECT_EQ(lines[1], "alpha,ss_1v62_125c,clkinv_8,Y_A_neg,cell_fall,1.5,0.0005,grid,0.1,0.104,0.004,0.005");
    EXPECT_EQ(lines[2], "alpha,ss_1v62_125c,clkinv_8,Y_A_neg,cell_fall,1.5,0.0005,midpoint,-0.03,-0.033,-0.003,0.002");
}

TEST(PredictAdmission, AdmissionFileReadsBackAndGarbledFails)
{
    const std::vector<study::ArcVerdict> verdicts{verdict(false, 0.1201), verdict(true, 0.1124)};
    const auto back = study::read_admission_csv(study::admission_csv(verdicts), "admission.csv");
    ASSERT_EQ(back.size(), 2u);
    EXPECT_FALSE(back[0].admitted);
    EXPECT_DOUBLE_EQ(back[0].worst->predicted, 0.1201);
    EXPECT_TRUE(back[1].admitted);

    auto text = study::admission_csv(verdicts);
    text.replace(text.find("missed"), 6, "passed");
    EXPECT_TRUE(has(error_of([&] { study::read_admission_csv(text, "garbled.csv"); }), "'passed' is not a result"));
    auto wrong = study::admission_csv({verdict(true, 0.1201)});
    EXPECT_TRUE(has(error_of([&] { study::read_admission_csv(wrong, "wrong.csv"); }), "disagrees"));
    EXPECT_TRUE(has(error_of([&] { study::read_admission_csv("", "empty.csv"); }), "header"));
}

TEST(PredictLedger, RowsThatAgreePass)
{
    const auto expected = study::ledger_rows(ledger_config(), {verdict(false, 0.1201)}, judged_at_ss);
    ASSERT_EQ(expected.size(), 3u);
    EXPECT_EQ(expected[0].key, "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg");
    EXPECT_TRUE(has(expected[0].reason, "worst error +6.9% in cell_fall at 1.5 ns and 0.0005 pF"))
        << expected[0].reason;
    EXPECT_EQ(expected[1].key, "alpha:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present");
    EXPECT_EQ(expected[2].key, "square:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present");
    const std::string pending = "orvts:study  the full study is not run\n"
                                "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg  worst error +6.9% in cell_fall at 1.5 "
                                "ns and 0.0005 pF, as the last run found\n"
                                "alpha:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present  left out\n"
                                + square_present;
    const auto check = study::check_ledger(expected, pending, {"ss_1v62_125c"});
    EXPECT_TRUE(check.problems.empty()) << check.problems.front();
    EXPECT_EQ(check.matched, 3u);
}

TEST(PredictLedger, CommandEndsWithAnOrvtsErrorWhereRowsDisagree)
{
    Scratch scratch;
    auto config = ledger_config();
    config.output = "out";
    write_text(scratch.path / "out/admission.csv", study::admission_csv({verdict(false, 0.1201)}));
    for (const std::string method : {"alpha", "square"})
        write_text(scratch.path / "signoff" / (method + ".toml"),
                   "[[corner]]\nname = \"ss_1v62_125c\"\nlib = [\"out/" + method + ".lib\"]\n");
    const std::string rows = "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg  worst error +6.9% in cell_fall at 1.5 ns and "
                             "0.0005 pF\n"
                             "alpha:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present  left out\n";
    write_text(scratch.path / "signoff/pending", rows + square_present);
    ::testing::internal::CaptureStdout();
    EXPECT_EQ(study::ledger_study(config, scratch.path, false), 0);
    EXPECT_TRUE(has(::testing::internal::GetCapturedStdout(), "3 rows agree with the run, 0 disagree"));

    write_text(scratch.path / "signoff/pending", rows);
    ::testing::internal::CaptureStdout();
    const auto message = error_of([&] { study::ledger_study(config, scratch.path, false); });
    ::testing::internal::GetCapturedStdout();
    EXPECT_EQ(message, "ledger: signoff/pending and the run disagree in 1 place");
}

TEST(PredictLedger, PresentRowsOnlyWhereSignoffJudgesTheCondition)
{
    const study::JudgedConditions alpha_only{{"alpha", {"ss_1v62_125c"}}, {"square", {"ff_1v95_n40c"}}};
    const auto rows = study::ledger_rows(ledger_config(), {verdict(false, 0.1201)}, alpha_only);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].key, "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg");
    EXPECT_EQ(rows[1].key, "alpha:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present");

    // a present row that sign-off would find nothing under is a row with no miss
    const std::string pending = "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg  worst error +6.9% in cell_fall at 1.5 "
                                "ns and 0.0005 pF\n"
                                "alpha:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present  left out\n"
                                + square_present;
    const auto check = study::check_ledger(rows, pending, {"ss_1v62_125c"});
    ASSERT_EQ(check.problems.size(), 1u);
    EXPECT_TRUE(has(check.problems.front(), "a row with no miss: square:liberty:")) << check.problems.front();
    EXPECT_EQ(study::ledger_rows(ledger_config(), {verdict(false, 0.1201)}, {}).size(), 1u);
}

TEST(PredictLedger, JudgedConditionsAreTheCornersThatNameALib)
{
    Scratch scratch;
    auto config = ledger_config();
    write_text(scratch.path / "signoff/alpha.toml", "include = \"signoff/alpha.limits.toml\"\n\n[[corner]]\n"
                                                    "name = \"ss_1v62_125c\"\nlib = [\"a.lib\"]\n\n[[corner]]\n"
                                                    "name = \"ff_1v95_n40c\"\nprocess = \"ff\"\n");
    const auto judged = study::judged_conditions(config, scratch.path);
    EXPECT_EQ(judged.at("alpha"), std::set<std::string>{"ss_1v62_125c"});
    EXPECT_TRUE(judged.at("square").empty());

    write_text(scratch.path / "signoff/square.toml", "[[corner]]\nname = \"ss_1v62_125c\"\nlib = [\n");
    EXPECT_TRUE(has(error_of([&] { study::judged_conditions(config, scratch.path); }), "square.toml"));
    write_text(scratch.path / "signoff/square.toml", "[[corner]]\nlib = [\"a.lib\"]\n");
    EXPECT_TRUE(has(error_of([&] { study::judged_conditions(config, scratch.path); }), "a [[corner]] has no name"));
}

TEST(PredictLedger, ProjectsSignoffJudgesTheCiConditionsOnly)
{
    const auto judged = study::judged_conditions(study::read_config("config/ci.toml"), fs::current_path());
    const std::set<std::string> both{"ss_1v62_125c", "ff_1v95_n40c"};
    EXPECT_EQ(judged.at("alpha"), both);
    EXPECT_EQ(judged.at("square"), both);
}

TEST(PredictLedger, MissWithNoRowFails)
{
    const auto expected = study::ledger_rows(ledger_config(), {verdict(false, 0.1201)}, judged_at_ss);
    const std::string pending
        = "alpha:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present  left out\n" + square_present;
    const auto check = study::check_ledger(expected, pending, {"ss_1v62_125c"});
    ASSERT_EQ(check.problems.size(), 1u);
    EXPECT_TRUE(has(check.problems.front(), "a miss with no row: orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg"));
}

TEST(PredictLedger, RowWithNoMissFails)
{
    const auto expected = study::ledger_rows(ledger_config(), {verdict(true, 0.1124)}, judged_at_ss);
    ASSERT_EQ(expected.size(), 1u);
    const std::string pending = "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg  worst error +0.1% in cell_fall at 1.5 "
                                "ns and 0.0005 pF\n"
                                + square_present;
    const auto check = study::check_ledger(expected, pending, {"ss_1v62_125c"});
    ASSERT_EQ(check.problems.size(), 1u);
    EXPECT_TRUE(has(check.problems.front(), "a row with no miss: orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg"));
}

TEST(PredictLedger, RowWhoseFigureDiffersFails)
{
    const auto expected = study::ledger_rows(ledger_config(), {verdict(false, 0.1201)}, judged_at_ss);
    const std::string pending = "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg  worst error +7.0% in cell_fall at 1.5 "
                                "ns and 0.0005 pF\n"
                                "alpha:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present  left out\n"
                                + square_present;
    const auto check = study::check_ledger(expected, pending, {"ss_1v62_125c"});
    ASSERT_EQ(check.problems.size(), 1u);
    EXPECT_TRUE(has(check.problems.front(), "differs: the row says '+7.0 cell_fall 1.5 0.0005', the run '+6.9"));
    const std::string unreadable = "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg  about seven percent\n";
    EXPECT_TRUE(
        has(error_of([&] { study::check_ledger(expected, unreadable, {"ss_1v62_125c"}); }), "gives no worst error"));
}

TEST(PredictLedger, RowsOfConditionsNotRunAreOnlyPrinted)
{
    const std::string pending = "orvts:square:ss_1v80_125c:nor3_4/Y_A_neg  worst error -3.1% in cell_rise at 0.5 ns "
                                "and 0.01 pF\n"
                                "square:liberty:sky130_fd_sc_hd__fa_1/ff_1v62_n40c/present  left out\n";
    const auto check = study::check_ledger({}, pending, {"ss_1v62_125c"});
    EXPECT_TRUE(check.problems.empty());
    EXPECT_EQ(check.not_run.size(), 2u);
}

TEST(PredictLedger, UpdateReplacesTheRowsOfTheRunOnly)
{
    const auto expected = study::ledger_rows(ledger_config(), {verdict(false, 0.1201)}, judged_at_ss);
    const std::string pending = "orvts:study  the full study is not run\n"
                                "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A1_neg  worst error +1.0% in cell_fall at 1.5 "
                                "ns and 0.0005 pF\n"
                                "orvts:alpha:ff_1v95_n40c:clkinv_8/Y_A_neg  worst error +2.0% in cell_fall at 1.5 ns "
                                "and 0.0005 pF\n";
    const auto updated = study::update_ledger(expected, pending, {"ss_1v62_125c"});
    EXPECT_TRUE(has(updated, "orvts:study  the full study is not run\n"));
    EXPECT_FALSE(has(updated, "Y_A1_neg"));
    EXPECT_TRUE(has(updated, "orvts:alpha:ff_1v95_n40c:clkinv_8/Y_A_neg"));
    EXPECT_TRUE(study::check_ledger(expected, updated, {"ss_1v62_125c"}).problems.empty());
}

TEST(PredictStates, ModelStateIsTheSlowestAtMostEntriesInBothOrders)
{
    cell::StateSamples states;
    const std::vector<double> index_1{0.1, 0.2}, index_2{0.01, 0.02};
    for (double s : index_1)
        for (double c : index_2) {
            cell::Entry fast, slow;
            fast[TableKind::cell_rise] = 0.1;
            slow[TableKind::cell_rise] = s == 0.1 && c == 0.01 ? 0.05 : 0.2;
            states[{s, c}] = {fast, slow};
        }
    EXPECT_EQ(study::model_state(states, index_1, index_2, TableKind::cell_rise), 1u);
    for (auto& [point, entries] : states)
        std::swap(entries[0], entries[1]);
    EXPECT_EQ(study::model_state(states, index_1, index_2, TableKind::cell_rise), 0u);
}

TEST(PredictCost, DeviceDecksAgainstTheDirectTablesByHand)
{
    study::DeviceData devices;
    devices.sweep_seconds = {{{"ss", -40}, 1.0}, {{"ss", 27}, 2.0}, {{"ss", 125}, 3.0}, {{"tt", 125}, 40.0}};
    study::DirectRun direct;
    direct.costs[{"clkinv_8", "ss_1v62_125c"}] = {10, 100.0};
    direct.costs[{"a21oi_1", "ss_1v62_125c"}] = {5, 50.0};
    direct.costs[{"clkinv_8", "tt_1v80_27c"}] = {10, 999.0};

    // hand: 3 s at 125 C, 1 + 2 + 3 = 6 s over the process, 100 + 50 = 150 s of tables
    const auto cost = study::prediction_cost(devices, direct, cell::Condition::parse("ss_1v62_125c"));
    EXPECT_DOUBLE_EQ(cost.device_decks, 3.0);
    EXPECT_DOUBLE_EQ(cost.process_decks, 6.0);
    EXPECT_DOUBLE_EQ(cost.direct, 150.0);
    EXPECT_TRUE(has(error_of([&] { study::prediction_cost(devices, direct, cell::Condition::parse("ff_1v95_n40c")); }),
                    "no device deck was run at ff_1v95_n40c"));

    // hand: 3 s over 150 s is 2.00%, 6 s over 150 s is 4.00%; tables read from the cache give no share
    EXPECT_EQ(study::cost_share(cost.device_decks, cost.direct), "2.00%");
    EXPECT_EQ(study::cost_share(cost.process_decks, cost.direct), "4.00%");
    EXPECT_EQ(study::cost_share(3.0, 0), "no fresh runs");
}

TEST(PredictAdmission, SummaryCountsAndMedianByHandInBothOrders)
{
    // magnitudes 2%, 10% and 40%: the median is 10%; the 2% grid entry alone lies within half its 5 ps allowance
    const std::vector<study::EntryError> entries{entry(0.1, 0.102), entry(0.1, 0.11), entry(0.1, 0.06)};
    const std::vector<study::EntryError> reversed(entries.rbegin(), entries.rend());
    for (const auto* list : {&entries, &reversed}) {
        const auto summary = study::summarise(*list);
        EXPECT_EQ(summary.entries, 3u);
        EXPECT_EQ(summary.within, 1u);
        EXPECT_NEAR(summary.median_magnitude, 0.10, 1e-12);
    }
    auto four = entries;
    four.push_back(entry(0.1, 0.095));
    EXPECT_NEAR(study::summarise(four).median_magnitude, 0.075, 1e-12);
    EXPECT_TRUE(has(error_of([] { study::summarise({}); }), "no entries"));
}

TEST(PredictLibrary, MethodLibraryHoldsTheAdmittedArcsOnly)
{
    study::Config config;
    config.file = "config/made_up.toml";
    config.anchor = "tt_1v80_27c";
    config.cells = {"demo__inv_2", "demo__and2_1"};
    study::Setup setup;
    setup.shipped_liberty = cases / "liberty/cells.lib";
    setup.library = kit::read_shipped_liberty(setup.shipped_liberty, config.cells);
    for (const auto& cell : config.cells)
        setup.groups[cell] = cell::derive_groups(setup.library.cells.at(cell));

    // direct results with the direct value 0.1 ns in every table and 0.01 pJ of energy
    study::ResultsByCondition results;
    for (const auto& cell : config.cells) {
        auto& result = results["ss_1v62_125c"][cell];
        for (const auto& pin : cell::input_pins(setup.library.cells.at(cell)))
            result.caps.push_back({pin, 0.0021, 0.0023});
        result.leakage.states.push_back({{"A", false}});
        result.leakage.power.push_back(1.5);
        for (const auto& group : setup.groups.at(cell)) {
            result.index_1[group.id()] = group.index_1;
            result.index_2[group.id()] = group.index_2;
            for (const auto& point : cell::grid_points(group.index_1, group.index_2)) {
                cell::Entry entry;
                entry.values = {0.1, 0.1, 0.1, 0.1};
                entry.rise_energy = entry.fall_energy = 0.01;
                result.samples[group.id()][point] = entry;
            }
        }
    }

    // and2 A is admitted at 0.101 ns, and2 B and the inverter are not
    study::PredictionRun run;
    for (const auto& cell : config.cells)
        for (const auto& group : setup.groups.at(cell)) {
            study::ArcPrediction arc;
            arc.condition = "ss_1v62_125c";
            arc.cell = cell;
            arc.group = group.id();
            arc.index_1 = group.index_1;
            arc.index_2 = group.index_2;
            arc.samples = results["ss_1v62_125c"][cell].samples[group.id()];
            const bool admitted = cell == "demo__and2_1" && group.input == "A";
            for (auto& [point, entry] : arc.samples)
                entry.values = {0.101, 0.101, 0.101, 0.101};
            run.arcs.push_back(arc);
            study::ArcVerdict verdict;
            verdict.admitted = admitted;
            run.verdicts.push_back(verdict);
        }

    const auto cells = study::admitted_cells(run, predict::Method::alpha, "ss_1v62_125c", results);
    ASSERT_EQ(cells.size(), 1u);
    ASSERT_EQ(cells.count("demo__and2_1"), 1u);
    const auto library
        = study::build_library(config, setup, cell::Condition::parse("ss_1v62_125c"), cells, "alpha", {"test"});
    EXPECT_EQ(library.name, "orvts_kit_alpha_ss_1v62_125c");
    const auto document = liberty::parse_liberty(liberty::write_liberty(library), "written");
    const auto written = document.library.children("cell");
    ASSERT_EQ(written.size(), 1u);
    EXPECT_EQ(written.front()->name("written"), "demo__and2_1");
    for (const auto* pin : written.front()->children("pin")) {
        if (pin->name("written") != "X") {
            EXPECT_NEAR(liberty::number_of(*pin->find("capacitance"), "written"), 0.0022, 1e-12);
            continue;
        }
        const auto timings = pin->children("timing");
        ASSERT_EQ(timings.size(), 1u);
        EXPECT_EQ(liberty::single_value(*timings.front()->find("related_pin"), "written").text, "A");
        const auto rows
            = liberty::number_rows(*timings.front()->children("cell_rise").front()->find("values"), "written");
        EXPECT_NEAR(rows.front().front(), 0.101, 1e-12);
        const auto powers = pin->children("internal_power");
        ASSERT_EQ(powers.size(), 1u);
        EXPECT_EQ(liberty::single_value(*powers.front()->find("related_pin"), "written").text, "A");
    }
}

namespace {

// the rows of tests/cases/predict/devices.csv with one column set to a value in the rows that start with a process,
// supply and temperature prefix and name a device, as in "ss,1.62," and "nfet_01v8,0.42,0.15"
std::string device_case_with(const std::string& prefix, const std::string& device, const std::string& column,
                             const std::string& value)
{
    const auto lines = split_lines(read_whole_file(cases / "predict/devices.csv"));
    const auto header = split_fields(lines.front(), ',');
    const auto at = std::find(header.begin(), header.end(), column);
    if (at == header.end())
        throw Error("devices.csv has no column " + column);
    std::string text = lines.front() + "\n";
    for (std::size_t n = 1; n < lines.size(); ++n) {
        auto fields = split_fields(lines[n], ',');
        if (lines[n].rfind(prefix, 0) == 0 && lines[n].find("," + device + ",") != std::string::npos)
            fields[at - header.begin()] = value;
        std::string line;
        for (const auto& field : fields)
            line += (line.empty() ? "" : ",") + field;
        text += line + "\n";
    }
    return text;
}

std::string admission_header()
{
    return split_lines(study::admission_csv({})).front() + "\n";
}

}

TEST(PredictParameters, DeviceThatStandsTwiceFailsNamingBothLines)
{
    const auto text = read_whole_file(cases / "predict/devices.csv");
    const auto first = split_lines(text).at(1);
    ASSERT_EQ(first.rfind("tt,1.80,-40,nfet_01v8,0.42,0.15,", 0), 0u);

    // the second row writes the width another way, so the comparison is by value
    auto again = first;
    again.replace(again.find(",0.42,"), 6, ",0.420,");
    EXPECT_TRUE(has(error_of([&] { predict::DeviceTable::parse(text + again + "\n", "twice.csv"); }),
                    "twice.csv: lines 2 and 38 both hold nfet_01v8 0.42/0.15 at tt 1.80 V and -40 C"));

    // the same figures at another width are another device
    auto other = first;
    other.replace(other.find(",0.42,"), 6, ",0.43,");
    EXPECT_NO_THROW(predict::DeviceTable::parse(text + other + "\n", "other.csv"));
}

TEST(PredictParameters, ModelColumnsThatDifferBetweenTheRowsFail)
{
    // vth_per_k of the 27 C row a unit in its last digit off the other two
    const auto text = device_case_with("ss,1.62,27,", "nfet_01v8,0.42,0.15", "vth_per_k", "-0.000808996");
    const auto table = predict::DeviceTable::parse(text, "differs.csv");
    EXPECT_TRUE(has(error_of([&] {
                        table.at(predict::Method::alpha, cell::Condition::parse("ss_1v62_125c"), "nfet_01v8", 0.42,
                                 0.15);
                    }),
                    "differs.csv: the temperature model of nfet_01v8 0.42/0.15 at ss 1.62 V differs between its rows"));
    EXPECT_NO_THROW(table.at(predict::Method::alpha, cell::Condition::parse("tt_1v80_27c"), "nfet_01v8", 0.42, 0.15));
}

TEST(PredictParameters, ParametersThatAreNotPositiveFail)
{
    // at 27 C K, alpha and the slope are their 27 C columns
    const auto condition = cell::Condition::parse("ss_1v62_27c");
    const auto parameters = [&](predict::Method method, const std::string& text) {
        return predict::DeviceTable::parse(text, "edited.csv").at(method, condition, "nfet_01v8", 0.42, 0.15);
    };
    const auto edited = [](const std::string& column, const std::string& value) {
        return device_case_with("ss,1.62,", "nfet_01v8,0.42,0.15", column, value);
    };
    const auto unusable = [](predict::Method method) {
        return "edited.csv: the " + predict::method_name(method)
               + " parameters of nfet_01v8 0.42/0.15 at ss 1.62 V are unusable";
    };

    // each at zero and just above it
    EXPECT_TRUE(has(error_of([&] { parameters(predict::Method::alpha, edited("alpha_k_27", "0")); }),
                    unusable(predict::Method::alpha)));
    EXPECT_DOUBLE_EQ(parameters(predict::Method::alpha, edited("alpha_k_27", "1e-12")).parameters.value().k, 1e-12);
    EXPECT_TRUE(has(error_of([&] { parameters(predict::Method::square, edited("square_k_27", "0")); }),
                    unusable(predict::Method::square)));
    EXPECT_DOUBLE_EQ(parameters(predict::Method::square, edited("square_k_27", "1e-12")).parameters.value().k, 1e-12);
    EXPECT_NO_THROW(parameters(predict::Method::alpha, edited("square_k_27", "0")));
    EXPECT_TRUE(has(error_of([&] { parameters(predict::Method::alpha, edited("alpha_27", "0")); }),
                    unusable(predict::Method::alpha)));
    EXPECT_DOUBLE_EQ(parameters(predict::Method::alpha, edited("alpha_27", "1e-9")).parameters.value().alpha, 1e-9);
    EXPECT_TRUE(has(error_of([&] { parameters(predict::Method::alpha, edited("subthreshold_mv_dec", "0")); }),
                    unusable(predict::Method::alpha)));
    EXPECT_NEAR(parameters(predict::Method::alpha, edited("subthreshold_mv_dec", "0.001")).parameters.value().slope,
                1e-6, 1e-15);
}

TEST(PredictRange, SupplyAMillivoltEitherSideOfThresholdAndMargin)
{
    // at the anchor Vth is vth_27 itself, so the pull-up's model starts at vth_27 + 0.1 V against 1.80 V
    const auto anchor = cell::Condition::parse("tt_1v80_27c");
    for (const auto& [vth, outside] : {std::pair{"1.701", true}, std::pair{"1.699", false}}) {
        const auto devices = predict::DeviceTable::parse(
            device_case_with("tt,1.80,", "pfet_01v8_hvt,1,0.15", "vth_27", vth), "vth.csv");
        const auto rising = study::operating_point(devices, predict::Method::alpha, anchor, inverter_drive(), true);
        EXPECT_EQ(!rising.outside.empty(), outside) << "vth_27 " << vth << ": " << rising.outside;
        if (outside) {
            EXPECT_TRUE(has(rising.outside, "outside the model's range: pfet_01v8_hvt has Vth 1.701 V by method "
                                            "alpha at tt_1v80_27c, so the model starts at 1.801 V, above the supply"))
                << rising.outside;
        }

        // nfet_01v8 drives the falling output, and the pull-up's threshold leaves its range alone
        const auto falling = study::operating_point(devices, predict::Method::alpha, anchor, inverter_drive(), false);
        EXPECT_TRUE(falling.outside.empty()) << falling.outside;
        EXPECT_EQ(falling.flavour, "nfet_01v8");
    }
}

TEST(PredictStage, GateOfUnknownLevelFails)
{
    // A2 gates a pull-down device of a21oi_1's output stage and the side state leaves it out
    EXPECT_TRUE(has(error_of([] {
                        predict::stage_drive(kit_netlist("a21oi_1"), group_of("Y", "B1", "negative_unate"),
                                             state_of({{"A1", true}}));
                    }),
                    "sky130_fd_sc_hd__a21oi_1: the level of A2 at X0 is not known"));
}

TEST(PredictStage, SideWithNoConductingPathFails)
{
    // with A1 and A2 high, both pull-up devices in series with B1's are off
    EXPECT_TRUE(has(error_of([] {
                        predict::stage_drive(kit_netlist("a21oi_1"), group_of("Y", "B1", "negative_unate"),
                                             state_of({{"A1", true}, {"A2", true}}));
                    }),
                    "sky130_fd_sc_hd__a21oi_1 Y_B1_neg: no conducting path from Y to VPWR"));
}

TEST(PredictStage, InputThatGatesNoDeviceToTheRailFails)
{
    const auto netlists = kit::read_netlists(cases / "predict/stages.spice", {"demo_one_sided"});
    const auto& netlist = netlists.at("demo_one_sided");
    EXPECT_TRUE(has(error_of([&] {
                        predict::stage_drive(netlist, group_of("Y", "A", "negative_unate"), state_of({{"B", false}}));
                    }),
                    "demo_one_sided Y_A_neg: A gates no device to VPWR"));
    const auto b = predict::stage_drive(netlist, group_of("Y", "B", "negative_unate"), state_of({{"A", false}}));
    EXPECT_NEAR(b.pull_up.strength, 1, 1e-9);
}

TEST(PredictStage, FloatingAndContendedNetsFail)
{
    const auto netlists = kit::read_netlists(cases / "predict/stages.spice", {"demo_contention"});
    const auto& netlist = netlists.at("demo_contention");
    EXPECT_TRUE(has(error_of([&] { predict::net_levels(netlist, {{"A", false}, {"B", true}}); }),
                    "demo_contention: net n1 floats in switch-level evaluation"));
    EXPECT_TRUE(has(error_of([&] { predict::net_levels(netlist, {{"A", true}, {"B", false}}); }),
                    "demo_contention: net n1 is driven both ways in switch-level evaluation"));
    const auto levels = predict::net_levels(netlist, {{"A", true}, {"B", true}});
    EXPECT_FALSE(levels.at("n1"));
    EXPECT_TRUE(levels.at("Y"));
}

TEST(PredictStage, CurrentsThatDoNotCrossFailJustPastEitherEnd)
{
    // a strength ratio of r puts the crossing at an end of the supply: the pull-down's current at 0 V against the
    // pull-up's at the full supply, and the other way about
    const predict::Parameters device{0.6, 2e-4, 1.3, 0.09};
    const double r = device.current(1.8) / device.current(0);
    const std::string message = "the pull-down and pull-up currents do not cross between 0 and the supply";
    EXPECT_LT(predict::switching_threshold(device, r * (1 - 1e-6), device, 1, 1.8), 0.01);
    EXPECT_TRUE(has(error_of([&] { predict::switching_threshold(device, r * (1 + 1e-6), device, 1, 1.8); }), message));
    EXPECT_GT(predict::switching_threshold(device, 1, device, r * (1 - 1e-6), 1.8), 1.79);
    EXPECT_TRUE(has(error_of([&] { predict::switching_threshold(device, 1, device, r * (1 + 1e-6), 1.8); }), message));
}

TEST(PredictAdmission, MidpointInTheLastIntervalOfBothAxesIsTheBilinearValue)
{
    // the method's table; the last interval of both axes has the corners 0.20, 0.36, 0.50 and 0.71 ns
    const std::vector<double> index_1{0.1, 0.4, 1.2}, index_2{0.001, 0.01, 0.05};
    const double values[3][3] = {{0.02, 0.05, 0.15}, {0.07, 0.20, 0.36}, {0.30, 0.50, 0.71}};
    study::ArcPrediction arc;
    arc.condition = "ss_1v62_125c";
    arc.cell = "sky130_fd_sc_hd__clkinv_8";
    arc.group = "Y_A_neg";
    arc.index_1 = index_1;
    arc.index_2 = index_2;
    study::CellResult direct;
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j) {
            cell::Entry entry;
            for (std::size_t k = 0; k < 4; ++k)
                entry.values[k] = values[i][j] + 0.001 * k;
            arc.samples[{index_1[i], index_2[j]}] = entry;
            direct.samples["Y_A_neg"][{index_1[i], index_2[j]}] = entry;
        }
    cell::Entry centre;
    centre.values = {0.44, 0.44, 0.44, 0.44};
    direct.samples["Y_A_neg"][{0.9, 0.02}] = centre;

    // hand: 0.9 ns lies 0.625 of the way from 0.4 to 1.2 ns and 0.02 pF 0.25 of the way from 0.01 to 0.05 pF, so
    // 0.375 0.75 0.20 + 0.375 0.25 0.36 + 0.625 0.75 0.50 + 0.625 0.25 0.71 = 0.4353125 ns
    const auto entries = study::compare_arc(arc, direct);
    ASSERT_EQ(entries.size(), 40u);
    std::size_t midpoints = 0;
    for (const auto& e : entries) {
        const auto k = static_cast<std::size_t>(e.table);
        if (e.slew == 0.9) {
            ++midpoints;
            EXPECT_TRUE(e.midpoint);
            EXPECT_NEAR(e.predicted, 0.4353125 + 0.001 * k, 1e-12) << cell::table_name(e.table);
            EXPECT_DOUBLE_EQ(e.direct, 0.44);
        } else {
            EXPECT_FALSE(e.midpoint);
            EXPECT_DOUBLE_EQ(e.predicted, arc.samples.at({e.slew, e.load}).values[k]);
        }
    }
    EXPECT_EQ(midpoints, 4u);

    auto broken = arc;
    broken.samples[{0.4, 0.01}][TableKind::cell_fall] = std::nan("");
    EXPECT_TRUE(has(error_of([&] { study::compare_arc(broken, direct); }),
                    "clkinv_8 Y_A_neg cell_fall at ss_1v62_125c: a value at 0.4 ns and 0.01 pF is not finite"));
    auto unfinished = direct;
    unfinished.samples["Y_A_neg"][{0.9, 0.02}][TableKind::rise_transition] = INFINITY;
    EXPECT_TRUE(has(error_of([&] { study::compare_arc(arc, unfinished); }),
                    "rise_transition at ss_1v62_125c: a value at 0.9 ns and 0.02 pF is not finite"));
}

TEST(PredictLedger, RowThatStandsTwiceFails)
{
    const auto expected = study::ledger_rows(ledger_config(), {verdict(false, 0.1201)}, judged_at_ss);
    const std::string row = "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg  worst error +6.9% in cell_fall at 1.5 ns and "
                            "0.0005 pF\n";
    const std::string present = "alpha:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present  left out\n";
    const auto check = study::check_ledger(expected, row + present + square_present + row, {"ss_1v62_125c"});
    ASSERT_EQ(check.problems.size(), 1u);
    EXPECT_EQ(check.problems.front(), "the row orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg stands twice");
    const auto again = study::check_ledger(expected, row + present + square_present + present, {"ss_1v62_125c"});
    ASSERT_EQ(again.problems.size(), 1u);
    EXPECT_TRUE(has(again.problems.front(), "alpha:liberty:sky130_fd_sc_hd__clkinv_8/ss_1v62_125c/present stands"));
}

TEST(PredictAdmission, GarbledAdmissionRowsFailNamingTheirLine)
{
    const std::string missed = "alpha,ss_1v62_125c,clkinv_8,Y_A_neg,missed,cell_fall,1.5,0.0005,0.1123,0.1201,0,1,\n";
    const auto read = [&](const std::string& row) {
        return error_of([&] { study::read_admission_csv(admission_header() + missed + row, "admission.csv"); });
    };
    EXPECT_NO_THROW(study::read_admission_csv(admission_header() + missed, "admission.csv"));

    EXPECT_TRUE(has(read("alpha,ss_1v62_125c,clkinv_8,Y_A_neg,missed,cell_fall,1.5,0.0005,0.1123,0.1201,0,1\n"),
                    "admission.csv:3: too few fields"));
    EXPECT_TRUE(has(read("gamma,ss_1v62_125c,clkinv_8,Y_A_neg,missed,cell_fall,1.5,0.0005,0.1123,0.1201,0,1,\n"),
                    "admission.csv:3: 'gamma' is not a method"));
    EXPECT_TRUE(has(read("alpha,ss_1v62_125c,clkinv_8,Y_A_neg,outside,,,,,,,0,\n"),
                    "admission.csv:3: an arc that is outside needs its reason"));
    EXPECT_TRUE(has(read("alpha,ss_1v62_125c,mux2i_2,Y_S_neg,stages,,,,,,,0,\n"),
                    "admission.csv:3: an arc that is stages needs its reason"));
    EXPECT_TRUE(has(read("alpha,ss_1v62_125c,clkinv_8,Y_A_neg,missed,cell_fall,1.5,0.0005,0.1123,0.1201,2,1,\n"),
                    "admission.csv:3: '2' is not 0 or 1"));
    EXPECT_TRUE(has(read("alpha,ss_1v62_125c,clkinv_8,Y_A_neg,missed,cell_fall,1.5,0.0005,0.1123,0.1201,,1,\n"),
                    "admission.csv:3: '' is not 0 or 1"));
}

namespace {

const std::string stages_reason = "not predicted: S reaches Y through more than one stage";

study::Config mux_config()
{
    auto config = ledger_config();
    config.cells = {"sky130_fd_sc_hd__mux2i_2"};
    return config;
}

study::ArcVerdict stages_verdict()
{
    study::ArcVerdict v;
    v.method = "alpha";
    v.condition = "ss_1v62_125c";
    v.cell = "mux2i_2";
    v.arc = "Y_S_neg";
    v.omission = study::Omission::stages;
    v.reason = stages_reason;
    return v;
}

const std::string mux_present = "alpha:liberty:sky130_fd_sc_hd__mux2i_2/ss_1v62_125c/present  left out\n"
                                "square:liberty:sky130_fd_sc_hd__mux2i_2/ss_1v62_125c/present  left out\n";

}

TEST(PredictLedger, MultiStageArcHasItsRowWithTheWholeReasonCompared)
{
    const auto expected = study::ledger_rows(mux_config(), {stages_verdict()}, judged_at_ss);
    ASSERT_EQ(expected.size(), 3u);
    EXPECT_EQ(expected[0].key, "orvts:alpha:ss_1v62_125c:mux2i_2/Y_S_neg");
    EXPECT_EQ(expected[0].reason, stages_reason);

    const std::string row = "orvts:alpha:ss_1v62_125c:mux2i_2/Y_S_neg  " + stages_reason + "\n";
    const auto agrees = study::check_ledger(expected, row + mux_present, {"ss_1v62_125c"});
    EXPECT_TRUE(agrees.problems.empty()) << agrees.problems.front();
    EXPECT_EQ(agrees.matched, 3u);

    const auto missing = study::check_ledger(expected, mux_present, {"ss_1v62_125c"});
    ASSERT_EQ(missing.problems.size(), 1u);
    EXPECT_EQ(missing.problems.front(),
              "a miss with no row: orvts:alpha:ss_1v62_125c:mux2i_2/Y_S_neg  " + stages_reason);

    const auto other = "orvts:alpha:ss_1v62_125c:mux2i_2/Y_S_neg  not predicted: A0 reaches Y through more than one "
                       "stage\n";
    const auto differs = study::check_ledger(expected, other + mux_present, {"ss_1v62_125c"});
    ASSERT_EQ(differs.problems.size(), 1u);
    EXPECT_TRUE(has(differs.problems.front(), "the figure of orvts:alpha:ss_1v62_125c:mux2i_2/Y_S_neg differs"));

    // an arc that the run predicts and misses against a row that says it is not predicted, and the other way about
    auto predicted = verdict(false, 0.1201);
    predicted.cell = "mux2i_2";
    predicted.arc = "Y_S_neg";
    const auto now_predicted
        = study::check_ledger(study::ledger_rows(mux_config(), {predicted}, judged_at_ss), row + mux_present,
                              {"ss_1v62_125c"});
    ASSERT_EQ(now_predicted.problems.size(), 1u);
    EXPECT_TRUE(has(now_predicted.problems.front(), "the row says '" + stages_reason + "', the run '+6.9 cell_fall"));
    const auto figure = "orvts:alpha:ss_1v62_125c:mux2i_2/Y_S_neg  worst error +6.9% in cell_fall at 1.5 ns and "
                        "0.0005 pF\n";
    const auto no_longer = study::check_ledger(expected, figure + mux_present, {"ss_1v62_125c"});
    ASSERT_EQ(no_longer.problems.size(), 1u);
    EXPECT_TRUE(has(no_longer.problems.front(), "the row says '+6.9 cell_fall 1.5 0.0005', the run 'not predicted"));

    // one that the run admits leaves its row with no miss
    predicted.admitted = true;
    predicted.worst = entry(0.1123, 0.1124);
    const auto admitted = study::check_ledger(study::ledger_rows(mux_config(), {predicted}, judged_at_ss),
                                              row + "square:liberty:sky130_fd_sc_hd__mux2i_2/ss_1v62_125c/present  "
                                                    "left out\n",
                                              {"ss_1v62_125c"});
    ASSERT_EQ(admitted.problems.size(), 1u);
    EXPECT_EQ(admitted.problems.front(), "a row with no miss: orvts:alpha:ss_1v62_125c:mux2i_2/Y_S_neg");
}

TEST(PredictAdmission, MultiStageRowReadsBackAndNeedsItsReason)
{
    const auto csv = study::admission_csv({stages_verdict(), verdict(false, 0.1201)});
    const auto lines = split_lines(csv);
    ASSERT_EQ(lines.size(), 3u);
    EXPECT_EQ(lines[0].substr(lines[0].rfind(',')), ",reason");
    EXPECT_EQ(lines[1], "alpha,ss_1v62_125c,mux2i_2,Y_S_neg,stages,,,,,,,0," + stages_reason);
    const auto back = study::read_admission_csv(csv, "admission.csv");
    ASSERT_EQ(back.size(), 2u);
    EXPECT_EQ(back[0].omission, study::Omission::stages);
    EXPECT_EQ(back[0].reason, stages_reason);
    EXPECT_FALSE(back[0].admitted);
    EXPECT_FALSE(back[0].worst);
    EXPECT_EQ(back[1].omission, study::Omission::none);
    EXPECT_EQ(study::ledger_rows(mux_config(), back, judged_at_ss).front().reason, stages_reason);

    EXPECT_TRUE(has(error_of([&] {
                        study::read_admission_csv(admission_header() + "alpha,ss_1v62_125c,clkinv_8,Y_A_neg,missed,"
                                                                       "cell_fall,1.5,0.0005,0.1123,0.1201,0,1,"
                                                      + stages_reason + "\n",
                                                  "admission.csv");
                    }),
                    "admission.csv:2: an arc that is missed has no reason"));
}

namespace {

// A study of clkinv_8 and mux2i_2 from the kit's netlist and shipped Liberty, at tt_1v80_27c and ss_1v62_125c. The
// anchor's tables are those of the committed sample of the direct library, and the condition's direct tables are
// the anchor's with 0.01 pJ of energy. Side states after the first are a tenth faster than the first at every
// entry but the first, where they are twice as slow.
struct ArcsCase {
    study::Config config;
    study::Setup setup;
    study::ResultsByCondition results;
};

ArcsCase arcs_case()
{
    ArcsCase c;
    c.config.anchor = "tt_1v80_27c";
    c.config.conditions = {"tt_1v80_27c", "ss_1v62_125c"};
    c.config.cells = {"sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_2"};
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw Error("PDK_ROOT is not set");
    static const auto library
        = kit::read_shipped_liberty(study::shipped_liberty_file(root, "sky130A"), c.config.cells);
    c.setup.library = library;
    for (const auto& cell : c.config.cells) {
        c.setup.netlists[cell] = kit_netlist(study::short_name(cell));
        c.setup.groups[cell] = cell::derive_groups(c.setup.library.cells.at(cell));
    }

    // no single-stage group of the kit is positive-unate, so clkinv_8 gets one by hand to hold the input's sense
    auto& inverter = c.setup.groups.at("sky130_fd_sc_hd__clkinv_8");
    auto twin = inverter.front();
    twin.sense = "positive_unate";
    inverter.push_back(twin);

    for (const auto& cell : c.config.cells)
        for (const auto& group : c.setup.groups.at(cell)) {
            if (!study::predicted_group(c.setup.netlists.at(cell), group))
                continue;
            const auto id = group.id();
            auto& anchor = c.results["tt_1v80_27c"][cell];
            auto& direct = c.results["ss_1v62_125c"][cell];
            for (auto kind : cell::table_kinds) {
                const auto table = committed_table(cell, group.input, kind);
                anchor.index_1[id] = direct.index_1[id] = table.index_1;
                anchor.index_2[id] = direct.index_2[id] = table.index_2;
                for (const auto& [point, entry] : table.samples) {
                    anchor.samples[id][point][kind] = entry[kind];
                    direct.samples[id][point][kind] = entry[kind];
                    direct.samples[id][point].rise_energy = direct.samples[id][point].fall_energy = 0.01;
                    auto& states = anchor.states[id][point];
                    states.resize(group.states.size());
                    const bool first = point == cell::GridPoint{table.index_1.front(), table.index_2.front()};
                    states[0][kind] = entry[kind];
                    for (std::size_t s = 1; s < states.size(); ++s)
                        states[s][kind] = (first ? 2.0 : 0.9) * entry[kind];
                }
            }
        }
    return c;
}

const study::ArcPrediction& arc_of(const std::vector<study::ArcPrediction>& arcs, predict::Method method,
                                   const std::string& group)
{
    for (const auto& arc : arcs)
        if (arc.method == method && arc.group == group)
            return arc;
    throw Error("no prediction of " + group + " by " + predict::method_name(method));
}

}

TEST(PredictArcs, EveryGroupOfEveryCellMethodAndConditionHasAnArc)
{
    const auto c = arcs_case();
    const auto arcs = study::predict_arcs(c.config, c.setup, device_case(), c.results);

    // clkinv_8 Y_A_neg and its twin Y_A_pos, and the four groups of mux2i_2, by both methods at ss_1v62_125c
    ASSERT_EQ(arcs.size(), 12u);
    for (auto method : predict::methods)
        for (const auto& cell : c.config.cells)
            for (const auto& group : c.setup.groups.at(cell)) {
                const auto& arc = arc_of(arcs, method, group.id());
                EXPECT_EQ(arc.condition, "ss_1v62_125c");
                EXPECT_EQ(arc.cell, cell);
                if (group.input == "S") {
                    EXPECT_EQ(arc.omission, study::Omission::stages) << group.id();
                    EXPECT_EQ(arc.reason, stages_reason);
                    EXPECT_TRUE(arc.tables.empty());
                    EXPECT_TRUE(arc.samples.empty());
                    continue;
                }
                EXPECT_EQ(arc.omission, study::Omission::none) << group.id() << ": " << arc.reason;
                EXPECT_TRUE(arc.reason.empty());
                EXPECT_EQ(arc.tables.size(), 4u);
                EXPECT_EQ(arc.samples.size(), arc.index_1.size() * arc.index_2.size());
            }
    std::size_t stages = 0;
    for (const auto& arc : arcs)
        stages += arc.omission == study::Omission::stages ? 1 : 0;
    EXPECT_EQ(stages, 4u);
}

TEST(PredictArcs, InputSenseFollowsTheGroupsUnateness)
{
    const auto c = arcs_case();
    const auto arcs = study::predict_arcs(c.config, c.setup, device_case(), c.results);
    for (auto method : predict::methods) {
        // a negative-unate output rises as its input falls, a positive-unate one as its input rises
        for (const auto& [group, rising_input_rises] : {std::pair{"Y_A_neg", false}, std::pair{"Y_A_pos", true}}) {
            const auto& arc = arc_of(arcs, method, group);
            ASSERT_EQ(arc.tables.size(), 4u);
            for (const auto& table : arc.tables) {
                const bool output_rises
                    = table.kind == TableKind::cell_rise || table.kind == TableKind::rise_transition;
                EXPECT_EQ(table.shape.input_rises, output_rises == rising_input_rises)
                    << group << " " << cell::table_name(table.kind);
            }
        }

        // the sense moves the threshold term of the delay tables alone
        const auto& negative = arc_of(arcs, method, "Y_A_neg");
        const auto& positive = arc_of(arcs, method, "Y_A_pos");
        const cell::GridPoint slow{1.5, negative.index_2.front()};
        EXPECT_NE(negative.samples.at(slow)[TableKind::cell_fall], positive.samples.at(slow)[TableKind::cell_fall]);
        EXPECT_DOUBLE_EQ(negative.samples.at(slow)[TableKind::fall_transition],
                         positive.samples.at(slow)[TableKind::fall_transition]);
    }
}

TEST(PredictArcs, ModelStateIsTheSlowestAtMostEntriesInBothOrders)
{
    auto c = arcs_case();
    const auto& group = c.setup.groups.at("sky130_fd_sc_hd__mux2i_2").front();
    ASSERT_EQ(group.id(), "Y_A0_neg");
    ASSERT_EQ(group.states.size(), 2u);
    ASSERT_NE(group.states[0].label(), group.states[1].label());
    for (std::size_t order = 0; order < 2; ++order) {
        const auto arcs = study::predict_arcs(c.config, c.setup, device_case(), c.results);
        for (auto method : predict::methods) {
            const auto& arc = arc_of(arcs, method, "Y_A0_neg");
            ASSERT_EQ(arc.tables.size(), 4u);
            for (const auto& table : arc.tables)
                EXPECT_EQ(table.state, group.states[order].label()) << cell::table_name(table.kind);
        }
        for (auto& [point, states] : c.results.at("tt_1v80_27c").at("sky130_fd_sc_hd__mux2i_2").states.at("Y_A0_neg"))
            std::swap(states[0], states[1]);
    }
}

TEST(PredictArcs, PredictAndAdmitJudgesEachArcAgainstTheConditionsTables)
{
    auto c = arcs_case();
    const auto arcs = study::predict_arcs(c.config, c.setup, device_case(), c.results);

    // the condition's tables become the alpha prediction, exactly for clkinv_8 Y_A_neg and a tenth above it for
    // mux2i_2 Y_A0_neg, with a midpoint at the bilinear value of the prediction
    const auto alpha_inverter = arc_of(arcs, predict::Method::alpha, "Y_A_neg");
    const auto alpha_mux = arc_of(arcs, predict::Method::alpha, "Y_A0_neg");
    for (const auto& [arc, scale] : {std::pair{&alpha_inverter, 1.0}, std::pair{&alpha_mux, 1.1}}) {
        auto& direct = c.results.at("ss_1v62_125c").at(arc->cell);
        auto& samples = direct.samples.at(arc->group);
        for (auto& [point, entry] : samples)
            for (auto kind : cell::table_kinds)
                entry[kind] = scale * arc->samples.at(point)[kind];
        const cell::GridPoint centre{(arc->index_1[0] + arc->index_1[1]) / 2, (arc->index_2[0] + arc->index_2[1]) / 2};
        for (auto kind : cell::table_kinds)
            samples[centre][kind]
                = scale * cell::assemble(arc->samples, arc->index_1, arc->index_2, kind).interpolate(centre.first,
                                                                                                    centre.second);
    }

    const auto run = study::predict_and_admit(c.config, c.setup, device_case(), c.results);
    ASSERT_EQ(run.arcs.size(), 12u);
    ASSERT_EQ(run.verdicts.size(), run.arcs.size());
    std::size_t compared = 0;
    for (std::size_t k = 0; k < run.arcs.size(); ++k) {
        const auto& arc = run.arcs[k];
        const auto& v = run.verdicts[k];
        EXPECT_EQ(v.method, predict::method_name(arc.method));
        EXPECT_EQ(v.cell, study::short_name(arc.cell));
        EXPECT_EQ(v.arc, arc.group);
        EXPECT_EQ(v.omission, arc.omission);
        EXPECT_EQ(v.reason, arc.reason);
        if (arc.omission == study::Omission::stages) {
            EXPECT_EQ(v.result(), "stages");
            EXPECT_EQ(v.entries, 0u);
            continue;
        }
        const auto points = c.results.at("ss_1v62_125c").at(arc.cell).samples.at(arc.group).size();
        EXPECT_EQ(v.entries, 4 * points) << arc.group;
        compared += v.entries;
    }
    EXPECT_EQ(run.errors.size(), compared);

    const auto verdict_of = [&](predict::Method method, const std::string& group) {
        for (std::size_t k = 0; k < run.arcs.size(); ++k)
            if (run.arcs[k].method == method && run.arcs[k].group == group)
                return run.verdicts[k];
        throw Error("no verdict of " + group);
    };
    const auto inverter = verdict_of(predict::Method::alpha, "Y_A_neg");
    EXPECT_TRUE(inverter.admitted);
    EXPECT_NEAR(inverter.worst->error(), 0, 1e-12);
    const auto mux = verdict_of(predict::Method::alpha, "Y_A0_neg");
    EXPECT_FALSE(mux.admitted);
    EXPECT_EQ(mux.result(), "missed");
    std::size_t midpoints = 0;
    for (const auto& e : run.errors)
        if (e.method == "alpha" && e.arc == "Y_A0_neg") {
            midpoints += e.midpoint ? 1 : 0;
            EXPECT_NEAR(e.error() / e.direct, -0.1 / 1.1, 1e-9);
        }
    EXPECT_EQ(midpoints, 4u);

    const auto cells = study::admitted_cells(run, predict::Method::alpha, "ss_1v62_125c", c.results);
    ASSERT_EQ(cells.size(), 1u);
    EXPECT_EQ(cells.begin()->first, "sky130_fd_sc_hd__clkinv_8");
    EXPECT_EQ(cells.begin()->second.samples.count("Y_A_neg"), 1u);
    EXPECT_EQ(cells.begin()->second.samples.count("Y_A_pos"), 0u);
}

// a fit that is missing at a condition

namespace {

// The alpha-power fit of pfet_01v8_hvt 1/0.15 at ss, 1.62 V and -40 C written in as missing, and with it the
// alpha-power model of that supply. The window is the one that a supply below 1.275 V would leave.
const std::string hvt_reason = "pfet_01v8_hvt 1/0.15 at ss_1v62_n40c (1.62 V): alpha power: the fit window from Vth + "
                               "0.2 V = 1.275 V to the supply holds 0 points, fewer than 5";

// tests/cases/predict/devices.csv with that fit missing, or another at the process and supply of `prefix`
std::string device_case_without_hvt_alpha(const std::string& prefix = "ss,1.62,",
                                          const std::string& reason = hvt_reason)
{
    const auto lines = split_lines(read_whole_file(cases / "predict/devices.csv"));
    const auto header = split_fields(lines.front(), ',');
    const auto column = [&](const std::string& name) {
        return static_cast<std::size_t>(std::find(header.begin(), header.end(), name) - header.begin());
    };
    std::string text = lines.front() + "\n";
    for (std::size_t n = 1; n < lines.size(); ++n) {
        auto fields = split_fields(lines[n], ',');
        if (lines[n].rfind(prefix, 0) == 0 && lines[n].find(",pfet_01v8_hvt,1,0.15,") != std::string::npos) {
            std::vector<std::string> empty{"alpha_k_27", "alpha_k_m", "alpha_27", "alpha_per_k"};
            if (fields[column("temperature")] == "-40")
                empty.insert(empty.end(), {"alpha_k", "alpha", "alpha_residual"});
            for (const auto& name : empty)
                fields.at(column(name)).clear();
            fields.at(column("reason")) = reason;
        }
        std::string line;
        for (const auto& field : fields)
            line += (line.empty() ? "" : ",") + field;
        text += line + "\n";
    }
    return text;
}

// the line of the first row that starts with prefix and names the hvt device, and the text with that row replaced
std::pair<std::size_t, std::string> with_hvt_row(const std::string& text, const std::string& prefix,
                                                 const std::function<std::string(const std::string&)>& edit)
{
    const auto lines = split_lines(text);
    std::string edited;
    std::size_t at = 0;
    for (std::size_t n = 0; n < lines.size(); ++n) {
        const bool chosen = at == 0 && lines[n].rfind(prefix, 0) == 0
                            && lines[n].find(",pfet_01v8_hvt,1,0.15,") != std::string::npos;
        if (chosen)
            at = n + 1;
        edited += (chosen ? edit(lines[n]) : lines[n]) + "\n";
    }
    return {at, edited};
}

}

TEST(PredictParameters, MissingFitIsReadBackWithItsReasonAndTheOtherMethodStays)
{
    const auto table = predict::DeviceTable::parse(device_case_without_hvt_alpha(), "missing.csv");
    const auto condition = cell::Condition::parse("ss_1v62_125c");
    const auto alpha = table.at(predict::Method::alpha, condition, "pfet_01v8_hvt", 1, 0.15);
    EXPECT_FALSE(alpha.parameters.has_value());
    EXPECT_EQ(alpha.missing, hvt_reason);

    // the square law and the other flavours keep their parameters
    const auto square = table.at(predict::Method::square, condition, "pfet_01v8_hvt", 1, 0.15);
    ASSERT_TRUE(square.parameters.has_value()) << square.missing;
    EXPECT_TRUE(square.missing.empty());
    EXPECT_NEAR(square.parameters->vth, 0.844402 - 0.00199535 * 98, 1e-9);
    EXPECT_TRUE(table.at(predict::Method::alpha, condition, "nfet_01v8", 0.42, 0.15).parameters.has_value());
    EXPECT_TRUE(table.at(predict::Method::alpha, cell::Condition::parse("tt_1v80_27c"), "pfet_01v8_hvt", 1, 0.15)
                    .parameters.has_value());
}

TEST(PredictParameters, EmptyFieldWithoutReasonReasonWithoutEmptyFieldAndGarbledNumberFailWithTheirLine)
{
    const auto text = device_case_without_hvt_alpha();

    // the 27 C row of the missing model without its reason
    const auto unreasoned = with_hvt_row(text, "ss,1.62,27,", [](const std::string& line) {
        return line.substr(0, line.find("," + hvt_reason) + 1);
    });
    EXPECT_TRUE(has(error_of([&] { predict::DeviceTable::parse(unreasoned.second, "unreasoned.csv"); }),
                    fmt::format("unreasoned.csv:{}: the row leaves alpha_k_27, alpha_k_m, alpha_27, alpha_per_k "
                                "empty and gives no reason",
                                unreasoned.first)));

    // a whole row with a reason
    const auto reasoned = with_hvt_row(text, "tt,1.80,27,", [](const std::string& line) {
        return line + "the fit window holds 0 points, fewer than 5";
    });
    EXPECT_TRUE(has(error_of([&] { predict::DeviceTable::parse(reasoned.second, "reasoned.csv"); }),
                    fmt::format("reasoned.csv:{}: the row gives the reason 'the fit window holds 0 points, fewer than "
                                "5', yet no field is empty",
                                reasoned.first)));

    // a garbled residual, which the laws do not read
    const auto garbled = with_hvt_row(text, "tt,1.80,27,", [](const std::string& line) {
        auto fields = split_fields(line, ',');
        fields.at(10) = "0.0x1";
        std::string joined;
        for (const auto& field : fields)
            joined += (joined.empty() ? "" : ",") + field;
        return joined;
    });
    EXPECT_TRUE(has(error_of([&] { predict::DeviceTable::parse(garbled.second, "garbled.csv"); }),
                    fmt::format("garbled.csv:{}: '0.0x1' is not a number", garbled.first)));

    // the old header without the reason, and a row one field short
    const auto old_header = split_lines(text).front().substr(0, split_lines(text).front().rfind(','));
    EXPECT_TRUE(has(error_of([&] { predict::DeviceTable::parse(old_header + "\n", "old.csv"); }),
                    "old.csv: the header is not that of devices.csv"));
    const auto short_row = with_hvt_row(text, "tt,1.80,27,", [](const std::string& line) {
        return line.substr(0, line.rfind(','));
    });
    EXPECT_TRUE(has(error_of([&] { predict::DeviceTable::parse(short_row.second, "short.csv"); }),
                    fmt::format("short.csv:{}: 24 fields where devices.csv has 25", short_row.first)));
}

TEST(PredictRange, FlavourWithoutALawAtTheConditionOrTheAnchorIsOutsideWithTheFitsReason)
{
    const auto anchor = cell::Condition::parse("tt_1v80_27c");
    const auto condition = cell::Condition::parse("ss_1v62_125c");
    const auto devices = predict::DeviceTable::parse(device_case_without_hvt_alpha(), "missing.csv");
    const auto expected = "outside the model's range: pfet_01v8_hvt 1/0.15 has no law by method alpha at ss_1v62_125c "
                          "(1.62 V), as a fit is missing: "
                          + hvt_reason;
    const auto table = [&](const predict::DeviceTable& table, predict::Method method, TableKind kind) {
        const auto anchor_table = committed_inverter_table(kind);
        return study::predict_table(table, method, anchor, condition, inverter_drive(), inverter_group(), kind,
                                    kit_thresholds(), anchor_table.samples, anchor_table.index_1,
                                    anchor_table.index_2);
    };

    // the rising output, which the hvt device drives, and the falling one, whose switching threshold needs it
    for (auto kind : {TableKind::cell_rise, TableKind::cell_fall}) {
        const auto alpha = table(devices, predict::Method::alpha, kind);
        EXPECT_EQ(alpha.outside, expected) << cell::table_name(kind);
        EXPECT_TRUE(alpha.fit.residuals.empty());
        const auto square = table(devices, predict::Method::square, kind);
        EXPECT_TRUE(square.outside.empty()) << square.outside;
    }

    // the verdict and its ledger row carry the reason whole
    study::ArcPrediction arc;
    arc.condition = "ss_1v62_125c";
    arc.cell = "sky130_fd_sc_hd__clkinv_8";
    arc.group = "Y_A_neg";
    arc.omission = study::Omission::outside;
    arc.reason = table(devices, predict::Method::alpha, TableKind::cell_rise).outside;
    const auto v = study::admit(arc, {});
    EXPECT_FALSE(v.admitted);
    EXPECT_EQ(v.result(), "outside");
    const auto rows = study::ledger_rows(ledger_config(), {v}, judged_at_ss);
    ASSERT_FALSE(rows.empty());
    EXPECT_EQ(rows.front().key, "orvts:alpha:ss_1v62_125c:clkinv_8/Y_A_neg");
    EXPECT_EQ(rows.front().reason, expected);

    // missing at the anchor
    const std::string anchor_reason = "pfet_01v8_hvt 1/0.15 at tt_1v80_n40c (1.80 V): alpha power: the fit window "
                                      "from Vth + 0.2 V = 1.216 V to the supply holds 0 points, fewer than 5";
    const auto at_anchor
        = predict::DeviceTable::parse(device_case_without_hvt_alpha("tt,1.80,", anchor_reason), "anchor.csv");
    EXPECT_EQ(table(at_anchor, predict::Method::alpha, TableKind::cell_fall).outside,
              "outside the model's range: pfet_01v8_hvt 1/0.15 has no law by method alpha at tt_1v80_27c (1.80 V), "
              "as a fit is missing: "
                  + anchor_reason);
}
