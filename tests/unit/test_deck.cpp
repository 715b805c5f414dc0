#include <cstdio>
#include <sstream>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "char/measure.h"
#include "oai21_setup.h"

using Catch::Approx;

namespace {

nesa::DeckCell oai21_a_cell() {
  nesa::CellSetup setup;
  setup.subckt = oai21::subckt(NESA_TEST_ROOT "/cells/oai21_a.spice", "oai21_a");
  setup.logic = oai21::logic("oai21_a");
  setup.netlist = NESA_TEST_ROOT "/cells/oai21_a.spice";
  return nesa::deck_cell(setup);
}

// the points of the PWL on the line of a source, as (time, volts)
nesa::Pwl pwl_of(const std::vector<std::string>& lines, const std::string& source) {
  for (const auto& line : lines) {
    if (line.rfind(source + " ", 0) != 0) continue;
    auto open = line.find("PWL(");
    REQUIRE(open != std::string::npos);
    std::istringstream numbers(line.substr(open + 4, line.find(')') - open - 4));
    nesa::Pwl points;
    double t, v;
    while (numbers >> t >> v) points.push_back({t, v});
    return points;
  }
  FAIL("no source " << source);
  return {};
}

}  // namespace

TEST_CASE("filled arc deck: every input has a source, models file by file", "[deck]") {
  std::puts("deck: arc deck of oai21_a at tt");
  auto corner = nesa::corner_by_name("tt");
  auto models = nesa::model_lines(corner);
  auto cell = oai21_a_cell();
  nesa::ToggleSpec spec;
  spec.pin = "B1";
  spec.vector = 0b001;  // A1&!A2
  spec.output = "Y";
  spec.slew_ns = 0.1224745;
  spec.load_pf = 0.0063473;
  spec.base_load_pf = 0.0005;
  auto stimulus = nesa::toggle_stimulus(cell, corner.vdd, spec, 2.0);
  auto lines = nesa::build_deck(nesa::DeckKind::Arc, nesa::read_template(nesa::DeckKind::Arc), cell, corner, models, stimulus);

  CHECK(lines.front().rfind("* nesa arc deck: oai21_a at tt", 0) == 0);
  CHECK(lines.back() == ".end");
  int includes = 0;
  for (const auto& line : lines) {
    CHECK(line.rfind(".lib", 0) != 0);
    if (line.rfind(".include", 0) == 0) ++includes;
  }
  // the corner's model files one by one, then the netlist
  CHECK(includes >= 10);
  CHECK(std::find(lines.begin(), lines.end(), ".include " NESA_TEST_ROOT "/cells/oai21_a.spice") != lines.end());
  for (const char* source : {"vin_a1 A1 0 PWL(", "vin_a2 A2 0 PWL(", "vin_b1 B1 0 PWL(", "vsup_vpwr VPWR 0 1.8",
                             "vsup_vpb VPB 0 1.8", "vsup_vgnd VGND 0 0", "vsup_vnb VNB 0 0", "cload_y Y 0 6.3473e-15",
                             "xdut A1 A2 B1 VGND VNB VPB VPWR Y oai21_a", ".temp 25"}) {
    bool found = false;
    for (const auto& line : lines) found |= line.rfind(source, 0) == 0;
    INFO(source);
    CHECK(found);
  }
  // side inputs hold the state A1&!A2
  CHECK(pwl_of(lines, "vin_a1") == nesa::Pwl{{0, 1.8}});
  CHECK(pwl_of(lines, "vin_a2") == nesa::Pwl{{0, 0}});
}

TEST_CASE("the related pin makes the opposite edge before each measured edge", "[deck]") {
  std::puts("deck: history edge before each measured edge (R3)");
  auto corner = nesa::corner_by_name("tt");
  auto cell = oai21_a_cell();
  nesa::ToggleSpec spec;
  spec.pin = "B1";
  spec.vector = 0b001;
  spec.output = "Y";
  spec.slew_ns = 0.3;
  spec.load_pf = 0.01;
  auto stimulus = nesa::toggle_stimulus(cell, corner.vdd, spec, 4.0);
  auto lines = nesa::build_deck(nesa::DeckKind::Arc, nesa::read_template(nesa::DeckKind::Arc), cell, corner,
                                nesa::model_lines(corner), stimulus);
  auto b1 = pwl_of(lines, "vin_b1");
  auto times = nesa::toggle_times(4.0);

  // low, history rise, measured fall, measured rise
  REQUIRE(b1.size() == 7);
  CHECK(b1[0] == nesa::Pwl::value_type{0, 0});
  std::vector<double> levels;
  for (const auto& [t, v] : b1) levels.push_back(v);
  CHECK(levels == std::vector<double>{0, 0, 1.8, 1.8, 0, 0, 1.8});
  CHECK(b1[1].first == Approx(times.history));
  CHECK(b1[3].first == Approx(times.first));
  CHECK(b1[5].first == Approx(times.second));

  // each ramp's full swing is slew / 0.6, so its 20-80 % time is the slew: 0.3 / 0.6 = 0.5 ns
  for (int ramp : {1, 3, 5}) CHECK(b1[ramp + 1].first - b1[ramp].first == Approx(0.5e-9));

  // the output settles for a whole period after the history edge before the first measured edge
  CHECK(times.first - times.history == Approx(4e-9));
  CHECK(times.stop - times.second == Approx(4e-9));

  // the alter commands carry the same points
  auto commands = nesa::alter_commands(nesa::DeckKind::Arc, cell, stimulus);
  REQUIRE(commands.size() == 4);
  CHECK_THAT(commands[2], Catch::Matchers::StartsWith("alter @vin_b1[pwl] = [ 0 0 1e-09 0 1.5e-09 1.8 5e-09 1.8"));
  CHECK(commands[3] == "alter cload_y = 1e-14");
}

TEST_CASE("deck errors name what is missing", "[deck]") {
  std::puts("deck: missing source, load, role or placeholder fails");
  auto corner = nesa::corner_by_name("tt");
  auto models = nesa::model_lines(corner);
  auto cell = oai21_a_cell();
  auto text = nesa::read_template(nesa::DeckKind::Arc);
  nesa::Stimulus empty;
  CHECK_THROWS_WITH(nesa::build_deck(nesa::DeckKind::Arc, text, cell, corner, models, empty),
                    Catch::Matchers::ContainsSubstring("no PWL for input A1"));

  nesa::Stimulus no_load;
  for (const auto& pin : cell.inputs) no_load.pwl[pin] = {{0, 0}};
  CHECK_THROWS_WITH(nesa::build_deck(nesa::DeckKind::Arc, text, cell, corner, models, no_load),
                    Catch::Matchers::ContainsSubstring("no load on output Y"));

  auto orphan = cell;
  orphan.ground.pop_back();
  no_load.load["Y"] = 1e-15;
  CHECK_THROWS_WITH(nesa::build_deck(nesa::DeckKind::Arc, text, orphan, corner, models, no_load),
                    Catch::Matchers::ContainsSubstring("port VNB has no role"));

  CHECK_THROWS_WITH(nesa::fill_template("* t\n{nothere}\n", {}, "t.sp"), Catch::Matchers::ContainsSubstring("t.sp:2"));
  CHECK_THROWS_WITH(nesa::fill_template("* t\n", {{"unused", "x"}}, "t.sp"), Catch::Matchers::ContainsSubstring("{unused}"));
  CHECK_THROWS(nesa::fill_template("* t {open\n", {}, "t.sp"));
  CHECK_THROWS(nesa::pwl_text({{1e-9, 0}, {1e-9, 1.8}}));

  auto relative = cell;
  relative.netlist = "cells/oai21_a.spice";
  CHECK_THROWS_WITH(nesa::build_deck(nesa::DeckKind::Arc, text, relative, corner, models, no_load),
                    Catch::Matchers::ContainsSubstring("not absolute"));
}

TEST_CASE("leakage deck holds DC levels", "[deck]") {
  std::puts("deck: leakage deck and its alter commands");
  auto corner = nesa::corner_by_name("tt");
  auto cell = oai21_a_cell();
  nesa::Stimulus levels;
  levels.dc = {{"A1", 1.8}, {"A2", 0}, {"B1", 1.8}};
  auto lines = nesa::build_deck(nesa::DeckKind::Leakage, nesa::read_template(nesa::DeckKind::Leakage), cell, corner,
                                nesa::model_lines(corner), levels);
  CHECK(std::find(lines.begin(), lines.end(), "vin_a1 A1 0 DC 1.8") != lines.end());
  auto commands = nesa::alter_commands(nesa::DeckKind::Leakage, cell, levels);
  CHECK(commands == std::vector<std::string>{"alter vin_a1 dc = 1.8", "alter vin_a2 dc = 0", "alter vin_b1 dc = 1.8"});
}
