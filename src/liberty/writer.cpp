#include "liberty/writer.h"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <string>
#include <utility>

#include "common/error.h"

namespace orvts::liberty {

namespace {

const char* const supply_names[] = {"VPWR", "VPB", "VGND", "VNB"};

double finite(double value, const std::string& what)
{
    if (!std::isfinite(value))
        throw Error("Liberty writer: " + what + " is not finite");
    return value;
}

std::string number(double value, const std::string& what)
{
    finite(value, what);
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

// names go out unquoted, so they must be plain identifiers
const std::string& plain(const std::string& name, const std::string& what)
{
    if (name.empty())
        throw Error("Liberty writer: " + what + " has no name");
    for (char c : name) {
        bool letter = (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
        if (!letter)
            throw Error("Liberty writer: " + what + " '" + name + "' is not a plain name");
    }
    return name;
}

std::string quoted(const std::string& text, const std::string& what)
{
    if (text.empty())
        throw Error("Liberty writer: " + what + " is empty");
    if (text.find_first_of("\"\\\n") != std::string::npos)
        throw Error("Liberty writer: " + what + " holds a quote, backslash or newline");
    return "\"" + text + "\"";
}

std::string percent(double value, const std::string& what)
{
    if (!(value > 0 && value < 100))
        throw Error("Liberty writer: " + what + " must lie between 0 and 100");
    return number(value, what);
}

std::string template_name(std::size_t rows, std::size_t columns)
{
    return "del_" + std::to_string(rows) + "_" + std::to_string(columns);
}

std::string number_row(const std::vector<double>& numbers, std::size_t first, std::size_t count,
                       const std::string& what)
{
    std::string row;
    for (std::size_t k = 0; k < count; ++k) {
        if (k > 0)
            row += ", ";
        row += number(numbers[first + k], what);
    }
    return "\"" + row + "\"";
}

void check_table(const Table& table, const std::string& what)
{
    for (const std::vector<double>* index : {&table.index_1, &table.index_2}) {
        if (index->size() < 2)
            throw Error("Liberty writer: " + what + " has an index of fewer than 2 points");
        // compared as written, since ten digits can merge two close points
        auto written = [&](std::size_t i) { return std::stod(number((*index)[i], what + " index")); };
        for (std::size_t i = 1; i < index->size(); ++i)
            if (!(written(i) > written(i - 1)))
                throw Error("Liberty writer: " + what + " index is not strictly increasing as written");
    }
    if (table.values.size() != table.index_1.size() * table.index_2.size())
        throw Error("Liberty writer: " + what + " holds " + std::to_string(table.values.size()) + " values for a "
                    + std::to_string(table.index_1.size()) + "x" + std::to_string(table.index_2.size()) + " index");
    for (double value : table.values)
        finite(value, what + " value");
}

template <typename Visit>
void each_table(const Library& library, Visit visit)
{
    for (const Cell& cell : library.cells)
        for (const OutputPin& pin : cell.outputs)
            for (const TimingArc& arc : pin.arcs) {
                std::string where = cell.name + "/" + pin.name + " from " + arc.related_pin + " ";
                visit(arc.cell_rise, where + "cell_rise");
                visit(arc.cell_fall, where + "cell_fall");
                visit(arc.rise_transition, where + "rise_transition");
                visit(arc.fall_transition, where + "fall_transition");
            }
}

template <typename Visit>
void each_power_table(const Library& library, Visit visit)
{
    for (const Cell& cell : library.cells)
        for (const OutputPin& pin : cell.outputs)
            for (const InternalPower& power : pin.power) {
                std::string where = cell.name + "/" + pin.name + " power from " + power.related_pin + " ";
                visit(power.rise_power, where + "rise_power");
                visit(power.fall_power, where + "fall_power");
            }
}

std::string power_template_name(std::size_t rows, std::size_t columns)
{
    return "power_" + std::to_string(rows) + "_" + std::to_string(columns);
}

std::string input_power_template_name(std::size_t rows)
{
    return "power_" + std::to_string(rows);
}

class Writer {
public:
    explicit Writer(const Library& library) : library_(library) { }

    std::string text()
    {
        each_table(library_, [](const Table& table, const std::string& what) { check_table(table, what); });
        each_power_table(library_, [](const Table& table, const std::string& what) { check_table(table, what); });

        out_ << "library (" << plain(library_.name, "library") << ") {\n";
        for (const std::string& comment : library_.comments) {
            if (comment.find("*/") != std::string::npos || comment.find('\n') != std::string::npos)
                throw Error("Liberty writer: comment holds '*/' or a newline: " + comment);
            line(1, "/* " + comment + " */");
        }
        header();
        for (const Cell& cell : library_.cells)
            write_cell(cell);
        out_ << "}\n";
        return out_.str();
    }

private:
    void line(int depth, const std::string& text) { out_ << std::string(2 * depth, ' ') << text << "\n"; }

    void simple(int depth, const std::string& name, const std::string& value)
    {
        line(depth, name + " : " + value + ";");
    }

    void header()
    {
        const LibertyHeader& header = library_.header;
        const Condition& condition = library_.condition;

        line(1, "technology (cmos);");
        simple(1, "delay_model", "table_lookup");

        // units
        simple(1, "time_unit", quoted(header.time_unit, "time_unit"));
        simple(1, "voltage_unit", quoted(header.voltage_unit, "voltage_unit"));
        simple(1, "current_unit", quoted(header.current_unit, "current_unit"));
        simple(1, "leakage_power_unit", quoted(header.leakage_power_unit, "leakage_power_unit"));
        simple(1, "pulling_resistance_unit", quoted(header.pulling_resistance_unit, "pulling_resistance_unit"));
        if (!(header.capacitive_load_scale > 0))
            throw Error("Liberty writer: capacitive_load_unit scale must be positive");
        line(1, "capacitive_load_unit (" + number(header.capacitive_load_scale, "capacitive_load_unit scale") + ", "
                    + plain(header.capacitive_load_unit, "capacitive_load_unit") + ");");

        // thresholds
        const std::pair<const char*, double> thresholds[] = {
            {"input_threshold_pct_rise", header.input_threshold_pct_rise},
            {"input_threshold_pct_fall", header.input_threshold_pct_fall},
            {"output_threshold_pct_rise", header.output_threshold_pct_rise},
            {"output_threshold_pct_fall", header.output_threshold_pct_fall},
            {"slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise},
            {"slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall},
            {"slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise},
            {"slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall},
        };
        for (const auto& [name, value] : thresholds)
            simple(1, name, percent(value, name));
        if (!(header.slew_derate_from_library > 0))
            throw Error("Liberty writer: slew_derate_from_library must be positive");
        simple(1, "slew_derate_from_library", number(header.slew_derate_from_library, "slew_derate_from_library"));

        // operating point
        const std::string& name = plain(condition.name, "operating condition");
        if (!(condition.voltage > 0))
            throw Error("Liberty writer: condition voltage must be positive");
        std::string voltage = number(condition.voltage, "condition voltage");
        std::string temperature = number(condition.temperature, "condition temperature");
        simple(1, "nom_process", "1");
        simple(1, "nom_voltage", voltage);
        simple(1, "nom_temperature", temperature);
        line(1, "operating_conditions (" + name + ") {");
        simple(2, "process", "1");
        simple(2, "voltage", voltage);
        simple(2, "temperature", temperature);
        line(1, "}");
        simple(1, "default_operating_conditions", name);
        line(1, "voltage_map (VPWR, " + voltage + ");");
        line(1, "voltage_map (VPB, " + voltage + ");");
        line(1, "voltage_map (VGND, 0);");
        line(1, "voltage_map (VNB, 0);");

        // table templates
        std::set<std::pair<std::size_t, std::size_t>> sizes;
        each_table(library_, [&sizes](const Table& table, const std::string&) {
            sizes.emplace(table.index_1.size(), table.index_2.size());
        });
        for (const auto& [rows, columns] : sizes)
            table_template("lu_table_template", template_name(rows, columns), "input_net_transition", rows, columns);
        std::set<std::pair<std::size_t, std::size_t>> power_sizes;
        each_power_table(library_, [&power_sizes](const Table& table, const std::string&) {
            power_sizes.emplace(table.index_1.size(), table.index_2.size());
        });
        for (const auto& [rows, columns] : power_sizes)
            table_template("power_lut_template", power_template_name(rows, columns), "input_transition_time", rows,
                           columns);
        std::set<std::size_t> input_sizes;
        for (const Cell& cell : library_.cells)
            for (const InputPin& pin : cell.inputs)
                if (!pin.power_index.empty())
                    input_sizes.insert(pin.power_index.size());
        for (std::size_t rows : input_sizes) {
            line(1, "power_lut_template (" + input_power_template_name(rows) + ") {");
            simple(2, "variable_1", "input_transition_time");
            line(2, "index_1 (" + placeholder(rows) + ");");
            line(1, "}");
        }
    }

    void table_template(const std::string& group, const std::string& name, const std::string& slew_variable,
                        std::size_t rows, std::size_t columns)
    {
        line(1, group + " (" + name + ") {");
        simple(2, "variable_1", slew_variable);
        simple(2, "variable_2", "total_output_net_capacitance");
        line(2, "index_1 (" + placeholder(rows) + ");");
        line(2, "index_2 (" + placeholder(columns) + ");");
        line(1, "}");
    }

    static std::string placeholder(std::size_t count)
    {
        std::string text;
        for (std::size_t k = 1; k <= count; ++k)
            text += (k > 1 ? ", " : "") + std::to_string(k);
        return "\"" + text + "\"";
    }

    void write_cell(const Cell& cell)
    {
        const std::string& name = plain(cell.name, "cell");
        if (cell.outputs.empty())
            throw Error("Liberty writer: cell " + name + " has no output pin");
        if (!(finite(cell.area, name + " area") > 0))
            throw Error("Liberty writer: cell " + name + " area must be positive");

        std::set<std::string> supplies;
        for (const PgPin& pg : cell.pg_pins) {
            bool known = false;
            for (const char* supply : supply_names)
                known = known || pg.voltage_name == supply;
            if (!known)
                throw Error("Liberty writer: cell " + name + " pg_pin " + pg.name + " names voltage '" + pg.voltage_name
                            + "', which has no voltage_map");
            if (!supplies.insert(plain(pg.name, "pg_pin of " + name)).second)
                throw Error("Liberty writer: cell " + name + " has pg_pin " + pg.name + " twice");
        }
        for (const char* rail : {"VPWR", "VGND"})
            if (supplies.count(rail) == 0)
                throw Error("Liberty writer: cell " + name + " has no pg_pin " + rail + " for its pins to relate to");

        std::set<std::string> pins;
        for (const InputPin& pin : cell.inputs)
            if (!pins.insert(plain(pin.name, "input pin of " + name)).second)
                throw Error("Liberty writer: cell " + name + " has pin " + pin.name + " twice");
        std::set<std::string> inputs = pins;
        for (const OutputPin& pin : cell.outputs)
            if (!pins.insert(plain(pin.name, "output pin of " + name)).second)
                throw Error("Liberty writer: cell " + name + " has pin " + pin.name + " twice");

        line(1, "cell (" + name + ") {");
        simple(2, "area", number(cell.area, name + " area"));
        simple(2, "cell_footprint", quoted(cell.footprint, name + " cell_footprint"));
        simple(2, "cell_leakage_power", number(cell.cell_leakage_power, name + " cell_leakage_power"));
        for (const LeakageState& state : cell.leakage) {
            line(2, "leakage_power () {");
            simple(3, "when", quoted(state.when, name + " leakage state"));
            simple(3, "value", number(state.value, name + " leakage at " + state.when));
            line(2, "}");
        }
        for (const PgPin& pg : cell.pg_pins) {
            line(2, "pg_pin (" + pg.name + ") {");
            simple(3, "pg_type", plain(pg.pg_type, name + " pg_type of " + pg.name));
            simple(3, "voltage_name", pg.voltage_name);
            line(2, "}");
        }
        for (const InputPin& pin : cell.inputs)
            write_input(name, pin);
        for (const OutputPin& pin : cell.outputs)
            write_output(name, pin, inputs);
        line(1, "}");
    }

    void write_input(const std::string& cell, const InputPin& pin)
    {
        std::string where = cell + "/" + pin.name;
        for (double capacitance : {pin.capacitance, pin.rise_capacitance, pin.fall_capacitance})
            if (finite(capacitance, where + " capacitance") < 0)
                throw Error("Liberty writer: " + where + " capacitance must not be negative");
        line(2, "pin (" + pin.name + ") {");
        simple(3, "direction", "input");
        simple(3, "capacitance", number(pin.capacitance, where + " capacitance"));
        simple(3, "rise_capacitance", number(pin.rise_capacitance, where + " rise_capacitance"));
        simple(3, "fall_capacitance", number(pin.fall_capacitance, where + " fall_capacitance"));
        if (!(pin.max_transition > 0))
            throw Error("Liberty writer: " + where + " max_transition must be positive");
        simple(3, "max_transition", number(pin.max_transition, where + " max_transition"));
        simple(3, "related_power_pin", "VPWR");
        simple(3, "related_ground_pin", "VGND");
        if (!pin.power_index.empty()) {
            const std::size_t rows = pin.power_index.size();
            if (rows < 2 || pin.rise_power.size() != rows || pin.fall_power.size() != rows)
                throw Error("Liberty writer: " + where + " input power needs two or more slews and a value at each");
            for (std::size_t k = 1; k < rows; ++k)
                if (!(pin.power_index[k] > pin.power_index[k - 1]))
                    throw Error("Liberty writer: " + where + " input power index is not strictly increasing");
            line(3, "internal_power () {");
            for (const auto& [kind, values] :
                 {std::pair<const char*, const std::vector<double>*>{"rise_power", &pin.rise_power},
                  {"fall_power", &pin.fall_power}}) {
                line(4, std::string(kind) + " (" + input_power_template_name(rows) + ") {");
                line(5, "index_1 (" + number_row(pin.power_index, 0, rows, where + " " + kind) + ");");
                line(5, "values (" + number_row(*values, 0, rows, where + " " + kind) + ");");
                line(4, "}");
            }
            line(3, "}");
        }
        line(2, "}");
    }

    void write_output(const std::string& cell, const OutputPin& pin, const std::set<std::string>& inputs)
    {
        std::string where = cell + "/" + pin.name;
        if (!(pin.max_capacitance > 0))
            throw Error("Liberty writer: " + where + " max_capacitance must be positive");
        if (!(pin.max_transition > 0))
            throw Error("Liberty writer: " + where + " max_transition must be positive");
        line(2, "pin (" + pin.name + ") {");
        simple(3, "direction", "output");
        simple(3, "function", quoted(pin.function, where + " function"));
        simple(3, "max_capacitance", number(pin.max_capacitance, where + " max_capacitance"));
        simple(3, "max_transition", number(pin.max_transition, where + " max_transition"));
        simple(3, "related_power_pin", "VPWR");
        simple(3, "related_ground_pin", "VGND");
        for (const TimingArc& arc : pin.arcs) {
            if (inputs.count(arc.related_pin) == 0)
                throw Error("Liberty writer: " + where + " has an arc from '" + arc.related_pin
                            + "', which is not an input pin of the cell");
            if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate"
                && arc.timing_sense != "non_unate")
                throw Error("Liberty writer: " + where + " arc from " + arc.related_pin + " has timing_sense '"
                            + arc.timing_sense + "'");
            line(3, "timing () {");
            simple(4, "related_pin", quoted(arc.related_pin, where + " related_pin"));
            simple(4, "timing_sense", arc.timing_sense);
            simple(4, "timing_type", "combinational");
            write_table("cell_rise", arc.cell_rise);
            write_table("cell_fall", arc.cell_fall);
            write_table("rise_transition", arc.rise_transition);
            write_table("fall_transition", arc.fall_transition);
            line(3, "}");
        }
        for (const InternalPower& power : pin.power) {
            if (inputs.count(power.related_pin) == 0)
                throw Error("Liberty writer: " + where + " has internal power from '" + power.related_pin
                            + "', which is not an input pin of the cell");
            line(3, "internal_power () {");
            simple(4, "related_pin", quoted(power.related_pin, where + " related_pin"));
            if (!power.when.empty())
                simple(4, "when", quoted(power.when, where + " when"));
            write_table("rise_power", power.rise_power, power_template_name);
            write_table("fall_power", power.fall_power, power_template_name);
            line(3, "}");
        }
        line(2, "}");
    }

    void write_table(const std::string& kind, const Table& table,
                     std::string (*name_of)(std::size_t, std::size_t) = template_name)
    {
        std::size_t rows = table.index_1.size();
        std::size_t columns = table.index_2.size();
        line(4, kind + " (" + name_of(rows, columns) + ") {");
        line(5, "index_1 (" + number_row(table.index_1, 0, rows, kind) + ");");
        line(5, "index_2 (" + number_row(table.index_2, 0, columns, kind) + ");");
        for (std::size_t i = 0; i < rows; ++i) {
            std::string row = number_row(table.values, i * columns, columns, kind);
            bool first = i == 0;
            bool last = i + 1 == rows;
            line(first ? 5 : 6, std::string(first ? "values (" : "") + row + (last ? ");" : ", \\"));
        }
        line(4, "}");
    }

    const Library& library_;
    std::ostringstream out_;
};

}

std::string write_liberty(const Library& library)
{
    return Writer(library).text();
}

}
