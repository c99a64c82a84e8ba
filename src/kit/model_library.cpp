#include "kit/model_library.h"

#include "common/error.h"
#include "common/text.h"
#include "spice/digest.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <utility>

namespace fs = std::filesystem;

namespace orvts::kit {

namespace {

std::vector<std::string> read_lines(const fs::path& file, std::string& content)
{
    content = read_whole_file(file);
    return split_lines(content);
}

std::string keyword(const std::string& line)
{
    const auto end = line.find_first_of(" \t");
    return lower(line.substr(0, end));
}

bool is_include(const std::string& word)
{
    return word == ".include" || word == ".inc";
}

// the operands after the keyword: a path, quoted or bare, then any further words
std::vector<std::string> operands(const std::string& line)
{
    std::vector<std::string> words;
    std::size_t at = line.find_first_of(" \t");
    while (at != std::string::npos) {
        at = line.find_first_not_of(" \t", at);
        if (at == std::string::npos)
            break;
        const char quote = line[at];
        if (words.empty() && (quote == '"' || quote == '\'')) {
            const auto close = line.find(quote, at + 1);
            if (close == std::string::npos)
                return {};
            words.push_back(line.substr(at + 1, close - at - 1));
            at = close + 1;
            continue;
        }
        const auto end = line.find_first_of(" \t", at);
        words.push_back(line.substr(at, end - at));
        at = end;
    }
    return words;
}

fs::path resolve(const fs::path& including_file, const std::string& target)
{
    fs::path path(target);
    if (path.is_relative())
        path = including_file.parent_path() / path;
    return path.lexically_normal();
}

std::string where(const fs::path& file, std::size_t line)
{
    return file.string() + ":" + std::to_string(line);
}

// Walks the files reached from one file, and from one of its .lib sections when a section is named.
// Lines inside other sections are left alone, since a simulator only reads the section it is asked for.
class IncludeWalk {
public:
    explicit IncludeWalk(std::map<fs::path, std::string>& digests) : digests_(digests) { }

    void follow(const fs::path& file, const std::string& section)
    {
        if (!visited_.insert({file, section}).second)
            return;

        std::string content;
        const auto lines = read_lines(file, content);
        digests_.emplace(file, sha256_text(content));

        std::string open_section;
        bool found = section.empty();
        for (std::size_t i = 0; i < lines.size(); ++i) {
            const std::string line(trim(lines[i]));
            const std::string word = keyword(line);
            const auto words = operands(line);

            // section bounds
            if (word == ".lib" && words.size() == 1) {
                open_section = words[0];
                found = found || open_section == section;
                continue;
            }
            if (word == ".endl") {
                open_section.clear();
                continue;
            }
            if (open_section != section)
                continue;

            // references
            if (is_include(word)) {
                if (words.size() != 1)
                    throw Error(where(file, i + 1) + ": cannot read include line '" + line + "'");
                reach(resolve(file, words[0]), "", file, i + 1);
            } else if (word == ".lib") {
                if (words.size() != 2)
                    throw Error(where(file, i + 1) + ": cannot read library line '" + line + "'");
                reach(resolve(file, words[0]), words[1], file, i + 1);
            }
        }
        if (!found)
            throw Error(file.string() + ": no section '" + section + "'");
    }

private:
    void reach(const fs::path& target, const std::string& section, const fs::path& from, std::size_t line)
    {
        if (!fs::is_regular_file(target))
            throw Error(where(from, line) + ": cannot open " + target.string());
        follow(target, section);
    }

    std::map<fs::path, std::string>& digests_;
    std::set<std::pair<fs::path, std::string>> visited_;
};

}

std::string ModelSection::text() const
{
    std::string joined;
    for (const auto& line : lines)
        joined += line + "\n";
    return joined;
}

fs::path kit_root(const fs::path& pdk_root, const std::string& kit)
{
    const fs::path root = pdk_root / kit;
    if (kit.empty() || !fs::is_directory(root))
        throw Error("kit '" + kit + "' not found: " + root.string() + " is not a folder");
    return root;
}

ModelSection resolve_models(const fs::path& pdk_root, const std::string& kit, const std::string& section)
{
    ModelSection models;
    models.kit = kit;
    models.section = section;
    models.library
        = fs::absolute(kit_root(pdk_root, kit) / "libs.tech" / "combined" / "sky130.lib.spice").lexically_normal();

    std::string content;
    const auto lines = read_lines(models.library, content);
    models.digests.emplace(models.library, sha256_text(content));

    // locate the section
    std::size_t at = 0;
    for (; at < lines.size(); ++at) {
        const std::string line(trim(lines[at]));
        const auto words = operands(line);
        if (keyword(line) == ".lib" && words.size() == 1 && words[0] == section)
            break;
    }
    if (at == lines.size())
        throw Error(models.library.string() + ": no section '" + section + "' in kit " + kit);

    // take its cards
    IncludeWalk walk(models.digests);
    bool in_param = false;
    for (++at; at < lines.size(); ++at) {
        const std::string line(trim(lines[at]));
        const std::string word = keyword(line);
        const auto words = operands(line);
        const std::string place = where(models.library, at + 1);

        if (line.empty() || line[0] == '*')
            continue;

        if (word == ".endl") {
            if (!words.empty() && words[0] != section)
                throw Error(place + ": section '" + section + "' closed as '" + words[0] + "'");
            return models;
        }

        if (word == ".param" || (in_param && line[0] == '+')) {
            models.lines.push_back(lines[at]);
            in_param = true;
            continue;
        }
        in_param = false;

        if (is_include(word)) {
            if (words.size() != 1)
                throw Error(place + ": cannot read include line '" + line + "'");
            const fs::path target = resolve(models.library, words[0]);
            if (!fs::is_regular_file(target))
                throw Error(place + ": cannot open " + target.string());
            walk.follow(target, "");
            models.lines.push_back(".include \"" + target.string() + "\"");
        } else if (word == ".lib") {
            if (words.size() != 2)
                throw Error(place + ": cannot read library line '" + line + "'");
            const fs::path target = resolve(models.library, words[0]);
            if (!fs::is_regular_file(target))
                throw Error(place + ": cannot open " + target.string());
            walk.follow(target, words[1]);
            models.lines.push_back(".lib \"" + target.string() + "\" " + words[1]);
        } else {
            throw Error(place + ": unexpected card in section '" + section + "': " + line);
        }
    }
    throw Error(models.library.string() + ": section '" + section + "' has no .endl");
}

bool ModelBin::covers(double w_um, double l_um) const
{
    constexpr double tolerance = 1e-9;  // um
    return l_um >= l_min - tolerance && l_um <= l_max + tolerance && w_um >= w_min - tolerance
           && w_um <= w_max + tolerance;
}

namespace {

std::vector<ModelBin> bins_of(const ModelSection& models, const std::map<fs::path, std::vector<std::string>>& files,
                              const std::string& flavour)
{
    const std::string subckt = "sky130_fd_pr__" + flavour;

    // the model name on the subcircuit's M line
    std::string model;
    std::string found_at;
    for (const auto& [file, lines] : files) {
        for (std::size_t i = 0; i < lines.size(); ++i) {
            const auto line = std::string(trim(lines[i]));
            const auto words = operands(line);
            if (keyword(line) != ".subckt" || words.empty() || lower(words[0]) != subckt)
                continue;
            if (!found_at.empty())
                throw Error(subckt + " is defined twice, at " + found_at + " and " + where(file, i + 1));
            found_at = where(file, i + 1);
            for (std::size_t j = i + 1; j < lines.size() && keyword(std::string(trim(lines[j]))) != ".ends"; ++j) {
                const auto device = std::string(trim(lines[j]));
                if (device.empty() || (device[0] != 'M' && device[0] != 'm'))
                    continue;
                std::istringstream stream(device);
                std::vector<std::string> fields;
                for (std::string field; stream >> field;)
                    fields.push_back(field);
                if (fields.size() < 6)
                    throw Error(where(file, j + 1) + ": cannot read the model name of " + subckt);
                model = lower(fields[5]);
                break;
            }
            if (model.empty())
                throw Error(found_at + ": " + subckt + " has no M line");
        }
    }
    if (found_at.empty())
        throw Error("no subcircuit " + subckt + " in section '" + models.section + "' of kit " + models.kit);

    // the binned cards .model <model>.<n>, with their continuation lines
    std::vector<ModelBin> bins;
    for (const auto& [file, lines] : files) {
        for (std::size_t i = 0; i < lines.size(); ++i) {
            const auto line = std::string(trim(lines[i]));
            const auto words = operands(line);
            if (keyword(line) != ".model" || words.empty())
                continue;
            const auto name = lower(words[0]);
            const auto dot = name.rfind('.');
            if (dot == std::string::npos || name.substr(0, dot) != model || dot + 1 == name.size()
                || name.find_first_not_of("0123456789", dot + 1) != std::string::npos)
                continue;

            std::string card = line;
            for (std::size_t j = i + 1; j < lines.size() && !trim(lines[j]).empty() && trim(lines[j])[0] == '+'; ++j)
                card += " " + std::string(trim(lines[j]).substr(1));
            std::string spaced;
            for (char c : card)
                spaced += c == '=' ? std::string(" = ") : std::string(1, c);
            std::istringstream stream(spaced);
            std::vector<std::string> tokens;
            for (std::string token; stream >> token;)
                tokens.push_back(lower(token));

            std::map<std::string, double> size;
            for (std::size_t t = 0; t + 2 < tokens.size(); ++t) {
                const auto& key = tokens[t];
                if (tokens[t + 1] != "=" || (key != "lmin" && key != "lmax" && key != "wmin" && key != "wmax"))
                    continue;
                std::size_t used = 0;
                double value = 0;
                try {
                    value = std::stod(tokens[t + 2], &used);
                } catch (const std::exception&) {
                    used = 0;
                }
                if (used != tokens[t + 2].size() || !(value > 0))
                    throw Error(where(file, i + 1) + ": cannot read " + key + " of model " + name);
                size[key] = value * 1e6;
            }
            if (size.size() != 4)
                throw Error(where(file, i + 1) + ": model " + name + " lacks one of lmin, lmax, wmin and wmax");
            bins.push_back({size["lmin"], size["lmax"], size["wmin"], size["wmax"]});
        }
    }
    if (bins.empty())
        throw Error(found_at + ": no binned card of model " + model + " for " + subckt);
    return bins;
}

}

std::map<std::string, std::vector<ModelBin>> model_bins(const ModelSection& models,
                                                        const std::vector<std::string>& flavours)
{
    std::map<fs::path, std::vector<std::string>> files;
    for (const auto& [file, digest] : models.digests) {
        std::string content;
        files[file] = read_lines(file, content);
    }
    std::map<std::string, std::vector<ModelBin>> bins;
    for (const auto& flavour : flavours)
        bins[flavour] = bins_of(models, files, flavour);
    return bins;
}

}
