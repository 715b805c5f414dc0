// nesa verify: unseen points, written groups, the bound and the worst pick
#include <cmath>
#include <cstdio>
#include <algorithm>
#include <cstdint>
#include <set>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "char/plan.h"
#include "char/verify.h"
#include "liberty/reader.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::vector<double> slews{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
const std::vector<double> loads{0.0005, 0.00116639, 0.00272092, 0.0063473, 0.0148068, 0.034541};

// position of value in its interval of axis: interval index and fraction
std::pair<std::size_t, double> place(const std::vector<double>& axis, double value) {
  for (std::size_t i = 0; i + 1 < axis.size(); ++i)
    if (value > axis[i] && value < axis[i + 1]) return {i, (value - axis[i]) / (axis[i + 1] - axis[i])};
  return {axis.size(), -1};
}

bool off_grid(double fraction) { return (fraction >= 0.15 && fraction <= 0.4) || (fraction >= 0.6 && fraction <= 0.85); }

nesa::Arc oai21_b1_arc() {
  nesa::Subckt cell = nesa::read_subckt(NESA_TEST_ROOT "/cells/oai21_a.spice");
  auto arcs = nesa::find_arcs(cell, nesa::discover_logic(cell));
  for (const auto& arc : arcs)
    if (arc.related_pin == "B1") return arc;
  FAIL("oai21_a has no B1 arc");
  return {};
}

// a small written cell: Y <- B1 with a group without when and one with when A1&!A2
std::string liberty_text(const std::string& default_values, const std::string& extra = "") {
  return R"(library (test) {
  cell ("oai21_a") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall ("del_1_2_2") {
          index_1("0.1, 0.5");
          index_2("0.001, 0.01");
          values()" + default_values + R"();
        }
        fall_transition ("del_1_2_2") {
          index_1("0.1, 0.5");
          index_2("0.001, 0.01");
          values("0.02, 0.04", "0.03, 0.05");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&!A2";
        cell_fall ("del_1_2_2") {
          index_1("0.1, 0.5");
          index_2("0.001, 0.01");
          values("0.01, 0.02", "0.03, 0.04");
        }
        fall_transition ("del_1_2_2") {
          index_1("0.1, 0.5");
          index_2("0.001, 0.01");
          values("0.02, 0.04", "0.03, 0.05");
        }
      }
)" + extra + R"(    }
  }
}
)";
}

const nesa::LibertyGroup& cell_of(const nesa::LibertyGroup& library) { return library.groups.at(0); }

nesa::Comparison comparison(double table_ns, double ngspice_ns) {
  nesa::Comparison c;
  c.table = "cell_fall";
  c.table_ns = table_ns;
  c.ngspice_ns = ngspice_ns;
  return c;
}

}  // namespace

TEST_CASE("verify points stay off the grid, with one in each last interval", "[verify]") {
  std::puts("verify: points of a 7 x 6 grid");
  auto points = nesa::verify_points(slews, loads, 1);
  REQUIRE(points.size() == 4 + 6 + 5);

  std::puts("verify: the first point in the last slew interval, the second in the last load interval");
  CHECK(place(slews, points[0].slew).first == slews.size() - 2);
  CHECK(place(loads, points[1].load).first == loads.size() - 2);

  std::puts("verify: random fractions in 0.15-0.4 or 0.6-0.85 on both axes, midpoints at 0.5 on one");
  std::set<std::size_t> slew_midpoints, load_midpoints;
  for (const auto& point : points) {
    auto [i, u] = place(slews, point.slew);
    auto [j, v] = place(loads, point.load);
    REQUIRE(i < slews.size());
    REQUIRE(j < loads.size());
    INFO("point " << point.slew << " ns, " << point.load << " pF");
    if (!point.midpoint) {
      CHECK(off_grid(u));
      CHECK(off_grid(v));
    } else if (std::fabs(u - 0.5) < 1e-12) {
      CHECK(off_grid(v));
      slew_midpoints.insert(i);
    } else {
      CHECK(v == Approx(0.5));
      CHECK(off_grid(u));
      load_midpoints.insert(j);
    }
  }
  CHECK(slew_midpoints.size() == slews.size() - 1);
  CHECK(load_midpoints.size() == loads.size() - 1);

  std::puts("verify: a fixed seed gives the same points, another seed others");
  auto again = nesa::verify_points(slews, loads, 1);
  auto other = nesa::verify_points(slews, loads, 2);
  CHECK(again.front().slew == points.front().slew);
  CHECK(again.back().load == points.back().load);
  CHECK(other.front().slew != points.front().slew);

  std::puts("verify: an axis of one point or out of order fails");
  CHECK_THROWS(nesa::verify_points({0.1}, loads, 1));
  CHECK_THROWS(nesa::verify_points(slews, {0.002, 0.001}, 1));
}

TEST_CASE("verify draws loads at or above C_Z only", "[verify]") {
  std::puts("verify: einvn_4's first shipped index_2 lies below nesa's C_Z and is left out");
  std::vector<double> index_2 = {0.0051797, 0.005848, 0.0060834, 0.0086189};
  CHECK(nesa::reached_loads(index_2, 0.005848) == std::vector<double>{0.005848, 0.0060834, 0.0086189});
  CHECK(nesa::reached_loads(index_2, 0.0051797) == index_2);
  CHECK(nesa::reached_loads(index_2, 0.00517969) == index_2);
  CHECK(nesa::reached_loads(index_2, 0.00517971).size() == 3);
  CHECK(nesa::reached_loads(index_2, 0) == index_2);
  for (const auto& point : nesa::verify_points({0.01, 0.1, 1.5}, nesa::reached_loads(index_2, 0.005848), 7))
    CHECK(point.load > 0.005848);
}

TEST_CASE("verify never draws a refinement check location nor a grid point", "[verify]") {
  nesa::Grid grid{slews, loads};
  auto checks = nesa::check_locations(grid);
  std::printf("verify: %zu check locations of a 7 x 6 grid against the points of 20 seeds\n", checks.size());
  REQUIRE(checks.size() == 6 * 6 + 5 * 7 + 6 * 5);
  auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); };
  int drawn = 0;
  for (std::uint64_t seed = 1; seed <= 20; ++seed)
    for (const auto& point : nesa::verify_points(slews, loads, seed)) {
      ++drawn;
      for (const auto& [slew, load] : checks) CHECK_FALSE((near(point.slew, slew) && near(point.load, load)));
      for (double slew : slews) CHECK_FALSE(near(point.slew, slew));
      for (double load : loads) CHECK_FALSE(near(point.load, load));
    }
  CHECK(drawn == 20 * 15);
}

TEST_CASE("verify bound: 5 % or 2 ps, just inside and just past", "[verify]") {
  std::puts("verify: 5 % of 100 ps, both signs");
  CHECK(comparison(0.10499, 0.1).within());
  CHECK_FALSE(comparison(0.10501, 0.1).within());
  CHECK(comparison(0.09501, 0.1).within());
  CHECK_FALSE(comparison(0.09499, 0.1).within());

  std::puts("verify: 2 ps floor at 20 ps, both signs");
  CHECK(comparison(0.02199, 0.02).within());
  CHECK_FALSE(comparison(0.02201, 0.02).within());
  CHECK(comparison(0.01801, 0.02).within());
  CHECK_FALSE(comparison(0.01799, 0.02).within());

  std::puts("verify: the error of the case in the review, 108 ps against 100 ps, fails");
  CHECK(comparison(0.108, 0.1).ratio() == Approx(1.6));
  CHECK_FALSE(comparison(0.108, 0.1).within());
}

TEST_CASE("verify takes the worst comparison in either order", "[verify]") {
  std::puts("verify: worst of unequal ratios, both orders");
  std::vector<nesa::Comparison> list{comparison(0.103, 0.1), comparison(0.096, 0.1)};
  CHECK(nesa::worst_comparison(list).table_ns == 0.096);
  std::swap(list[0], list[1]);
  CHECK(nesa::worst_comparison(list).table_ns == 0.096);

  std::puts("verify: ratio, not absolute error, decides");
  // 3 ps on 20 ps is 1.5 of the 2 ps floor; 4 ps on 100 ps is 0.8 of 5 ps
  std::vector<nesa::Comparison> mixed{comparison(0.104, 0.1), comparison(0.023, 0.02)};
  CHECK(nesa::worst_comparison(mixed).ngspice_ns == 0.02);
  std::swap(mixed[0], mixed[1]);
  CHECK(nesa::worst_comparison(mixed).ngspice_ns == 0.02);
  CHECK_THROWS(nesa::worst_comparison({}));
}

TEST_CASE("verify compares each group with its slowest allowed member", "[verify]") {
  nesa::Arc arc = oai21_b1_arc();
  std::vector<std::string> inputs{"A1", "A2", "B1"};
  REQUIRE(arc.states.size() == 3);
  auto library = nesa::parse_liberty(liberty_text("\"0.01, 0.02\", \"0.03, 0.04\""), "test.lib");
  auto groups = nesa::written_groups(cell_of(library), arc, "test.lib");
  REQUIRE(groups.size() == 2);

  std::puts("verify: members of the group without when and of A1&!A2");
  CHECK(nesa::when_members(arc, inputs, "").size() == 3);
  auto members = nesa::when_members(arc, inputs, "A1&!A2");
  REQUIRE(members.size() == 1);
  CHECK(arc.states[members[0]].minterm == "A1&!A2");
  CHECK_THROWS_WITH(nesa::when_members(arc, inputs, "!A1&!A2"), ContainsSubstring("allows no"));
  CHECK_THROWS_WITH(nesa::when_members(arc, inputs, "B1&A1"), ContainsSubstring("B1"));
  CHECK_THROWS(nesa::when_members(arc, inputs, "A1&"));

  // one point at the centre of the table: the default table interpolates to 0.025 ns
  std::vector<nesa::VerifyPoint> points{{0.3, 0.0055, false}};
  auto result_with = [](double slow, double fast) {
    std::vector<nesa::ToggleResult> results(3);
    for (std::size_t s = 0; s < 3; ++s) {
      auto& fall = results[s].edges[1];
      fall.output_moves = true;
      fall.output = nesa::Edge::Fall;
      fall.delay_ns = s == 1 ? slow : fast;
      fall.transition_ns = s == 1 ? 0.030 : 0.010;
    }
    return results;
  };

  std::puts("verify: the largest delay and the largest transition, each on its own, in either order");
  // state 1 has the transition 0.030 ns and the others 0.010 ns; the slowest delay moves between states
  for (std::size_t slowest : {std::size_t{0}, std::size_t{1}}) {
    auto results = slowest == 1 ? result_with(0.0251, 0.0200) : result_with(0.0200, 0.0251);
    nesa::ResultAt at = [&](std::size_t state, std::size_t) -> const nesa::ToggleResult& { return results.at(state); };
    auto compared = nesa::compare_group(arc, groups[0], nesa::when_members(arc, inputs, ""), points, at);
    REQUIRE(compared.size() == 2);
    CHECK(compared[0].table == "cell_fall");
    CHECK(compared[0].table_ns == Approx(0.025));
    CHECK(compared[0].ngspice_ns == Approx(0.0251));
    CHECK(compared[0].state == arc.states[slowest].minterm);
    CHECK(compared[1].table == "fall_transition");
    // the transition table gives 0.035 at the centre
    CHECK(compared[1].table_ns == Approx(0.035));
    CHECK(compared[1].ngspice_ns == Approx(0.030));
    CHECK(compared[1].state == arc.states[1].minterm);
  }

  std::puts("verify: a member whose output does not move fails");
  std::vector<nesa::ToggleResult> still(3);
  nesa::ResultAt none = [&](std::size_t state, std::size_t) -> const nesa::ToggleResult& { return still.at(state); };
  CHECK_THROWS(nesa::compare_group(arc, groups[0], members, points, none));
}

TEST_CASE("verify fails a class whose slower member differs from its representative", "[verify]") {
  nesa::Arc arc = oai21_b1_arc();
  std::vector<std::string> inputs{"A1", "A2", "B1"};
  auto library = nesa::parse_liberty(liberty_text("\"0.01, 0.02\", \"0.03, 0.04\""), "test.lib");
  auto groups = nesa::written_groups(cell_of(library), arc, "test.lib");
  REQUIRE(groups.size() == 2);
  REQUIRE(groups[0].when.empty());

  // the table holds 25 ps at the centre, as the representative ran; another member takes 27.5 ps there
  std::vector<nesa::VerifyPoint> points{{0.3, 0.0055, false}};
  for (std::size_t slower : {std::size_t{0}, std::size_t{2}}) {
    std::printf("verify: member %zu is 10 %% slower than the table\n", slower);
    std::vector<nesa::ToggleResult> results(3);
    for (std::size_t s = 0; s < 3; ++s) {
      auto& fall = results[s].edges[1];
      fall.output_moves = true;
      fall.output = nesa::Edge::Fall;
      fall.delay_ns = s == slower ? 0.0275 : 0.025;
      fall.transition_ns = 0.035;
    }
    nesa::ResultAt at = [&](std::size_t state, std::size_t) -> const nesa::ToggleResult& { return results.at(state); };
    auto compared = nesa::compare_group(arc, groups[0], nesa::when_members(arc, inputs, ""), points, at);
    REQUIRE(compared.size() == 2);
    CHECK(compared[0].table == "cell_fall");
    CHECK(compared[0].state == arc.states[slower].minterm);
    CHECK(compared[0].ngspice_ns == Approx(0.0275));
    CHECK_FALSE(compared[0].within());
    CHECK(compared[1].within());
  }
}

TEST_CASE("verify refuses a missing table and a garbled Liberty", "[verify]") {
  nesa::Arc arc = oai21_b1_arc();

  std::puts("verify: a garbled number fails");
  auto garbled = nesa::parse_liberty(liberty_text("\"0.01, 0.0x2\", \"0.03, 0.04\""), "garbled.lib");
  CHECK_THROWS_WITH(nesa::written_groups(cell_of(garbled), arc, "garbled.lib"), ContainsSubstring("0.0x2"));

  std::puts("verify: a short row fails");
  auto ragged = nesa::parse_liberty(liberty_text("\"0.01, 0.02\", \"0.03\""), "ragged.lib");
  CHECK_THROWS_WITH(nesa::written_groups(cell_of(ragged), arc, "ragged.lib"), ContainsSubstring("row 1"));

  std::puts("verify: a group without its transition table fails");
  std::string lone = R"(      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&A2";
        cell_fall ("del_1_2_2") {
          index_1("0.1, 0.5");
          index_2("0.001, 0.01");
          values("0.01, 0.02", "0.03, 0.04");
        }
      }
)";
  auto missing = nesa::parse_liberty(liberty_text("\"0.01, 0.02\", \"0.03, 0.04\"", lone), "missing.lib");
  CHECK_THROWS_WITH(nesa::written_groups(cell_of(missing), arc, "missing.lib"), ContainsSubstring("in pairs"));

  std::puts("verify: a second group without when fails");
  std::string twice = lone;
  twice.replace(twice.find("        when : \"A1&A2\";\n"), std::string("        when : \"A1&A2\";\n").size(), "");
  twice.replace(twice.find("      }\n", twice.find("cell_fall")), 0,
                "        fall_transition (\"del_1_2_2\") {\n          index_1(\"0.1, 0.5\");\n"
                "          index_2(\"0.001, 0.01\");\n          values(\"0.02, 0.04\", \"0.03, 0.05\");\n        }\n");
  auto doubled = nesa::parse_liberty(liberty_text("\"0.01, 0.02\", \"0.03, 0.04\"", twice), "doubled.lib");
  CHECK_THROWS_WITH(nesa::written_groups(cell_of(doubled), arc, "doubled.lib"), ContainsSubstring("2 timing groups without when"));

  std::puts("verify: an arc with no written group, or no pin, fails");
  nesa::Arc other = arc;
  other.related_pin = "A1";
  auto clean = nesa::parse_liberty(liberty_text("\"0.01, 0.02\", \"0.03, 0.04\""), "clean.lib");
  CHECK_THROWS_WITH(nesa::written_groups(cell_of(clean), other, "clean.lib"), ContainsSubstring("no timing group"));
  other = arc;
  other.output = "Z";
  CHECK_THROWS_WITH(nesa::written_groups(cell_of(clean), other, "clean.lib"), ContainsSubstring("no pin Z"));
  CHECK_NOTHROW(nesa::written_groups(cell_of(clean), arc, "clean.lib"));
}

TEST_CASE("verify window sizes a run from the written tables", "[verify]") {
  nesa::Arc arc = oai21_b1_arc();
  auto library = nesa::parse_liberty(liberty_text("\"0.01, 0.02\", \"0.03, 0.04\""), "test.lib");
  auto groups = nesa::written_groups(cell_of(library), arc, "test.lib");

  std::puts("verify: period from the slowest delay and transition, step from the fastest transition");
  // at the centre: delay 0.025 ns and transition 0.035 ns in both groups, so settle = 0.025 + 3 x 0.035
  nesa::RunLimits limits;
  auto [period, step] = nesa::verify_window(groups, {0.3, 0.0055, false}, limits);
  CHECK(period == Approx(1.5 * (0.3 / 0.6 + 0.025 + 0.105)));
  CHECK(step == Approx(0.035 / 20));
}
