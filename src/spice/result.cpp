#include "spice/result.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <set>
#include <string_view>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"

namespace orvts::spice {

double Point::value(const std::string& name) const
{
    const auto found = values.find(name);
    if (found == values.end())
        throw Error(fmt::format("point {} has no value {}", index, name));
    return found->second;
}

const std::vector<double>& Sweep::column(const std::string& name) const
{
    const auto found = columns.find(name);
    if (found == columns.end())
        throw Error(fmt::format("sweep has no column {}", name));
    return found->second;
}

namespace {

constexpr double temperature_tolerance = 1e-6;  // C
constexpr double supply_tolerance = 1e-4;       // relative
constexpr double slew_tolerance = 0.01;         // relative
constexpr double scale_tolerance = 1e-3;        // of the sweep's step

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\v' || c == '\f';
}

bool starts_with(std::string_view text, std::string_view prefix)
{
    return text.substr(0, prefix.size()) == prefix;
}

bool contains(std::string_view text, std::string_view part)
{
    return text.find(part) != std::string_view::npos;
}

std::vector<std::string_view> split_words(std::string_view text)
{
    std::vector<std::string_view> words;
    std::size_t i = 0;
    while (i < text.size()) {
        while (i < text.size() && is_space(text[i]))
            ++i;
        std::size_t end = i;
        while (end < text.size() && !is_space(text[end]))
            ++end;
        if (end > i)
            words.push_back(text.substr(i, end - i));
        i = end;
    }
    return words;
}

bool is_digit(char c)
{
    return c >= '0' && c <= '9';
}

// plain decimal with an optional exponent, as ngspice prints; no inf, nan or hex
bool parse_number(std::string_view text, double& value)
{
    std::size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-'))
        ++i;
    std::size_t digits = 0;
    while (i < text.size() && is_digit(text[i]))
        ++i, ++digits;
    if (i < text.size() && text[i] == '.') {
        ++i;
        while (i < text.size() && is_digit(text[i]))
            ++i, ++digits;
    }
    if (digits == 0)
        return false;
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < text.size() && (text[i] == '+' || text[i] == '-'))
            ++i;
        std::size_t exponent_digits = 0;
        while (i < text.size() && is_digit(text[i]))
            ++i, ++exponent_digits;
        if (exponent_digits == 0)
            return false;
    }
    if (i != text.size())
        return false;

    const std::string copy(text);
    char* end = nullptr;
    value = std::strtod(copy.c_str(), &end);
    return end == copy.c_str() + copy.size() && std::isfinite(value);
}

bool parse_index(std::string_view text, int& value)
{
    if (text.empty() || text.size() > 9)
        return false;
    value = 0;
    for (char c : text) {
        if (!is_digit(c))
            return false;
        value = value * 10 + (c - '0');
    }
    return true;
}

bool is_identifier(std::string_view text)
{
    if (text.empty())
        return false;
    const char first = text.front();
    if (!((first >= 'A' && first <= 'Z') || (first >= 'a' && first <= 'z') || first == '_'))
        return false;
    for (char c : text) {
        if (!((c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || is_digit(c) || c == '_'))
            return false;
    }
    return true;
}

// one or more " Reference value :  1.66550e-09" items, with spaces or carriage returns between
bool is_progress(std::string_view line)
{
    const auto words = split_words(line);
    if (words.empty() || words.size() % 4 != 0)
        return false;
    for (std::size_t i = 0; i < words.size(); i += 4) {
        double value = 0;
        if (words[i] != "Reference" || words[i + 1] != "value" || words[i + 2] != ":"
            || !parse_number(words[i + 3], value))
            return false;
    }
    return true;
}

// m_tf = 3.3e-11 targ= 1.8e-10 trig= 1.5e-10, m_v = 1.2 at= 1e-09, m_x = 3e-12 from= 0 to= 1e-09
bool is_measurement_printout(std::string_view rest)
{
    const auto words = split_words(rest);
    double value = 0;
    if (words.empty() || !parse_number(words[0], value))
        return false;

    static const std::set<std::string_view> keys = {"targ", "trig", "at", "from", "to"};
    std::size_t i = 1;
    while (i < words.size()) {
        const auto word = words[i];
        const auto equals = word.find('=');
        if (equals == std::string_view::npos || !keys.count(word.substr(0, equals)))
            return false;
        std::string_view number = word.substr(equals + 1);
        if (number.empty()) {
            if (++i >= words.size())
                return false;
            number = words[i];
        }
        if (!parse_number(number, value))
            return false;
        ++i;
    }
    return true;
}

std::string printable(std::string_view line)
{
    std::string out;
    for (char c : line) {
        if (c == '\r')
            out += "\\r";
        else
            out += c;
    }
    return out;
}

class Reader {
public:
    Reader(const Expectation& expect, const std::string& job_name) : expect_(expect), job_name_(job_name) { }

    void line(std::string_view raw, int number)
    {
        number_ = number;
        const auto text = trim(raw);

        // errors and warnings
        if (starts_with(text, "Error") || starts_with(text, "ERROR") || contains(text, "Error:")
            || contains(text, "failed!"))
            fail(fmt::format("ngspice reports an error: '{}'", printable(raw)));
        if (contains(text, "Warning:"))
            fail(fmt::format("ngspice warns: '{}'", printable(raw)));

        // chatter
        if (text.empty() || is_progress(text))
            return;
        if (starts_with(text, "Note: Compatibility modes selected:") || starts_with(text, "Circuit:")
            || starts_with(text, "option SCALE: Scale is set to ") || text == "Using SPARSE 1.3 as Direct Linear Solver"
            || text == "Using KLU as Direct Linear Solver" || text == "Note: Simulation executed from .control section")
            return;

        // An operating point near the switching threshold may need gmin or source stepping. Only the
        // completed forms are chatter; a stepping that fails prints a warning and fails the job.
        if (text == "Note: Starting dynamic gmin stepping" || text == "Note: Dynamic gmin stepping completed"
            || text == "Note: Starting true gmin stepping" || text == "Note: True gmin stepping completed"
            || text == "Note: Starting source stepping" || text == "Note: Source stepping completed")
            return;
        if (starts_with(text, "Doing analysis at TEMP"))
            return analysis(text, raw);
        if (starts_with(text, "No. of Data Rows :")) {
            int rows = 0;
            if (!parse_index(trim(text.substr(18)), rows))
                unknown(raw);
            return;
        }

        // measurement printouts, point markers and data
        const auto equals = text.find('=');
        if (equals == std::string_view::npos)
            unknown(raw);
        const auto name = trim(text.substr(0, equals));
        const auto rest = trim(text.substr(equals + 1));
        if (!is_identifier(name))
            unknown(raw);

        if (starts_with(name, "m_")) {
            if (!is_measurement_printout(rest))
                unknown(raw);
            return;
        }
        if (name == "point")
            return point(rest, raw);
        data(name, rest, raw);
    }

    Result finish()
    {
        close_point();
        if (result_.points.size() != expect_.points.size())
            fail_log(fmt::format("{} points in the log, {} planned", result_.points.size(), expect_.points.size()));
        if (!temperature_seen_)
            fail_log("no 'Doing analysis at TEMP' line in the log");
        if (!short_points_.empty()) {
            std::string list;
            for (const int index : short_points_)
                list += (list.empty() ? "" : ", ") + std::to_string(index);
            throw NoCrossing(
                fmt::format("spice job {}: the output did not settle inside the window at point {}", job_name_, list));
        }
        return std::move(result_);
    }

private:
    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error(fmt::format("spice job {}: line {}: {}", job_name_, number_, message));
    }

    [[noreturn]] void fail_log(const std::string& message) const
    {
        throw Error(fmt::format("spice job {}: {}", job_name_, message));
    }

    [[noreturn]] void unknown(std::string_view raw) const
    {
        fail(fmt::format("unrecognised output '{}'", printable(raw)));
    }

    void analysis(std::string_view text, std::string_view raw)
    {
        const auto words = split_words(text);
        double temperature = 0;
        double nominal = 0;
        if (words.size() != 10 || words[0] != "Doing" || words[1] != "analysis" || words[2] != "at"
            || words[3] != "TEMP" || words[4] != "=" || !parse_number(words[5], temperature) || words[6] != "and"
            || words[7] != "TNOM" || words[8] != "=" || !parse_number(words[9], nominal))
            unknown(raw);
        // ngspice's reset returns to 27 C without a word, so every analysis is held to the deck's own temperature.
        if (std::abs(temperature - *expect_.temperature) > temperature_tolerance)
            fail(fmt::format("analysis at {} C, the deck sets {} C", temperature, *expect_.temperature));
        temperature_seen_ = true;
    }

    void point(std::string_view rest, std::string_view raw)
    {
        int index = 0;
        if (!parse_index(rest, index))
            fail(fmt::format("point index is not a count: '{}'", printable(raw)));
        close_point();
        const int next = static_cast<int>(result_.points.size());
        if (index != next)
            fail(fmt::format("point {} where point {} was due", index, next));
        if (result_.points.size() >= expect_.points.size())
            fail(fmt::format("point {} is beyond the {} planned", index, expect_.points.size()));
        current_.emplace();
        current_->index = index;
    }

    void data(std::string_view name, std::string_view rest, std::string_view raw)
    {
        if (!current_)
            fail(fmt::format("value before the first point: '{}'", printable(raw)));
        double value = 0;
        if (!parse_number(rest, value))
            fail(fmt::format("{}{} is not a number: '{}'", where(), std::string(name), printable(raw)));
        if (!current_->values.emplace(std::string(name), value).second)
            fail(fmt::format("{} printed twice in point {}", std::string(name), current_->index));
    }

    void close_point()
    {
        if (!current_)
            return;
        const auto& plan = expect_.points.at(current_->index);
        const auto short_window = current_->values.find("window_short");
        if (short_window != current_->values.end()) {
            if (short_window->second != 1 || current_->values.size() != 1)
                fail_log(fmt::format("point {} prints window_short = {:g} beside {} other values", current_->index,
                                     short_window->second, current_->values.size() - 1));
            short_points_.push_back(current_->index);
            result_.points.push_back(std::move(*current_));
            current_.reset();
            return;
        }
        for (const auto& name : plan.values)
            if (!current_->values.count(name))
                fail_log(fmt::format("{}does not print {}", where(), name));
        if (plan.supply)
            check_applied("vdd_applied", *plan.supply, supply_tolerance, "V");
        if (plan.slew)
            check_applied("slew_applied", *plan.slew, slew_tolerance, "s");
        result_.points.push_back(std::move(*current_));
        current_.reset();
    }

    // "point k (label): ", the current point as the messages name it
    std::string where() const
    {
        if (!current_)
            return {};
        const auto& label = expect_.points.at(current_->index).label;
        return fmt::format("point {}{}: ", current_->index, label.empty() ? "" : " (" + label + ")");
    }

    void check_applied(const std::string& name, double planned, double tolerance, const char* unit) const
    {
        const auto found = current_->values.find(name);
        if (found == current_->values.end())
            fail_log(fmt::format("{}does not print {}", where(), name));
        if (std::abs(found->second - planned) > tolerance * std::abs(planned))
            fail_log(fmt::format("{}applied {} = {:g} {}, planned {:g} {}", where(), name, found->second, unit, planned,
                                 unit));
    }

    const Expectation& expect_;
    const std::string& job_name_;
    int number_ = 0;
    bool temperature_seen_ = false;
    std::optional<Point> current_;
    std::vector<int> short_points_;  // points whose deck found its window too short
    Result result_;
};

}

Result parse_output(const std::string& log, const Expectation& expect, const std::string& job_name)
{
    if (!expect.temperature)
        throw Error(fmt::format("spice job {}: the plan gives no temperature", job_name));
    Reader reader(expect, job_name);
    std::size_t start = 0;
    int number = 0;
    while (start < log.size()) {
        auto end = log.find('\n', start);
        if (end == std::string::npos)
            end = log.size();
        reader.line(std::string_view(log).substr(start, end - start), ++number);
        start = end + 1;
    }
    return reader.finish();
}

Sweep parse_sweep(const std::string& text, const SweepPlan& plan, const std::string& job_name)
{
    const auto fail = [&](int line, const std::string& message) -> void {
        throw Error(fmt::format("spice job {}: {}:{}: {}", job_name, plan.file, line, message));
    };
    const auto fail_file = [&](const std::string& message) -> void {
        throw Error(fmt::format("spice job {}: {}: {}", job_name, plan.file, message));
    };
    if (plan.rows < 1 || !(plan.step > 0))
        fail_file("the sweep plan has no rows or no step");
    for (std::size_t c = 0; c < plan.columns.size(); ++c)
        if (std::count(plan.columns.begin(), plan.columns.end(), plan.columns[c]) > 1)
            fail_file("the sweep plan names column " + plan.columns[c] + " twice");
    if (text.empty())
        fail_file("the file is empty");
    if (text.back() != '\n')
        fail(static_cast<int>(std::count(text.begin(), text.end(), '\n')) + 1, "the last line has no newline");

    std::vector<std::string_view> lines;
    std::size_t start = 0;
    while (start < text.size()) {
        const auto end = text.find('\n', start);
        lines.push_back(std::string_view(text).substr(start, end - start));
        start = end + 1;
    }

    // header
    const auto header = split_words(lines.front());
    if (header.size() != plan.columns.size() + 1 || header.front() != plan.scale)
        fail(1, fmt::format("header '{}' does not name {} and {} columns", printable(lines.front()), plan.scale,
                            plan.columns.size()));
    for (std::size_t c = 0; c < plan.columns.size(); ++c)
        if (header[c + 1] != plan.columns[c])
            fail(1, fmt::format("column {} is {}, planned {}", c + 2, std::string(header[c + 1]), plan.columns[c]));
    if (lines.size() - 1 != static_cast<std::size_t>(plan.rows))
        fail(static_cast<int>(lines.size()), fmt::format("{} rows, planned {}", lines.size() - 1, plan.rows));

    // rows
    Sweep sweep;
    std::vector<std::vector<double>> columns(plan.columns.size());
    for (std::size_t r = 1; r < lines.size(); ++r) {
        const int number = static_cast<int>(r + 1);
        const auto words = split_words(lines[r]);
        if (words.size() != plan.columns.size() + 1)
            fail(number, fmt::format("{} numbers, planned {}", words.size(), plan.columns.size() + 1));
        std::vector<double> values(words.size());
        for (std::size_t c = 0; c < words.size(); ++c)
            if (!parse_number(words[c], values[c]))
                fail(number, fmt::format("'{}' is not a number", std::string(words[c])));
        const double planned = plan.start + static_cast<double>(r - 1) * plan.step;
        if (std::abs(values[0] - planned) > scale_tolerance * plan.step)
            fail(number, fmt::format("{} is {:g}, planned {:g}", plan.scale, values[0], planned));
        sweep.scale.push_back(values[0]);
        for (std::size_t c = 0; c < plan.columns.size(); ++c)
            columns[c].push_back(values[c + 1]);
    }
    for (std::size_t c = 0; c < plan.columns.size(); ++c)
        sweep.columns[plan.columns[c]] = std::move(columns[c]);
    return sweep;
}

}
