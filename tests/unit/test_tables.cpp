#include <cmath>
#include <cstdio>
#include <limits>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "char/tables.h"

using Catch::Approx;

namespace {

// corners all differ: 1 at (0.1, 0.001), 4 at (0.1, 0.05), 7 at (1.5, 0.001), 20 at (1.5, 0.05)
nesa::Table grid_table() {
  return nesa::Table{{0.1, 0.5, 1.5}, {0.001, 0.01, 0.05}, {{1, 2, 4}, {3, 5, 9}, {7, 11, 20}}};
}

}  // namespace

TEST_CASE("bilinear lookup off the grid in both axes", "[tables]") {
  auto table = grid_table();

  std::puts("tables: last interval of both axes");
  // slew 1.25: 0.75 of [0.5, 1.5]; load 0.02: 0.25 of [0.01, 0.05]
  // 0.25*0.75*5 + 0.75*0.75*11 + 0.75*0.25*20 + 0.25*0.25*9 = 11.4375
  CHECK(nesa::interpolate(table, 1.25, 0.02) == Approx(11.4375).epsilon(1e-12));

  std::puts("tables: first interval of both axes");
  // slew 0.2: 0.25 of [0.1, 0.5]; load 0.004: 1/3 of [0.001, 0.01]
  // 0.75*(2/3)*1 + 0.25*(2/3)*3 + 0.25*(1/3)*5 + 0.75*(1/3)*2 = 23/12
  CHECK(nesa::interpolate(table, 0.2, 0.004) == Approx(23.0 / 12.0).epsilon(1e-12));

  std::puts("tables: last slew interval, first load interval");
  // slew 1.0: 0.5 of [0.5, 1.5]; load 0.0055: 0.5 of [0.001, 0.01]
  // 0.25*3 + 0.25*7 + 0.25*11 + 0.25*5 = 6.5
  CHECK(nesa::interpolate(table, 1.0, 0.0055) == Approx(6.5).epsilon(1e-12));
}

TEST_CASE("bilinear lookup on grid points", "[tables]") {
  std::puts("tables: grid points give the stored value");
  auto table = grid_table();
  CHECK(nesa::interpolate(table, 0.5, 0.01) == 5);
  CHECK(nesa::interpolate(table, 0.1, 0.001) == 1);
  CHECK(nesa::interpolate(table, 1.5, 0.05) == 20);
  CHECK(nesa::interpolate(table, 1.5, 0.001) == 7);
  CHECK(nesa::interpolate(table, 0.1, 0.05) == 4);
}

TEST_CASE("lookup outside the grid extends the end intervals", "[tables]") {
  auto table = grid_table();

  std::puts("tables: beyond the last slew, on the last load");
  // interval [0.5, 1.5] at 1.5 of its width: -0.5*9 + 1.5*20 = 25.5
  CHECK(nesa::interpolate(table, 2.0, 0.05) == Approx(25.5).epsilon(1e-12));

  std::puts("tables: below the first slew, on the first load");
  // interval [0.1, 0.5] at -0.25: 1.25*1 - 0.25*3 = 0.5
  CHECK(nesa::interpolate(table, 0.0, 0.001) == Approx(0.5).epsilon(1e-12));

  std::puts("tables: beyond both axes");
  // d1 = 1.5, d2 = 2.25 on the cell 5, 11, 9, 20:
  // (-0.5)(-1.25)*5 + 1.5*(-1.25)*11 + 1.5*2.25*20 + (-0.5)*2.25*9 = 39.875
  CHECK(nesa::interpolate(table, 2.0, 0.1) == Approx(39.875).epsilon(1e-12));

  std::puts("tables: below both axes");
  // d1 = -0.25, d2 = -1/9 on the cell 1, 3, 2, 5:
  // 1.25*(10/9)*1 - 0.25*(10/9)*3 + (-0.25)(-1/9)*5 + 1.25*(-1/9)*2 = 0.3055...
  double expected = 1.25 * (10.0 / 9) * 1 - 0.25 * (10.0 / 9) * 3 + 0.25 / 9 * 5 - 1.25 / 9 * 2;
  CHECK(nesa::interpolate(table, 0.0, 0.0) == Approx(expected).epsilon(1e-12));
}

TEST_CASE("one-axis and single-point lookups", "[tables]") {
  std::puts("tables: one axis, off grid, last interval and outside");
  nesa::Table line{{0.1, 0.5, 1.5}, {}, {{1}, {3}, {7}}};
  CHECK(nesa::interpolate(line, 0.3) == Approx(2.0).epsilon(1e-12));
  CHECK(nesa::interpolate(line, 1.0) == Approx(5.0).epsilon(1e-12));
  CHECK(nesa::interpolate(line, 2.0) == Approx(9.0).epsilon(1e-12));
  CHECK(nesa::interpolate(line, 0.0) == Approx(0.5).epsilon(1e-12));
  CHECK(nesa::interpolate(line, 1.0, 123.0) == Approx(5.0).epsilon(1e-12));
  CHECK_THROWS(nesa::interpolate(grid_table(), 1.0));

  std::puts("tables: an axis of one point is constant along it");
  nesa::Table column{{0.1, 0.5}, {0.01}, {{2}, {6}}};
  CHECK(nesa::interpolate(column, 0.3, 0.5) == Approx(4.0).epsilon(1e-12));
  nesa::Table row{{0.1}, {0.01, 0.03}, {{2, 6}}};
  CHECK(nesa::interpolate(row, 9.0, 0.02) == Approx(4.0).epsilon(1e-12));
  nesa::Table scalar{{}, {}, {{0.25}}};
  CHECK(nesa::is_scalar(scalar));
  CHECK(nesa::interpolate(scalar, 1.0, 1.0) == 0.25);
}

TEST_CASE("garbled tables fail", "[tables]") {
  std::puts("tables: ragged, empty, unsorted and non-finite tables are refused");
  auto ragged = grid_table();
  ragged.values[2].pop_back();
  CHECK_THROWS(nesa::check_table(ragged, "ragged"));
  CHECK_THROWS(nesa::interpolate(ragged, 1.0, 0.02));

  auto missing_row = grid_table();
  missing_row.values.pop_back();
  CHECK_THROWS(nesa::check_table(missing_row, "missing row"));

  CHECK_THROWS(nesa::check_table(nesa::Table{}, "empty"));

  auto unsorted = grid_table();
  unsorted.index_2 = {0.001, 0.05, 0.01};
  CHECK_THROWS(nesa::check_table(unsorted, "unsorted"));

  auto repeated = grid_table();
  repeated.index_1 = {0.1, 0.1, 1.5};
  CHECK_THROWS(nesa::check_table(repeated, "repeated"));

  auto not_finite = grid_table();
  not_finite.values[1][1] = std::numeric_limits<double>::quiet_NaN();
  CHECK_THROWS(nesa::check_table(not_finite, "nan"));

  CHECK_NOTHROW(nesa::check_table(grid_table(), "good"));
}

TEST_CASE("worst-of takes the slower delay and that class's transition", "[tables]") {
  // A is slower at (0,0) and (1,1), B at (0,1) and (1,0)
  nesa::Table delay_a{{0.1, 1.0}, {0.001, 0.01}, {{0.30, 0.50}, {0.70, 0.95}}};
  nesa::Table delay_b{{0.1, 1.0}, {0.001, 0.01}, {{0.25, 0.55}, {0.75, 0.90}}};
  nesa::Table slew_a{{0.1, 1.0}, {0.001, 0.01}, {{1.1, 1.2}, {1.3, 1.4}}};
  nesa::Table slew_b{{0.1, 1.0}, {0.001, 0.01}, {{2.1, 2.2}, {2.3, 2.4}}};

  std::puts("tables: worst-of, A before B");
  auto ab = nesa::worst_of({&delay_a, &delay_b});
  auto slew_ab = nesa::pick({&slew_a, &slew_b}, ab);
  CHECK(ab.delay.values == std::vector<std::vector<double>>{{0.30, 0.55}, {0.75, 0.95}});
  CHECK(slew_ab.values == std::vector<std::vector<double>>{{1.1, 2.2}, {2.3, 1.4}});

  std::puts("tables: worst-of, B before A");
  auto ba = nesa::worst_of({&delay_b, &delay_a});
  auto slew_ba = nesa::pick({&slew_b, &slew_a}, ba);
  CHECK(ba.delay.values == ab.delay.values);
  CHECK(slew_ba.values == slew_ab.values);
  CHECK(ba.source == std::vector<std::vector<std::size_t>>{{1, 0}, {0, 1}});

  std::puts("tables: worst-of tie keeps the first table");
  auto tie = nesa::worst_of({&delay_a, &delay_a});
  CHECK(tie.source == std::vector<std::vector<std::size_t>>{{0, 0}, {0, 0}});

  std::puts("tables: worst-of refuses other grids and missing companions");
  nesa::Table other{{0.1, 2.0}, {0.001, 0.01}, {{0.3, 0.5}, {0.7, 0.9}}};
  CHECK_THROWS(nesa::worst_of({&delay_a, &other}));
  CHECK_THROWS(nesa::worst_of({}));
  CHECK_THROWS(nesa::pick({&slew_a}, ab));
  CHECK_THROWS(nesa::pick({&slew_a, &other}, ab));
}

TEST_CASE("error figures and bounds", "[tables]") {
  std::puts("tables: 5 % bound just inside and just past, both signs");
  CHECK(nesa::within_bound(1.0499, 1.0, 5, 0.002));
  CHECK_FALSE(nesa::within_bound(1.0501, 1.0, 5, 0.002));
  CHECK(nesa::within_bound(0.9501, 1.0, 5, 0.002));
  CHECK_FALSE(nesa::within_bound(0.9499, 1.0, 5, 0.002));

  std::puts("tables: 2 ps floor just inside and just past");
  CHECK(nesa::allowed_error(0.01, 5, 0.002) == 0.002);
  CHECK(nesa::allowed_error(1.0, 5, 0.002) == Approx(0.05));
  CHECK(nesa::within_bound(0.01199, 0.01, 5, 0.002));
  CHECK_FALSE(nesa::within_bound(0.01201, 0.01, 5, 0.002));

  std::puts("tables: error figure signs and a zero reference");
  auto figure = nesa::error_figure(0.9, 1.0);
  CHECK(figure.absolute == Approx(-0.1));
  CHECK(figure.relative == Approx(-0.1));
  CHECK(nesa::error_figure(0.0, 0.0).relative == 0);
  CHECK(std::isinf(nesa::error_figure(0.1, 0.0).relative));
  CHECK_THROWS(nesa::error_figure(std::numeric_limits<double>::quiet_NaN(), 1.0));

  std::puts("tables: error summary, largest magnitude in both orders");
  auto summary = nesa::summarize_errors({0.01, -0.04, 0.02, 0.03});
  CHECK(summary.count == 4);
  CHECK(summary.median == Approx(0.025));
  // rank 0.95 * 3 = 2.85 between 0.03 and 0.04
  CHECK(summary.p95 == Approx(0.0385));
  CHECK(summary.worst == Approx(0.04));
  CHECK(nesa::summarize_errors({-3, 1}).worst == 3);
  CHECK(nesa::summarize_errors({1, -3}).worst == 3);
  CHECK_THROWS(nesa::summarize_errors({}));
  CHECK_THROWS(nesa::summarize_errors({1, std::numeric_limits<double>::infinity()}));
}
