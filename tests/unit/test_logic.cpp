// Switch graph and cell logic tests
#include <cstdio>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "logic/cell_logic.h"
#include "netlist/netlist.h"

using Catch::Matchers::ContainsSubstring;
using nesa::Level;

namespace {

std::string case_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/tests/cases/" + name; }
std::string cell_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/cells/" + name; }

nesa::CellLogic discover(const std::string& path, const nesa::DiscoverOptions& options = {}) {
  return nesa::discover_logic(nesa::read_subckt(path), options);
}

Level level_of(const nesa::CellLogic& logic, std::uint32_t vector, const std::string& net) {
  for (std::size_t n = 0; n < logic.nets.size(); ++n)
    if (logic.nets[n] == net) return logic.net_levels[vector][n];
  FAIL("no net " << net);
  throw;
}

}  // namespace

TEST_CASE("OAI21 truth tables", "[logic]") {
  for (const char* name : {"oai21_a.spice", "oai21_b.spice"}) {
    std::printf("logic: %s, 8 vectors against !((A1+A2)&B1)\n", name);
    INFO(name);
    nesa::CellLogic logic = discover(cell_path(name));
    CHECK(logic.inputs == std::vector<std::string>{"A1", "A2", "B1"});
    CHECK(logic.outputs == std::vector<std::string>{"Y"});
    CHECK(logic.power == std::vector<std::string>{"VPWR"});
    CHECK(logic.ground == std::vector<std::string>{"VGND"});
    CHECK(logic.power_wells == std::vector<std::string>{"VPB"});
    CHECK(logic.ground_wells == std::vector<std::string>{"VNB"});

    const nesa::OutputLogic& y = logic.output("Y");
    REQUIRE(y.table.size() == 8);
    for (std::uint32_t vector = 0; vector < 8; ++vector) {
      bool a1 = vector & 1, a2 = vector & 2, b1 = vector & 4;
      INFO(nesa::describe_vector(logic.inputs, vector));
      CHECK(y.table[vector] == (!((a1 || a2) && b1) ? Level::One : Level::Zero));
    }
    CHECK(y.function == "(!A1&!A2) | (!B1)");
    CHECK(y.three_state.empty());
  }
}

TEST_CASE("Stack-internal nodes are not judged for strength (R1)", "[logic]") {
  std::puts("logic: oai21_a without --allow-weak");
  nesa::CellLogic logic = discover(cell_path("oai21_a.spice"));

  // A1=1 A2=0 B1=0: n1 is reached from VPWR through XP3, Y and the NMOS XN1 only
  const std::uint32_t vector = 1;
  CHECK(level_of(logic, vector, "Y") == Level::One);
  CHECK(level_of(logic, vector, "n1") == Level::One);
  CHECK(level_of(logic, vector, "VPWR") == Level::One);
  CHECK(level_of(logic, vector, "VGND") == Level::Zero);
  CHECK(logic.net_levels.size() == 8);
  CHECK(logic.net_levels[0].size() == logic.nets.size());
}

TEST_CASE("A pass NMOS delivering a 1 to an output is a weak level", "[logic]") {
  std::puts("logic: pass_nmos.spice refused");
  CHECK_THROWS_WITH(discover(case_path("pass_nmos.spice")),
                    ContainsSubstring("weak level on net Y") && ContainsSubstring("A=0 EN=1"));

  std::puts("logic: pass_nmos.spice with allow_weak");
  nesa::DiscoverOptions options;
  options.allow_weak = true;
  nesa::CellLogic logic = discover(case_path("pass_nmos.spice"), options);
  CHECK(logic.output("Y").function == "(!A)");
  CHECK(logic.output("Y").three_state == "(!EN)");
}

TEST_CASE("Loud failures of discovery", "[logic]") {
  struct Failure {
    const char* file;
    std::vector<const char*> words;
  };
  for (const Failure& failure : {
           Failure{"floating_gate.spice", {"floating gate", "net nc", "XN2"}},
           Failure{"latch.spice", {"feedback", "state, state_b"}},
           Failure{"fight.spice", {"fight on net Y", "A=1 B=0"}},
           Failure{"floating_enable.spice", {"unresolvable enable", "net t", "XPY", "EN=0"}},
           Failure{"output_to_gate.spice", {"port Y is both", "XP2", "XP1"}},
           Failure{"nor17.spice", {"17 inputs", "at most 16"}},
           Failure{"own_rails.spice", {"no power port"}},
           Failure{"always_z.spice", {"unresolvable enable", "output Z", "every input vector"}},
           Failure{"oai21_b_bulk_vgnd.spice", {"port VNB", "touched by no device"}},
       }) {
    std::printf("logic: %s fails\n", failure.file);
    INFO(failure.file);
    try {
      discover(case_path(failure.file));
      FAIL("discovery passed");
    } catch (const nesa::NetlistError& error) {
      for (const char* word : failure.words) CHECK_THAT(error.what(), ContainsSubstring(word));
    }
  }
}

TEST_CASE("Sixteen inputs are enumerated", "[logic]") {
  std::puts("logic: nor16.spice, 65536 vectors");
  nesa::CellLogic logic = discover(case_path("nor16.spice"));
  REQUIRE(logic.inputs.size() == 16);
  const nesa::OutputLogic& y = logic.output("Y");
  REQUIRE(y.table.size() == 65536);
  CHECK(y.table[0] == Level::One);
  CHECK(y.table[1] == Level::Zero);
  CHECK(y.table[1u << 15] == Level::Zero);
  CHECK(y.table[65535] == Level::Zero);
  CHECK(y.function == "(!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!A8&!A9&!A10&!A11&!A12&!A13&!A14&!A15)");
}

TEST_CASE("Supply ports by name and by option", "[logic]") {
  std::puts("logic: VDD and VSS");
  nesa::CellLogic logic = discover(case_path("vdd_vss.spice"));
  CHECK(logic.power == std::vector<std::string>{"VDD"});
  CHECK(logic.ground == std::vector<std::string>{"VSS"});
  CHECK(logic.power_wells.empty());
  CHECK(logic.output("Y").function == "(!A)");

  std::puts("logic: --power PWR --ground GND");
  nesa::DiscoverOptions options;
  options.power = {"PWR"};
  options.ground = {"gnd"};
  logic = discover(case_path("own_rails.spice"), options);
  CHECK(logic.power == std::vector<std::string>{"PWR"});
  CHECK(logic.ground == std::vector<std::string>{"GND"});
  CHECK(logic.inputs == std::vector<std::string>{"A", "B"});
  CHECK(logic.output("Y").function == "(!A) | (!B)");

  std::puts("logic: --power naming no port");
  options.power = {"nokit"};
  CHECK_THROWS_WITH(discover(case_path("own_rails.spice"), options), ContainsSubstring("--power nokit"));
}

TEST_CASE("Three-state output and its enable", "[logic]") {
  std::puts("logic: einv.spice");
  nesa::CellLogic logic = discover(case_path("einv.spice"));
  CHECK(logic.inputs == std::vector<std::string>{"A", "EN"});
  CHECK(logic.outputs == std::vector<std::string>{"Z"});
  const nesa::OutputLogic& z = logic.output("Z");
  CHECK(z.function == "(!A)");
  CHECK(z.three_state == "(!EN)");
  CHECK(z.table[0] == Level::Z);
  CHECK(z.table[1] == Level::Z);
  CHECK(z.table[2] == Level::One);
  CHECK(z.table[3] == Level::Zero);
  CHECK(logic.input_index("EN") == 1);
  CHECK(logic.input_index("nokit") == -1);
  CHECK_THROWS(logic.output("nokit"));
}

TEST_CASE("Flattened hierarchy discovers as one cell", "[logic]") {
  std::puts("logic: and2 from hierarchy.spice");
  nesa::CellLogic logic = nesa::discover_logic(nesa::read_subckt(case_path("hierarchy.spice"), "and2"));
  CHECK(logic.output("X").function == "(A&B)");
}
