// Three-state measurement tests
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

#include "char/measure.h"
#include "char/plan.h"
#include "oai21_setup.h"
#include "plain_deck.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

// C_Z of einv_own as nesa measures it, used on both sides of the plain-deck comparison
constexpr double einv_own_cz_pf = 0.000512;

nesa::CellSetup prepared(const std::string& file) {
  auto corner = nesa::corner_by_name("tt");
  return nesa::prepare_cell(NESA_TEST_ROOT "/cells/" + file, "", corner, nesa::model_lines(corner),
                            NESA_TEST_ROOT "/cells/cells.toml", nesa::DiscoverOptions{});
}

// Netlist, .subckt and discovered logic, without the kit grid
nesa::CellSetup discovered(const std::string& path) {
  nesa::CellSetup setup;
  setup.subckt = nesa::read_subckt(path);
  setup.name = setup.subckt.name;
  setup.netlist = path;
  setup.logic = nesa::discover_logic(setup.subckt);
  return setup;
}

bool has_line(const std::vector<std::string>& lines, const std::string& start) {
  return std::any_of(lines.begin(), lines.end(), [&](const std::string& line) { return line.rfind(start, 0) == 0; });
}

std::string line_of(const std::vector<std::string>& lines, const std::string& start) {
  for (const auto& line : lines)
    if (line.rfind(start, 0) == 0) return line;
  FAIL("no line starting " << start);
  return {};
}

// Value of a PWL at time t, held after its last point
double pwl_at(const nesa::Pwl& points, double t) {
  if (t <= points.front().first) return points.front().second;
  for (std::size_t i = 0; i + 1 < points.size(); ++i) {
    const auto& [t0, v0] = points[i];
    const auto& [t1, v1] = points[i + 1];
    if (t <= t1) return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
  }
  return points.back().second;
}

// A current waveform from (ns, share of enabled) pairs
nesa::Waveform current(const std::vector<std::pair<double, double>>& points, double enabled) {
  nesa::Waveform wave;
  wave.name = "tie current";
  for (const auto& [ns, share] : points) {
    wave.time.push_back(ns * 1e-9);
    wave.value.push_back(share * enabled);
  }
  return wave;
}


}  // namespace

TEST_CASE("a three-state output's index_2 holds its own C_Z, other outputs keep the kit's", "[three_state][plan][kit]") {
  std::puts("three-state: einv_own Z takes einvp_1's external loads plus its own C_Z");
  auto einv = prepared("einv_own.spice");
  REQUIRE(einv.grid_source == "sky130_fd_sc_hd__einvp_1");
  REQUIRE(einv.kit_output_capacitance > 0);
  const double cz = 0.0005;
  auto grid = nesa::arc_grid(einv, "Z", cz);
  CHECK(grid.own_capacitance == cz);
  REQUIRE(grid.start.loads.size() == einv.kit_grid.index_2.size());
  for (std::size_t j = 0; j < grid.start.loads.size(); ++j) {
    double external = einv.kit_grid.index_2[j] - einv.kit_output_capacitance;
    INFO("index_2 entry " << j + 1);
    CHECK(grid.start.loads[j] == nesa::round_index(external + cz));
  }
  CHECK(grid.start.slews == nesa::base_grid(einv.kit_grid).slews);

  std::puts("three-state: a three-state output needs a measured C_Z");
  CHECK_THROWS_WITH(nesa::arc_grid(einv, "Z", 0), ContainsSubstring("einv_own/Z"));

  std::puts("three-state: oai21_a Y never floats and keeps the kit's index_2");
  auto oai = prepared("oai21_a.spice");
  auto combinational = nesa::arc_grid(oai, "Y", 0);
  CHECK(combinational.own_capacitance == 0);
  CHECK(combinational.start.loads == oai.kit_grid.index_2);

  std::puts("three-state: external load is index_2 less C_Z, and 0 in the disable deck");
  nesa::ArcUnit unit;
  unit.label = "einv_own Z<-EN three_state_enable";
  unit.kind = nesa::DeckKind::Enable;
  unit.load_offset_pf = cz;
  CHECK(nesa::external_load(unit, 0.0015) == Approx(0.001).margin(1e-12));
  unit.kind = nesa::DeckKind::Arc;
  CHECK(nesa::external_load(unit, 0.0015) == Approx(0.001).margin(1e-12));

  std::puts("three-state: at C_Z nothing is outside; below it no run can be made");
  CHECK(nesa::external_load(unit, cz) == 0);
  for (double index_2 : {0.0004, 0.0, -0.0004}) {
    INFO("index_2 " << index_2);
    CHECK_THROWS_WITH(nesa::external_load(unit, index_2), ContainsSubstring("einv_own Z<-EN") && ContainsSubstring("below C_Z"));
  }
  unit.load_offset_pf = -0.0005;
  CHECK_THROWS_WITH(nesa::external_load(unit, 0.0015), ContainsSubstring("C_Z"));
  unit.load_offset_pf = cz;
  unit.kind = nesa::DeckKind::Disable;
  CHECK(nesa::external_load(unit, 0.0015) == 0);
  CHECK(nesa::external_load(unit, 0.0004) == 0);

  std::puts("three-state: a kit cell runs C_Z in place of entries below it, which it extrapolates");
  auto kit_like = einv;
  kit_like.grid_source = kit_like.name;
  kit_like.kit_grid.index_2 = {0.0003, 0.0004, 0.002, 0.01};
  auto low = nesa::arc_grid(kit_like, "Z", cz);
  CHECK(low.start.loads == std::vector<double>{cz, 0.002, 0.01});
  CHECK(low.below == std::vector<double>{0.0003, 0.0004});
  kit_like.kit_grid.index_2 = {cz, 0.002, 0.01};
  auto at = nesa::arc_grid(kit_like, "Z", cz);
  CHECK(at.start.loads == kit_like.kit_grid.index_2);
  CHECK(at.below.empty());
  kit_like.kit_grid.index_2 = {0.001, 0.002, 0.01};
  CHECK(nesa::arc_grid(kit_like, "Z", cz).start.loads == kit_like.kit_grid.index_2);
  CHECK(nesa::arc_grid(kit_like, "Z", cz).below.empty());
  kit_like.kit_grid.index_2 = {0.0001, 0.0002, 0.0004};
  CHECK_THROWS_WITH(nesa::arc_grid(kit_like, "Z", cz), ContainsSubstring("every index_2 entry"));
  kit_like.kit_grid.index_2 = {0.0, 0.002, 0.01};
  CHECK_THROWS_WITH(nesa::arc_grid(kit_like, "Z", cz), ContainsSubstring("einv_own") && ContainsSubstring("entry 1"));

  std::puts("three-state: pin runs take the grid source's smallest external load");
  kit_like.kit_grid.index_2 = {0.0004, 0.002, 0.01};
  kit_like.kit_output_capacitance = 0.0003;
  CHECK(nesa::pin_run_load(kit_like, nesa::arc_grid(kit_like, "Z", cz)) == Approx(0.0001).margin(1e-12));
  CHECK(nesa::pin_run_load(einv, grid) == grid.start.loads.front() - cz);
  CHECK(nesa::pin_run_load(oai, combinational) == oai.kit_grid.index_2.front());

  // an own cell whose grid source holds less than the source's C_Z at an entry
  auto short_source = einv;
  short_source.kit_grid.index_2 = {0.004, 0.005, 0.01};
  short_source.kit_output_capacitance = 0.0045;
  CHECK_THROWS_WITH(nesa::arc_grid(short_source, "Z", cz),
                    ContainsSubstring("einv_own") && ContainsSubstring("entry 1") && ContainsSubstring("einvp_1"));
}

TEST_CASE("the load rule on einvn_4's shipped index_2", "[three_state][plan][kit]") {
  std::puts("three-state: sky130_fd_sc_hd__einvn_4 from the kit keeps its shipped index_2");
  auto corner = nesa::corner_by_name("tt");
  std::string kit = nesa::kit_root() + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  auto setup = nesa::prepare_cell(kit, "sky130_fd_sc_hd__einvn_4", corner, nesa::model_lines(corner),
                                 NESA_TEST_ROOT "/cells/cells.toml", nesa::DiscoverOptions{});
  REQUIRE(setup.grid_source == setup.name);
  REQUIRE(setup.kit_output_capacitance == Approx(0.00468));
  REQUIRE(setup.kit_grid.index_2.front() == Approx(0.0051797));

  // with the kit's own C_Z the first entry leaves the kit's 0.5 fF outside (0.4997 fF in the shipped digits)
  nesa::ArcUnit unit;
  unit.label = "sky130_fd_sc_hd__einvn_4 Z<-TE_B three_state_enable";
  unit.kind = nesa::DeckKind::Enable;
  unit.load_offset_pf = setup.kit_output_capacitance;
  CHECK(nesa::external_load(unit, setup.kit_grid.index_2.front()) == Approx(0.0005).margin(5e-7));

  // nesa's C_Z of 5.848 fF lies above the first entry, which is extrapolated, and C_Z is run in its place
  const double nesa_cz = 0.005848;
  auto grid = nesa::arc_grid(setup, "Z", nesa_cz);
  CHECK(grid.below == std::vector<double>{setup.kit_grid.index_2.front()});
  CHECK(grid.start.loads.front() == nesa_cz);
  CHECK(std::vector<double>(grid.start.loads.begin() + 1, grid.start.loads.end()) ==
        std::vector<double>(setup.kit_grid.index_2.begin() + 1, setup.kit_grid.index_2.end()));
  unit.load_offset_pf = grid.own_capacitance;
  CHECK(nesa::external_load(unit, grid.start.loads.front()) == 0);
  CHECK(nesa::external_load(unit, grid.start.loads[1]) == Approx(0.00023508).margin(1e-9));
  CHECK(nesa::pin_run_load(setup, grid) == Approx(0.0005).margin(5e-7));
}

TEST_CASE("entries below the first load lie on the line through the first two", "[three_state][plan]") {
  std::puts("three-state: extrapolation below C_Z, by hand, on a table whose corners all differ");
  nesa::Table table;
  table.index_1 = {0.01, 0.1};
  table.index_2 = {0.004, 0.006, 0.01};
  table.values = {{10, 14, 20}, {30, 33, 41}};
  auto extended = nesa::extend_below(table, {0.001, 0.003});
  CHECK(extended.index_1 == table.index_1);
  CHECK(extended.index_2 == std::vector<double>{0.001, 0.003, 0.004, 0.006, 0.01});
  // row 1: slope 2 per fF; row 2: slope 1.5 per fF
  CHECK(extended.values[0][0] == Approx(4));
  CHECK(extended.values[0][1] == Approx(8));
  CHECK(extended.values[1][0] == Approx(25.5));
  CHECK(extended.values[1][1] == Approx(28.5));
  CHECK(std::vector<double>(extended.values[1].begin() + 2, extended.values[1].end()) == table.values[1]);
  CHECK(nesa::extend_below(table, {}).index_2 == table.index_2);

  std::puts("three-state: a load at or above the first, loads out of order, or one column are refused");
  CHECK_THROWS(nesa::extend_below(table, {0.004}));
  CHECK_THROWS(nesa::extend_below(table, {0.003, 0.001}));
  auto one = table;
  one.index_2 = {0.004};
  one.values = {{10}, {30}};
  CHECK_THROWS(nesa::extend_below(one, {0.001}));
}

TEST_CASE("enable and disable decks: pulls, ties and their alter commands", "[three_state][deck]") {
  auto setup = discovered(NESA_TEST_ROOT "/cells/einv_own.spice");
  auto cell = nesa::deck_cell(setup);
  REQUIRE(cell.inputs == std::vector<std::string>{"A", "EN"});
  REQUIRE(cell.outputs == std::vector<std::string>{"Z"});
  auto corner = nesa::corner_by_name("tt");
  auto models = nesa::model_lines(corner);

  nesa::Stimulus stimulus;
  stimulus.pwl["A"] = {{0, 0}};
  stimulus.pwl["EN"] = {{0, 0}, {1e-9, 0}, {1.5e-9, 1.8}};
  stimulus.load["Z"] = 0.5e-15;
  stimulus.pull_up["Z"] = {{0, 0}};
  stimulus.pull_down["Z"] = {{0, 0}, {2e-9, 0}, {2.001e-9, 1}, {3e-9, 1}, {3.001e-9, 0}};
  stimulus.tie["Z"] = {{0, 0.9}};

  std::puts("three-state: enable deck holds both pull controls, the pull and the load");
  auto enable = nesa::build_deck(nesa::DeckKind::Enable, nesa::read_template(nesa::DeckKind::Enable), cell, corner, models,
                                 stimulus);
  CHECK(enable.front().rfind("* nesa enable deck: einv_own at tt", 0) == 0);
  CHECK(enable.back() == ".end");
  CHECK(has_line(enable, "vpullup_z pullup_z 0 PWL(0 0)"));
  CHECK(has_line(enable, "vpulldown_z pulldown_z 0 PWL(0 0 2e-09 0 2.001e-09 1 3e-09 1 3.001e-09 0)"));
  std::string pull = line_of(enable, "bpull_z ");
  CHECK(pull.rfind("bpull_z Z 0 I = ", 0) == 0);
  for (const char* part : {"v(pullup_z)", "v(pulldown_z)", "v(z)", "1.8", "/ 100"}) {
    INFO(part);
    CHECK_THAT(pull, ContainsSubstring(part));
  }
  CHECK(has_line(enable, "cload_z Z 0 5e-16"));
  CHECK_FALSE(has_line(enable, "vtie_z"));
  CHECK(has_line(enable, "xdut A EN VGND VNB VPB VPWR Z einv_own"));

  std::puts("three-state: disable deck ties Z and places no load");
  auto disable = nesa::build_deck(nesa::DeckKind::Disable, nesa::read_template(nesa::DeckKind::Disable), cell, corner, models,
                                  stimulus);
  CHECK(disable.front().rfind("* nesa disable deck: einv_own at tt", 0) == 0);
  CHECK(has_line(disable, "vtie_z Z 0 PWL(0 0.9)"));
  CHECK_FALSE(has_line(disable, "cload_"));
  CHECK_FALSE(has_line(disable, "bpull_"));
  CHECK_FALSE(has_line(disable, "vpull"));

  std::puts("three-state: alter commands of both decks");
  CHECK(nesa::alter_commands(nesa::DeckKind::Enable, cell, stimulus) ==
        std::vector<std::string>{"alter @vin_a[pwl] = [ 0 0 ]", "alter @vin_en[pwl] = [ 0 0 1e-09 0 1.5e-09 1.8 ]",
                                 "alter cload_z = 5e-16", "alter @vpullup_z[pwl] = [ 0 0 ]",
                                 "alter @vpulldown_z[pwl] = [ 0 0 2e-09 0 2.001e-09 1 3e-09 1 3.001e-09 0 ]"});
  CHECK(nesa::alter_commands(nesa::DeckKind::Disable, cell, stimulus) ==
        std::vector<std::string>{"alter @vin_a[pwl] = [ 0 0 ]", "alter @vin_en[pwl] = [ 0 0 1e-09 0 1.5e-09 1.8 ]",
                                 "alter @vtie_z[pwl] = [ 0 0.9 ]"});

  std::puts("three-state: a missing pull control or tie names the output");
  auto no_up = stimulus, no_down = stimulus, no_tie = stimulus;
  no_up.pull_up.clear();
  no_down.pull_down.clear();
  no_tie.tie.clear();
  for (const auto& [missing, what] : {std::pair{&no_up, "no pull-up control on output Z"},
                                      std::pair{&no_down, "no pull-down control on output Z"}}) {
    CHECK_THROWS_WITH(nesa::build_deck(nesa::DeckKind::Enable, nesa::read_template(nesa::DeckKind::Enable), cell, corner, models, *missing),
                      ContainsSubstring(what));
    CHECK_THROWS_WITH(nesa::alter_commands(nesa::DeckKind::Enable, cell, *missing), ContainsSubstring(what));
  }
  CHECK_THROWS_WITH(nesa::build_deck(nesa::DeckKind::Disable, nesa::read_template(nesa::DeckKind::Disable), cell, corner, models, no_tie),
                    ContainsSubstring("no tie on output Z"));
  CHECK_THROWS_WITH(nesa::alter_commands(nesa::DeckKind::Disable, cell, no_tie), ContainsSubstring("no tie on output Z"));

  // the arc deck needs no pull or tie
  CHECK_NOTHROW(nesa::alter_commands(nesa::DeckKind::Arc, cell, no_tie));
}

TEST_CASE("enable runs pull the output to the far rail after an enable and a disable", "[three_state][deck]") {
  struct Case {
    std::string path, enable;
    bool active_high;
    int disable_edge, enable_edge;
  };
  const double vdd = 1.8, slew = 0.3, period = 4.0;
  const double ramp = slew / 0.6 * 1e-9;
  const auto t = nesa::toggle_times(period);
  const double starts[3] = {t.history, t.first, t.second};

  for (const Case& c : {Case{NESA_TEST_ROOT "/cells/einv_own.spice", "EN", true, 0, 1},
                        Case{NESA_TEST_ROOT "/tests/cases/einvn.spice", "TE_B", false, -1, 0}}) {
    auto setup = discovered(c.path);
    auto cell = nesa::deck_cell(setup);
    const auto& logic = setup.logic;
    const std::uint32_t a = 1u << logic.input_index("A"), enable = 1u << logic.input_index(c.enable);

    for (std::uint32_t side : {0u, a}) {
      const bool a_high = side != 0;
      std::printf("three-state: %s, %s %s enable, A=%d\n", setup.name.c_str(), c.enable.c_str(),
                  c.active_high ? "active-high" : "active-low", a_high ? 1 : 0);
      INFO(setup.name << " A=" << a_high);

      // the enable and disable edges of the toggle, and the enabled level
      auto edges = nesa::enable_edges(logic, 0, side, side | enable);
      CHECK(edges.enabled_high == c.active_high);
      CHECK(edges.disable_edge == c.disable_edge);
      CHECK(edges.enable_edge == c.enable_edge);
      CHECK(edges.level == (a_high ? nesa::Level::Zero : nesa::Level::One));

      nesa::ToggleSpec spec;
      spec.pin = c.enable;
      spec.vector = side;
      spec.output = "Z";
      spec.slew_ns = slew;
      spec.load_pf = 0.002;
      auto stimulus = nesa::run_stimulus(nesa::DeckKind::Enable, cell, logic, vdd, spec, period);
      CHECK(stimulus.load.at("Z") == Approx(0.002e-12));
      CHECK(stimulus.tie.empty());

      // the pull on the rail opposite the enabled level; A=0 enables Z to 1, so the pull-down holds it at 0
      const auto& held = a_high ? stimulus.pull_up.at("Z") : stimulus.pull_down.at("Z");
      const auto& idle = a_high ? stimulus.pull_down.at("Z") : stimulus.pull_up.at("Z");
      CHECK(idle == nesa::Pwl{{0, 0}});
      REQUIRE(held.size() == 5);
      std::vector<double> levels;
      for (const auto& point : held) levels.push_back(point.second);
      CHECK(levels == std::vector<double>{0, 0, 1, 1, 0});
      double disabled = starts[c.disable_edge + 1] + ramp;
      double enabling = starts[c.enable_edge + 1];
      CHECK(held[1].first == Approx(disabled));
      CHECK(held[4].first == Approx(enabling - nesa::pull_release_share * (period * 1e-9 - ramp)));
      CHECK(held[4].first < enabling);
      CHECK(held[1].first > starts[c.disable_edge + 1]);

      // the related pin toggles as an arc run does: enable, then disable, before the measured enable
      const auto& pin = stimulus.pwl.at(c.enable);
      CHECK(pin == nesa::toggle_stimulus(cell, vdd, spec, period).pwl.at(c.enable));
      REQUIRE(pin.size() == 7);
      std::vector<double> pin_levels;
      for (const auto& point : pin) pin_levels.push_back(point.second);
      CHECK(pin_levels == std::vector<double>{0, 0, vdd, vdd, 0, 0, vdd});
      CHECK(pin[1].first == Approx(t.history));
      CHECK(pin[3].first == Approx(t.first));
      CHECK(pin[5].first == Approx(t.second));
      for (int ramp_start : {1, 3, 5}) CHECK(pin[ramp_start + 1].first - pin[ramp_start].first == Approx(ramp));
      auto level_at = [&](double time) {
        std::uint32_t vector = side | (pwl_at(pin, time) > vdd / 2 ? enable : 0u);
        return logic.outs[0].table.at(vector);
      };
      CHECK(level_at(starts[c.disable_edge + 1] - 1e-12) == edges.level);
      CHECK(level_at(disabled + 1e-12) == nesa::Level::Z);
      CHECK(level_at(enabling - 1e-12) == nesa::Level::Z);
      CHECK(level_at(enabling + ramp + 1e-12) == edges.level);
      CHECK(stimulus.pwl.at("A") == nesa::Pwl{{0, a_high ? vdd : 0.0}});
    }

    std::puts("three-state: the disable deck ties Z at VDD/2 and swings it for C_Z");
    nesa::ToggleSpec spec;
    spec.pin = c.enable;
    spec.output = "Z";
    spec.slew_ns = slew;
    spec.load_pf = 0.002;
    auto tied = nesa::run_stimulus(nesa::DeckKind::Disable, cell, logic, vdd, spec, period);
    CHECK(tied.tie.at("Z") == nesa::Pwl{{0, vdd / 2}});
    CHECK(tied.load.empty());
    CHECK(tied.pull_up.empty());
    CHECK(tied.pull_down.empty());

    nesa::ToggleSpec swing;
    swing.pin = "Z";
    swing.vector = c.active_high ? a : a | enable;
    swing.slew_ns = slew;
    auto swung = nesa::run_stimulus(nesa::DeckKind::Disable, cell, logic, vdd, swing, period);
    REQUIRE(swung.tie.at("Z").size() == 7);
    CHECK(swung.tie.at("Z")[5].first == Approx(t.second));
    CHECK(swung.pwl.at("A") == nesa::Pwl{{0, vdd}});
    CHECK(swung.pwl.at(c.enable) == nesa::Pwl{{0, c.active_high ? 0.0 : vdd}});
    CHECK_THROWS(nesa::run_stimulus(nesa::DeckKind::Enable, cell, logic, vdd, swing, period));

    // the data pin neither enables nor disables
    std::puts("three-state: enable edges of a pin that does not enable fail");
    CHECK_THROWS_WITH(nesa::enable_edges(logic, 0, enable, enable | a), ContainsSubstring("does not change"));
    auto data = spec;
    data.pin = "A";
    CHECK_THROWS(nesa::run_stimulus(nesa::DeckKind::Enable, cell, logic, vdd, data, period));
  }
}

TEST_CASE("a disable ends at the last fall of the tie current through 10 %", "[three_state][waveform]") {
  for (double enabled : {2e-4, -2e-4}) {
    std::printf("three-state: last fall, enabled current %g A\n", enabled);

    // a plain fall: 10 % lies 0.4 / 0.48 of the way from 1.2 ns to 1.4 ns
    auto plain = current({{0, 1}, {1, 1}, {1.2, 0.5}, {1.4, 0.02}, {3, 0.01}}, enabled);
    double expected = 1.2e-9 + (0.5 - 0.1) / (0.5 - 0.02) * 0.2e-9;
    CHECK(std::fabs(nesa::last_fall(plain, enabled, 0.5e-9, 3e-9) - expected) < 1e-15);

    // a dip through 10 % that comes back before the real fall
    auto dip = current({{0, 1}, {1, 1}, {1.05, 0.04}, {1.1, 0.9}, {1.5, 0.8}, {1.7, 0.05}, {3, 0.02}}, enabled);
    double after_dip = 1.5e-9 + (0.8 - 0.1) / (0.8 - 0.05) * 0.2e-9;
    CHECK(std::fabs(nesa::last_fall(dip, enabled, 0.5e-9, 3e-9) - after_dip) < 1e-15);

    // a fall before the window is not the disable
    CHECK(std::fabs(nesa::last_fall(dip, enabled, 1.2e-9, 3e-9) - after_dip) < 1e-15);

    // still above 10 % at the end of the window
    auto slow = current({{0, 1}, {1, 1}, {3, 0.3}}, enabled);
    CHECK(nesa::last_fall(slow, enabled, 0.5e-9, 3e-9) == -1);
    CHECK(nesa::last_fall(dip, enabled, 0.5e-9, 1.3e-9) == -1);

    // a window that ends inside the fall finds it
    CHECK(std::fabs(nesa::last_fall(plain, enabled, 0.5e-9, 1.4e-9) - expected) < 1e-15);
  }
}

TEST_CASE("a disable run is rerun finer past the delay and fall limits", "[three_state][step]") {
  nesa::RunLimits limits;
  std::puts("three-state: disable step rule, at and past each limit");

  // a twentieth of a 258.4 ps delay is 12.92 ps
  CHECK(nesa::disable_rerun_step(0.01292, 0.2584, 100, 0.5, limits) == 0);
  CHECK(nesa::disable_rerun_step(0.012921, 0.2584, 100, 0.5, limits) == Approx(0.00646));
  CHECK(nesa::disable_rerun_step(0.05, 0.27, 100, 0.5, limits) == Approx(0.00675));

  // below 20 ps of delay the 1 ps floor holds, also for a negative delay
  CHECK(nesa::disable_rerun_step(0.001, 0.00647, 100, 1.11, limits) == 0);
  CHECK(nesa::disable_rerun_step(0.0010001, 0.00647, 100, 1.11, limits) == Approx(0.001));
  CHECK(nesa::disable_rerun_step(0.111, 0.00647, 100, 1.11, limits) == Approx(0.001));
  CHECK(nesa::disable_rerun_step(0.001, -0.005, 100, 0.2, limits) == 0);
  CHECK(nesa::disable_rerun_step(0.002, -0.005, 100, 0.2, limits) == Approx(0.001));

  // ten time points across the fall suffice, nine do not
  CHECK(nesa::disable_rerun_step(0.001, 0.1, 10, 0.009, limits) == 0);
  CHECK(nesa::disable_rerun_step(0.001, 0.1, 9, 0.009, limits) == Approx(0.009 / 20));

  // both limits passed: the finer of the two steps, in either order
  CHECK(nesa::disable_rerun_step(0.02, 0.2, 9, 0.1, limits) == Approx(0.005));
  CHECK(nesa::disable_rerun_step(0.02, 0.2, 9, 0.3, limits) == Approx(0.005));
  CHECK(nesa::disable_rerun_step(0.02, 0.2, 9, 0.05, limits) == Approx(0.0025));
}

TEST_CASE("the written C_Z is the larger of rise and fall, 10 significant digits", "[three_state]") {
  std::puts("three-state: C_Z written from unequal rise and fall, both orders");
  nesa::OutputCapacitance larger_rise{0.000512345678912345, 0.0005};
  nesa::OutputCapacitance larger_fall{0.0005, 0.000512345678912345};
  CHECK(larger_rise.written() == 0.0005123456789);
  CHECK(larger_fall.written() == 0.0005123456789);
  CHECK(nesa::OutputCapacitance{0.00051234567896, 0.0001}.written() == 0.000512345679);
}

TEST_CASE("a session enable run of einv_own agrees with a plain ngspice deck", "[three_state][session][spice]") {
  std::puts("session: einv_own Z<-EN enable, fastest slew, lightest load, against ngspice -b");
  fs::path folder = oai21::fresh_folder("three_state_enable");
  auto plain = plain::run_deck(plain::fill_deck("einv_own_enable_plain.sp", folder));
  for (const char* name : {"rise_delay", "rise_transition", "fall_delay", "fall_transition", "z0_held", "z1_held"})
    REQUIRE(plain.count(name));
  CHECK(plain.at("z0_held") < 0.018);
  CHECK(plain.at("z1_held") > 1.782);

  auto setup = prepared("einv_own.spice");
  auto grid = nesa::arc_grid(setup, "Z", einv_own_cz_pf);
  double slew = grid.start.slews.front();
  nesa::ArcUnit unit;
  unit.label = "einv_own Z<-EN three_state_enable";
  unit.kind = nesa::DeckKind::Enable;
  unit.load_offset_pf = grid.own_capacitance;
  double external = nesa::external_load(unit, grid.start.loads.front());
  std::printf("  slew %g ns, index_2 %g pF, %g pF outside the cell\n", slew, grid.start.loads.front(), external);

  // the plain deck's ramp and capacitors are written for these
  REQUIRE(slew == Approx(0.01));
  REQUIRE(external == Approx(0.0004996).margin(1e-10));

  nesa::Cache cache((folder / "cache").string());
  nesa::Runner runner(setup, nesa::DeckKind::Enable, cache, (folder / "run").string());
  const std::uint32_t a = 1u << setup.logic.input_index("A");
  std::map<std::string, double> session;
  for (std::uint32_t side : {0u, a}) {
    nesa::ToggleSpec spec;
    spec.pin = "EN";
    spec.vector = side;
    spec.output = "Z";
    spec.slew_ns = slew;
    spec.load_pf = external;
    spec.period_ns = 2;
    spec.step_ns = 0.0005;
    auto result = runner.toggle(spec, fmt::format("einv_own Z<-EN enable state {}", side ? "A" : "!A"));

    // the disabling edge moves nothing, the enabling edge moves Z away from the pulled rail
    CHECK_FALSE(result.edges[0].output_moves);
    nesa::Edge edge = side ? nesa::Edge::Fall : nesa::Edge::Rise;
    const auto* moved = result.output_edge(edge);
    REQUIRE(moved);
    CHECK(moved->input == nesa::Edge::Rise);
    session[fmt::format("{}_delay", nesa::edge_name(edge))] = moved->delay_ns;
    session[fmt::format("{}_transition", nesa::edge_name(edge))] = moved->transition_ns;
  }
  CHECK(runner.stats().loads == 1);
  CHECK(runner.stats().simulated == 2);

  // within 1 % or 0.5 ps, whichever is larger
  for (const auto& [name, value] : session) {
    double reference = plain.at(name) * 1e9;
    double allowed = std::max(0.01 * std::fabs(reference), 0.0005);
    std::printf("  %-16s session %.5f ns, plain deck %.5f ns, difference %.3f ps (allowed %.3f ps)\n", name.c_str(), value,
                reference, (value - reference) * 1e3, allowed * 1e3);
    CHECK(std::fabs(value - reference) <= allowed);
  }
  fs::remove_all(folder);
}

TEST_CASE("einv_own's measured C_Z agrees with a plain ngspice deck", "[three_state][session][spice]") {
  std::puts("session: einv_own Z capacitance with the driver off, against ngspice -b");
  fs::path folder = oai21::fresh_folder("three_state_cz");
  auto plain = plain::run_deck(plain::fill_deck("einv_own_cz.sp", folder));
  for (const char* name : {"cz_rise_a0", "cz_fall_a0", "cz_rise_a1", "cz_fall_a1"}) REQUIRE(plain.count(name));
  double plain_rise = std::max(plain.at("cz_rise_a0"), plain.at("cz_rise_a1")) * 1e12;
  double plain_fall = std::max(plain.at("cz_fall_a0"), plain.at("cz_fall_a1")) * 1e12;

  auto setup = prepared("einv_own.spice");
  nesa::Cache cache((folder / "cache").string());
  nesa::Runner runner(setup, nesa::DeckKind::Disable, cache, (folder / "run").string());
  nesa::Progress progress("einv_own", "disable");
  auto cz = nesa::measure_output_capacitance(runner, "Z", progress);
  CHECK(runner.stats().loads == 1);

  // within 10 %
  for (const auto& [name, value, reference] : {std::tuple{"rise", cz.rise, plain_rise}, std::tuple{"fall", cz.fall, plain_fall}}) {
    std::printf("  C_Z %s: session %.7g pF, plain deck %.7g pF, difference %.2f %% (allowed 10 %%)\n", name, value, reference,
                100 * (value - reference) / reference);
    CHECK(value > 0);
    CHECK(reference > 0);
    CHECK(std::fabs(value - reference) <= 0.1 * reference);
  }
  std::printf("  written C_Z %.10g pF\n", cz.written());
  CHECK(cz.written() == Approx(std::max(cz.rise, cz.fall)).epsilon(1e-9));
  fs::remove_all(folder);
}
