#pragma once

#include <stdexcept>
#include <string>

namespace orvts {

// Every check that cannot run or does not hold throws this; nothing is defaulted.
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) { }
};

}
