// Liberty boolean expressions
#pragma once

#include <cstddef>
#include <cstdint>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace nesa {

// Parsed expression: names, constants 0 and 1, !, postfix ', & * and a blank, ^, | +
struct Expression {
  enum class Kind { Name, Constant, Not, And, Or, Xor } kind = Kind::Name;
  std::string name;  // Name; "0" or "1" for Constant
  std::vector<std::unique_ptr<Expression>> operands;
};

// Throws with the text and column on a garbled expression
std::unique_ptr<Expression> parse_expression(const std::string& text);

// Names in order of first use
std::vector<std::string> expression_names(const std::string& expression);

// Value under the given pin levels; a name without a level throws
bool evaluate(const Expression& expression, const std::map<std::string, bool>& levels);
bool evaluate_expression(const std::string& expression, const std::map<std::string, bool>& levels);

// Equal values under every assignment of the names the two use together; throws past
// max_equivalence_names names
constexpr std::size_t max_equivalence_names = 16;
bool equivalent(const Expression& a, const Expression& b);
bool equivalent_expressions(const std::string& a, const std::string& b);

// SDF form: "A1&!A2" gives "A1 == 1'b1 && A2 == 1'b0"
std::string sdf_condition(const std::string& expression);

}  // namespace nesa
