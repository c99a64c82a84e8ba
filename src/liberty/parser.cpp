#include "liberty/parser.h"

#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace orvts::liberty {

namespace {

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    std::size_t line = 0;
};

std::string describe(const Token& token)
{
    switch (token.kind) {
    case Kind::word: return "'" + token.text + "'";
    case Kind::string: return "\"" + token.text + "\"";
    case Kind::open_paren: return "'('";
    case Kind::close_paren: return "')'";
    case Kind::open_brace: return "'{'";
    case Kind::close_brace: return "'}'";
    case Kind::colon: return "':'";
    case Kind::semicolon: return "';'";
    case Kind::comma: return "','";
    case Kind::end: return "the end of the file";
    }
    return "a token";
}

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

bool ends_word(char c)
{
    return is_space(c) || c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' || c == '"'
           || c == '\\';
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) { }

    Token next()
    {
        skip();
        Token token;
        token.line = line_;
        if (pos_ >= text_.size())
            return token;

        char c = text_[pos_];
        switch (c) {
        case '(':
            ++pos_;
            token.kind = Kind::open_paren;
            return token;
        case ')':
            ++pos_;
            token.kind = Kind::close_paren;
            return token;
        case '{':
            ++pos_;
            token.kind = Kind::open_brace;
            return token;
        case '}':
            ++pos_;
            token.kind = Kind::close_brace;
            return token;
        case ':':
            ++pos_;
            token.kind = Kind::colon;
            return token;
        case ';':
            ++pos_;
            token.kind = Kind::semicolon;
            return token;
        case ',':
            ++pos_;
            token.kind = Kind::comma;
            return token;
        case '"':
            token.kind = Kind::string;
            token.text = quoted();
            return token;
        default: break;
        }

        std::size_t start = pos_;
        while (pos_ < text_.size() && !ends_word(text_[pos_])
               && !(text_[pos_] == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*'))
            ++pos_;
        token.kind = Kind::word;
        token.text.assign(text_.substr(start, pos_ - start));
        return token;
    }

    std::size_t line() const { return line_; }

private:
    // length of a backslash continuation at pos_ (the backslash, trailing blanks and the newline), or 0
    std::size_t continuation() const
    {
        std::size_t at = pos_ + 1;
        while (at < text_.size() && (text_[at] == ' ' || text_[at] == '\t' || text_[at] == '\r'))
            ++at;
        if (at < text_.size() && text_[at] == '\n')
            return at + 1 - pos_;
        return 0;
    }

    void skip()
    {
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (is_space(c)) {
                ++pos_;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                std::size_t opened = line_;
                std::size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string_view::npos)
                    fail_at(source_, opened, "comment is not closed");
                for (std::size_t i = pos_; i < close; ++i)
                    if (text_[i] == '\n')
                        ++line_;
                pos_ = close + 2;
            } else if (c == '\\') {
                std::size_t length = continuation();
                if (length == 0)
                    fail_at(source_, line_, "stray '\\' outside a string");
                pos_ += length;
                ++line_;
            } else {
                return;
            }
        }
    }

    std::string quoted()
    {
        std::size_t opened = line_;
        ++pos_;
        std::string text;
        while (true) {
            std::size_t stop = text_.find_first_of("\"\\\n", pos_);
            if (stop == std::string_view::npos || text_[stop] == '\n')
                fail_at(source_, opened, "string is not closed on its line");
            text.append(text_.substr(pos_, stop - pos_));
            pos_ = stop;
            if (text_[pos_] == '"') {
                ++pos_;
                return text;
            }

            // a backslash: line continuation, or an escape kept as written
            std::size_t length = continuation();
            if (length > 0) {
                pos_ += length;
                ++line_;
            } else if (pos_ + 1 < text_.size() && text_[pos_ + 1] != '\n') {
                text.append(text_.substr(pos_, 2));
                pos_ += 2;
            } else {
                fail_at(source_, opened, "string is not closed on its line");
            }
        }
    }

    std::string_view text_;
    const std::string& source_;
    std::size_t pos_ = 0;
    std::size_t line_ = 1;
};

class Parser {
public:
    Parser(std::string_view text, const std::string& source) : lexer_(text, source), source_(source) { advance(); }

    Group document()
    {
        if (current_.kind != Kind::word)
            fail("expected a library group, found " + describe(current_));
        Group library;
        bool is_group = statement(library);
        if (!is_group)
            fail_at(source_, library.attributes.front().line, "expected a library group at the top level");
        Group top = std::move(library.groups.front());
        if (current_.kind != Kind::end)
            fail(describe(current_) + " after the library group");
        return top;
    }

private:
    void advance()
    {
        previous_line_ = current_.line;
        current_ = lexer_.next();
    }

    [[noreturn]] void fail(const std::string& message) const { fail_at(source_, current_.line, message); }

    // named at the line the attribute ends on, which may be above the token that gave it away
    [[noreturn]] void missing_semicolon(const std::string& name) const
    {
        fail_at(source_, previous_line_, "missing ';' after attribute '" + name + "', found " + describe(current_));
    }

    Value take_value()
    {
        Value value{std::move(current_.text), current_.kind == Kind::string, current_.line};
        advance();
        return value;
    }

    bool is_value() const { return current_.kind == Kind::word || current_.kind == Kind::string; }

    // one statement into parent; true when it was a group
    bool statement(Group& parent)
    {
        std::string name = std::move(current_.text);
        std::size_t line = current_.line;
        advance();

        if (current_.kind == Kind::colon) {
            advance();
            if (current_.kind == Kind::semicolon)
                fail_at(source_, line, "attribute '" + name + "' has no value");
            if (!is_value())
                fail("expected a value for '" + name + "', found " + describe(current_));
            Attribute attribute{std::move(name), false, {}, line};
            attribute.values.push_back(take_value());
            if (current_.kind != Kind::semicolon)
                missing_semicolon(attribute.name);
            advance();
            parent.attributes.push_back(std::move(attribute));
            return false;
        }

        if (current_.kind != Kind::open_paren)
            fail("expected ':' or '(' after '" + name + "', found " + describe(current_));
        advance();
        std::vector<Value> args;
        if (current_.kind != Kind::close_paren) {
            while (true) {
                if (!is_value())
                    fail("expected a value in '" + name + "(...)', found " + describe(current_));
                args.push_back(take_value());
                if (current_.kind == Kind::close_paren)
                    break;
                if (current_.kind != Kind::comma)
                    fail("expected ',' or ')' in '" + name + "(...)', found " + describe(current_));
                advance();
            }
        }
        advance();

        if (current_.kind == Kind::open_brace) {
            advance();
            Group group{std::move(name), std::move(args), line, {}, {}};
            while (current_.kind != Kind::close_brace) {
                if (current_.kind == Kind::end)
                    fail_at(source_, group.line, "group '" + group.type + "' is not closed");
                if (current_.kind != Kind::word)
                    fail("expected an attribute or group, found " + describe(current_));
                statement(group);
            }
            advance();
            parent.groups.push_back(std::move(group));
            return true;
        }

        if (current_.kind != Kind::semicolon)
            missing_semicolon(name);
        if (args.empty())
            fail_at(source_, line, "attribute '" + name + "' has no value");
        advance();
        parent.attributes.push_back(Attribute{std::move(name), true, std::move(args), line});
        return false;
    }

    Lexer lexer_;
    const std::string& source_;
    Token current_;
    std::size_t previous_line_ = 0;
};

double number_in(std::string_view text, const std::string& source, std::size_t line, const std::string& owner)
{
    std::string_view digits = text;
    if (digits.size() > 1 && digits.front() == '+' && digits[1] != '-')
        digits.remove_prefix(1);
    double number = 0;
    auto [end, status] = std::from_chars(digits.data(), digits.data() + digits.size(), number);
    if (digits.empty() || status != std::errc() || end != digits.data() + digits.size() || !std::isfinite(number))
        fail_at(source, line, (owner.empty() ? "" : owner + ": ") + "'" + std::string(text) + "' is not a number");
    return number;
}

void append_numbers(const Value& value, const std::string& source, const std::string& owner,
                    std::vector<double>& numbers)
{
    std::string_view rest = value.text;
    while (true) {
        std::size_t comma = rest.find(',');
        std::string_view entry = trim(rest.substr(0, comma));
        if (entry.empty())
            fail_at(source, value.line, owner + ": empty entry in \"" + value.text + "\"");
        numbers.push_back(number_in(entry, source, value.line, owner));
        if (comma == std::string_view::npos)
            return;
        rest.remove_prefix(comma + 1);
    }
}

}

const std::string& Group::name(const std::string& source) const
{
    if (args.size() != 1)
        fail_at(source, line, "group '" + type + "' must have exactly one name");
    return args.front().text;
}

const Attribute* Group::find(std::string_view attribute) const
{
    for (const Attribute& candidate : attributes)
        if (candidate.name == attribute)
            return &candidate;
    return nullptr;
}

std::vector<const Group*> Group::children(std::string_view group_type) const
{
    std::vector<const Group*> found;
    for (const Group& group : groups)
        if (group.type == group_type)
            found.push_back(&group);
    return found;
}

Document parse_liberty(std::string_view text, const std::string& source)
{
    Parser parser(text, source);
    return Document{source, parser.document()};
}

Document read_liberty(const std::filesystem::path& file)
{
    return parse_liberty(read_whole_file(file), file.string());
}

void fail_at(const std::string& source, std::size_t line, const std::string& message)
{
    throw Error(source + ":" + std::to_string(line) + ": " + message);
}

double to_number(const Value& value, const std::string& source, const std::string& owner)
{
    return number_in(trim(value.text), source, value.line, owner);
}

const Value& single_value(const Attribute& attribute, const std::string& source)
{
    if (attribute.values.size() != 1)
        fail_at(source, attribute.line, "attribute '" + attribute.name + "' must have exactly one value");
    return attribute.values.front();
}

double number_of(const Attribute& attribute, const std::string& source)
{
    return to_number(single_value(attribute, source), source, attribute.name);
}

std::vector<double> number_list(const Attribute& attribute, const std::string& source)
{
    std::vector<double> numbers;
    for (const Value& value : attribute.values)
        append_numbers(value, source, attribute.name, numbers);
    return numbers;
}

std::vector<std::vector<double>> number_rows(const Attribute& attribute, const std::string& source)
{
    std::vector<std::vector<double>> rows;
    for (const Value& value : attribute.values) {
        rows.emplace_back();
        append_numbers(value, source, attribute.name, rows.back());
    }
    return rows;
}

}
