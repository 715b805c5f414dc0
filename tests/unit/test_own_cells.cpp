// Truth tables of the bridge and carry-lookahead cells
#include <cstdint>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "logic/cell_logic.h"
#include "logic/sop.h"
#include "netlist/netlist.h"

using nesa::Level;

namespace {

std::string cell_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/cells/" + name + ".spice"; }

// Input levels of one vector, read by pin name
class Inputs {
 public:
  Inputs(const std::vector<std::string>& names, std::uint32_t vector) : names_(names), vector_(vector) {}
  bool operator[](const std::string& pin) const {
    for (std::size_t i = 0; i < names_.size(); ++i)
      if (names_[i] == pin) return (vector_ >> i) & 1u;
    FAIL("no input " << pin);
    throw;
  }

 private:
  const std::vector<std::string>& names_;
  std::uint32_t vector_;
};

using Function = std::function<bool(const Inputs&)>;

// Discovered table and written function against the expected function, every input vector
void check_cell(const std::string& cell, const std::vector<std::string>& inputs, const std::string& output,
                const Function& expected) {
  INFO(cell);
  nesa::CellLogic logic = nesa::discover_logic(nesa::read_subckt(cell_path(cell)));
  REQUIRE(logic.inputs == inputs);
  REQUIRE(logic.outputs == std::vector<std::string>{output});
  CHECK(logic.power == std::vector<std::string>{"VPWR"});
  CHECK(logic.ground == std::vector<std::string>{"VGND"});

  const nesa::OutputLogic& out = logic.output(output);
  const std::uint32_t vectors = 1u << inputs.size();
  REQUIRE(out.table.size() == vectors);
  CHECK(out.three_state.empty());

  std::printf("own cells: %s, %u vectors, function %s\n", cell.c_str(), vectors, out.function.c_str());
  nesa::Expression written(out.function, logic.inputs);
  int ones = 0;
  for (std::uint32_t vector = 0; vector < vectors; ++vector) {
    INFO(nesa::describe_vector(logic.inputs, vector));
    bool value = expected(Inputs(logic.inputs, vector));
    ones += value;
    CHECK(out.table[vector] == (value ? Level::One : Level::Zero));
    CHECK(written.evaluate(vector) == value);
  }

  // a constant expected function would pass a cell that ignores its inputs
  CHECK(ones > 0);
  CHECK(ones < static_cast<int>(vectors));
}

}  // namespace

TEST_CASE("Bridge truth tables", "[logic][own]") {
  // Y = !(A·B + C·D + A·E·D + C·E·B)
  Function bridge = [](const Inputs& in) {
    return !((in["A"] && in["B"]) || (in["C"] && in["D"]) || (in["A"] && in["E"] && in["D"]) ||
             (in["C"] && in["E"] && in["B"]));
  };
  for (const char* cell : {"bridge_g", "bridge_h"}) check_cell(cell, {"A", "B", "C", "D", "E"}, "Y", bridge);
}

TEST_CASE("Carry-lookahead truth tables", "[logic][own]") {
  // OUT = !(G2 + P2·(G1 + P1·(G0 + P0·C0)))
  Function carry = [](const Inputs& in) {
    return !(in["G2"] || (in["P2"] && (in["G1"] || (in["P1"] && (in["G0"] || (in["P0"] && in["C0"]))))));
  };
  for (const char* cell : {"cla_e", "cla_f"})
    check_cell(cell, {"C0", "G0", "G1", "G2", "P0", "P1", "P2"}, "OUT", carry);
}
