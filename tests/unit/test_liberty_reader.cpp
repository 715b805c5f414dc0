#include <cstdio>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "pdk/corner.h"
#include "liberty/reader.h"

TEST_CASE("Liberty parser reads groups and attributes", "[liberty]") {
  std::puts("liberty parser: small library");
  auto library = nesa::parse_liberty(R"(library (demo) {
  time_unit : "1ns";
  capacitive_load_unit(1.0, "pf");
  /* comment */
  cell ("inv") {
    area : 1.5;
    pin ("Y") { direction : output; function : "!A"; }
  }
})", "demo.lib");
  CHECK(library.args.at(0) == "demo");
  CHECK(library.attribute("time_unit")->values.at(0) == "1ns");
  CHECK(library.attribute("capacitive_load_unit")->values.size() == 2);
  const auto* cell = library.child("cell", "inv");
  REQUIRE(cell);
  CHECK(cell->attribute("area")->values.at(0) == "1.5");
  CHECK(cell->child("pin", "Y")->attribute("function")->values.at(0) == "!A");
}

TEST_CASE("Liberty parser fails on a garbled file with its line", "[liberty]") {
  std::puts("liberty parser: garbled and empty input");
  CHECK_THROWS_WITH(nesa::parse_liberty("library (x) {\n  a : 1;\n  b ( \n", "bad.lib"),
                    Catch::Matchers::ContainsSubstring("bad.lib:"));
  CHECK_THROWS(nesa::parse_liberty("", "empty.lib"));
  CHECK_THROWS(nesa::parse_liberty("cell (x) { }", "nolib.lib"));
}

TEST_CASE("kit grid of the OAI21 grid source", "[liberty][kit]") {
  std::puts("liberty reader: grid of sky130_fd_sc_hd__o21ai_1 at tt");
  auto corner = nesa::corner_by_name("tt");
  auto grid = nesa::kit_grid(corner.kit_liberty, "sky130_fd_sc_hd__o21ai_1");
  REQUIRE(grid.index_1.size() == 7);
  REQUIRE(grid.index_2.size() == 7);
  CHECK(grid.index_1.front() == 0.01);
  CHECK(grid.index_1.back() == 1.5);
  CHECK(grid.index_2.front() == 0.0005);
  CHECK_THROWS(nesa::kit_grid(corner.kit_liberty, "sky130_fd_sc_hd__nokit_1"));
}
