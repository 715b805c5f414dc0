// Liberty boolean expressions
#include "liberty/expression.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

#include <fmt/format.h>

namespace nesa {

namespace {

using ExpressionPtr = std::unique_ptr<Expression>;

// Liberty precedence, lowest first: | +, & * and a blank between operands, ^, then ! and postfix '
class ExpressionParser {
 public:
  explicit ExpressionParser(const std::string& text) : text_(text) {}

  ExpressionPtr parse() {
    skip_blanks();
    if (pos_ >= text_.size()) fail("empty expression");
    auto result = parse_or();
    skip_blanks();
    if (pos_ < text_.size()) fail(fmt::format("unexpected '{}'", text_[pos_]));
    return result;
  }

 private:
  [[noreturn]] void fail(const std::string& what) const {
    throw std::runtime_error(fmt::format("expression \"{}\" at column {}: {}", text_, pos_ + 1, what));
  }

  void skip_blanks() {
    while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
  }

  char peek() {
    skip_blanks();
    return pos_ < text_.size() ? text_[pos_] : '\0';
  }

  static bool starts_operand(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '(' || c == '!';
  }

  static ExpressionPtr join(Expression::Kind kind, ExpressionPtr left, ExpressionPtr right) {
    if (left->kind == kind) {
      left->operands.push_back(std::move(right));
      return left;
    }
    auto node = std::make_unique<Expression>();
    node->kind = kind;
    node->operands.push_back(std::move(left));
    node->operands.push_back(std::move(right));
    return node;
  }

  ExpressionPtr parse_or() {
    auto left = parse_and();
    while (peek() == '|' || peek() == '+') {
      ++pos_;
      left = join(Expression::Kind::Or, std::move(left), parse_and());
    }
    return left;
  }

  ExpressionPtr parse_and() {
    auto left = parse_xor();
    while (true) {
      char c = peek();
      if (c == '&' || c == '*') {
        ++pos_;
      } else if (!starts_operand(c)) {
        break;
      }
      left = join(Expression::Kind::And, std::move(left), parse_xor());
    }
    return left;
  }

  ExpressionPtr parse_xor() {
    auto left = parse_unary();
    while (peek() == '^') {
      ++pos_;
      left = join(Expression::Kind::Xor, std::move(left), parse_unary());
    }
    return left;
  }

  ExpressionPtr parse_unary() {
    if (peek() == '!') {
      ++pos_;
      auto node = std::make_unique<Expression>();
      node->kind = Expression::Kind::Not;
      node->operands.push_back(parse_unary());
      return node;
    }
    auto operand = parse_primary();
    while (pos_ < text_.size() && text_[pos_] == '\'') {
      ++pos_;
      auto node = std::make_unique<Expression>();
      node->kind = Expression::Kind::Not;
      node->operands.push_back(std::move(operand));
      operand = std::move(node);
    }
    return operand;
  }

  ExpressionPtr parse_primary() {
    char c = peek();
    if (c == '(') {
      ++pos_;
      auto inner = parse_or();
      if (peek() != ')') fail("missing ')'");
      ++pos_;
      return inner;
    }
    auto node = std::make_unique<Expression>();
    if (c == '0' || c == '1') {
      node->kind = Expression::Kind::Constant;
      node->name = std::string(1, c);
      ++pos_;
      if (pos_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_'))
        fail("a pin name cannot start with a digit");
      return node;
    }
    if (!(std::isalpha(static_cast<unsigned char>(c)) || c == '_'))
      fail(c ? fmt::format("expected a pin name, found '{}'", c) : "expected a pin name at the end");
    while (pos_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_' ||
                                   text_[pos_] == '[' || text_[pos_] == ']'))
      node->name += text_[pos_++];
    return node;
  }

  const std::string& text_;
  std::size_t pos_ = 0;
};

void collect_names(const Expression& node, std::vector<std::string>& names) {
  if (node.kind == Expression::Kind::Name) {
    if (std::find(names.begin(), names.end(), node.name) == names.end()) names.push_back(node.name);
    return;
  }
  for (const auto& operand : node.operands) collect_names(*operand, names);
}

// Value with names bound to bits of vector by their position in names
bool evaluate_bits(const Expression& node, const std::vector<std::string>& names, std::uint32_t vector) {
  using Kind = Expression::Kind;
  switch (node.kind) {
    case Kind::Name: {
      auto at = std::find(names.begin(), names.end(), node.name) - names.begin();
      return (vector >> at) & 1u;
    }
    case Kind::Constant:
      return node.name == "1";
    case Kind::Not:
      return !evaluate_bits(*node.operands.at(0), names, vector);
    case Kind::And:
      for (const auto& operand : node.operands)
        if (!evaluate_bits(*operand, names, vector)) return false;
      return true;
    case Kind::Or:
      for (const auto& operand : node.operands)
        if (evaluate_bits(*operand, names, vector)) return true;
      return false;
    case Kind::Xor: {
      bool value = false;
      for (const auto& operand : node.operands) value = value != evaluate_bits(*operand, names, vector);
      return value;
    }
  }
  throw std::runtime_error("expression of unknown kind");
}

std::string sdf_text(const Expression& node) {
  using Kind = Expression::Kind;
  switch (node.kind) {
    case Kind::Name:
      return node.name + " == 1'b1";
    case Kind::Constant:
      return "1'b" + node.name;
    case Kind::Not: {
      const Expression& operand = *node.operands[0];
      if (operand.kind == Kind::Name) return operand.name + " == 1'b0";
      if (operand.kind == Kind::Constant) return operand.name == "1" ? "1'b0" : "1'b1";
      return "!(" + sdf_text(operand) + ")";
    }
    case Kind::And:
    case Kind::Or:
    case Kind::Xor: {
      const char* joint = node.kind == Kind::And ? " && " : node.kind == Kind::Or ? " || " : " ^ ";
      std::string text;
      for (const auto& operand : node.operands) {
        bool simple = operand->kind == Kind::Name || operand->kind == Kind::Constant || operand->kind == Kind::Not;
        bool wrap = node.kind == Kind::Xor || (!simple && operand->kind != node.kind);
        if (!text.empty()) text += joint;
        text += wrap ? "(" + sdf_text(*operand) + ")" : sdf_text(*operand);
      }
      return text;
    }
  }
  return {};
}

}  // namespace

std::unique_ptr<Expression> parse_expression(const std::string& text) { return ExpressionParser(text).parse(); }

std::vector<std::string> expression_names(const std::string& expression) {
  std::vector<std::string> names;
  collect_names(*parse_expression(expression), names);
  return names;
}

bool evaluate(const Expression& expression, const std::map<std::string, bool>& levels) {
  using Kind = Expression::Kind;
  switch (expression.kind) {
    case Kind::Name: {
      auto found = levels.find(expression.name);
      if (found == levels.end()) throw std::runtime_error("expression names " + expression.name + ", which has no level");
      return found->second;
    }
    case Kind::Constant:
      return expression.name == "1";
    case Kind::Not:
      return !evaluate(*expression.operands.at(0), levels);
    case Kind::And:
      return std::all_of(expression.operands.begin(), expression.operands.end(),
                         [&](const ExpressionPtr& operand) { return evaluate(*operand, levels); });
    case Kind::Or:
      return std::any_of(expression.operands.begin(), expression.operands.end(),
                         [&](const ExpressionPtr& operand) { return evaluate(*operand, levels); });
    case Kind::Xor: {
      bool value = false;
      for (const auto& operand : expression.operands) value = value != evaluate(*operand, levels);
      return value;
    }
  }
  throw std::runtime_error("expression of unknown kind");
}

bool evaluate_expression(const std::string& expression, const std::map<std::string, bool>& levels) {
  return evaluate(*parse_expression(expression), levels);
}

std::string sdf_condition(const std::string& expression) { return sdf_text(*parse_expression(expression)); }

bool equivalent(const Expression& a, const Expression& b) {
  std::vector<std::string> names;
  collect_names(a, names);
  collect_names(b, names);
  if (names.size() > max_equivalence_names)
    throw std::runtime_error(fmt::format("expressions over {} names, more than the {} a truth table is built for",
                                         names.size(), max_equivalence_names));
  for (std::uint32_t vector = 0; vector < (1u << names.size()); ++vector)
    if (evaluate_bits(a, names, vector) != evaluate_bits(b, names, vector)) return false;
  return true;
}

bool equivalent_expressions(const std::string& a, const std::string& b) {
  return equivalent(*parse_expression(a), *parse_expression(b));
}

}  // namespace nesa
