#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "char/plan.h"

using Catch::Approx;

TEST_CASE("base grid adds the thirds of the last slew interval", "[plan]") {
  std::puts("plan: thirds of 0.6507428 .. 1.5 ns");
  nesa::Table kit{{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.6507428, 1.5}, {0.0005, 0.08}, {}};
  auto grid = nesa::base_grid(kit);
  REQUIRE(grid.slews.size() == 9);
  // 0.6507428 + (1.5 - 0.6507428) / 3 = 0.9338285..., and + 2/3 of it = 1.2169142...
  CHECK(grid.slews[6] == Approx(0.9338285).margin(1e-7));
  CHECK(grid.slews[7] == Approx(1.216914).margin(1e-6));
  CHECK(grid.slews[5] == 0.6507428);
  CHECK(grid.slews[8] == 1.5);
  CHECK(grid.loads == kit.index_2);
  CHECK_THROWS(nesa::base_grid(nesa::Table{{0.01}, {0.0005}, {}}));
  CHECK_THROWS(nesa::base_grid(nesa::Table{{0.1, 0.01}, {0.0005}, {}}));
}

TEST_CASE("screening points are the corners and the centre", "[plan]") {
  std::puts("plan: screening points");
  nesa::Grid grid{{0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}};
  auto points = nesa::screen_points(grid);
  REQUIRE(points.size() == 5);
  CHECK(points[0] == nesa::Point{0.01, 0.001});
  CHECK(points[1] == nesa::Point{0.01, 0.1});
  CHECK(points[2] == nesa::Point{1.0, 0.001});
  CHECK(points[3] == nesa::Point{1.0, 0.1});
  CHECK(points[4] == nesa::Point{0.1, 0.01});
}

TEST_CASE("screening picks the larger of unequal delays in either order", "[plan]") {
  std::puts("plan: slowest member, both orders, both edges");
  nesa::EdgeDelays slow{{"rise", {0.20, 0.20}}, {"fall", {0.10, 0.10}}};
  nesa::EdgeDelays fast{{"rise", {0.19, 0.19}}, {"fall", {0.09, 0.09}}};
  CHECK(nesa::slowest_members({slow, fast}) == std::vector<std::size_t>{0});
  CHECK(nesa::slowest_members({fast, slow}) == std::vector<std::size_t>{1});

  // one member slower on rise, the other on fall: both run the full grid
  nesa::EdgeDelays slow_rise{{"rise", {0.30, 0.30}}, {"fall", {0.10, 0.10}}};
  nesa::EdgeDelays slow_fall{{"rise", {0.20, 0.20}}, {"fall", {0.12, 0.12}}};
  CHECK(nesa::slowest_members({slow_rise, slow_fall}) == std::vector<std::size_t>{0, 1});
  CHECK(nesa::slowest_members({slow_fall, slow_rise}) == std::vector<std::size_t>{0, 1});

  // slower at one point only
  nesa::EdgeDelays corner{{"rise", {0.10, 0.50}}, {"fall", {0.1, 0.1}}};
  nesa::EdgeDelays rest{{"rise", {0.11, 0.40}}, {"fall", {0.1, 0.1}}};
  CHECK(nesa::slowest_members({corner, rest}) == std::vector<std::size_t>{0, 1});

  // equal delays take the earlier member
  CHECK(nesa::slowest_members({fast, fast}) == std::vector<std::size_t>{0});

  // a faster member with the wider transition runs the full grid too, in either order
  nesa::EdgeDelays slow_narrow{{"fall", {0.10, 0.10}}, {"fall transition", {0.03, 0.03}}};
  nesa::EdgeDelays fast_wide{{"fall", {0.09, 0.09}}, {"fall transition", {0.04, 0.04}}};
  CHECK(nesa::slowest_members({slow_narrow, fast_wide}) == std::vector<std::size_t>{0, 1});
  CHECK(nesa::slowest_members({fast_wide, slow_narrow}) == std::vector<std::size_t>{0, 1});

  // missing points or edges fail
  nesa::EdgeDelays short_one{{"rise", {0.2}}, {"fall", {0.1, 0.1}}};
  CHECK_THROWS(nesa::slowest_members({slow, short_one}));
  CHECK_THROWS(nesa::slowest_members({slow, nesa::EdgeDelays{{"rise", {0.2, 0.2}}}}));
  CHECK_THROWS(nesa::slowest_members({}));
}

TEST_CASE("refinement adds a midpoint just past the half bound and not one just inside", "[plan]") {
  std::puts("plan: refinement on a synthetic delay with a kink");
  // delay = 0.1 ns + bump at slew 0.5 ns on the interval [0, 1] ns, flat in load. Linear interpolation
  // of the ends gives 0.1 ns at the midpoint, so the miss is the bump's height. The half bound at
  // 0.1 ns is max(2.5 % x |measured|, 1 ps) = 2.5 ps for a measured value near 0.1 ns.
  auto run_with = [](double bump_ns) {
    nesa::MeasureBatch measure = [bump_ns](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>&, const std::vector<nesa::Around>&) {
      std::vector<nesa::Figures> figures;
      for (const auto& [slew, load] : points) {
        double hat = std::max(0.0, 1 - std::fabs(slew - 0.5) / 0.5);  // 1 at 0.5 ns, 0 at the ends
        figures.push_back({0.1 + bump_ns * hat});
      }
      return figures;
    };
    return nesa::refine_grid(nesa::Grid{{0.0, 1.0}, {0.001, 0.002}}, measure, nesa::Bound{}.half(), 1);
  };

  // measured 0.1026 ns: allowed 0.025 x 0.1026 = 2.565 ps, miss 2.6 ps is just past it. The centre
  // misses too, but its cell already gains the slew midpoint, so no load point is added.
  auto past = run_with(0.0026);
  REQUIRE(past.additions.size() == 1);
  CHECK(past.additions[0].axis == 1);
  CHECK(past.additions[0].value == 0.5);
  CHECK(past.additions[0].error_ns == Approx(-0.0026));
  CHECK_FALSE(past.additions[0].centre);
  CHECK(past.grid.slews == std::vector<double>{0.0, 0.5, 1.0});
  CHECK(past.grid.loads == std::vector<double>{0.001, 0.002});
  CHECK(past.unchecked == 1);

  // measured 0.1025 ns: allowed 2.5625 ps, miss 2.5 ps is just inside
  auto inside = run_with(0.0025);
  CHECK(inside.additions.empty());
  CHECK(inside.grid.slews == std::vector<double>{0.0, 1.0});
  CHECK(inside.rounds == 1);
}

TEST_CASE("refinement in load and at centres, over rounds", "[plan]") {
  std::puts("plan: load midpoints, centres and the round limit");
  // curved in load only: d = 0.1 + 10 x load^2 (ns, pF). An interval of width h misses at its
  // midpoint by 10 x h^2 / 4: 25 ps for h = 0.1, 6.25 ps for 0.05 and 1.56 ps for 0.025, where
  // the half bound is at least 2.5 ps. So rounds 1 and 2 add load points and round 3 adds none.
  int calls = 0;
  nesa::MeasureBatch curved = [&calls](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>&, const std::vector<nesa::Around>&) {
    ++calls;
    std::vector<nesa::Figures> figures;
    for (const auto& [slew, load] : points) figures.push_back({0.1 + 10 * load * load, 0.05 + slew});
    return figures;
  };
  auto refined = nesa::refine_grid(nesa::Grid{{0.01, 0.02}, {0.0, 0.1}}, curved, nesa::Bound{}.half(), 3);
  CHECK(refined.grid.loads == std::vector<double>{0.0, 0.025, 0.05, 0.075, 0.1});
  // the centres miss only where their cells already gain a load midpoint
  CHECK(refined.grid.slews == std::vector<double>{0.01, 0.02});
  CHECK(refined.rounds == 3);
  CHECK(refined.unchecked == 0);
  CHECK(calls > 1);

  // a twist that only the centre sees: zero on every grid line, so the axis midpoints interpolate
  // exactly, and 3 ps at the centre, past its 2.5 ps half bound, so both midpoints join
  nesa::MeasureBatch twist = [](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>&, const std::vector<nesa::Around>&) {
    std::vector<nesa::Figures> figures;
    for (const auto& [slew, load] : points) {
      double hat_slew = std::max(0.0, 1 - std::fabs(slew - 0.5) / 0.5);
      double hat_load = std::max(0.0, 1 - std::fabs(load - 0.5) / 0.5);
      figures.push_back({0.1 + 0.003 * hat_slew * hat_load});
    }
    return figures;
  };
  auto centred = nesa::refine_grid(nesa::Grid{{0.0, 1.0}, {0.0, 1.0}}, twist, nesa::Bound{}.half(), 1);
  REQUIRE(centred.additions.size() == 2);
  CHECK(centred.additions[0].centre);
  CHECK(centred.grid.slews == std::vector<double>{0.0, 0.5, 1.0});
  CHECK(centred.grid.loads == std::vector<double>{0.0, 0.5, 1.0});
  // every point is measured once
  CHECK(refined.figures.size() >= refined.grid.slews.size() * refined.grid.loads.size());

  // a figure list that changes length fails
  nesa::MeasureBatch ragged = [](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>&, const std::vector<nesa::Around>&) {
    std::vector<nesa::Figures> figures;
    for (std::size_t i = 0; i < points.size(); ++i) figures.push_back(nesa::Figures(i == 0 ? 1 : 2, 0.1));
    return figures;
  };
  CHECK_THROWS(nesa::refine_grid(nesa::Grid{{0.01, 0.02}, {0.0, 0.1}}, ragged, nesa::Bound{}.half(), 1));

  // a grid point that comes back without a figure fails
  nesa::MeasureBatch holed = [](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>&, const std::vector<nesa::Around>&) {
    std::vector<nesa::Figures> figures(points.size(), nesa::Figures{0.1, std::nan("")});
    return figures;
  };
  CHECK_THROWS(nesa::refine_grid(nesa::Grid{{0.01, 0.02}, {0.0, 0.1}}, holed, nesa::Bound{}.half(), 1));
}

TEST_CASE("midpoint miss predicted from second differences", "[plan]") {
  std::puts("plan: predicted midpoint miss of a quadratic on an uneven axis");
  // v = 3 x^2 has curvature 6 everywhere, so each triple gives 6 and an interval of width h
  // misses by h^2 / 8 x 6 at its midpoint: 0.75 h^2
  std::vector<double> axis{0.0, 1.0, 3.0, 4.0};
  std::vector<double> values;
  for (double x : axis) values.push_back(3 * x * x);
  CHECK(nesa::predicted_midpoint_miss(axis, values, 0) == Approx(0.75));
  CHECK(nesa::predicted_midpoint_miss(axis, values, 1) == Approx(3.0));
  CHECK(nesa::predicted_midpoint_miss(axis, values, 2) == Approx(0.75));

  std::puts("plan: the larger neighbouring curvature, in either order");
  // v = 0, 0, 0, 1 on 0..3: the left triple is straight, the right one has curvature 1
  CHECK(nesa::predicted_midpoint_miss({0, 1, 2, 3}, {0, 0, 0, 1}, 1) == Approx(1.0 / 8));
  CHECK(nesa::predicted_midpoint_miss({0, 1, 2, 3}, {1, 0, 0, 0}, 1) == Approx(1.0 / 8));
  // unequal curvatures on the two triples, each order: 1 and 0.5, then 0.5 and 1; 2 and 1, then 1 and 2
  CHECK(nesa::predicted_midpoint_miss({0, 1, 2, 3}, {0.5, 0, 0.5, 0.5}, 1) == Approx(1.0 / 8));
  CHECK(nesa::predicted_midpoint_miss({0, 1, 2, 3}, {0.5, 0.5, 0, 0.5}, 1) == Approx(1.0 / 8));
  CHECK(nesa::predicted_midpoint_miss({0, 1, 2, 3}, {0, 1, 0, 0}, 1) == Approx(2.0 / 8));
  CHECK(nesa::predicted_midpoint_miss({0, 1, 2, 3}, {0, 0, 1, 0}, 1) == Approx(2.0 / 8));

  std::puts("plan: two points cannot predict, a wrong interval fails");
  CHECK(std::isinf(nesa::predicted_midpoint_miss({0, 1}, {0, 1}, 0)));
  CHECK_THROWS(nesa::predicted_midpoint_miss({0, 1, 2}, {0, 1, 2}, 2));
  CHECK_THROWS(nesa::predicted_midpoint_miss({0, 1, 2}, {0, 1}, 0));
}

TEST_CASE("refinement simulates only the midpoints predicted past the quarter bound", "[plan]") {
  std::puts("plan: a plane on a 3 x 3 grid needs no check");
  int points_run = 0;
  nesa::MeasureBatch plane = [&points_run](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>&, const std::vector<nesa::Around>&) {
    std::vector<nesa::Figures> figures;
    for (const auto& [slew, load] : points) {
      ++points_run;
      figures.push_back({0.1 + 0.2 * slew + 3 * load, 0.05 + slew});
    }
    return figures;
  };
  auto flat = nesa::refine_grid(nesa::Grid{{0.0, 0.5, 1.0}, {0.0, 0.01, 0.02}}, plane, nesa::Bound{}.half(), 3);
  CHECK(flat.checked == 0);
  CHECK(flat.candidates == 2 * 3 + 2 * 3 + 2 * 2);
  CHECK(flat.additions.empty());
  CHECK(points_run == 9);

  // Curved in slew with curvature c: the midpoint of an interval of 0.5 ns misses by c x 0.25 / 8.
  // Near 10 ps the quarter bound is its 0.5 ps floor, so c = 0.0161 ns/ns^2 predicts 0.503 ps
  // (checked) and c = 0.0159 predicts 0.497 ps (not checked).
  auto run_with = [](double c) {
    nesa::MeasureBatch curved = [c](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>&, const std::vector<nesa::Around>&) {
      std::vector<nesa::Figures> figures;
      for (const auto& [slew, load] : points) figures.push_back({0.01 + c / 2 * slew * slew});
      return figures;
    };
    return nesa::refine_grid(nesa::Grid{{0.0, 0.5, 1.0}, {0.0, 0.01, 0.02}}, curved, nesa::Bound{}.half(), 1);
  };
  std::puts("plan: a predicted miss just past the quarter bound is simulated, one just inside is not");
  auto past = run_with(0.0161);
  CHECK(past.checked > 0);
  CHECK(past.additions.empty());  // 0.5 ps is far inside the half bound
  auto inside = run_with(0.0159);
  CHECK(inside.checked == 0);
}

TEST_CASE("refinement checks land on the one curved interval", "[plan]") {
  // Flat up to 0.75 ns, then 2 x (slew - 0.75)^2: only the triple 0.5, 0.75, 1.0 has curvature, so only
  // the intervals beside 0.75 predict a miss. At 0.875 the chord misses by 31 ps; at 0.625 by nothing.
  std::set<double> checked_slews;
  std::map<nesa::Point, nesa::Around> sources;
  std::set<nesa::Point> in_full;
  nesa::MeasureBatch kinked = [&](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>& wanted,
                                  const std::vector<nesa::Around>& around) {
    std::vector<nesa::Figures> figures;
    for (std::size_t p = 0; p < points.size(); ++p) {
      auto [slew, load] = points[p];
      if (!wanted[p].empty()) checked_slews.insert(slew);
      if (wanted[p].empty()) in_full.insert(points[p]);
      sources.emplace(points[p], around[p]);
      double bend = slew > 0.75 ? 2 * (slew - 0.75) * (slew - 0.75) : 0.0;
      figures.push_back({0.1 + 0.2 * load + bend});
    }
    return figures;
  };
  std::puts("plan: a table curved in its last two slew intervals only");
  auto refined = nesa::refine_grid(nesa::Grid{{0.0, 0.25, 0.5, 0.75, 1.0}, {0.0, 0.01, 0.02}}, kinked, nesa::Bound{}.half(), 1);
  CHECK(checked_slews == std::set<double>{0.625, 0.875});
  std::puts("plan: a check names the grid points it is interpolated from, a grid point none");
  CHECK(sources.at({0.875, 0.01}) == nesa::Around{{0.75, 0.01}, {1.0, 0.01}});
  CHECK(sources.at({0.875, 0.005}).size() == 4);
  CHECK(sources.at({0.0, 0.0}).empty());
  std::puts("plan: a check point that joins the grid is measured again in full");
  for (double load : {0.0, 0.01, 0.02}) CHECK(in_full.count({0.875, load}) == 1);
  REQUIRE(refined.additions.size() == 1);
  CHECK(refined.additions[0].axis == 1);
  CHECK(refined.additions[0].value == 0.875);
  CHECK(refined.grid.loads == std::vector<double>{0.0, 0.01, 0.02});
}

TEST_CASE("refinement: one curved class among flat ones adds its line for all", "[plan]") {
  std::puts("plan: two flat classes and one curved in load");
  // Figures: flat class, curved class, flat class. The curved one, 0.1 + 40 x load^2 (ns, pF), misses
  // by 40 x h^2 / 4 at the midpoint of an interval h: 10 ps for h = 0.05 pF against a 2.5 ps half bound.
  auto measure_in = [](int curved_index) {
    return [curved_index](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>&, const std::vector<nesa::Around>&) {
      std::vector<nesa::Figures> figures;
      for (const auto& [slew, load] : points) {
        nesa::Figures f{0.1 + load, 0.1 + load, 0.1 + load};
        f[static_cast<std::size_t>(curved_index)] = 0.1 + 40 * load * load;
        figures.push_back(f);
      }
      return figures;
    };
  };
  for (int curved : {0, 1, 2}) {
    // the checks ask only for the curved figure; the others come back NaN there
    int asked_other = 0;
    nesa::MeasureBatch masked = [&, curved](const std::vector<nesa::Point>& points, const std::vector<nesa::Wanted>& wanted, const std::vector<nesa::Around>&) {
      auto figures = measure_in(curved)(points, wanted, {});
      for (std::size_t p = 0; p < points.size(); ++p) {
        if (wanted[p].empty()) continue;
        for (std::size_t k = 0; k < 3; ++k) {
          if (static_cast<int>(k) != curved) asked_other += wanted[p][k];
          if (!wanted[p][k]) figures[p][k] = std::nan("");
        }
      }
      return figures;
    };
    auto refined = nesa::refine_grid(nesa::Grid{{0.01, 0.02, 0.03}, {0.0, 0.05, 0.1}}, masked, nesa::Bound{}.half(), 1);
    INFO("curved figure " << curved);
    REQUIRE(refined.additions.size() == 2);
    CHECK(refined.grid.loads == std::vector<double>{0.0, 0.025, 0.05, 0.075, 0.1});
    CHECK(refined.grid.slews == std::vector<double>{0.01, 0.02, 0.03});
    CHECK(asked_other == 0);
    // every class gets the new loads at every slew, with every figure
    for (double slew : refined.grid.slews)
      for (double load : refined.grid.loads) {
        REQUIRE(refined.figures.count({slew, load}) == 1);
        for (double value : refined.figures.at({slew, load})) CHECK(std::isfinite(value));
      }
  }
}

TEST_CASE("classes merge when their states agree within a quarter of the bound", "[plan]") {
  nesa::Bound quarter = nesa::Bound{}.half().half();  // 1.25 % or 0.5 ps
  using Groups = std::vector<std::vector<std::size_t>>;

  std::puts("plan: 1.25 % of 100 ps just inside merges, just past does not, in either order");
  std::vector<nesa::Figures> inside{{0.1, 0.05}, {0.10124, 0.05}};
  std::vector<nesa::Figures> past{{0.1, 0.05}, {0.10128, 0.05}};
  CHECK(nesa::merge_classes({{0}, {1}}, inside, quarter) == Groups{{0, 1}});
  CHECK(nesa::merge_classes({{1}, {0}}, inside, quarter) == Groups{{0, 1}});
  CHECK(nesa::merge_classes({{0}, {1}}, past, quarter) == Groups{{0}, {1}});
  CHECK(nesa::merge_classes({{1}, {0}}, past, quarter) == Groups{{0}, {1}});

  std::puts("plan: the 0.5 ps floor at 10 ps, just inside and just past, in a transition entry");
  CHECK(nesa::merge_classes({{0}, {1}}, {{0.1, 0.0100}, {0.1, 0.01049}}, quarter) == Groups{{0, 1}});
  CHECK(nesa::merge_classes({{0}, {1}}, {{0.1, 0.0100}, {0.1, 0.01051}}, quarter) == Groups{{0}, {1}});

  std::puts("plan: every pair must agree, so a chain does not merge end to end");
  // 100, 101, 102 ps: neighbours agree (1 ps < 1.26 ps), the ends do not (2 ps)
  std::vector<nesa::Figures> chain{{0.100}, {0.101}, {0.102}};
  CHECK(nesa::merge_classes({{0}, {1}, {2}}, chain, quarter) == Groups{{0, 1}, {2}});

  std::puts("plan: a class whose own states disagree stays alone; a class joins the first group that fits");
  std::vector<nesa::Figures> four{{0.100}, {0.110}, {0.1001}, {0.1101}};
  CHECK(nesa::merge_classes({{0, 1}, {2}, {3}}, four, quarter) == Groups{{0}, {1}, {2}});
  CHECK(nesa::merge_classes({{0}, {1}, {2}, {3}}, four, quarter) == Groups{{0, 2}, {1, 3}});

  std::puts("plan: states that move the output on different edges never merge; bad input fails");
  CHECK(nesa::merge_classes({{0}, {1}}, {{0.1, 0.05}, {0.1}}, quarter) == Groups{{0}, {1}});
  CHECK_THROWS(nesa::merge_classes({{0}, {1}}, {{0.1}, {std::nan("")}}, quarter));
  CHECK_THROWS(nesa::merge_classes({{0}, {}}, {{0.1}, {0.1}}, quarter));
}

TEST_CASE("members that agree within a quarter of the bound run one full grid", "[plan]") {
  nesa::Bound quarter = nesa::Bound{}.half().half();  // 1.25 % or 0.5 ps
  using Members = std::vector<nesa::EdgeDelays>;
  // two screening points; the second member is 1 ps slower at 100 ps (inside 1.25 ps)
  nesa::EdgeDelays fast{{"fall", {0.100, 0.200}}, {"fall transition", {0.050, 0.080}}};
  nesa::EdgeDelays slow{{"fall", {0.101, 0.201}}, {"fall transition", {0.0504, 0.0796}}};

  std::puts("plan: agreeing members give the one with the larger sum of delays, in either order");
  CHECK(nesa::full_grid_members(Members{fast, slow}, quarter) == std::vector<std::size_t>{1});
  CHECK(nesa::full_grid_members(Members{slow, fast}, quarter) == std::vector<std::size_t>{0});

  std::puts("plan: a transition just past the quarter bound keeps every member that is largest somewhere");
  // 1.25 % of 80 ps is 1 ps: 81.01 ps against 80 ps is just past it
  nesa::EdgeDelays wide = slow;
  wide["fall transition"] = {0.0504, 0.08101};
  CHECK(nesa::full_grid_members(Members{fast, wide}, quarter) == std::vector<std::size_t>{1});
  nesa::EdgeDelays crossing = fast;
  crossing["fall transition"] = {0.0504, 0.08101};
  CHECK(nesa::full_grid_members(Members{crossing, slow}, quarter) == std::vector<std::size_t>{0, 1});
  CHECK(nesa::full_grid_members(Members{slow, crossing}, quarter) == std::vector<std::size_t>{0, 1});
  std::puts("plan: a delay just inside the bound still agrees, and one member is its own");
  nesa::EdgeDelays inside = fast;
  inside["fall"] = {0.10124, 0.200};
  CHECK(nesa::full_grid_members(Members{fast, inside}, quarter) == std::vector<std::size_t>{1});
  CHECK(nesa::full_grid_members(Members{fast}, quarter) == std::vector<std::size_t>{0});
  CHECK_THROWS(nesa::full_grid_members(Members{}, quarter));

  std::puts("plan: a member that leads one figure by less than the bound is not taken beside one that leads by more");
  // near leads the first fall delay by 1 ps over slow (inside 1.25 ps); wide leads a transition by 1.41 ps
  nesa::EdgeDelays near = fast;
  near["fall"] = {0.102, 0.195};
  for (bool reversed : {false, true}) {
    Members three{slow, near, crossing};
    if (reversed) std::reverse(three.begin(), three.end());
    auto taken = nesa::full_grid_members(three, quarter);
    INFO("members in " << (reversed ? "reverse" : "given") << " order");
    // slow has the largest sum of delays and crossing passes it in the second fall transition; both sit
    // at the ends of the list in either order
    CHECK(taken == std::vector<std::size_t>{0, 2});
  }
  std::puts("plan: a member without every figure fails");
  CHECK_THROWS(nesa::full_grid_members(Members{fast, nesa::EdgeDelays{{"fall", {0.1, 0.2}}}}, quarter));
}

TEST_CASE("largest and nearest pick by value in either order", "[plan]") {
  std::puts("plan: largest of unequal values, nearest slew to 0.1 ns");
  CHECK(nesa::index_of_largest({0.20, 0.21}) == 1);
  CHECK(nesa::index_of_largest({0.21, 0.20}) == 0);
  CHECK(nesa::index_of_largest({0.2, 0.2}) == 0);
  CHECK(nesa::index_of_largest({-0.3, -0.1, -0.2}) == 1);
  CHECK_THROWS(nesa::index_of_largest({}));
  CHECK(nesa::nearest_value({0.0531329, 0.122474}, 0.1) == 0.122474);
  CHECK(nesa::nearest_value({0.122474, 0.0531329}, 0.1) == 0.122474);
  CHECK(nesa::nearest_value({0.25, 0.75}, 0.5) == 0.25);
  CHECK(nesa::nearest_value({0.75, 0.25}, 0.5) == 0.75);
  CHECK_THROWS(nesa::nearest_value({}, 0.1));
}
