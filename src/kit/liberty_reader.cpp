#include "kit/liberty_reader.h"

#include <set>

#include "common/error.h"
#include "liberty/parser.h"

namespace orvts::kit {

namespace {

using liberty::Attribute;
using liberty::fail_at;
using liberty::Group;

const std::set<std::string, std::less<>> numeric_attributes = {
    "area",           "capacitance",    "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance",
    "max_transition", "min_transition", "max_fanout",       "min_fanout",       "fanout_load",     "cell_leakage_power",
    "value",
};

const std::set<std::string, std::less<>> numeric_lists = {
    "index_1", "index_2", "index_3", "values", "rise_capacitance_range", "fall_capacitance_range",
};

const char* const table_names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

bool looks_numeric(const std::string& text)
{
    if (text.empty())
        return false;
    char first = text.front();
    return (first >= '0' && first <= '9') || first == '.' || first == '-' || first == '+';
}

// every number inside a cell must read as one, whether it is kept or not
void check_numbers(const Group& group, const std::string& source)
{
    for (const Attribute& attribute : group.attributes) {
        if (numeric_lists.count(attribute.name) > 0) {
            liberty::number_list(attribute, source);
        } else if (numeric_attributes.count(attribute.name) > 0) {
            liberty::number_of(attribute, source);
        } else if (!attribute.complex && !attribute.values.front().quoted
                   && looks_numeric(attribute.values.front().text)) {
            liberty::number_of(attribute, source);
        }
    }
    for (const Group& child : group.groups)
        check_numbers(child, source);
}

const Attribute& required(const Group& group, const std::string& name, const std::string& source)
{
    const Attribute* attribute = group.find(name);
    if (attribute == nullptr)
        fail_at(source, group.line,
                group.type + (group.args.empty() ? "" : " '" + group.args.front().text + "'") + " has no attribute '"
                    + name + "'");
    return *attribute;
}

std::string text_of(const Group& group, const std::string& name, const std::string& source)
{
    const Attribute& attribute = required(group, name, source);
    if (attribute.complex)
        fail_at(source, attribute.line, "attribute '" + name + "' must be simple");
    const std::string& text = liberty::single_value(attribute, source).text;
    if (text.empty())
        fail_at(source, attribute.line, "attribute '" + name + "' is empty");
    return text;
}

double number_at(const Group& group, const std::string& name, const std::string& source)
{
    const Attribute& attribute = required(group, name, source);
    if (attribute.complex)
        fail_at(source, attribute.line, "attribute '" + name + "' must be simple");
    return liberty::number_of(attribute, source);
}

std::optional<double> optional_number(const Group& group, const std::string& name, const std::string& source)
{
    if (group.find(name) == nullptr)
        return std::nullopt;
    return number_at(group, name, source);
}

LibertyHeader read_header(const Group& library, const std::string& source)
{
    LibertyHeader header;
    header.library_name = library.name(source);
    header.time_unit = text_of(library, "time_unit", source);
    header.voltage_unit = text_of(library, "voltage_unit", source);
    header.current_unit = text_of(library, "current_unit", source);
    header.leakage_power_unit = text_of(library, "leakage_power_unit", source);
    header.pulling_resistance_unit = text_of(library, "pulling_resistance_unit", source);

    const Attribute& load_unit = required(library, "capacitive_load_unit", source);
    if (!load_unit.complex || load_unit.values.size() != 2 || load_unit.values[1].text.empty())
        fail_at(source, load_unit.line, "capacitive_load_unit must be (scale, unit)");
    header.capacitive_load_scale = liberty::to_number(load_unit.values[0], source, "capacitive_load_unit");
    header.capacitive_load_unit = load_unit.values[1].text;

    header.input_threshold_pct_rise = number_at(library, "input_threshold_pct_rise", source);
    header.input_threshold_pct_fall = number_at(library, "input_threshold_pct_fall", source);
    header.output_threshold_pct_rise = number_at(library, "output_threshold_pct_rise", source);
    header.output_threshold_pct_fall = number_at(library, "output_threshold_pct_fall", source);
    header.slew_lower_threshold_pct_rise = number_at(library, "slew_lower_threshold_pct_rise", source);
    header.slew_lower_threshold_pct_fall = number_at(library, "slew_lower_threshold_pct_fall", source);
    header.slew_upper_threshold_pct_rise = number_at(library, "slew_upper_threshold_pct_rise", source);
    header.slew_upper_threshold_pct_fall = number_at(library, "slew_upper_threshold_pct_fall", source);
    header.slew_derate_from_library = number_at(library, "slew_derate_from_library", source);
    header.default_max_transition = number_at(library, "default_max_transition", source);
    return header;
}

const Group& single_child(const Group& group, const std::string& type, const std::string& source)
{
    std::vector<const Group*> found = group.children(type);
    if (found.size() != 1)
        fail_at(source, group.line,
                group.type + " group holds " + std::to_string(found.size()) + " '" + type + "' groups, expected one");
    return *found.front();
}

std::vector<double> index_of(const Group& table, const std::string& name, const std::string& source)
{
    std::vector<double> index = liberty::number_list(required(table, name, source), source);
    if (index.size() < 2)
        fail_at(source, table.line, table.type + " " + name + " has fewer than 2 points");
    for (std::size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1]))
            fail_at(source, table.line, table.type + " " + name + " is not increasing");
    return index;
}

void check_values(const Group& table, std::size_t rows, std::size_t columns, const std::string& source)
{
    const Attribute& values = required(table, "values", source);
    std::vector<std::vector<double>> read = liberty::number_rows(values, source);
    if (read.size() != rows)
        fail_at(source, values.line,
                table.type + " has " + std::to_string(read.size()) + " rows for " + std::to_string(rows) + " slews");
    for (const std::vector<double>& row : read)
        if (row.size() != columns)
            fail_at(source, values.line,
                    table.type + " has a row of " + std::to_string(row.size()) + " values for "
                        + std::to_string(columns) + " loads");
}

TimingGrid read_grid(const Group& timing, const std::string& source)
{
    TimingGrid grid;
    grid.related_pin = text_of(timing, "related_pin", source);
    grid.timing_sense = text_of(timing, "timing_sense", source);

    const Group& cell_rise = single_child(timing, "cell_rise", source);
    grid.index_1 = index_of(cell_rise, "index_1", source);
    grid.index_2 = index_of(cell_rise, "index_2", source);
    for (const char* name : table_names) {
        const Group& table = single_child(timing, name, source);
        if (index_of(table, "index_1", source) != grid.index_1 || index_of(table, "index_2", source) != grid.index_2)
            fail_at(source, table.line, std::string(name) + " index differs from cell_rise of the same timing group");
        check_values(table, grid.index_1.size(), grid.index_2.size(), source);
    }
    return grid;
}

PinInfo read_pin(const Group& group, const std::string& source)
{
    PinInfo pin;
    pin.name = group.name(source);
    pin.direction = text_of(group, "direction", source);
    if (pin.direction == "output")
        pin.function = text_of(group, "function", source);
    pin.max_transition = optional_number(group, "max_transition", source);
    pin.max_capacitance = optional_number(group, "max_capacitance", source);
    if (pin.direction == "output")
        for (const Group* timing : group.children("timing"))
            pin.grids.push_back(read_grid(*timing, source));
    return pin;
}

CellInfo read_cell(const Group& group, const std::string& source)
{
    check_numbers(group, source);

    CellInfo cell;
    cell.name = group.name(source);
    cell.area = number_at(group, "area", source);
    cell.footprint = text_of(group, "cell_footprint", source);
    for (const Group* pg : group.children("pg_pin"))
        cell.pg_pins.push_back(
            PgPin{pg->name(source), text_of(*pg, "pg_type", source), text_of(*pg, "voltage_name", source)});
    for (const Group* pin : group.children("pin"))
        cell.pins.push_back(read_pin(*pin, source));
    return cell;
}

}

const PinInfo& CellInfo::pin(const std::string& pin_name) const
{
    for (const PinInfo& candidate : pins)
        if (candidate.name == pin_name)
            return candidate;
    throw Error("cell " + name + " has no pin " + pin_name);
}

ShippedLibrary read_shipped_liberty(const std::filesystem::path& file, const std::vector<std::string>& cells)
{
    liberty::Document document = liberty::read_liberty(file);
    const std::string& source = document.source;
    const Group& library = document.library;
    if (library.type != "library")
        fail_at(source, library.line, "top group is '" + library.type + "', not library");

    ShippedLibrary shipped;
    shipped.header = read_header(library, source);

    std::map<std::string, const Group*> by_name;
    for (const Group* cell : library.children("cell"))
        if (!by_name.emplace(cell->name(source), cell).second)
            fail_at(source, cell->line, "cell '" + cell->name(source) + "' appears twice");

    for (const std::string& name : cells) {
        auto found = by_name.find(name);
        if (found == by_name.end())
            throw Error(source + ": cell " + name + " is not in the library");
        shipped.cells[name] = read_cell(*found->second, source);
    }
    return shipped;
}

}
