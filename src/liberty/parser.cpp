// Liberty group parser
#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "char/tables.h"
#include "liberty/reader.h"

namespace nesa {

const LibertyAttribute* LibertyGroup::attribute(const std::string& name) const {
  for (const auto& attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& group_type) const {
  std::vector<const LibertyGroup*> found;
  for (const auto& group : groups)
    if (group.type == group_type) found.push_back(&group);
  return found;
}

const LibertyGroup* LibertyGroup::child(const std::string& group_type, const std::string& arg) const {
  for (const auto& group : groups)
    if (group.type == group_type && !group.args.empty() && group.args.front() == arg) return &group;
  return nullptr;
}

namespace {

class Lexer {
 public:
  Lexer(const std::string& text, std::string origin) : text_(text), origin_(std::move(origin)) {}

  [[noreturn]] void fail(const std::string& what) const {
    throw std::runtime_error(fmt::format("{}:{}: {}", origin_, line_, what));
  }

  int line() const { return line_; }
  bool at_end() {
    skip();
    return pos_ >= text_.size();
  }

  // next character after blanks, comments and line continuations, not consumed
  char peek() {
    skip();
    if (pos_ >= text_.size()) fail("unexpected end of file");
    return text_[pos_];
  }

  void expect(char c) {
    if (peek() != c) fail(fmt::format("expected '{}', found '{}'", c, text_[pos_]));
    ++pos_;
  }

  // a quoted string or a bare word (names, numbers, expressions without blanks)
  std::string word() {
    char c = peek();
    if (c == '"') {
      ++pos_;
      std::string value;
      while (pos_ < text_.size() && text_[pos_] != '"') {
        if (text_[pos_] == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '\n') {
          pos_ += 2;
          ++line_;
          continue;
        }
        if (text_[pos_] == '\n') ++line_;
        value += text_[pos_++];
      }
      if (pos_ >= text_.size()) fail("unterminated string");
      ++pos_;
      return value;
    }
    std::string value;
    while (pos_ < text_.size()) {
      c = text_[pos_];
      if (std::isspace(static_cast<unsigned char>(c)) || c == '(' || c == ')' || c == '{' || c == '}' ||
          c == ';' || c == ',' || c == '"' || (c == ':' && !value.empty()) || c == '\\')
        break;
      if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
      value += c;
      ++pos_;
    }
    if (value.empty()) fail(fmt::format("unexpected '{}'", text_[pos_]));
    return value;
  }

  // the rest of a simple attribute's value up to ';' or the end of the line
  std::string value() {
    char c = peek();
    if (c == '"') return word();
    std::string value;
    while (pos_ < text_.size() && text_[pos_] != ';' && text_[pos_] != '\n' && text_[pos_] != '}') value += text_[pos_++];
    while (!value.empty() && std::isspace(static_cast<unsigned char>(value.back()))) value.pop_back();
    if (value.empty()) fail("attribute without a value");
    return value;
  }

  bool accept(char c) {
    if (at_end() || text_[pos_] != c) return false;
    ++pos_;
    return true;
  }

  // past the brace that closes a group whose opening brace was read, without parsing its contents
  void skip_group(const std::string& what, int start_line) {
    int depth = 1;
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (c == '"') {
        for (++pos_; pos_ < text_.size() && text_[pos_] != '"'; ++pos_)
          if (text_[pos_] == '\n') ++line_;
        if (pos_ >= text_.size()) break;
        ++pos_;
      } else if (c == '/' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/')) {
        skip();
      } else {
        ++pos_;
        if (c == '{') ++depth;
        if (c == '}' && --depth == 0) return;
      }
    }
    throw std::runtime_error(fmt::format("{}:{}: {} is not closed", origin_, start_line, what));
  }

 private:
  void skip() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '\\' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '\n' || text_[pos_ + 1] == '\r')) {
        ++pos_;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        auto end = text_.find("*/", pos_ + 2);
        if (end == std::string::npos) fail("unterminated comment");
        for (auto i = pos_; i < end; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = end + 2;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else {
        break;
      }
    }
  }

  const std::string& text_;
  std::string origin_;
  std::size_t pos_ = 0;
  int line_ = 1;
};

// Cells to parse at library level; the others are skipped and their names listed
struct CellFilter {
  const std::set<std::string>* wanted = nullptr;
  std::vector<std::string>* skipped = nullptr;
};

// statements inside a group's braces, up to the closing brace
void parse_body(Lexer& lexer, LibertyGroup& group, const CellFilter* filter = nullptr) {
  while (true) {
    if (lexer.peek() == '}') {
      lexer.expect('}');
      lexer.accept(';');
      return;
    }
    int line = lexer.line();
    std::string name = lexer.word();
    char next = lexer.peek();

    // simple attribute
    if (next == ':') {
      lexer.expect(':');
      LibertyAttribute attribute{name, {lexer.value()}, false, line};
      group.attributes.push_back(std::move(attribute));
      lexer.accept(';');
      continue;
    }
    if (next != '(') lexer.fail(fmt::format("expected ':' or '(' after '{}'", name));

    // arguments of a group or complex attribute
    lexer.expect('(');
    std::vector<std::string> args;
    while (lexer.peek() != ')') {
      args.push_back(lexer.word());
      if (lexer.peek() == ',') lexer.expect(',');
    }
    lexer.expect(')');

    if (!lexer.at_end() && lexer.peek() == '{') {
      lexer.expect('{');
      if (filter && name == "cell" && args.size() == 1 && !filter->wanted->count(args.front())) {
        lexer.skip_group("cell " + args.front(), line);
        lexer.accept(';');
        if (filter->skipped) filter->skipped->push_back(args.front());
        continue;
      }
      LibertyGroup child;
      child.type = name;
      child.args = std::move(args);
      child.line = line;
      parse_body(lexer, child);
      group.groups.push_back(std::move(child));
    } else {
      group.attributes.push_back(LibertyAttribute{name, std::move(args), true, line});
      lexer.accept(';');
    }
  }
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read Liberty file " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

LibertyGroup parse_liberty_cells(const std::string& text, const std::string& origin, const CellFilter* filter) {
  Lexer lexer(text, origin);
  if (lexer.at_end()) throw std::runtime_error(origin + ": empty Liberty file");
  int line = lexer.line();
  std::string type = lexer.word();
  if (type != "library") lexer.fail("expected 'library', found '" + type + "'");
  lexer.expect('(');
  LibertyGroup library;
  library.type = type;
  library.line = line;
  library.args.push_back(lexer.word());
  lexer.expect(')');
  lexer.expect('{');
  parse_body(lexer, library, filter);
  if (!lexer.at_end()) lexer.fail("text after the library group");
  return library;
}

}  // namespace

LibertyGroup parse_liberty(const std::string& text, const std::string& origin) {
  return parse_liberty_cells(text, origin, nullptr);
}

LibertyGroup read_liberty(const std::string& path) { return parse_liberty(read_text(path), path); }

LibertyGroup read_liberty_cells(const std::string& path, const std::set<std::string>& cells) {
  CellFilter filter{&cells, nullptr};
  return parse_liberty_cells(read_text(path), path, &filter);
}

std::vector<std::string> liberty_cell_names(const std::string& path) {
  std::set<std::string> none;
  std::vector<std::string> names;
  CellFilter filter{&none, &names};
  parse_liberty_cells(read_text(path), path, &filter);
  return names;
}

LibertyGroup read_liberty_cell(const std::string& path, const std::string& cell) {
  std::string text = read_text(path);

  // cut the text down to the header and the one cell, keeping line numbers
  auto first = text.find("\n    cell (");
  auto start = text.find("cell (\"" + cell + "\")");
  if (start == std::string::npos) start = text.find("cell (" + cell + ")");
  if (first == std::string::npos || start == std::string::npos)
    throw std::runtime_error(fmt::format("{}: no cell {}", path, cell));
  auto end = text.find("\n    cell (", start);
  if (end == std::string::npos) end = text.rfind('}');
  std::string cut = text.substr(0, first + 1) + std::string(static_cast<std::size_t>(
      std::count(text.begin() + static_cast<long>(first) + 1, text.begin() + static_cast<long>(start), '\n')), '\n') +
      "    " + text.substr(start, end - start) + "\n}\n";
  return parse_liberty(cut, path);
}

LibertyGroup read_liberty_header(const std::string& path) {
  std::string text = read_text(path);

  // cut before the first cell group, at the start of its line
  std::size_t cut = std::string::npos;
  for (std::size_t at = text.find("cell"); at != std::string::npos; at = text.find("cell", at + 4)) {
    auto line_start = text.rfind('\n', at);
    line_start = line_start == std::string::npos ? 0 : line_start + 1;
    bool indented = text.find_first_not_of(" \t", line_start) == at;
    auto next = text.find_first_not_of(" \t", at + 4);
    if (indented && next != std::string::npos && text[next] == '(') {
      cut = line_start;
      break;
    }
  }
  if (cut == std::string::npos) throw std::runtime_error(path + ": no cell group after the library header");
  return parse_liberty(text.substr(0, cut) + "}\n", path);
}

bool same_content(const LibertyAttribute& a, const LibertyAttribute& b) {
  return a.name == b.name && a.values == b.values && a.complex == b.complex;
}

bool same_content(const LibertyGroup& a, const LibertyGroup& b) {
  if (a.type != b.type || a.args != b.args || a.attributes.size() != b.attributes.size() ||
      a.groups.size() != b.groups.size())
    return false;
  for (std::size_t i = 0; i < a.attributes.size(); ++i)
    if (!same_content(a.attributes[i], b.attributes[i])) return false;
  for (std::size_t i = 0; i < a.groups.size(); ++i)
    if (!same_content(a.groups[i], b.groups[i])) return false;
  return true;
}

std::optional<double> liberty_number(const std::string& word) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(word, &used);
  } catch (const std::exception&) {
    return std::nullopt;
  }
  if (word.empty() || used != word.size() || !std::isfinite(value)) return std::nullopt;
  return value;
}

namespace {

std::vector<double> number_list(const std::string& text, const std::string& where) {
  std::vector<double> numbers;
  std::istringstream items(text);
  std::string item;
  while (std::getline(items, item, ',')) {
    auto first = item.find_first_not_of(" \t\\\n");
    auto last = item.find_last_not_of(" \t\\\n");
    std::string word = first == std::string::npos ? "" : item.substr(first, last - first + 1);
    auto value = liberty_number(word);
    if (!value) throw std::runtime_error(fmt::format("{}: '{}' is not a number", where, word));
    numbers.push_back(*value);
  }
  if (numbers.empty()) throw std::runtime_error(where + ": no numbers");
  return numbers;
}

}  // namespace

Table read_table(const LibertyGroup& group, const std::string& origin) {
  std::string where = fmt::format("{}:{}: {}", origin, group.line, group.type);
  Table table;
  for (auto [name, axis] : {std::pair{"index_1", &table.index_1}, std::pair{"index_2", &table.index_2}}) {
    const auto* index = group.attribute(name);
    if (!index) continue;
    if (index->values.size() != 1) throw std::runtime_error(fmt::format("{} {} holds {} lists", where, name, index->values.size()));
    *axis = number_list(index->values.front(), where + " " + name);
  }
  if (table.index_1.empty() && !table.index_2.empty()) throw std::runtime_error(where + " has index_2 without index_1");

  const auto* values = group.attribute("values");
  if (!values || values->values.empty()) throw std::runtime_error(where + " has no values");
  if (table.index_1.empty()) {
    if (values->values.size() != 1) throw std::runtime_error(where + ": a table without index has one value");
    auto value = number_list(values->values.front(), where + " values");
    if (value.size() != 1) throw std::runtime_error(where + ": a table without index has one value");
    table.values = {{value.front()}};
    return table;
  }
  if (table.index_2.empty()) {
    if (values->values.size() != 1) throw std::runtime_error(where + ": a one-axis table has one row of values");
    for (double value : number_list(values->values.front(), where + " values")) table.values.push_back({value});
  } else {
    for (const auto& row : values->values) table.values.push_back(number_list(row, where + " values"));
  }
  check_table(table, where);
  return table;
}

double pin_capacitance(const LibertyGroup& pin, const std::string& origin) {
  const auto* attribute = pin.attribute("capacitance");
  auto value = attribute && attribute->values.size() == 1 ? liberty_number(attribute->values.front()) : std::nullopt;
  if (!value || !(*value > 0))
    throw std::runtime_error(fmt::format("{}:{}: pin {} has no capacitance", origin, pin.line, pin.args.empty() ? "?" : pin.args.front()));
  return *value;
}

Table kit_grid(const std::string& kit_liberty, const std::string& cell) {
  LibertyGroup library = read_liberty_cell(kit_liberty, cell);
  const LibertyGroup* found = library.child("cell", cell);
  if (!found) throw std::runtime_error(fmt::format("{}: no cell {}", kit_liberty, cell));

  // first delay table of the first timing group
  for (const auto* pin : found->children("pin"))
    for (const auto* timing : pin->children("timing"))
      for (const char* kind : {"cell_rise", "cell_fall"})
        for (const auto* table : timing->children(kind)) {
          Table grid;
          for (auto [name, axis] : {std::pair{"index_1", &grid.index_1}, std::pair{"index_2", &grid.index_2}}) {
            const auto* index = table->attribute(name);
            if (!index || index->values.size() != 1)
              throw std::runtime_error(fmt::format("{}:{}: {} of {} has no {}", kit_liberty, table->line, kind, cell, name));
            std::istringstream values(index->values.front());
            std::string item;
            while (std::getline(values, item, ',')) axis->push_back(std::stod(item));
          }
          return grid;
        }
  throw std::runtime_error(fmt::format("{}: cell {} has no delay table", kit_liberty, cell));
}

}  // namespace nesa
