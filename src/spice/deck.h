#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace orvts::spice {

// Replaces @name@ placeholders. A placeholder with no value and a value with no placeholder both throw.
std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name);

// decks/<name> below the project root, which is the working folder until set
std::string read_template(const std::string& name);
void set_project_root(const std::filesystem::path& root);

}
