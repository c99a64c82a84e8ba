#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace orvts::liberty {

struct Value {
    std::string text;  // without quotes; a continuation inside a string is dropped
    bool quoted = false;
    std::size_t line = 0;
};

// simple `name : value ;` (one value) or complex `name (v1, v2, ...) ;`
struct Attribute {
    std::string name;
    bool complex = false;
    std::vector<Value> values;
    std::size_t line = 0;
};

struct Group {
    std::string type;  // library, cell, pin, timing, cell_rise, ...
    std::vector<Value> args;
    std::size_t line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;

    // the group's single argument; throws when it has none or several
    const std::string& name(const std::string& source) const;
    // first attribute of that name, or nullptr
    const Attribute* find(std::string_view attribute) const;
    std::vector<const Group*> children(std::string_view group_type) const;
};

struct Document {
    std::string source;  // file name used in every message
    Group library;
};

Document parse_liberty(std::string_view text, const std::string& source);
Document read_liberty(const std::filesystem::path& file);

[[noreturn]] void fail_at(const std::string& source, std::size_t line, const std::string& message);

// strict number: the whole token, finite; owner names the attribute in the message
double to_number(const Value& value, const std::string& source, const std::string& owner = "");
// the single value of a simple attribute
const Value& single_value(const Attribute& attribute, const std::string& source);
double number_of(const Attribute& attribute, const std::string& source);
// comma-separated numbers spread over the attribute's values, as in index_1("0.01, 0.02")
std::vector<double> number_list(const Attribute& attribute, const std::string& source);
// rows of a values(...) table, one per value
std::vector<std::vector<double>> number_rows(const Attribute& attribute, const std::string& source);

}
