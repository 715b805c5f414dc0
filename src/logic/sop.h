// Minimal sum of products and Liberty expressions
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace nesa {

// A product term: variable i is a literal when bit i of care is set, positive when bit i of bits is set
struct Cube {
  std::uint32_t bits = 0;
  std::uint32_t care = 0;
  bool covers(std::uint32_t vector) const { return (vector & care) == bits; }
  int literals() const;
};

// Above this many primes left after the essential ones, the cover is chosen greedily: repeatedly the prime
// that covers the most uncovered on-set vectors (then fewer literals, then lower index), redundant primes removed
constexpr int exact_cover_limit = 32;

// Above this many candidate implicants in one cofactor step the minimisation stops with an error
constexpr std::size_t implicant_limit = 1u << 20;

// Prime implicants of on + dont_care (each 2^variables long), variables <= 16
std::vector<Cube> prime_implicants(int variables, const std::vector<bool>& on, const std::vector<bool>& dont_care);

struct CoverStats {
  std::size_t primes = 0;      // prime implicants found
  std::size_t candidates = 0;  // primes left after the essential ones
  bool exact = true;           // false when the greedy cover was taken
};

// Fewest terms, then fewest literals, covering every on vector and no off vector; terms in Liberty order
std::vector<Cube> minimal_cover(int variables, const std::vector<bool>& on, const std::vector<bool>& dont_care,
                                CoverStats* stats = nullptr, int exact_limit = exact_cover_limit);

// Liberty text: "(!A1&!A2) | (!B1)"; with bare_single_term a lone term has no parentheses ("A1&!A2");
// no terms is "0", a term without literals "1"
std::string format_sop(const std::vector<Cube>& terms, const std::vector<std::string>& names, bool bare_single_term);

// Parsed Liberty expression over named variables: ! & | parentheses 0 1
class Expression {
 public:
  Expression(const std::string& text, const std::vector<std::string>& names);
  bool evaluate(std::uint32_t vector) const;

 private:
  struct Node {
    char kind;  // v variable, c constant, ! & |
    int variable = -1;
    bool value = false;
    int left = -1, right = -1;
  };
  std::vector<Node> nodes_;
  int root_ = -1;
  bool evaluate(int node, std::uint32_t vector) const;
};

// Minimal SOP as Liberty text, evaluated against on and dont_care before it is returned; what names the
// expression in the error thrown on a mismatch
std::string minimal_expression(const std::vector<std::string>& names, const std::vector<bool>& on,
                               const std::vector<bool>& dont_care, bool bare_single_term, const std::string& what);

}  // namespace nesa
