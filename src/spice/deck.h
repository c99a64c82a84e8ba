#pragma once

#include <map>
#include <string>

namespace orvts::spice {

// Replaces @name@ placeholders. A placeholder with no value and a value with no placeholder both throw.
std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name);

std::string read_template(const std::string& name);  // decks/<name> below the project root

}
