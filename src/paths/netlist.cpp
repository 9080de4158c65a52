#include "paths/netlist.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>

#include "core/error.h"

namespace overdrive::paths {

namespace {

const char* const verilog_constant_zero = "1'b0";
const char* const verilog_constant_one = "1'b1";

struct VerilogToken {
  enum Kind { name, number, punct, end } kind = end;
  std::string text;
  bool escaped = false;
  int line = 0;
};

class VerilogLexer {
 public:
  VerilogLexer(const std::string& text, std::string source) : text_(text), source_(std::move(source)) {}

  VerilogToken next() {
    skip();
    VerilogToken token;
    token.line = line_;
    if (at_ >= text_.size()) return token;
    char c = text_[at_];

    if (c == '\\') {
      ++at_;
      while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_]))) token.text += text_[at_++];
      if (token.text.empty()) error(token.line, "empty escaped identifier");
      token.kind = VerilogToken::name;
      token.escaped = true;
      return token;
    }

    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_' ||
                                    text_[at_] == '$'))
        token.text += text_[at_++];
      token.kind = VerilogToken::name;
      return token;
    }

    // Sized constants such as 1'h0 stay one token, base and digits included
    if (std::isdigit(static_cast<unsigned char>(c)) || c == '\'') {
      while (at_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[at_]))) token.text += text_[at_++];
      if (at_ < text_.size() && text_[at_] == '\'') {
        token.text += text_[at_++];
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_' ||
                                      text_[at_] == '?'))
          token.text += text_[at_++];
      }
      token.kind = VerilogToken::number;
      return token;
    }

    ++at_;
    token.kind = VerilogToken::punct;
    token.text = std::string(1, c);
    return token;
  }

  [[noreturn]] void error(int line, const std::string& message) const {
    fail(source_ + ":" + std::to_string(line) + ": " + message);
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
      } else if (text_.compare(at_, 2, "/*") == 0) {
        auto close = text_.find("*/", at_ + 2);
        if (close == std::string::npos) error(line_, "unterminated comment");
        line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + close, '\n'));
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

// Behavioural and parameter keywords, so "reg x;" reads as an unsupported construct and not as an instance
const std::set<std::string>& verilog_unsupported_keywords() {
  static const std::set<std::string> words = {
      "always", "always_comb", "always_ff", "always_latch", "initial", "parameter", "localparam", "defparam",
      "reg", "logic", "integer", "real", "time", "event", "genvar", "generate", "function", "task",
      "specify", "supply0", "supply1", "tri", "tri0", "tri1", "wand", "wor", "signed", "begin", "end",
      "if", "case", "for", "primitive", "table"};
  return words;
}

struct VerilogNet {
  bool ranged = false;
  int msb = 0;
  int lsb = 0;
  bool wire = false;
  std::optional<Direction> direction;
  int line = 0;

  int width() const { return ranged ? std::abs(msb - lsb) + 1 : 1; }

  bool holds(int index) const { return index >= std::min(msb, lsb) && index <= std::max(msb, lsb); }
};

std::string verilog_bit_name(const std::string& name, int index) {
  return name + "[" + std::to_string(index) + "]";
}

// Every bit of a declared net, from its left index
std::vector<std::string> verilog_net_bits(const std::string& name, const VerilogNet& net) {
  if (!net.ranged) return {name};
  std::vector<std::string> bits;
  int step = net.msb >= net.lsb ? -1 : 1;
  for (int index = net.msb;; index += step) {
    bits.push_back(verilog_bit_name(name, index));
    if (index == net.lsb) break;
  }
  return bits;
}

// Bits joined by assigns, with what each class holds so a bad join is caught at its assign
class VerilogAliases {
 public:
  void add(const std::string& bit, bool input_port) {
    index_[bit] = static_cast<int>(names_.size());
    names_.push_back(bit);
    parent_.push_back(static_cast<int>(parent_.size()));
    constants_.push_back(bit == verilog_constant_zero ? 1 : bit == verilog_constant_one ? 2 : 0);
    inputs_.push_back(input_port ? bit : "");
  }

  bool known(const std::string& bit) const { return index_.count(bit) > 0; }

  // For a wire line that comes before its input line
  std::string mark_input(const std::string& bit) {
    int group = root(index_.at(bit));
    if (!inputs_[group].empty() && inputs_[group] != bit)
      return "assign joins the input ports " + inputs_[group] + " and " + bit;
    inputs_[group] = bit;
    return "";
  }

  // An error message, or "" once the two bits are one net
  std::string join(const std::string& first, const std::string& second) {
    int a = root(index_.at(first));
    int b = root(index_.at(second));
    if (a == b) return "";
    if ((constants_[a] | constants_[b]) == 3) return "assign ties 1'b0 and 1'b1 together";
    if (!inputs_[a].empty() && !inputs_[b].empty())
      return "assign joins the input ports " + inputs_[a] + " and " + inputs_[b];
    parent_[b] = a;
    constants_[a] |= constants_[b];
    if (inputs_[a].empty()) inputs_[a] = inputs_[b];
    return "";
  }

  // Constant first, then the first port bit in header order, then the smallest name
  std::map<std::string, std::string> canonical_names(const std::vector<Port>& ports) {
    std::map<std::string, int> port_rank;
    for (size_t i = 0; i < ports.size(); ++i) port_rank.emplace(ports[i].name, static_cast<int>(i));

    std::vector<int> best(names_.size(), -1);
    for (size_t i = 0; i < names_.size(); ++i) {
      int group = root(static_cast<int>(i));
      int& chosen = best[group];
      if (chosen < 0) {
        chosen = static_cast<int>(i);
        continue;
      }
      auto rank_of = [&](int node) {
        auto found = port_rank.find(names_[node]);
        return found == port_rank.end() ? -1 : found->second;
      };
      int current = rank_of(chosen);
      int candidate = rank_of(static_cast<int>(i));
      bool better = candidate >= 0 ? current < 0 || candidate < current : current < 0 && names_[i] < names_[chosen];
      if (better) chosen = static_cast<int>(i);
    }

    std::map<std::string, std::string> names;
    for (size_t i = 0; i < names_.size(); ++i) {
      int group = root(static_cast<int>(i));
      if (constants_[group] == 1)
        names[names_[i]] = verilog_constant_zero;
      else if (constants_[group] == 2)
        names[names_[i]] = verilog_constant_one;
      else
        names[names_[i]] = names_[best[group]];
    }
    return names;
  }

 private:
  int root(int node) {
    while (parent_[node] != node) {
      parent_[node] = parent_[parent_[node]];
      node = parent_[node];
    }
    return node;
  }

  std::map<std::string, int> index_;
  std::vector<std::string> names_;
  std::vector<int> parent_;
  std::vector<int> constants_;  // bit 0 for 1'b0, bit 1 for 1'b1
  std::vector<std::string> inputs_;
};

class VerilogReader {
 public:
  VerilogReader(const std::string& text, const std::string& source, const std::string& top)
      : lexer_(text, source), source_(source), top_(top) {
    aliases_.add(verilog_constant_zero, false);
    aliases_.add(verilog_constant_one, false);
    advance();
  }

  Netlist read() {
    bool found = false;
    Netlist netlist;
    while (current_.kind != VerilogToken::end) {
      if (!is_keyword("module")) error("expected 'module' but found '" + current_.text + "'");
      int line = current_.line;
      advance();
      std::string name = take_name("a module name");
      if (name != top_) {
        skip_module(name, line);
        continue;
      }
      if (found) lexer_.error(line, "module " + name + " is defined twice");
      found = true;
      netlist = module(name, line);
    }
    if (!found) fail(source_ + ": no module named " + top_);
    return netlist;
  }

  std::map<std::string, std::string> canonical_names() && { return std::move(canonical_names_); }

 private:
  void advance() { current_ = lexer_.next(); }

  [[noreturn]] void error(const std::string& message) const { lexer_.error(current_.line, message); }

  bool is(const char* punct) const { return current_.kind == VerilogToken::punct && current_.text == punct; }

  bool is_keyword(const char* word) const {
    return current_.kind == VerilogToken::name && !current_.escaped && current_.text == word;
  }

  std::string shown() const { return current_.kind == VerilogToken::end ? "the end of the file" : current_.text; }

  void expect(const char* punct) {
    if (!is(punct)) error(std::string("expected '") + punct + "' but found '" + shown() + "'");
    advance();
  }

  std::string take_name(const std::string& what) {
    if (current_.kind != VerilogToken::name) error("expected " + what + " but found '" + shown() + "'");
    std::string text = current_.text;
    advance();
    return text;
  }

  int take_index() {
    bool negative = false;
    if (is("-")) {
      negative = true;
      advance();
    }
    if (current_.kind != VerilogToken::number || current_.text.find('\'') != std::string::npos)
      error("expected an index but found '" + shown() + "'");
    int value = 0;
    try {
      value = std::stoi(current_.text);
    } catch (const std::exception&) {
      error("index " + current_.text + " is out of range");
    }
    advance();
    return negative ? -value : value;
  }

  void skip_module(const std::string& name, int line) {
    while (!is_keyword("endmodule")) {
      if (current_.kind == VerilogToken::end) lexer_.error(line, "module " + name + " is never closed");
      advance();
    }
    advance();
  }

  // Module body
  Netlist module(const std::string& name, int line) {
    Netlist netlist;
    netlist.module = name;
    netlist.source = source_;
    header(line);

    while (!is_keyword("endmodule")) {
      if (current_.kind == VerilogToken::end) lexer_.error(line, "module " + name + " is never closed");
      if (current_.kind != VerilogToken::name) error("unexpected '" + current_.text + "' in module " + name);
      if (current_.escaped) {
        instance(netlist);
        continue;
      }
      std::string word = current_.text;
      if (word == "input" || word == "output" || word == "inout" || word == "wire") {
        declaration();
      } else if (word == "assign") {
        assign();
      } else if (word == "module") {
        lexer_.error(line, "module " + name + " is never closed");
      } else if (verilog_unsupported_keywords().count(word)) {
        error("unsupported construct '" + word + "' in module " + name);
      } else {
        instance(netlist);
      }
    }
    advance();

    finish(netlist);
    return netlist;
  }

  void header(int line) {
    if (is("#")) error("module parameters are not supported");
    if (is("(")) {
      advance();
      while (!is(")")) {
        if (current_.kind != VerilogToken::name || (!current_.escaped && (current_.text == "input" ||
                                                                         current_.text == "output" ||
                                                                         current_.text == "inout")))
          error("unsupported construct '" + shown() + "' in the module header, expected a port name");
        if (std::find(header_.begin(), header_.end(), current_.text) != header_.end())
          error("port " + current_.text + " appears twice in the module header");
        header_.push_back(current_.text);
        advance();
        if (is(",")) {
          advance();
          if (is(")")) error("expected a port name but found ')'");
        } else if (!is(")")) {
          error("unsupported construct '" + shown() + "' in the module header");
        }
      }
      advance();
    }
    header_line_ = line;
    expect(";");
  }

  // input, output, inout and wire, with or without a range
  void declaration() {
    std::string word = current_.text;
    int line = current_.line;
    advance();
    std::optional<Direction> direction;
    if (word == "input") direction = Direction::input;
    if (word == "output") direction = Direction::output;
    if (word == "inout") direction = Direction::inout;
    bool wire = !direction;
    if (direction && is_keyword("wire")) {
      wire = true;
      advance();
    }
    if (current_.kind == VerilogToken::name && !current_.escaped && verilog_unsupported_keywords().count(current_.text))
      error("unsupported construct '" + current_.text + "' in a " + word + " declaration");

    VerilogNet shape;
    shape.line = line;
    if (is("[")) {
      advance();
      shape.ranged = true;
      shape.msb = take_index();
      expect(":");
      shape.lsb = take_index();
      expect("]");
    }

    while (true) {
      int name_line = current_.line;
      std::string name = take_name("a net name");
      declare(name, shape, direction, wire, name_line);
      if (is("=")) error("net declaration assignment to " + name + " is not supported");
      if (is("[")) error("array " + name + " is not supported");
      if (!is(",")) break;
      advance();
    }
    expect(";");
  }

  void declare(const std::string& name, const VerilogNet& shape, std::optional<Direction> direction, bool wire,
               int line) {
    if (direction && std::find(header_.begin(), header_.end(), name) == header_.end())
      lexer_.error(line, name + " is declared as a port but is not in the module header");

    auto found = nets_.find(name);
    if (found == nets_.end()) {
      VerilogNet net = shape;
      net.direction = direction;
      net.wire = wire;
      net.line = line;
      for (auto& bit : verilog_net_bits(name, net)) {
        if (aliases_.known(bit)) lexer_.error(line, "net " + bit + " is declared twice");
        aliases_.add(bit, direction == Direction::input);
      }
      nets_.emplace(name, net);
      return;
    }

    VerilogNet& net = found->second;
    if ((direction && net.direction) || (wire && net.wire)) lexer_.error(line, "net " + name + " is declared twice");
    if (net.ranged != shape.ranged || net.msb != shape.msb || net.lsb != shape.lsb)
      lexer_.error(line, "net " + name + " is declared with a different range on line " + std::to_string(net.line));
    if (direction) {
      net.direction = direction;
      if (direction == Direction::input)
        for (auto& bit : verilog_net_bits(name, net)) {
          auto message = aliases_.mark_input(bit);
          if (!message.empty()) lexer_.error(line, message);
        }
    }
    net.wire = net.wire || wire;
  }

  // One side of an assign or a pin connection, as bits from the left
  std::vector<std::string> expression(const std::string& where) {
    if (is("{")) error("concatenation in " + where + " is not supported");
    if (current_.kind == VerilogToken::number) {
      auto bits = constant(current_.text);
      advance();
      return bits;
    }
    if (current_.kind != VerilogToken::name)
      error("unsupported construct '" + shown() + "' in " + where);
    if (!current_.escaped && verilog_unsupported_keywords().count(current_.text))
      error("unsupported construct '" + current_.text + "' in " + where);

    std::string name = current_.text;
    auto found = nets_.find(name);
    if (found == nets_.end()) error("net " + name + " is not declared");
    const VerilogNet& net = found->second;
    advance();
    if (!is("[")) return verilog_net_bits(name, net);

    advance();
    int index = take_index();
    if (is(":") || is("+") || is("-")) error("part select of " + name + " is not supported");
    expect("]");
    if (!net.ranged) error("bit select of the scalar net " + name + " is not supported");
    if (!net.holds(index))
      error("bit " + std::to_string(index) + " of " + name + " is outside its range [" + std::to_string(net.msb) + ":" +
            std::to_string(net.lsb) + "]");
    return {verilog_bit_name(name, index)};
  }

  std::vector<std::string> constant(const std::string& text) {
    auto quote = text.find('\'');
    if (quote == std::string::npos || quote == 0) error("unsized number " + text + " is not supported");
    int width = 0;
    try {
      width = std::stoi(text.substr(0, quote));
    } catch (const std::exception&) {
      error("constant " + text + " has a bad width");
    }
    std::string rest = text.substr(quote + 1);
    if (!rest.empty() && (rest[0] == 's' || rest[0] == 'S')) rest.erase(0, 1);
    if (rest.empty() || width <= 0 || width > 4096) error("constant " + text + " is not supported");
    char base = static_cast<char>(std::tolower(static_cast<unsigned char>(rest[0])));
    std::string digits;
    for (char c : rest.substr(1))
      if (c != '_') digits += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (digits.empty()) error("constant " + text + " has no digits");

    std::string binary;
    if (base == 'd') {
      if (digits.find_first_not_of("0123456789") != std::string::npos)
        error("constant " + text + " has x, z or bad digits");
      unsigned long long value = 0;
      try {
        value = std::stoull(digits);
      } catch (const std::exception&) {
        error("constant " + text + " is out of range");
      }
      for (; value; value >>= 1) binary.insert(binary.begin(), value & 1 ? '1' : '0');
    } else {
      int per_digit = base == 'b' ? 1 : base == 'o' ? 3 : base == 'h' ? 4 : 0;
      if (per_digit == 0) error("constant " + text + " has an unknown base");
      for (char c : digits) {
        int value = std::isdigit(static_cast<unsigned char>(c)) ? c - '0' : c >= 'a' && c <= 'f' ? c - 'a' + 10 : -1;
        if (value < 0 || value >= (1 << per_digit)) error("constant " + text + " has x, z or bad digits");
        for (int bit = per_digit - 1; bit >= 0; --bit) binary += (value >> bit) & 1 ? '1' : '0';
      }
    }

    auto first_one = binary.find('1');
    size_t needed = first_one == std::string::npos ? 0 : binary.size() - first_one;
    if (needed > static_cast<size_t>(width)) error("constant " + text + " does not fit its width");
    binary = std::string(width, '0') + binary;
    binary = binary.substr(binary.size() - width);

    std::vector<std::string> bits;
    for (char c : binary) bits.push_back(c == '1' ? verilog_constant_one : verilog_constant_zero);
    return bits;
  }

  void assign() {
    int line = current_.line;
    advance();
    if (current_.kind == VerilogToken::number) error("assign to a constant is not supported");
    auto left = expression("an assign");
    expect("=");
    if (current_.kind == VerilogToken::punct && !is("{")) error("unsupported expression '" + shown() + "' in an assign");
    auto right = expression("an assign");
    if (!is(";")) error("unsupported expression '" + shown() + "' in an assign");
    advance();
    if (left.size() != right.size())
      lexer_.error(line, "assign joins nets of " + std::to_string(left.size()) + " and " + std::to_string(right.size()) +
                             " bits");
    for (size_t i = 0; i < left.size(); ++i) {
      auto message = aliases_.join(left[i], right[i]);
      if (!message.empty()) lexer_.error(line, message);
    }
  }

  void instance(Netlist& netlist) {
    Instance instance;
    instance.line = current_.line;
    instance.cell = current_.text;
    advance();
    if (is("#")) error("parameters on an instance of " + instance.cell + " are not supported");
    if (current_.kind != VerilogToken::name)
      error("unsupported construct '" + instance.cell + "' followed by '" + shown() + "'");
    instance.name = current_.text;
    advance();
    if (is("[")) error("instance array " + instance.name + " is not supported");
    for (auto& other : netlist.instances)
      if (other.name == instance.name)
        lexer_.error(instance.line, "instance " + instance.name + " is defined twice, first on line " +
                                        std::to_string(other.line));

    expect("(");
    while (!is(")")) {
      if (!is(".")) error("positional connection '" + shown() + "' on instance " + instance.name + " is not supported");
      advance();
      Connection connection;
      connection.pin = take_name("a pin name");
      for (auto& other : instance.connections)
        if (other.pin == connection.pin)
          error("pin " + connection.pin + " of instance " + instance.name + " is connected twice");
      expect("(");
      if (!is(")")) {
        auto bits = expression("pin " + connection.pin + " of instance " + instance.name);
        if (bits.size() != 1)
          error("pin " + connection.pin + " of instance " + instance.name + " is connected to " +
                std::to_string(bits.size()) + " bits");
        connection.net = bits[0];
      }
      expect(")");
      instance.connections.push_back(connection);
      if (is(",")) {
        advance();
        if (is(")")) error("expected a connection but found ')'");
      } else if (!is(")")) {
        error("expected ',' or ')' but found '" + shown() + "'");
      }
    }
    advance();
    expect(";");
    netlist.instances.push_back(std::move(instance));
  }

  void finish(Netlist& netlist) {
    for (auto& name : header_) {
      auto found = nets_.find(name);
      if (found == nets_.end() || !found->second.direction)
        lexer_.error(header_line_, "port " + name + " in the module header is not declared");
      for (auto& bit : verilog_net_bits(name, found->second)) netlist.ports.push_back(Port{bit, *found->second.direction});
    }

    auto names = aliases_.canonical_names(netlist.ports);
    std::set<std::string> nets;
    for (auto& [bit, name] : names)
      if (name != verilog_constant_zero && name != verilog_constant_one) nets.insert(name);
    names["1'b0"] = names["1'h0"] = verilog_constant_zero;
    names["1'b1"] = names["1'h1"] = verilog_constant_one;

    for (auto& instance : netlist.instances)
      for (auto& connection : instance.connections)
        if (!connection.net.empty()) connection.net = names.at(connection.net);
    netlist.nets.assign(nets.begin(), nets.end());
    canonical_names_ = std::move(names);
  }

  VerilogLexer lexer_;
  std::string source_;
  std::string top_;
  VerilogToken current_;
  std::vector<std::string> header_;
  int header_line_ = 0;
  std::map<std::string, VerilogNet> nets_;
  VerilogAliases aliases_;
  std::map<std::string, std::string> canonical_names_;
};

}  // namespace

const std::string& Netlist::canonical(const std::string& bit) const {
  auto found = canonical_names_.find(bit);
  if (found == canonical_names_.end()) fail(source + ": module " + module + " has no net " + bit);
  return found->second;
}

const Instance& Netlist::instance(const std::string& name) const {
  for (auto& item : instances)
    if (item.name == name) return item;
  fail(source + ": module " + module + " has no instance " + name);
}

Netlist parse_netlist(const std::string& text, const std::string& source, const std::string& top) {
  VerilogReader reader(text, source, top);
  Netlist netlist = reader.read();
  netlist.canonical_names_ = std::move(reader).canonical_names();
  return netlist;
}

Netlist read_netlist(const std::filesystem::path& path, const std::string& top) {
  std::ifstream stream(path);
  if (!stream) fail("missing file " + path.string());
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return parse_netlist(buffer.str(), path.string(), top);
}

}  // namespace overdrive::paths
