#include "kit/extraction.h"

#include <algorithm>
#include <fmt/format.h>
#include <tuple>

#include "common/error.h"
#include "common/process.h"
#include "common/text.h"

namespace fs = std::filesystem;

namespace orvts::kit {

namespace {

std::string joined(const std::vector<std::string>& words, std::size_t from)
{
    std::string text;
    for (std::size_t i = from; i < words.size(); ++i)
        text += (text.empty() ? "" : " ") + words[i];
    return text;
}

// the lines of a program's output that a script of ours wrote for the user
std::string script_messages(const std::string& output, const std::string& script)
{
    std::string messages;
    for (const auto& line : split_lines(output))
        if (line.rfind(script + ":", 0) == 0)
            messages += (messages.empty() ? "" : "; ") + line;
    return messages;
}

// a row of netgen's pin table as "A1 against A2", without its **Mismatch** mark
std::string pin_row(const std::string& line)
{
    std::string row;
    for (const auto& side : split_fields(line, '|')) {
        auto words = split_words(side);
        words.erase(std::remove(words.begin(), words.end(), "**Mismatch**"), words.end());
        row += (row.empty() ? "" : " against ") + joined(words, 0);
    }
    return row;
}

[[noreturn]] void fail_keeping(const ExtractionPlan& plan, const std::string& reason)
{
    const auto kept = plan.failed / ("extracted_" + plan.cell);
    std::error_code error;
    fs::remove_all(kept, error);
    fs::create_directories(kept);
    for (const auto& entry : fs::directory_iterator(plan.folder, error))
        if (!error && entry.path().filename().string().rfind(plan.cell + ".", 0) == 0)
            fs::copy(entry.path(), kept / entry.path().filename(), fs::copy_options::overwrite_existing, error);
    if (error)
        throw Error(fmt::format("{}: {}; its files could not be kept in {}: {}", plan.cell, reason, kept.string(),
                                error.message()));
    throw Error(fmt::format("{}: {}; Magic's and netgen's files are kept in {}", plan.cell, reason, kept.string()));
}

}

ExtractionPlan kit_extraction_plan(const fs::path& kit_root, const std::string& kit, const std::string& cell)
{
    ExtractionPlan plan;
    plan.cell = cell;
    plan.layout = kit_root / "libs.ref/sky130_fd_sc_hd/mag" / (cell + ".mag");
    plan.schematic = kit_root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    plan.magicrc = kit_root / "libs.tech/magic" / (kit + ".magicrc");
    plan.netgen_setup = kit_root / "libs.tech/netgen" / (kit + "_setup.tcl");
    return plan;
}

std::vector<std::string> extraction_files(const std::string& cell)
{
    std::vector<std::string> files;
    for (const char* suffix : {".mag", ".ext", ".magic.spice", ".magic.log", ".spice", ".lvs", ".netgen.log"})
        files.push_back(cell + suffix);
    return files;
}

std::string ordered_netlist(const std::string& text, const std::string& source_name)
{
    // logical lines
    std::vector<std::pair<std::size_t, std::string>> lines;
    const auto physical = split_lines(text);
    for (std::size_t i = 0; i < physical.size(); ++i) {
        const auto start = physical[i].find_first_not_of(" \t");
        if (start == std::string::npos || physical[i][start] == '*')
            continue;
        if (physical[i][start] == '+' && !lines.empty())
            lines.back().second += " " + physical[i].substr(start + 1);
        else
            lines.emplace_back(i + 1, physical[i]);
    }

    std::string head;
    std::string tail;
    std::vector<std::string> devices;
    std::vector<std::tuple<std::string, std::string, std::string>> capacitors;
    for (const auto& [number, line] : lines) {
        const auto words = split_words(line);
        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
        const std::string word = lower(words[0]);
        if (word == ".subckt" && head.empty())
            head = line;
        else if (word == ".ends" && tail.empty() && !head.empty())
            tail = line;
        else if (kind == 'x' && !head.empty() && tail.empty())
            devices.push_back(joined(words, 1));
        else if (kind == 'c' && words.size() == 4 && !head.empty() && tail.empty())
            capacitors.emplace_back(std::min(words[1], words[2]), std::max(words[1], words[2]), words[3]);
        else
            throw Error(fmt::format("{}:{}: a line of an unknown form, neither a device nor a capacitor of one "
                                    ".subckt: {}",
                                    source_name, number, line));
    }
    if (head.empty() || tail.empty())
        throw Error(source_name + ": no .subckt closed by .ends");

    std::sort(devices.begin(), devices.end());
    std::sort(capacitors.begin(), capacitors.end());
    std::string ordered = "* Magic's C-only extraction " + source_name
                          + " by tcl/extract.tcl, written by orvts with its devices and capacitors in a fixed order\n"
                          + head + "\n";
    for (std::size_t i = 0; i < devices.size(); ++i)
        ordered += fmt::format("X{} {}\n", i, devices[i]);
    for (std::size_t i = 0; i < capacitors.size(); ++i)
        ordered += fmt::format("C{} {} {} {}\n", i, std::get<0>(capacitors[i]), std::get<1>(capacitors[i]),
                               std::get<2>(capacitors[i]));
    return ordered + tail + "\n";
}

std::string lvs_problem(const std::string& report)
{
    std::vector<std::string> lines;
    for (const auto& line : split_lines(report))
        lines.emplace_back(trim(line));
    std::vector<std::string> failures;

    // the comparison of the netlists
    bool unique = false;
    std::string qualified;
    for (const auto& line : lines)
        if (line == "Netlists match uniquely.")
            unique = true;
        else if (line.rfind("Netlists ", 0) == 0 && qualified.empty())
            qualified = line;
    if (!qualified.empty())
        failures.push_back("\"" + qualified + "\" where an unqualified \"Netlists match uniquely.\" is needed");
    else if (!unique)
        failures.push_back("no line \"Netlists match uniquely.\"");

    // the pin table
    std::string mismatched;
    for (const auto& line : lines)
        if (line.find("**Mismatch**") != std::string::npos)
            mismatched += (mismatched.empty() ? "" : ", ") + pin_row(line);
    if (!mismatched.empty())
        failures.push_back("pins marked **Mismatch** (" + mismatched + ")");

    // the final result, which netgen may write on the line below its label
    std::vector<std::string> verdicts;
    for (std::size_t i = 0; i < lines.size(); ++i)
        if (lines[i].rfind("Final result:", 0) == 0) {
            std::string verdict(trim(lines[i].substr(13)));
            for (std::size_t j = i + 1; verdict.empty() && j < lines.size(); ++j)
                verdict = lines[j];
            verdicts.push_back(verdict);
        }
    if (verdicts.empty())
        failures.push_back("no final result");
    for (const auto& verdict : verdicts)
        if (verdict != "Circuits match uniquely.") {
            failures.push_back("the final result \"" + verdict + "\" where \"Circuits match uniquely.\" is needed");
            break;
        }

    // netgen lists the mismatched properties below its netlist comparison, one device pair and one property a line
    std::string properties;
    for (std::size_t i = 0; i < lines.size() && properties.empty(); ++i)
        if (lines[i].rfind("Netlists match", 0) == 0 && lines[i].find("property errors") != std::string::npos)
            for (std::size_t j = i + 1; j < lines.size() && j <= i + 4 && !lines[j].empty(); ++j)
                properties += (properties.empty() ? "" : " ") + lines[j];
    for (const auto& line : lines)
        if (line.rfind("Property errors", 0) == 0) {
            failures.push_back("\"" + line + "\"" + (properties.empty() ? "" : " (" + properties + ")"));
            break;
        }

    std::string reason;
    for (const auto& failure : failures)
        reason += (reason.empty() ? "netgen: " : "; ") + failure;
    return reason;
}

void compare_with_schematic(const ExtractionPlan& plan, const fs::path& netlist)
{
    const std::string report_name = plan.cell + ".lvs";
    fs::remove(plan.folder / report_name);
    const auto run = run_program({plan.netgen, "-batch", "lvs", netlist.string() + " " + plan.cell,
                                  plan.schematic.string() + " " + plan.cell,
                                  (plan.scripts / "lvs_setup.tcl").string(), report_name},
                                 plan.folder, {{"ORVTS_NETGEN_SETUP", plan.netgen_setup.string()}});
    write_whole_file(plan.folder / (plan.cell + ".netgen.log"), run.output);
    if (run.status != 0)
        fail_keeping(plan, fmt::format("netgen ended with status {}", run.status));
    if (!fs::is_regular_file(plan.folder / report_name))
        fail_keeping(plan, "netgen wrote no report " + report_name);
    const auto problem = lvs_problem(read_whole_file(plan.folder / report_name));
    if (!problem.empty())
        fail_keeping(plan, "the extracted netlist does not match the kit's schematic uniquely (" + problem + ")");
}

CellNetlist extract_cell(const ExtractionPlan& plan)
{
    fs::create_directories(plan.folder);
    const auto raw = plan.folder / (plan.cell + ".magic.spice");
    const auto netlist = plan.folder / (plan.cell + ".spice");
    fs::remove(raw);
    fs::remove(netlist);

    // Magic writes its .ext files beside the layout it loads, which tcl/extract.tcl copies here first
    const auto run = run_program({plan.magic, "-dnull", "-noconsole", "-rcfile", plan.magicrc.string(),
                                  (plan.scripts / "extract.tcl").string()},
                                 plan.folder,
                                 {{"ORVTS_CELL", plan.cell}, {"ORVTS_LAYOUT", fs::absolute(plan.layout).string()}});
    write_whole_file(plan.folder / (plan.cell + ".magic.log"), run.output);
    const auto messages = script_messages(run.output, "extract.tcl");
    if (run.status != 0 || !messages.empty())
        fail_keeping(plan, fmt::format("Magic ended with status {}{}", run.status,
                                       messages.empty() ? "" : ": " + messages));
    if (!fs::is_regular_file(raw))
        fail_keeping(plan, "Magic wrote no netlist " + raw.filename().string());

    try {
        write_whole_file(netlist, ordered_netlist(read_whole_file(raw), raw.filename().string()));
    } catch (const Error& error) {
        fail_keeping(plan, error.what());
    }
    compare_with_schematic(plan, netlist);
    return read_extracted_netlist(netlist, plan.cell);
}

}
