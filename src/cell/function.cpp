#include "cell/function.h"

#include <cctype>
#include <vector>

#include "common/error.h"

namespace orvts::cell {

struct Function::Node {
    char op = 0;  // 'v' pin, 'c' constant, '!', '&', '|', '^'
    std::string pin;
    bool constant = false;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;

NodePtr make(char op, NodePtr left, NodePtr right = nullptr)
{
    auto node = std::make_shared<Function::Node>();
    node->op = op;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

class Parser {
public:
    Parser(const std::string& text, std::set<std::string>& pins) : text_(text), pins_(pins) { }

    NodePtr parse()
    {
        NodePtr node = parse_or();
        skip();
        if (position_ != text_.size())
            fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return node;
    }

private:
    const std::string& text_;
    std::set<std::string>& pins_;
    std::size_t position_ = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        throw Error("function \"" + text_ + "\": " + what + " at column " + std::to_string(position_ + 1));
    }

    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool accept(char c)
    {
        skip();
        if (position_ < text_.size() && text_[position_] == c) {
            ++position_;
            return true;
        }
        return false;
    }

    bool starts_operand()
    {
        skip();
        if (position_ >= text_.size())
            return false;
        char c = text_[position_];
        return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    NodePtr parse_or()
    {
        NodePtr node = parse_xor();
        while (accept('|') || accept('+'))
            node = make('|', node, parse_xor());
        return node;
    }

    NodePtr parse_xor()
    {
        NodePtr node = parse_and();
        while (accept('^'))
            node = make('^', node, parse_and());
        return node;
    }

    NodePtr parse_and()
    {
        NodePtr node = parse_unary();
        for (;;) {
            if (accept('&') || accept('*'))
                node = make('&', node, parse_unary());
            else if (starts_operand())
                node = make('&', node, parse_unary());
            else
                return node;
        }
    }

    NodePtr parse_unary()
    {
        if (accept('!'))
            return make('!', parse_unary());
        NodePtr node = parse_primary();
        while (accept('\''))
            node = make('!', node);
        return node;
    }

    NodePtr parse_primary()
    {
        skip();
        if (accept('(')) {
            NodePtr node = parse_or();
            if (!accept(')'))
                fail("missing ')'");
            return node;
        }
        std::size_t start = position_;
        while (position_ < text_.size()
               && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        if (start == position_)
            fail(position_ < text_.size() ? "unexpected '" + std::string(1, text_[position_]) + "'"
                                          : "missing operand");
        std::string word = text_.substr(start, position_ - start);
        auto node = std::make_shared<Function::Node>();
        if (word == "0" || word == "1") {
            node->op = 'c';
            node->constant = word == "1";
        } else {
            if (std::isdigit(static_cast<unsigned char>(word[0])))
                fail("bad pin name " + word);
            node->op = 'v';
            node->pin = word;
            pins_.insert(word);
        }
        return node;
    }
};

bool evaluate_node(const Function::Node& node, const std::map<std::string, bool>& inputs)
{
    switch (node.op) {
    case 'c': return node.constant;
    case 'v': {
        auto found = inputs.find(node.pin);
        if (found == inputs.end())
            throw Error("function: no level given for pin " + node.pin);
        return found->second;
    }
    case '!': return !evaluate_node(*node.left, inputs);
    case '&': return evaluate_node(*node.left, inputs) && evaluate_node(*node.right, inputs);
    case '|': return evaluate_node(*node.left, inputs) || evaluate_node(*node.right, inputs);
    default: return evaluate_node(*node.left, inputs) != evaluate_node(*node.right, inputs);
    }
}

}

Function::Function(const std::string& text) : text_(text)
{
    root_ = Parser(text_, pins_).parse();
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const
{
    return evaluate_node(*root_, inputs);
}

}
