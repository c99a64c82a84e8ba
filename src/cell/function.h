#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>

namespace orvts::cell {

// A Liberty function: ! and ' negate, & * and juxtaposition are AND, | + OR, ^ XOR.
class Function {
public:
    explicit Function(const std::string& text);
    bool evaluate(const std::map<std::string, bool>& inputs) const;
    const std::set<std::string>& pins() const { return pins_; }
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::set<std::string> pins_;
    std::shared_ptr<const Node> root_;
};

}
