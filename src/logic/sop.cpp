// Minimal sum of products and Liberty expressions
#include "logic/sop.h"

#include <algorithm>
#include <cctype>
#include <functional>
#include <stdexcept>
#include <unordered_set>

#include <fmt/format.h>

namespace nesa {

int Cube::literals() const { return __builtin_popcount(care); }

namespace {

std::uint64_t key_of(const Cube& cube) { return (static_cast<std::uint64_t>(cube.care) << 32) | cube.bits; }

void check_sizes(int variables, const std::vector<bool>& on, const std::vector<bool>& dont_care) {
  if (variables < 0 || variables > 16) throw std::invalid_argument(fmt::format("{} variables; at most 16", variables));
  std::size_t size = std::size_t{1} << variables;
  if (on.size() != size || dont_care.size() != size)
    throw std::invalid_argument(fmt::format("truth table of {} and {} entries for {} variables", on.size(),
                                            dont_care.size(), variables));
}

// Liberty order: literals by variable, terms by their literal sequence, a positive literal before its negation
bool term_before(const Cube& a, const Cube& b, int variables) {
  for (int i = 0; i < variables; ++i) {
    std::uint32_t bit = 1u << i;
    bool in_a = a.care & bit, in_b = b.care & bit;
    if (in_a != in_b) return in_a;
    if (!in_a) continue;
    bool positive_a = a.bits & bit, positive_b = b.bits & bit;
    if (positive_a != positive_b) return positive_a;
  }
  return false;
}

struct Cost {
  int terms = 0;
  int literals = 0;
  bool operator<(const Cost& other) const {
    return terms != other.terms ? terms < other.terms : literals < other.literals;
  }
};

struct CoverSearch {
  const std::vector<std::vector<int>>& rows_of;   // per prime, the rows it covers
  const std::vector<std::vector<int>>& primes_of;  // per row, the primes that cover it
  const std::vector<Cube>& primes;
  std::vector<int> covered;  // count per row
  std::vector<int> chosen;
  std::vector<int> best;
  Cost best_cost{1 << 30, 0};
  int cheapest_literals = 0;

  void run(Cost cost) {
    // pick the uncovered row with the fewest choices
    int row = -1;
    for (std::size_t r = 0; r < covered.size(); ++r) {
      if (covered[r]) continue;
      if (row < 0 || primes_of[r].size() < primes_of[row].size()) row = static_cast<int>(r);
    }
    if (row < 0) {
      if (cost < best_cost) best_cost = cost, best = chosen;
      return;
    }

    // every cover holds one more term at least
    Cost bound{cost.terms + 1, cost.literals + cheapest_literals};
    if (!(bound < best_cost)) return;

    for (int prime : primes_of[row]) {
      chosen.push_back(prime);
      for (int r : rows_of[prime]) ++covered[r];
      run({cost.terms + 1, cost.literals + primes[prime].literals()});
      for (int r : rows_of[prime]) --covered[r];
      chosen.pop_back();
    }
  }
};

}  // namespace

namespace {

// Primes of table[offset, offset + 2^k) over variables 0..k-1: the primes of the two cofactors on variable
// k-1, each with its literal, and their pairwise products, less every cube another one contains
std::vector<Cube> cofactor_primes(const std::vector<bool>& table, std::size_t offset, int k) {
  const std::size_t size = std::size_t{1} << k;
  std::size_t ones = 0;
  for (std::size_t i = 0; i < size; ++i) ones += table[offset + i];
  if (ones == 0) return {};
  if (ones == size) return {Cube{0, 0}};

  const std::uint32_t bit = 1u << (k - 1);
  std::vector<Cube> low = cofactor_primes(table, offset, k - 1);
  std::vector<Cube> high = cofactor_primes(table, offset + size / 2, k - 1);
  if (low.size() + high.size() + low.size() * high.size() > implicant_limit)
    throw std::runtime_error(fmt::format("more than {} implicants over {} variables", implicant_limit, k));

  std::vector<Cube> candidates;
  std::unordered_set<std::uint64_t> seen;
  auto add = [&](Cube cube) {
    if (seen.insert(key_of(cube)).second) candidates.push_back(cube);
  };
  for (const Cube& cube : low) add({cube.bits, cube.care | bit});
  for (const Cube& cube : high) add({cube.bits | bit, cube.care | bit});
  for (const Cube& a : low)
    for (const Cube& b : high)
      if (((a.bits ^ b.bits) & a.care & b.care) == 0) add({a.bits | b.bits, a.care | b.care});

  // keep the cubes no other cube contains, fewest literals first
  std::sort(candidates.begin(), candidates.end(),
            [](const Cube& a, const Cube& b) { return a.literals() < b.literals(); });
  std::vector<Cube> primes;
  for (const Cube& cube : candidates) {
    bool contained = std::any_of(primes.begin(), primes.end(), [&](const Cube& wider) {
      return (wider.care & ~cube.care) == 0 && (cube.bits & wider.care) == wider.bits;
    });
    if (!contained) primes.push_back(cube);
  }
  return primes;
}

}  // namespace

std::vector<Cube> prime_implicants(int variables, const std::vector<bool>& on, const std::vector<bool>& dont_care) {
  check_sizes(variables, on, dont_care);
  std::vector<bool> table(on.size());
  for (std::size_t vector = 0; vector < on.size(); ++vector) table[vector] = on[vector] || dont_care[vector];
  return cofactor_primes(table, 0, variables);
}

std::vector<Cube> minimal_cover(int variables, const std::vector<bool>& on, const std::vector<bool>& dont_care,
                                CoverStats* stats, int exact_limit) {
  std::vector<Cube> primes = prime_implicants(variables, on, dont_care);

  // rows are the on vectors
  std::vector<std::uint32_t> rows;
  for (std::uint32_t vector = 0; vector < on.size(); ++vector)
    if (on[vector]) rows.push_back(vector);
  std::vector<std::vector<int>> rows_of(primes.size());
  std::vector<std::vector<int>> primes_of(rows.size());
  for (std::size_t p = 0; p < primes.size(); ++p)
    for (std::size_t r = 0; r < rows.size(); ++r)
      if (primes[p].covers(rows[r])) rows_of[p].push_back(static_cast<int>(r)), primes_of[r].push_back(static_cast<int>(p));

  // take the essential primes
  std::vector<int> selected;
  std::vector<int> covered(rows.size(), 0);
  for (std::size_t r = 0; r < rows.size(); ++r) {
    if (primes_of[r].size() != 1) continue;
    int prime = primes_of[r][0];
    if (std::find(selected.begin(), selected.end(), prime) != selected.end()) continue;
    selected.push_back(prime);
    for (int row : rows_of[prime]) ++covered[row];
  }

  // primes that still cover something
  std::vector<int> candidates;
  for (std::size_t p = 0; p < primes.size(); ++p) {
    if (std::find(selected.begin(), selected.end(), static_cast<int>(p)) != selected.end()) continue;
    bool useful = std::any_of(rows_of[p].begin(), rows_of[p].end(), [&](int r) { return covered[r] == 0; });
    if (useful) candidates.push_back(static_cast<int>(p));
  }

  const bool exact = static_cast<int>(candidates.size()) <= exact_limit;
  if (stats) *stats = {primes.size(), candidates.size(), exact};
  if (!candidates.empty() && exact) {
    // branch and bound over the rows left
    std::vector<std::vector<int>> choices(rows.size());
    for (std::size_t r = 0; r < rows.size(); ++r)
      for (int p : primes_of[r])
        if (std::find(candidates.begin(), candidates.end(), p) != candidates.end()) choices[r].push_back(p);
    CoverSearch search{rows_of, choices, primes, covered, {}, {}};
    search.cheapest_literals = variables;
    for (int p : candidates) search.cheapest_literals = std::min(search.cheapest_literals, primes[p].literals());
    search.run({0, 0});
    selected.insert(selected.end(), search.best.begin(), search.best.end());
  } else if (!candidates.empty()) {
    // greedy beyond the limit
    std::vector<int> picked;
    while (std::any_of(covered.begin(), covered.end(), [](int count) { return count == 0; })) {
      int best = -1, best_gain = 0;
      for (int p : candidates) {
        int gain = static_cast<int>(std::count_if(rows_of[p].begin(), rows_of[p].end(), [&](int r) { return covered[r] == 0; }));
        bool better = gain > best_gain || (gain == best_gain && gain > 0 && primes[p].literals() < primes[best].literals());
        if (better) best = p, best_gain = gain;
      }
      if (best < 0) throw std::logic_error("greedy cover found no prime for an uncovered vector");
      picked.push_back(best);
      for (int r : rows_of[best]) ++covered[r];
    }
    for (int p : picked) {
      bool redundant = std::all_of(rows_of[p].begin(), rows_of[p].end(), [&](int r) { return covered[r] > 1; });
      if (!redundant) {
        selected.push_back(p);
        continue;
      }
      for (int r : rows_of[p]) --covered[r];
    }
  }

  std::vector<Cube> cover;
  for (int p : selected) cover.push_back(primes[p]);
  std::sort(cover.begin(), cover.end(), [&](const Cube& a, const Cube& b) { return term_before(a, b, variables); });
  return cover;
}

std::string format_sop(const std::vector<Cube>& terms, const std::vector<std::string>& names, bool bare_single_term) {
  if (terms.empty()) return "0";
  std::string text;
  for (std::size_t t = 0; t < terms.size(); ++t) {
    if (terms[t].care == 0) return "1";
    std::string product;
    for (std::size_t v = 0; v < names.size(); ++v) {
      std::uint32_t bit = 1u << v;
      if (!(terms[t].care & bit)) continue;
      if (!product.empty()) product += "&";
      product += (terms[t].bits & bit) ? names[v] : "!" + names[v];
    }
    if (t > 0) text += " | ";
    text += (bare_single_term && terms.size() == 1) ? product : "(" + product + ")";
  }
  return text;
}

Expression::Expression(const std::string& text, const std::vector<std::string>& names) {
  std::size_t at = 0;
  auto fail = [&](const std::string& why) {
    throw std::runtime_error(fmt::format("cannot parse expression \"{}\" at character {}: {}", text, at + 1, why));
  };
  auto skip = [&] {
    while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at]))) ++at;
  };
  auto add = [&](Node node) {
    nodes_.push_back(node);
    return static_cast<int>(nodes_.size()) - 1;
  };

  std::function<int()> parse_or;
  std::function<int()> parse_factor = [&]() -> int {
    skip();
    if (at >= text.size()) fail("unexpected end");
    char c = text[at];
    if (c == '!') {
      ++at;
      return add({'!', -1, false, parse_factor(), -1});
    }
    if (c == '(') {
      ++at;
      int inner = parse_or();
      skip();
      if (at >= text.size() || text[at] != ')') fail("missing ')'");
      ++at;
      return inner;
    }
    if (c == '0' || c == '1') {
      ++at;
      return add({'c', -1, c == '1', -1, -1});
    }
    std::size_t start = at;
    while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_')) ++at;
    if (start == at) fail(std::string("unexpected '") + c + "'");
    std::string name = text.substr(start, at - start);
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) fail("unknown pin " + name);
    return add({'v', static_cast<int>(found - names.begin()), false, -1, -1});
  };
  auto parse_and = [&]() -> int {
    int left = parse_factor();
    for (skip(); at < text.size() && text[at] == '&'; skip()) {
      ++at;
      left = add({'&', -1, false, left, parse_factor()});
    }
    return left;
  };
  parse_or = [&]() -> int {
    int left = parse_and();
    for (skip(); at < text.size() && text[at] == '|'; skip()) {
      ++at;
      left = add({'|', -1, false, left, parse_and()});
    }
    return left;
  };

  root_ = parse_or();
  skip();
  if (at != text.size()) fail("trailing text");
}

bool Expression::evaluate(std::uint32_t vector) const { return evaluate(root_, vector); }

bool Expression::evaluate(int node, std::uint32_t vector) const {
  const Node& n = nodes_[node];
  switch (n.kind) {
    case 'v': return (vector >> n.variable) & 1u;
    case 'c': return n.value;
    case '!': return !evaluate(n.left, vector);
    case '&': return evaluate(n.left, vector) && evaluate(n.right, vector);
    default: return evaluate(n.left, vector) || evaluate(n.right, vector);
  }
}

std::string minimal_expression(const std::vector<std::string>& names, const std::vector<bool>& on,
                               const std::vector<bool>& dont_care, bool bare_single_term, const std::string& what) {
  int variables = static_cast<int>(names.size());
  std::string text = format_sop(minimal_cover(variables, on, dont_care), names, bare_single_term);

  // read the written text back and compare it with the table
  Expression expression(text, names);
  for (std::uint32_t vector = 0; vector < on.size(); ++vector) {
    if (dont_care[vector] || expression.evaluate(vector) == on[vector]) continue;
    std::string assignment;
    for (int v = 0; v < variables; ++v) assignment += fmt::format("{}{}={}", v ? " " : "", names[v], (vector >> v) & 1u);
    throw std::runtime_error(fmt::format("{} \"{}\" gives {} for {} where the truth table gives {}", what, text,
                                         expression.evaluate(vector) ? 1 : 0, assignment, on[vector] ? 1 : 0));
  }
  return text;
}

}  // namespace nesa
