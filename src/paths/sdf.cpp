#include "paths/sdf.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "core/error.h"

namespace overdrive::paths {

namespace {

// One parenthesised list or one word of the file
struct SdfNode {
  bool list = false;
  bool quoted = false;
  std::string text;
  std::vector<SdfNode> items;
  int line = 0;
  size_t end = 0;  // offset just past its last character

  // The keyword that opens a list, in capitals, or "" for a list that opens with no word
  std::string keyword() const {
    if (!list || items.empty() || items[0].list || items[0].quoted) return "";
    std::string word = items[0].text;
    for (auto& c : word) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return word;
  }
};

class SdfReader {
 public:
  SdfReader(const std::string& text, std::string source) : text_(text), source_(std::move(source)) {}

  Sdf read() {
    skip();
    if (at_ >= text_.size()) error(line_, "the file is empty");
    if (text_[at_] != '(') error(line_, "expected '(DELAYFILE'");
    SdfNode file = node();
    skip();
    if (at_ < text_.size() && text_[at_] == ')') error(line_, "unbalanced parenthesis, unexpected ')'");
    if (at_ < text_.size()) error(line_, "text after the DELAYFILE");
    if (file.keyword() != "DELAYFILE") error(file.line, "expected '(DELAYFILE'");
    file_ = file;
    return delay_file(file);
  }

  const SdfNode& file() const { return file_; }

 private:
  [[noreturn]] void error(int line, const std::string& message) const {
    fail(source_ + ":" + std::to_string(line) + ": " + message);
  }

  // Lexing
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

  SdfNode node() {
    SdfNode item = word_or_list();
    item.end = at_;
    return item;
  }

  SdfNode word_or_list() {
    SdfNode item;
    item.line = line_;
    char c = text_[at_];

    if (c == '(') {
      item.list = true;
      ++at_;
      while (true) {
        skip();
        if (at_ >= text_.size()) error(item.line, "unbalanced parenthesis, this '(' is never closed");
        if (text_[at_] == ')') break;
        item.items.push_back(node());
      }
      ++at_;
      return item;
    }

    if (c == ')') error(line_, "unbalanced parenthesis, unexpected ')'");

    if (c == '"') {
      ++at_;
      while (at_ < text_.size() && text_[at_] != '"') {
        if (text_[at_] == '\n') ++line_;
        item.text += text_[at_++];
      }
      if (at_ >= text_.size()) error(item.line, "unterminated string");
      ++at_;
      item.quoted = true;
      return item;
    }

    // A backslash escapes the next character, so "a\(1\)" stays one word as written
    while (at_ < text_.size()) {
      char d = text_[at_];
      if (std::isspace(static_cast<unsigned char>(d)) || d == '(' || d == ')' || d == '"') break;
      if (d == '\\' && at_ + 1 < text_.size()) item.text += text_[at_++];
      item.text += text_[at_++];
    }
    return item;
  }

  // Header and cells
  Sdf delay_file(const SdfNode& file) {
    Sdf sdf;
    bool timescale = false;
    for (size_t i = 1; i < file.items.size(); ++i) {
      const SdfNode& entry = file.items[i];
      std::string keyword = entry.keyword();
      if (keyword == "CELL") {
        cell(entry, sdf);
      } else if (keyword == "DESIGN") {
        sdf.design = word(entry, "DESIGN");
      } else if (keyword == "TIMESCALE") {
        if (timescale) error(entry.line, "TIMESCALE is given twice");
        sdf.timescale = time_unit(entry);
        timescale = true;
      } else if (keyword == "SDFVERSION" || keyword == "DATE" || keyword == "VENDOR" || keyword == "PROGRAM" ||
                 keyword == "VERSION" || keyword == "DIVIDER" || keyword == "VOLTAGE" || keyword == "PROCESS" ||
                 keyword == "TEMPERATURE") {
        continue;
      } else {
        error(entry.line, "unknown header entry '" + described(entry) + "'");
      }
    }
    if (!timescale) error(file.line, "the DELAYFILE has no TIMESCALE");

    auto to_seconds = [&](std::vector<Triple>& triples) {
      for (auto& triple : triples)
        for (auto* value : {&triple.min, &triple.typ, &triple.max})
          if (*value) **value *= sdf.timescale;
    };
    for (auto& path : sdf.iopaths) to_seconds(path.values);
    for (auto& check : sdf.checks) to_seconds(check.values);
    return sdf;
  }

  std::string described(const SdfNode& entry) const {
    if (!entry.list) return entry.text;
    std::string keyword = entry.keyword();
    return keyword.empty() ? "(" : "(" + keyword;
  }

  std::string word(const SdfNode& entry, const std::string& what) const {
    if (entry.items.size() != 2 || entry.items[1].list) error(entry.line, what + " needs exactly one name");
    return entry.items[1].text;
  }

  // TIMESCALE as one word (100ps) or a number and a unit (100 ps)
  double time_unit(const SdfNode& entry) const {
    std::string text;
    for (size_t i = 1; i < entry.items.size(); ++i) {
      if (entry.items[i].list) error(entry.line, "TIMESCALE holds a list");
      text += entry.items[i].text;
    }
    char* end = nullptr;
    double scale = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || !std::isfinite(scale) || scale <= 0)
      error(entry.line, "TIMESCALE '" + text + "' does not start with a positive number");
    std::string unit = end;
    for (auto& c : unit) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (unit == "s") return scale;
    if (unit == "ms") return scale * 1e-3;
    if (unit == "us") return scale * 1e-6;
    if (unit == "ns") return scale * 1e-9;
    if (unit == "ps") return scale * 1e-12;
    if (unit == "fs") return scale * 1e-15;
    error(entry.line, "TIMESCALE '" + text + "' has an unknown unit");
  }

  void cell(const SdfNode& entry, Sdf& sdf) {
    std::string cell_type;
    std::string instance;
    bool typed = false;
    bool placed = false;
    for (size_t i = 1; i < entry.items.size(); ++i) {
      const SdfNode& item = entry.items[i];
      std::string keyword = item.keyword();
      if (keyword == "CELLTYPE") {
        cell_type = word(item, "CELLTYPE");
        typed = true;
      } else if (keyword == "INSTANCE") {
        if (item.items.size() > 2 || (item.items.size() == 2 && item.items[1].list))
          error(item.line, "INSTANCE holds more than one name");
        if (item.items.size() == 2) instance = item.items[1].text;
        placed = true;
      } else if (keyword == "DELAY") {
        if (!typed || !placed) error(item.line, "DELAY before the CELLTYPE and INSTANCE of its cell");
        delay(item, cell_type, instance, sdf);
      } else if (keyword == "TIMINGCHECK") {
        if (!typed || !placed) error(item.line, "TIMINGCHECK before the CELLTYPE and INSTANCE of its cell");
        for (size_t j = 1; j < item.items.size(); ++j) sdf.checks.push_back(timing_check(item.items[j], cell_type, instance));
      } else {
        error(item.line, "unsupported entry '" + described(item) + "' in a CELL");
      }
    }
    if (!typed) error(entry.line, "CELL has no CELLTYPE");
    if (!placed) error(entry.line, "CELL has no INSTANCE");
  }

  void delay(const SdfNode& entry, const std::string& cell_type, const std::string& instance, Sdf& sdf) {
    for (size_t i = 1; i < entry.items.size(); ++i) {
      const SdfNode& block = entry.items[i];
      if (block.keyword() != "ABSOLUTE") error(block.line, "unsupported entry '" + described(block) + "' in a DELAY");
      for (size_t j = 1; j < block.items.size(); ++j) {
        const SdfNode& item = block.items[j];
        std::string keyword = item.keyword();
        if (keyword == "IOPATH") {
          sdf.iopaths.push_back(iopath(item, cell_type, instance));
        } else if (keyword == "INTERCONNECT") {
          if (item.items.size() < 3 || item.items[1].list || item.items[2].list)
            error(item.line, "INTERCONNECT needs two ports");
          if (item.items.size() < 4) error(item.line, "INTERCONNECT has no delay triple");
          for (size_t k = 3; k < item.items.size(); ++k) triple(item.items[k]);
        } else {
          error(item.line, "unsupported entry '" + described(item) + "' in ABSOLUTE");
        }
      }
    }
  }

  // a port, bare or as (posedge port) or (negedge port)
  std::pair<std::string, std::string> check_port(const SdfNode& entry, const std::string& kind) const {
    if (!entry.list) return {"", entry.text};
    std::string edge = entry.keyword();
    if ((edge != "POSEDGE" && edge != "NEGEDGE") || entry.items.size() != 2 || entry.items[1].list)
      error(entry.line, kind + " port '" + described(entry) + "' is not a port, (posedge port) or (negedge port)");
    return {edge == "POSEDGE" ? "posedge" : "negedge", entry.items[1].text};
  }

  Check timing_check(const SdfNode& entry, const std::string& cell_type, const std::string& instance) const {
    if (!entry.list) error(entry.line, "expected a timing check but found '" + entry.text + "'");
    Check result;
    result.kind = entry.keyword();
    result.instance = instance;
    result.cell = cell_type;
    result.line = entry.line;
    static const std::set<std::string> paired = {"SETUP", "HOLD", "RECOVERY", "REMOVAL", "SETUPHOLD", "RECREM", "SKEW", "NOCHANGE"};
    size_t first_value = 0;
    if (result.kind == "WIDTH" || result.kind == "PERIOD") {
      if (entry.items.size() < 3) error(entry.line, result.kind + " needs a port and a value");
      std::tie(result.data_edge, result.data) = check_port(entry.items[1], result.kind);
      first_value = 2;
    } else if (paired.count(result.kind)) {
      if (entry.items.size() < 4) error(entry.line, result.kind + " needs two ports and a value");
      std::tie(result.data_edge, result.data) = check_port(entry.items[1], result.kind);
      std::tie(result.reference_edge, result.reference) = check_port(entry.items[2], result.kind);
      first_value = 3;
    } else {
      error(entry.line, "unsupported timing check '" + described(entry) + "'");
    }
    for (size_t i = first_value; i < entry.items.size(); ++i) result.values.push_back(triple(entry.items[i]));
    return result;
  }

  IoPath iopath(const SdfNode& entry, const std::string& cell_type, const std::string& instance) const {
    IoPath path;
    path.instance = instance;
    path.cell = cell_type;
    path.line = entry.line;
    if (entry.items.size() < 3) error(entry.line, "IOPATH needs an input and an output");

    const SdfNode& input = entry.items[1];
    if (input.list) {
      std::string edge = input.keyword();
      if ((edge != "POSEDGE" && edge != "NEGEDGE") || input.items.size() != 2 || input.items[1].list)
        error(input.line, "IOPATH input '" + described(input) + "' is not (posedge port) or (negedge port)");
      path.edge = edge == "POSEDGE" ? "posedge" : "negedge";
      path.input = input.items[1].text;
    } else {
      path.input = input.text;
    }

    if (entry.items[2].list) error(entry.line, "IOPATH output is a list");
    path.output = entry.items[2].text;

    if (entry.items.size() < 4) error(entry.line, "IOPATH " + path.input + " " + path.output + " has no delay triple");
    for (size_t i = 3; i < entry.items.size(); ++i) path.values.push_back(triple(entry.items[i]));
    return path;
  }

  // (a:b:c), (a::c), (a) or ()
  Triple triple(const SdfNode& entry) const {
    if (!entry.list || (entry.items.size() == 1 && entry.items[0].list) || entry.items.size() > 1 ||
        (entry.items.size() == 1 && entry.items[0].quoted))
      error(entry.line, "expected a delay triple but found '" + described(entry) + "'");
    Triple value;
    if (entry.items.empty()) return value;

    const std::string& text = entry.items[0].text;
    std::vector<std::string> parts;
    size_t start = 0;
    while (true) {
      auto colon = text.find(':', start);
      parts.push_back(text.substr(start, colon == std::string::npos ? std::string::npos : colon - start));
      if (colon == std::string::npos) break;
      start = colon + 1;
    }
    if (parts.size() == 1) {
      value.min = value.typ = value.max = number(parts[0], entry.line);
      return value;
    }
    if (parts.size() != 3) error(entry.line, "delay triple '" + text + "' does not have three parts");
    if (!parts[0].empty()) value.min = number(parts[0], entry.line);
    if (!parts[1].empty()) value.typ = number(parts[1], entry.line);
    if (!parts[2].empty()) value.max = number(parts[2], entry.line);
    return value;
  }

  double number(const std::string& text, int line) const {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || *end != '\0' || !std::isfinite(value))
      error(line, "delay '" + text + "' is not a number");
    return value;
  }

  const std::string& text_;
  std::string source_;
  size_t at_ = 0;
  int line_ = 1;
  SdfNode file_;
};

const SdfNode* first_entry(const SdfNode& entry, const std::string& keyword) {
  for (size_t i = 1; i < entry.items.size(); ++i)
    if (entry.items[i].keyword() == keyword) return &entry.items[i];
  return nullptr;
}

std::string port_text(const std::string& edge, const std::string& port) {
  return edge.empty() ? port : "(" + edge + " " + port + ")";
}

std::string check_text(const Check& check, double timescale) {
  auto number = [&](const std::optional<double>& seconds) {
    if (!seconds) return std::string();
    std::ostringstream text;
    text << std::setprecision(9) << *seconds / timescale;
    return text.str();
  };
  std::string text = "(" + check.kind + " " + port_text(check.data_edge, check.data);
  if (!check.reference.empty()) text += " " + port_text(check.reference_edge, check.reference);
  for (auto& triple : check.values) text += " (" + number(triple.min) + ":" + number(triple.typ) + ":" + number(triple.max) + ")";
  return text + ")";
}

}  // namespace

const IoPath& Sdf::iopath(const std::string& instance, const std::string& input, const std::string& output) const {
  std::string edge;
  std::string port = input;
  for (const char* name : {"posedge", "negedge"}) {
    std::string prefix = std::string(name) + " ";
    if (input.compare(0, prefix.size(), prefix) == 0) {
      edge = name;
      port = input.substr(prefix.size());
    }
  }

  std::vector<const IoPath*> matches;
  for (auto& path : iopaths)
    if (path.instance == instance && path.input == port && path.output == output && (edge.empty() || path.edge == edge))
      matches.push_back(&path);

  std::string wanted = "IOPATH from " + input + " to " + output + " of instance '" + instance + "'";
  if (matches.empty()) fail("SDF of " + design + ": no " + wanted);
  if (matches.size() > 1) {
    std::string lines;
    for (auto* path : matches) lines += (lines.empty() ? "" : ", ") + std::to_string(path->line);
    fail("SDF of " + design + ": " + std::to_string(matches.size()) + " entries match the " + wanted + " (lines " +
         lines + ")");
  }
  return *matches.front();
}

const Check& Sdf::check(const std::string& kind, const std::string& instance, const std::string& data,
                        const std::string& reference) const {
  auto split = [](const std::string& port) -> std::pair<std::string, std::string> {
    for (const char* name : {"posedge", "negedge"}) {
      std::string prefix = std::string(name) + " ";
      if (port.compare(0, prefix.size(), prefix) == 0) return {name, port.substr(prefix.size())};
    }
    return {"", port};
  };
  auto [data_edge, data_port] = split(data);
  auto [reference_edge, reference_port] = split(reference);
  std::vector<const Check*> matches;
  for (auto& item : checks)
    if (item.kind == kind && item.instance == instance && item.data == data_port && item.data_edge == data_edge &&
        item.reference == reference_port && item.reference_edge == reference_edge)
      matches.push_back(&item);
  std::string wanted = kind + " of " + data + " against " + reference + " of instance '" + instance + "'";
  if (matches.empty()) fail("SDF of " + design + ": no " + wanted);
  if (matches.size() > 1) fail("SDF of " + design + ": " + std::to_string(matches.size()) + " entries match the " + wanted);
  return *matches.front();
}

Sdf parse_sdf(const std::string& text, const std::string& source) { return SdfReader(text, source).read(); }

std::string with_checks(const std::string& text, const std::string& source, const std::vector<Check>& checks) {
  SdfReader reader(text, source);
  auto sdf = reader.read();

  // the CELL of each check's instance
  std::map<const SdfNode*, std::vector<std::string>> added;
  for (auto& check : checks) {
    if (check.values.empty()) fail("internal: a timing check for " + check.instance + " without a value");
    std::vector<const SdfNode*> cells;
    for (auto& entry : reader.file().items) {
      if (entry.keyword() != "CELL") continue;
      auto* instance = first_entry(entry, "INSTANCE");
      if (instance && instance->items.size() == 2 && instance->items[1].text == check.instance) cells.push_back(&entry);
    }
    if (cells.empty()) fail(source + ": no CELL of instance " + check.instance + " to take its " + check.kind + " check");
    if (cells.size() > 1)
      fail(source + ": " + std::to_string(cells.size()) + " CELL entries of instance " + check.instance + ", so its " +
           check.kind + " check has no one place");
    auto* type = first_entry(*cells.front(), "CELLTYPE");
    if (!check.cell.empty() && (!type || type->items.size() != 2 || type->items[1].text != check.cell))
      fail(source + ":" + std::to_string(cells.front()->line) + ": instance " + check.instance + " is not of cell " + check.cell);
    added[cells.front()].push_back(check_text(check, sdf.timescale));
  }

  // after the cell's last check, or in a TIMINGCHECK of its own after its last entry
  std::map<size_t, std::string> insertions;
  for (auto& [cell, lines] : added) {
    const SdfNode* block = nullptr;
    for (auto& item : cell->items)
      if (item.keyword() == "TIMINGCHECK") block = &item;
    std::string insertion;
    for (auto& line : lines) insertion += "\n    " + line;
    if (block)
      insertions[block->items.back().end] += insertion;
    else
      insertions[cell->items.back().end] += "\n  (TIMINGCHECK" + insertion + "\n  )";
  }
  std::string result = text;
  for (auto place = insertions.rbegin(); place != insertions.rend(); ++place) result.insert(place->first, place->second);
  parse_sdf(result, source);
  return result;
}

Sdf read_sdf(const std::filesystem::path& path) {
  std::ifstream stream(path);
  if (!stream) fail("missing file " + path.string());
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return parse_sdf(buffer.str(), path.string());
}

}  // namespace overdrive::paths
