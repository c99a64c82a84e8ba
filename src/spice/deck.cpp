#include "spice/deck.h"

#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace orvts::spice {

namespace {

bool starts_identifier(char c)
{
    return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || c == '_';
}

bool continues_identifier(char c)
{
    return starts_identifier(c) || (c >= '0' && c <= '9');
}

}

std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name)
{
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
        while (end < text.size() && continues_identifier(text[end]))
            ++end;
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
            throw Error("deck template " + template_name + ": value " + name + " has no placeholder @" + name + "@");
    }
    return out;
}

namespace {

std::filesystem::path& project_root()
{
    static std::filesystem::path root;
    return root;
}

}

void set_project_root(const std::filesystem::path& root)
{
    project_root() = root;
}

std::string read_template(const std::string& name)
{
    const auto root = project_root().empty() ? std::filesystem::current_path() : project_root();
    const auto path = root / "decks" / name;
    if (!std::filesystem::is_regular_file(path))
        throw Error("deck template " + name + ": no file " + path.string());

    return read_whole_file(path);
}

}
