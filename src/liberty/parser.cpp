#include "liberty/parser.h"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "core/error.h"

namespace overdrive::liberty {

namespace {

struct Token {
  enum Kind { word, string, punct, end } kind = end;
  std::string text;
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& text, std::string source) : text_(text), source_(std::move(source)) {}

  Token next() {
    skip();
    Token token;
    token.line = line_;
    if (at_ >= text_.size()) return token;
    char c = text_[at_];
    if (c == '"') {
      ++at_;
      std::string value;
      while (at_ < text_.size() && text_[at_] != '"') {
        if (text_[at_] == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
          at_ += 1;
          continue;
        }
        if (text_[at_] == '\n') ++line_;
        value += text_[at_++];
      }
      if (at_ >= text_.size()) error(token.line, "unterminated string");
      ++at_;
      token.kind = Token::string;
      token.text = value;
      return token;
    }
    if (std::string("(){}:;,").find(c) != std::string::npos) {
      ++at_;
      token.kind = Token::punct;
      token.text = std::string(1, c);
      return token;
    }
    std::string value;
    while (at_ < text_.size()) {
      char d = text_[at_];
      if (std::isspace(static_cast<unsigned char>(d)) || std::string("(){}:;,\"").find(d) != std::string::npos) break;
      if (d == '\\') break;
      value += d;
      ++at_;
    }
    if (value.empty()) error(token.line, std::string("unexpected character '") + c + "'");
    token.kind = Token::word;
    token.text = value;
    return token;
  }

  [[noreturn]] void error(int line, const std::string& message) const {
    fail(source_ + ":" + std::to_string(line) + ": garbled Liberty: " + message);
  }

 private:
  void skip() {
    while (at_ < text_.size()) {
      char c = text_[at_];
      if (c == '\n') {
        ++line_;
        ++at_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++at_;
      } else if (c == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
        ++at_;
      } else if (text_.compare(at_, 2, "/*") == 0) {
        auto close = text_.find("*/", at_ + 2);
        if (close == std::string::npos) error(line_, "unterminated comment");
        for (size_t i = at_; i < close; ++i)
          if (text_[i] == '\n') ++line_;
        at_ = close + 2;
      } else if (text_.compare(at_, 2, "//") == 0) {
        while (at_ < text_.size() && text_[at_] != '\n') ++at_;
      } else {
        break;
      }
    }
  }

  const std::string& text_;
  std::string source_;
  size_t at_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source), source_(source) { advance(); }

  Group top() {
    Group group = statement_group();
    if (current_.kind != Token::end) lexer_.error(current_.line, "text after the library group");
    return group;
  }

 private:
  void advance() { current_ = lexer_.next(); }

  bool is(const char* punct) const { return current_.kind == Token::punct && current_.text == punct; }

  void expect(const char* punct) {
    if (!is(punct)) lexer_.error(current_.line, std::string("expected '") + punct + "' but found '" + current_.text + "'");
    advance();
  }

  std::string name() {
    if (current_.kind != Token::word) lexer_.error(current_.line, "expected a name but found '" + current_.text + "'");
    std::string text = current_.text;
    advance();
    return text;
  }

  std::vector<std::string> arguments(std::vector<bool>* quoted = nullptr) {
    expect("(");
    std::vector<std::string> values;
    while (!is(")")) {
      if (current_.kind == Token::end) lexer_.error(current_.line, "unterminated argument list");
      if (current_.kind == Token::word || current_.kind == Token::string) {
        values.push_back(current_.text);
        if (quoted) quoted->push_back(current_.kind == Token::string);
        advance();
      } else if (is(",")) {
        advance();
      } else {
        lexer_.error(current_.line, "unexpected '" + current_.text + "' in an argument list");
      }
    }
    advance();
    return values;
  }

  Group statement_group() {
    Group group;
    group.line = current_.line;
    group.source = source_;
    group.kind = name();
    group.names = arguments();
    body(group);
    return group;
  }

  void body(Group& group) {
    expect("{");
    while (!is("}")) {
      if (current_.kind == Token::end) lexer_.error(group.line, "group " + group.kind + " is never closed");
      int line = current_.line;
      std::string key = name();
      if (is(":")) {
        advance();
        Attribute attribute{key, {}, {}, false, line};
        while (!is(";") && !is("}") && current_.kind != Token::end && current_.line == line) {
          if (current_.kind == Token::punct) lexer_.error(current_.line, "unexpected '" + current_.text + "' in " + key);
          attribute.values.push_back(current_.text);
          attribute.quoted.push_back(current_.kind == Token::string);
          advance();
        }
        if (attribute.values.empty()) lexer_.error(line, "attribute " + key + " has no value");
        if (is(";")) advance();
        group.attributes.push_back(attribute);
      } else if (is("(")) {
        std::vector<bool> quoted;
        auto values = arguments(&quoted);
        if (is("{")) {
          Group child;
          child.kind = key;
          child.names = values;
          child.line = line;
          child.source = source_;
          body(child);
          group.groups.push_back(std::move(child));
        } else {
          if (is(";")) advance();
          group.attributes.push_back(Attribute{key, values, quoted, true, line});
        }
      } else {
        lexer_.error(line, "expected ':' or '(' after " + key);
      }
    }
    advance();
  }

  Lexer lexer_;
  std::string source_;
  Token current_;
};

}  // namespace

const Attribute* Group::attribute(const std::string& name) const {
  for (auto& item : attributes)
    if (item.name == name) return &item;
  return nullptr;
}

std::string Group::where() const { return source + ":" + std::to_string(line); }

std::string Group::text(const std::string& name) const {
  auto item = attribute(name);
  if (!item) fail(where() + ": " + kind + " has no " + name);
  std::string joined;
  for (auto& value : item->values) joined += (joined.empty() ? "" : " ") + value;
  return joined;
}

double Group::number(const std::string& name) const {
  auto value = text(name);
  char* end = nullptr;
  double number = std::strtod(value.c_str(), &end);
  if (end == value.c_str() || *end != '\0') fail(where() + ": " + name + " is not a number: " + value);
  return number;
}

std::vector<const Group*> Group::all(const std::string& kind_name) const {
  std::vector<const Group*> found;
  for (auto& child : groups)
    if (child.kind == kind_name) found.push_back(&child);
  return found;
}

const Group* Group::find(const std::string& kind_name, const std::string& name) const {
  for (auto& child : groups)
    if (child.kind == kind_name && !child.names.empty() && child.names[0] == name) return &child;
  return nullptr;
}

Group parse(const std::string& text, const std::string& source) { return Parser(text, source).top(); }

Group read(const std::filesystem::path& path) {
  std::ifstream stream(path);
  if (!stream) fail("missing file " + path.string());
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return parse(buffer.str(), path.string());
}

std::vector<double> numbers(const std::string& list, const std::string& where) {
  std::vector<double> values;
  std::string item;
  std::stringstream stream(list);
  while (std::getline(stream, item, ',')) {
    auto first = item.find_first_not_of(" \t\n\r");
    if (first == std::string::npos) fail(where + ": empty entry in number list \"" + list + "\"");
    auto last = item.find_last_not_of(" \t\n\r");
    item = item.substr(first, last - first + 1);
    char* end = nullptr;
    double value = std::strtod(item.c_str(), &end);
    if (end == item.c_str() || *end != '\0') fail(where + ": not a number: " + item);
    values.push_back(value);
  }
  if (values.empty()) fail(where + ": empty number list");
  return values;
}

}  // namespace overdrive::liberty
