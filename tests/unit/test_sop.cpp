// Minimal SOP tests
#include <cstdio>
#include <functional>
#include <random>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "logic/sop.h"

using Catch::Matchers::ContainsSubstring;

namespace {

struct Table {
  std::vector<bool> on, dont_care;
};

Table make_table(int variables, const std::function<int(std::uint32_t)>& value) {
  // value: 0, 1, or 2 for don't care
  Table table{std::vector<bool>(1u << variables), std::vector<bool>(1u << variables)};
  for (std::uint32_t vector = 0; vector < (1u << variables); ++vector) {
    int v = value(vector);
    table.on[vector] = v == 1;
    table.dont_care[vector] = v == 2;
  }
  return table;
}

// Read the text back and compare it with the table outside the don't cares
void check_equal(const std::string& text, const std::vector<std::string>& names, const Table& table) {
  nesa::Expression expression(text, names);
  for (std::uint32_t vector = 0; vector < table.on.size(); ++vector) {
    if (table.dont_care[vector]) continue;
    INFO("vector " << vector << " of " << text);
    CHECK(expression.evaluate(vector) == table.on[vector]);
  }
}

int total_literals(const std::vector<nesa::Cube>& cover) {
  int count = 0;
  for (const nesa::Cube& cube : cover) count += cube.literals();
  return count;
}

}  // namespace

TEST_CASE("Minimal SOP equals its truth table", "[sop]") {
  const std::vector<std::string> ab{"A", "B"}, abc{"A", "B", "C"};
  struct Case {
    const char* name;
    std::vector<std::string> names;
    std::function<int(std::uint32_t)> value;
    const char* expected;
  };
  auto bit = [](std::uint32_t vector, int i) { return static_cast<int>((vector >> i) & 1u); };
  std::vector<Case> cases{
      {"xor2", ab, [&](std::uint32_t v) { return bit(v, 0) ^ bit(v, 1); }, "(A&!B) | (!A&B)"},
      {"xnor2", ab, [&](std::uint32_t v) { return 1 - (bit(v, 0) ^ bit(v, 1)); }, "(A&B) | (!A&!B)"},
      {"xor3", abc, [&](std::uint32_t v) { return bit(v, 0) ^ bit(v, 1) ^ bit(v, 2); },
       "(A&B&C) | (A&!B&!C) | (!A&B&!C) | (!A&!B&C)"},
      {"constant 0", ab, [](std::uint32_t) { return 0; }, "0"},
      {"constant 1", ab, [](std::uint32_t) { return 1; }, "1"},
      {"don't care only", ab, [](std::uint32_t) { return 2; }, "0"},
      {"majority", abc, [&](std::uint32_t v) { return bit(v, 0) + bit(v, 1) + bit(v, 2) >= 2; },
       "(A&B) | (A&C) | (B&C)"},
      {"oai21", abc, [&](std::uint32_t v) { return !((bit(v, 0) | bit(v, 1)) & bit(v, 2)); }, "(!A&!B) | (!C)"},
      {"A with C don't care", abc, [&](std::uint32_t v) { return bit(v, 2) ? (bit(v, 0) ? 2 : 0) : bit(v, 0); }, "(A)"},
      {"A&!C without don't care", abc, [&](std::uint32_t v) { return bit(v, 0) && !bit(v, 2); }, "(A&!C)"},
      {"einv function, Z as don't care", ab, [&](std::uint32_t v) { return bit(v, 1) ? 1 - bit(v, 0) : 2; }, "(!A)"},
  };

  for (const Case& c : cases) {
    std::printf("sop: %s\n", c.name);
    INFO(c.name);
    Table table = make_table(static_cast<int>(c.names.size()), c.value);
    std::string text = nesa::minimal_expression(c.names, table.on, table.dont_care, false, c.name);
    CHECK(text == c.expected);
    check_equal(text, c.names, table);
  }
}

TEST_CASE("Minimum cover of a cyclic function", "[sop]") {
  // f = m(0,1,2,5,6,7) has six two-literal primes and no essential one; every minimum takes three
  std::puts("sop: cyclic m(0,1,2,5,6,7)");
  const std::vector<std::string> names{"A", "B", "C"};
  Table table = make_table(3, [](std::uint32_t v) { return v == 0 || v == 1 || v == 2 || v == 5 || v == 6 || v == 7; });
  nesa::CoverStats stats;
  std::vector<nesa::Cube> cover = nesa::minimal_cover(3, table.on, table.dont_care, &stats);
  CHECK(stats.primes == 6);
  CHECK(stats.candidates == 6);
  CHECK(stats.exact);
  CHECK(cover.size() == 3);
  CHECK(total_literals(cover) == 6);
  check_equal(nesa::format_sop(cover, names, false), names, table);

  std::puts("sop: same function with the exact limit one below its candidates");
  cover = nesa::minimal_cover(3, table.on, table.dont_care, &stats, 5);
  CHECK_FALSE(stats.exact);
  check_equal(nesa::format_sop(cover, names, false), names, table);

  std::puts("sop: exact limit equal to its candidates");
  cover = nesa::minimal_cover(3, table.on, table.dont_care, &stats, 6);
  CHECK(stats.exact);
  CHECK(cover.size() == 3);
}

TEST_CASE("Fewer literals win between covers of equal size", "[sop]") {
  // on = {A&B, !A&!B&C}: the cover (A&B) | (!A&!B&C) is the only one with two terms
  std::puts("sop: two-term cover with five literals");
  const std::vector<std::string> names{"A", "B", "C"};
  Table table = make_table(3, [](std::uint32_t v) { return (v & 3) == 3 || v == 4; });
  std::vector<nesa::Cube> cover = nesa::minimal_cover(3, table.on, table.dont_care);
  CHECK(nesa::format_sop(cover, names, false) == "(A&B) | (!A&!B&C)");

  // with v=5 a don't care, !B&C joins and shortens the second term
  std::puts("sop: a don't care shortens a term");
  table.dont_care[5] = true;
  cover = nesa::minimal_cover(3, table.on, table.dont_care);
  CHECK(nesa::format_sop(cover, names, false) == "(A&B) | (!B&C)");
  CHECK(total_literals(cover) == 4);
}

TEST_CASE("Greedy cover beyond the limit still equals the table", "[sop]") {
  std::mt19937 random(20240601);
  std::uniform_int_distribution<int> draw(0, 9);
  const std::vector<std::string> names{"A", "B", "C", "D", "E", "F", "G", "H"};
  Table table = make_table(8, [&](std::uint32_t) {
    int d = draw(random);
    return d < 5 ? 1 : d < 9 ? 0 : 2;
  });
  nesa::CoverStats stats;
  std::vector<nesa::Cube> cover = nesa::minimal_cover(8, table.on, table.dont_care, &stats);
  std::printf("sop: random 8-input function, %zu primes, %zu left after essentials, %s cover of %zu terms\n",
              stats.primes, stats.candidates, stats.exact ? "exact" : "greedy", cover.size());
  CHECK_FALSE(stats.exact);
  check_equal(nesa::format_sop(cover, names, false), names, table);
  CHECK_NOTHROW(nesa::minimal_expression(names, table.on, table.dont_care, false, "random"));
}

TEST_CASE("Sixteen-input OR keeps its primes small", "[sop]") {
  std::puts("sop: 16-input NAND function");
  std::vector<std::string> names;
  for (int i = 0; i < 16; ++i) names.push_back("A" + std::to_string(i));
  Table table = make_table(16, [](std::uint32_t v) { return v != 0xffffu; });
  std::vector<nesa::Cube> primes = nesa::prime_implicants(16, table.on, table.dont_care);
  CHECK(primes.size() == 16);
  std::string text = nesa::minimal_expression(names, table.on, table.dont_care, false, "nand16");
  CHECK(text.rfind("(!A0) | (!A1) | ", 0) == 0);
}

TEST_CASE("Liberty text of terms", "[sop]") {
  const std::vector<std::string> names{"A1", "A2", "B1"};
  std::puts("sop: single term, bare and in parentheses");
  nesa::Cube term{0b001, 0b011};  // A1&!A2
  CHECK(nesa::format_sop({term}, names, true) == "A1&!A2");
  CHECK(nesa::format_sop({term}, names, false) == "(A1&!A2)");
  CHECK(nesa::format_sop({term, {0b010, 0b011}}, names, true) == "(A1&!A2) | (!A1&A2)");
  CHECK(nesa::format_sop({}, names, true) == "0");
  CHECK(nesa::format_sop({{0, 0}}, names, true) == "1");
}

TEST_CASE("Expression reader", "[sop]") {
  const std::vector<std::string> names{"A", "B"};
  std::puts("sop: precedence and negation");
  nesa::Expression expression("!A&B | A&!B", names);
  CHECK_FALSE(expression.evaluate(0));
  CHECK(expression.evaluate(1));
  CHECK(expression.evaluate(2));
  CHECK_FALSE(expression.evaluate(3));
  CHECK(nesa::Expression("!(A|B)", names).evaluate(0));
  CHECK_FALSE(nesa::Expression("0", names).evaluate(3));

  std::puts("sop: garbled expressions");
  for (const char* text : {"", "A &", "(A", "A)", "nokit", "A + B", "A B"}) {
    INFO("expression '" << text << "'");
    CHECK_THROWS_WITH(nesa::Expression(text, names), ContainsSubstring("cannot parse expression"));
  }
}

TEST_CASE("Too many variables are refused", "[sop]") {
  std::puts("sop: 17 variables");
  std::vector<bool> table(1u << 17, false);
  CHECK_THROWS(nesa::prime_implicants(17, table, table));
  std::puts("sop: table of the wrong size");
  CHECK_THROWS(nesa::prime_implicants(3, std::vector<bool>(4), std::vector<bool>(8)));
}
