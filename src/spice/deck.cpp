#include "spice/deck.h"

#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "common/error.h"

namespace orvts::spice {

namespace {

bool starts_identifier(char c) {
    return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || c == '_';
}

bool continues_identifier(char c) {
    return starts_identifier(c) || (c >= '0' && c <= '9');
}

}

std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name) {
    std::string out;
    out.reserve(text.size());
    std::set<std::string> used;

    // Only @ident@ is a placeholder. Any other @, such as ngspice's @va[pulse], is copied as it is.
    std::size_t i = 0;
    while (i < text.size()) {
        if (text[i] != '@' || i + 1 >= text.size() || !starts_identifier(text[i + 1])) {
            out += text[i++];
            continue;
        }
        std::size_t end = i + 1;
        while (end < text.size() && continues_identifier(text[end])) ++end;
        if (end >= text.size() || text[end] != '@') {
            out += text[i++];
            continue;
        }

        const std::string name = text.substr(i + 1, end - i - 1);
        const auto value = values.find(name);
        if (value == values.end())
            throw Error("deck template " + template_name + ": no value for placeholder @" + name + "@");
        out += value->second;
        used.insert(name);
        i = end + 1;
    }

    for (const auto& [name, value] : values) {
        if (!used.count(name))
            throw Error("deck template " + template_name + ": value " + name + " has no placeholder @" +
                        name + "@");
    }
    return out;
}

std::string read_template(const std::string& name) {
    const auto path = std::filesystem::current_path() / "decks" / name;
    if (!std::filesystem::is_regular_file(path))
        throw Error("deck template " + name + ": no file " + path.string());

    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("deck template " + name + ": cannot open " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw Error("deck template " + name + ": cannot read " + path.string());
    return text.str();
}

}
