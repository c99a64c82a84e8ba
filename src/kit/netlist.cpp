#include "kit/netlist.h"

#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <numeric>
#include <stdexcept>

namespace fs = std::filesystem;

namespace orvts::kit {

namespace {

const std::string model_prefix = "sky130_fd_pr__";

bool parse_spice_number(const std::string& text, double& value)
{
    // mantissa and exponent
    std::size_t at = 0;
    if (at < text.size() && (text[at] == '+' || text[at] == '-'))
        ++at;
    const std::size_t digits_start = at;
    while (at < text.size() && std::isdigit(static_cast<unsigned char>(text[at])))
        ++at;
    bool has_digits = at > digits_start;
    if (at < text.size() && text[at] == '.') {
        ++at;
        const std::size_t fraction_start = at;
        while (at < text.size() && std::isdigit(static_cast<unsigned char>(text[at])))
            ++at;
        has_digits = has_digits || at > fraction_start;
    }
    if (!has_digits)
        return false;
    if (at < text.size() && (text[at] == 'e' || text[at] == 'E')) {
        std::size_t exponent = at + 1;
        if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-'))
            ++exponent;
        if (exponent < text.size() && std::isdigit(static_cast<unsigned char>(text[exponent]))) {
            at = exponent;
            while (at < text.size() && std::isdigit(static_cast<unsigned char>(text[at])))
                ++at;
        }
    }
    double number = 0;
    try {
        number = std::stod(text.substr(0, at));
    } catch (const std::out_of_range&) {
        return false;
    }

    // scale suffix
    const std::string suffix = lower(text.substr(at));
    double scale = 0;
    if (suffix.empty())
        scale = 1;
    else if (suffix == "meg")
        scale = 1e6;
    else if (suffix == "k")
        scale = 1e3;
    else if (suffix == "m")
        scale = 1e-3;
    else if (suffix == "u")
        scale = 1e-6;
    else if (suffix == "n")
        scale = 1e-9;
    else if (suffix == "p")
        scale = 1e-12;
    else if (suffix == "f")
        scale = 1e-15;
    else
        return false;
    value = number * scale;
    return true;
}

struct LogicalLine {
    std::size_t number;
    std::string text;
};

class SubcktParser {
public:
    SubcktParser(const std::string& source_name, std::size_t first_line) : source_(source_name), first_line_(first_line)
    {
    }

    CellNetlist parse(const std::string& text)
    {
        CellNetlist cell;
        cell.text = text;

        bool open = false;
        bool closed = false;
        std::set<std::string> names;
        for (const auto& line : join_continuations(text)) {
            const auto words = split_words(line.text);
            const std::string word = lower(words[0]);

            if (closed)
                fail(line.number, "text after .ends: " + line.text);

            if (word == ".subckt") {
                if (open)
                    fail(line.number, "a second .subckt inside " + cell.name);
                if (words.size() < 2)
                    fail(line.number, ".subckt without a name");
                cell.name = words[1];
                cell.ports.assign(words.begin() + 2, words.end());
                open = true;
            } else if (word == ".ends") {
                if (!open)
                    fail(line.number, ".ends before .subckt");
                if (words.size() > 2 || (words.size() == 2 && words[1] != cell.name))
                    fail(line.number, ".ends does not close " + cell.name + ": " + line.text);
                closed = true;
            } else {
                if (!open)
                    fail(line.number, "device line outside .subckt: " + line.text);
                const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
                if (kind == 'x')
                    cell.devices.push_back(parse_device(line, words));
                else if (kind == 'c')
                    cell.capacitors.push_back(parse_capacitor(line, words));
                else
                    fail(line.number, "a line of an unknown form, neither a device nor a capacitor: " + line.text);
                if (!names.insert(lower(words[0])).second)
                    fail(line.number, "element " + words[0] + " appears twice");
            }
        }
        if (!open)
            throw Error(source_ + ": no .subckt");
        if (!closed)
            throw Error(source_ + ": .subckt " + cell.name + " has no .ends");

        cell.stages = find_stages(cell);
        return cell;
    }

private:
    [[noreturn]] void fail(std::size_t line, const std::string& message) const
    {
        throw Error(source_ + ":" + std::to_string(line) + ": " + message);
    }

    std::vector<LogicalLine> join_continuations(const std::string& text) const
    {
        std::vector<LogicalLine> logical;
        const auto lines = split_lines(text);
        for (std::size_t i = 0; i < lines.size(); ++i) {
            const std::size_t number = first_line_ + i;
            const auto start = lines[i].find_first_not_of(" \t");
            if (start == std::string::npos || lines[i][start] == '*')
                continue;
            if (lines[i][start] == '+') {
                if (logical.empty())
                    fail(number, "continuation with no line to continue");
                logical.back().text += " " + lines[i].substr(start + 1);
                continue;
            }
            logical.push_back({number, lines[i]});
        }
        return logical;
    }

    Device parse_device(const LogicalLine& line, const std::vector<std::string>& words) const
    {
        if (words.size() < 8)
            fail(line.number, "expected 'X<name> drain gate source bulk model w= l=', got "
                                  + std::to_string(words.size()) + " fields: " + line.text);

        Device device;
        device.name = words[0];
        device.drain = words[1];
        device.gate = words[2];
        device.source = words[3];
        device.bulk = words[4];
        device.model = words[5];

        if (device.model.compare(0, model_prefix.size(), model_prefix) != 0)
            fail(line.number, "unknown model " + device.model);
        device.flavour = device.model.substr(model_prefix.size());
        std::string base = device.flavour;
        if (base.compare(0, 8, "special_") == 0)
            base = base.substr(8);
        if (base.compare(0, 5, "nfet_") != 0 && base.compare(0, 5, "pfet_") != 0)
            fail(line.number, "model " + device.model + " is not a MOSFET");

        // The kit writes its cells for '.option scale=1e-6', so w=650000u is 0.65 and the number is already in um.
        // Magic writes w=0.65 for the same scale, and its diffusion areas and perimeters are read only to be checked.
        std::map<std::string, double> values;
        for (std::size_t i = 6; i < words.size(); ++i) {
            const auto equals = words[i].find('=');
            const std::string key = lower(words[i].substr(0, equals));
            double value = 0;
            if (equals == std::string::npos || !parse_spice_number(words[i].substr(equals + 1), value))
                fail(line.number, "cannot read '" + words[i] + "'");
            const bool geometry = key == "w" || key == "l";
            if (!geometry && key != "ad" && key != "pd" && key != "as" && key != "ps")
                fail(line.number, "expected w=, l= and at most ad=, pd=, as=, ps=, got '" + words[i] + "'");
            if ((geometry && value <= 0) || value < 0)
                fail(line.number, "cannot read '" + words[i] + "'");
            if (!values.emplace(key, value).second)
                fail(line.number, key + "= given twice");
        }
        if (!values.count("w") || !values.count("l"))
            fail(line.number, "expected w= and l= on " + device.name);
        device.w_um = values.at("w");
        device.l_um = values.at("l");
        return device;
    }

    Capacitor parse_capacitor(const LogicalLine& line, const std::vector<std::string>& words) const
    {
        if (words.size() != 4)
            fail(line.number, "expected 'C<name> net net value', got " + std::to_string(words.size()) + " fields: "
                                  + line.text);
        Capacitor capacitor{words[0], words[1], words[2], 0};
        if (!parse_spice_number(words[3], capacitor.farads) || capacitor.farads < 0)
            fail(line.number, "cannot read the capacitance '" + words[3] + "'");
        return capacitor;
    }

    static std::vector<Stage> find_stages(const CellNetlist& cell)
    {
        const auto& devices = cell.devices;

        // join devices sharing a drain or source net
        std::vector<std::size_t> parent(devices.size());
        std::iota(parent.begin(), parent.end(), 0);
        auto root = [&](std::size_t i) {
            while (parent[i] != i)
                i = parent[i] = parent[parent[i]];
            return i;
        };
        std::map<std::string, std::size_t> owner;
        for (std::size_t i = 0; i < devices.size(); ++i) {
            for (const auto* net : {&devices[i].drain, &devices[i].source}) {
                if (is_rail(*net))
                    continue;
                const auto [entry, added] = owner.emplace(*net, i);
                if (!added)
                    parent[root(i)] = root(entry->second);
            }
        }

        std::set<std::string> gates(cell.ports.begin(), cell.ports.end());
        for (const auto& device : devices)
            gates.insert(device.gate);

        // collect per component, in order of first device
        std::vector<Stage> stages;
        std::map<std::size_t, std::size_t> stage_of_root;
        for (std::size_t i = 0; i < devices.size(); ++i) {
            const auto [entry, added] = stage_of_root.emplace(root(i), stages.size());
            if (added)
                stages.emplace_back();
            stages[entry->second].devices.push_back(i);
        }
        for (auto& stage : stages) {
            std::set<std::string> inputs;
            std::set<std::string> outputs;
            for (const auto i : stage.devices) {
                inputs.insert(devices[i].gate);
                for (const auto* net : {&devices[i].drain, &devices[i].source})
                    if (!is_rail(*net) && gates.count(*net))
                        outputs.insert(*net);
            }
            stage.inputs.assign(inputs.begin(), inputs.end());
            stage.outputs.assign(outputs.begin(), outputs.end());
        }
        return stages;
    }

    std::string source_;
    std::size_t first_line_;
};

}

bool Device::is_pmos() const
{
    return flavour.compare(0, 5, "pfet_") == 0 || flavour.compare(0, 13, "special_pfet_") == 0;
}

std::set<std::string> CellNetlist::flavours() const
{
    std::set<std::string> names;
    for (const auto& device : devices)
        names.insert(device.flavour);
    return names;
}

std::map<std::string, std::set<std::pair<double, double>>> CellNetlist::geometries() const
{
    std::map<std::string, std::set<std::pair<double, double>>> sizes;
    for (const auto& device : devices)
        sizes[device.flavour].insert({device.w_um, device.l_um});
    return sizes;
}

double CellNetlist::capacitance_on(const std::string& net) const
{
    double farads = 0;
    for (const auto& capacitor : capacitors)
        if ((capacitor.first == net) != (capacitor.second == net))
            farads += capacitor.farads;
    return farads;
}

const Stage& CellNetlist::stage_driving(const std::string& net) const
{
    for (const auto& stage : stages)
        if (std::find(stage.outputs.begin(), stage.outputs.end(), net) != stage.outputs.end())
            return stage;
    throw Error(name + ": no stage drives net " + net);
}

bool is_rail(const std::string& net)
{
    return net == "VPWR" || net == "VGND" || net == "VPB" || net == "VNB";
}

CellNetlist parse_subckt(const std::string& text, const std::string& source_name)
{
    return SubcktParser(source_name, 1).parse(text);
}

std::map<std::string, CellNetlist> read_netlists(const fs::path& spice_file, const std::vector<std::string>& cells)
{
    const auto lines = split_lines(read_whole_file(spice_file));

    const std::set<std::string> wanted(cells.begin(), cells.end());
    std::map<std::string, CellNetlist> found;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const auto words = split_words(lines[i]);
        if (words.size() < 2 || lower(words[0]) != ".subckt" || !wanted.count(words[1]))
            continue;
        if (found.count(words[1]))
            throw Error(spice_file.string() + ":" + std::to_string(i + 1) + ": cell " + words[1] + " defined twice");

        // the block runs to the next .ends; a missing one is left for the parser to report
        std::string block;
        std::size_t end = i;
        for (; end < lines.size(); ++end) {
            block += lines[end] + "\n";
            const auto block_words = split_words(lines[end]);
            if (!block_words.empty() && lower(block_words[0]) == ".ends")
                break;
        }
        found.emplace(words[1], SubcktParser(spice_file.string(), i + 1).parse(block));
        i = std::min(end, lines.size());
    }

    std::string missing;
    for (const auto& name : cells)
        if (!found.count(name))
            missing += " " + name;
    if (!missing.empty())
        throw Error(spice_file.string() + ": cells not found:" + missing);
    return found;
}

CellNetlist read_extracted_netlist(const fs::path& spice_file, const std::string& cell)
{
    if (!fs::is_regular_file(spice_file))
        throw Error(spice_file.string() + ": no such netlist");
    auto netlist = SubcktParser(spice_file.string(), 1).parse(read_whole_file(spice_file));
    if (netlist.name != cell)
        throw Error(spice_file.string() + ": holds " + netlist.name + ", not " + cell);
    return netlist;
}

}
