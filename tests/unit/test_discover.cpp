// Discovery of special device models and pass-transistor stages
#include <algorithm>
#include <cstdio>
#include <string>
#include <utility>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "arcs/arcs.h"
#include "logic/cell_logic.h"
#include "logic/switch_graph.h"
#include "netlist/model_bins.h"
#include "netlist/netlist.h"
#include "pdk/corner.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::EndsWith;

namespace {

std::string case_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/tests/cases/" + name; }
std::string cell_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/cells/" + name; }
std::string kit_netlist() { return nesa::kit_root() + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"; }

const nesa::Device& device(const nesa::Subckt& cell, const std::string& name) {
  for (const nesa::Device& d : cell.devices)
    if (d.name == name) return d;
  FAIL("no device " << name << " in " << cell.name);
  throw;
}

std::vector<std::string> pass_names(const nesa::Subckt& cell) {
  nesa::SwitchGraph graph(cell, {"VPWR", "VPB"}, {"VGND", "VNB"});
  std::vector<std::string> names;
  for (int d : graph.pass_devices()) names.push_back(cell.devices[d].name);
  return names;
}

std::vector<std::vector<std::string>> stack_lists(const std::vector<nesa::Stack>& stacks) {
  std::vector<std::vector<std::string>> lists;
  for (const nesa::Stack& stack : stacks) lists.push_back(stack.devices);
  return lists;
}

// Discovery message of a cell that must be refused
std::string refusal(const std::string& path, const std::string& cell = "") {
  try {
    nesa::discover_logic(nesa::read_subckt(path, cell));
  } catch (const nesa::NetlistError& error) {
    return error.what();
  }
  FAIL("discovery of " << (cell.empty() ? path : cell) << " passed");
  throw;
}

}  // namespace

TEST_CASE("Special device models read with the bins of their own model file", "[discover]") {
  std::puts("discover: special_nfet_01v8 and special_pfet_01v8_hvt families");
  const nesa::ModelFamily& nfet = nesa::model_family("sky130_fd_pr__special_nfet_01v8");
  CHECK(nfet.base_model == "sky130_fd_pr__special_nfet_01v8__model");
  CHECK_THAT(nfet.file, EndsWith("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"));
  CHECK(nfet.bins.size() == 2);
  const nesa::ModelFamily& pfet = nesa::model_family("sky130_fd_pr__special_pfet_01v8_hvt");
  CHECK(pfet.base_model == "sky130_fd_pr__special_pfet_01v8_hvt__model");
  CHECK_THAT(pfet.file, EndsWith("sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice"));
  CHECK_THAT(nesa::model_family("sky130_fd_pr__nfet_01v8").file, EndsWith("continuous/models_fet.spice"));

  std::puts("discover: special devices take their channel from the model name");
  nesa::Subckt nand = nesa::read_subckt(case_path("special_nfet.spice"));
  CHECK(device(nand, "XN2").channel == nesa::Channel::N);
  CHECK(device(nand, "XN2").model == "sky130_fd_pr__special_nfet_01v8");
  nesa::Subckt nor = nesa::read_subckt(case_path("special_pfet.spice"));
  CHECK(device(nor, "XP1").channel == nesa::Channel::P);
  CHECK(device(nor, "XP1").model == "sky130_fd_pr__special_pfet_01v8_hvt");

  std::puts("discover: a special family the kit does not define");
  CHECK_THROWS_WITH(
      nesa::parse_subckt(".subckt x A VGND VNB Y\nXN1 Y A VGND VNB sky130_fd_pr__special_nfet_nokit w=0.36 l=0.15\n.ends\n",
                         "inline.spice"),
      ContainsSubstring("XN1") && ContainsSubstring("sky130_fd_pr__special_nfet_nokit") &&
          ContainsSubstring("defined in none"));
}

TEST_CASE("Special device sizes at and just past their bins", "[discover]") {
  const std::string path = case_path("special_sizes.spice");
  for (const char* cell : {"special_at_wmin", "special_at_wmax", "special_at_lmax", "special_pfet_at_wmin"}) {
    std::printf("discover: %s reads\n", cell);
    INFO(cell);
    CHECK_NOTHROW(nesa::read_subckt(path, cell));
  }

  struct Refused {
    const char* cell;
    const char* line;
    const char* file;
  };
  for (Refused refused : {Refused{"special_below_wmin", "special_sizes.spice:8:", "special_nfet_01v8__tt.pm3.spice"},
                          Refused{"special_above_wmax", "special_sizes.spice:16:", "special_nfet_01v8__tt.pm3.spice"},
                          Refused{"special_below_lmin", "special_sizes.spice:20:", "special_nfet_01v8__tt.pm3.spice"},
                          Refused{"special_above_lmax", "special_sizes.spice:28:", "special_nfet_01v8__tt.pm3.spice"},
                          Refused{"plain_at_special_wmin", "special_sizes.spice:32:", "models_fet.spice"},
                          Refused{"special_pfet_below_wmin", "special_sizes.spice:39:",
                                  "special_pfet_01v8_hvt__tt.pm3.spice"}}) {
    std::printf("discover: %s is refused\n", refused.cell);
    INFO(refused.cell);
    CHECK_THROWS_WITH(nesa::read_subckt(path, refused.cell),
                      ContainsSubstring(refused.line) && ContainsSubstring("no size bin") &&
                          ContainsSubstring(refused.file));
  }
}

TEST_CASE("A cell with a special device discovers like its plain twin", "[discover]") {
  for (const auto& [special, twin] : {std::pair{"special_nfet.spice", "special_nfet_twin.spice"},
                                      std::pair{"special_pfet.spice", "special_pfet_twin.spice"}}) {
    std::printf("discover: %s against %s\n", special, twin);
    INFO(special);
    nesa::Subckt cell = nesa::read_subckt(case_path(special));
    nesa::Subckt plain = nesa::read_subckt(case_path(twin));
    nesa::CellLogic logic = nesa::discover_logic(cell);
    nesa::CellLogic plain_logic = nesa::discover_logic(plain);

    // function
    CHECK(logic.inputs == plain_logic.inputs);
    CHECK(logic.outputs == plain_logic.outputs);
    REQUIRE(logic.outs.size() == plain_logic.outs.size());
    for (std::size_t o = 0; o < logic.outs.size(); ++o) {
      CHECK(logic.outs[o].table == plain_logic.outs[o].table);
      CHECK(logic.outs[o].function == plain_logic.outs[o].function);
      CHECK(logic.outs[o].three_state == plain_logic.outs[o].three_state);
    }

    // arcs, their states, when classes and stacks
    std::vector<nesa::Arc> arcs = nesa::find_arcs(cell, logic);
    std::vector<nesa::Arc> plain_arcs = nesa::find_arcs(plain, plain_logic);
    REQUIRE(arcs.size() == plain_arcs.size());
    CHECK(arcs.size() == 2);
    for (std::size_t a = 0; a < arcs.size(); ++a) {
      const nesa::Arc& arc = arcs[a];
      const nesa::Arc& other = plain_arcs[a];
      INFO(arc.related_pin);
      CHECK(arc.output == other.output);
      CHECK(arc.related_pin == other.related_pin);
      CHECK(arc.type == other.type);
      CHECK(arc.sense == other.sense);
      REQUIRE(arc.classes.size() == other.classes.size());
      for (std::size_t c = 0; c < arc.classes.size(); ++c) {
        CHECK(arc.classes[c].when == other.classes[c].when);
        CHECK(arc.classes[c].states == other.classes[c].states);
      }
      REQUIRE(arc.states.size() == other.states.size());
      for (std::size_t s = 0; s < arc.states.size(); ++s) {
        CHECK(arc.states[s].minterm == other.states[s].minterm);
        CHECK(stack_lists(arc.states[s].rise_stacks) == stack_lists(other.states[s].rise_stacks));
        CHECK(stack_lists(arc.states[s].fall_stacks) == stack_lists(other.states[s].fall_stacks));
      }
    }
  }

  std::puts("discover: the special device sits in the stacks it switches");
  nesa::Subckt cell = nesa::read_subckt(case_path("special_nfet.spice"));
  std::vector<nesa::Arc> arcs = nesa::find_arcs(cell, nesa::discover_logic(cell));
  CHECK(stack_lists(arcs[1].states[0].fall_stacks) == std::vector<std::vector<std::string>>{{"XN1", "XN2"}});
}

TEST_CASE("Devices that pass a signal rather than a supply", "[discover]") {
  std::puts("discover: no pass device in series, parallel, bridge and multi-stage networks");
  for (const std::string& path : {cell_path("oai21_a.spice"), cell_path("oai21_b.spice"), case_path("bridge.spice"),
                                  case_path("einv.spice"), case_path("einvn.spice"), case_path("xnor2.spice"),
                                  case_path("nor16.spice"), case_path("special_nfet.spice")}) {
    INFO(path);
    CHECK(pass_names(nesa::read_subckt(path)).empty());
  }
  nesa::Subckt and2 = nesa::read_subckt(case_path("hierarchy.spice"), "and2");
  CHECK(pass_names(and2).empty());

  std::puts("discover: pass_nmos.spice passes the inverter output through XN2");
  CHECK(pass_names(nesa::read_subckt(case_path("pass_nmos.spice"))) == std::vector<std::string>{"XN2"});

  std::puts("discover: tg_mux2.spice has two transmission gates and still levelises");
  nesa::Subckt mux = nesa::read_subckt(case_path("tg_mux2.spice"));
  CHECK(pass_names(mux) == std::vector<std::string>{"XNT0", "XPT0", "XNT1", "XPT1"});
  nesa::CellLogic logic = nesa::discover_logic(mux);
  REQUIRE(logic.inputs == std::vector<std::string>{"A0", "A1", "S"});
  const nesa::OutputLogic& y = logic.output("Y");
  for (std::uint32_t vector = 0; vector < 8; ++vector) {
    bool a0 = vector & 1, a1 = vector & 2, s = vector & 4;
    INFO(nesa::describe_vector(logic.inputs, vector));
    CHECK(y.table[vector] == ((s ? a1 : a0) ? nesa::Level::One : nesa::Level::Zero));
  }
}

TEST_CASE("A pass-transistor stage is refused by its devices, not as feedback", "[discover]") {
  std::puts("discover: tg_xor2.spice");
  std::string message = refusal(case_path("tg_xor2.spice"));
  CHECK_THAT(message, ContainsSubstring("tg_xor2: pass-transistor stage: XNT0 (gate AN, BN -> m), "
                                        "XPT0 (gate A, BN -> m), XNT1 (gate A, BB -> m), XPT1 (gate AN, BB -> m);"));
  CHECK_THAT(message, ContainsSubstring("(nets BN)") && ContainsSubstring("refused"));
  CHECK_THAT(message, !ContainsSubstring("feedback") && !ContainsSubstring("sequential"));

  std::puts("discover: tg_latch.spice keeps the feedback message");
  message = refusal(case_path("tg_latch.spice"));
  CHECK_THAT(message, ContainsSubstring("feedback through nets m, s") && ContainsSubstring("sequential"));
  CHECK_THAT(message, !ContainsSubstring("pass-transistor"));

  std::puts("discover: latch.spice keeps the feedback message");
  message = refusal(case_path("latch.spice"));
  CHECK_THAT(message, ContainsSubstring("feedback through nets state, state_b") && ContainsSubstring("sequential"));
  CHECK_THAT(message, !ContainsSubstring("pass-transistor"));
}

TEST_CASE("Kit pass-transistor cells are refused by their devices", "[discover]") {
  for (const char* name : {"xor3_1", "xor3_2", "xor3_4", "xnor3_1", "xnor3_2", "xnor3_4", "fah_1", "fahcin_1",
                           "fahcon_1"}) {
    std::string cell = std::string("sky130_fd_sc_hd__") + name;
    std::printf("discover: %s from the kit\n", cell.c_str());
    INFO(cell);
    std::string message = refusal(kit_netlist(), cell);
    CHECK_THAT(message, ContainsSubstring(cell + ": pass-transistor stage: X") && ContainsSubstring(" -> "));
    CHECK_THAT(message, !ContainsSubstring("feedback") && !ContainsSubstring("sequential"));
  }

  std::puts("discover: sky130_fd_sc_hd__xor3_1 names its twelve transmission-gate devices");
  std::string message = refusal(kit_netlist(), "sky130_fd_sc_hd__xor3_1");
  CHECK_THAT(message, ContainsSubstring(
                          "pass-transistor stage: X0 (gate a_266_93#, a_404_49# -> a_112_21#), "
                          "X1 (gate a_827_297#, a_1198_49# -> a_386_325#), "
                          "X3 (gate a_827_297#, a_931_365# -> a_386_325#), "
                          "X4 (gate a_827_297#, a_931_365# -> a_404_49#), X5 (gate B, a_931_365# -> a_404_49#), "
                          "X6 (gate C, a_404_49# -> a_112_21#), X8 (gate a_827_297#, a_1198_49# -> a_404_49#), "
                          "X9 (gate C, a_386_325# -> a_112_21#), X14 (gate a_266_93#, a_386_325# -> a_112_21#), "
                          "X16 (gate B, a_931_365# -> a_386_325#), X17 (gate B, a_1198_49# -> a_404_49#), "
                          "X18 (gate B, a_1198_49# -> a_386_325#);"));
  CHECK_THAT(message, ContainsSubstring("(nets a_931_365#)"));
}

TEST_CASE("Kit cells with special devices", "[discover]") {
  std::puts("discover: sky130_fd_sc_hd__mux4_2 and mux4_4 from the kit");
  for (const char* cell : {"sky130_fd_sc_hd__mux4_2", "sky130_fd_sc_hd__mux4_4"}) {
    INFO(cell);
    nesa::Subckt subckt = nesa::read_subckt(kit_netlist(), cell);
    CHECK(std::any_of(subckt.devices.begin(), subckt.devices.end(),
                      [](const nesa::Device& d) { return d.model == "sky130_fd_pr__special_nfet_01v8"; }));
    nesa::CellLogic logic = nesa::discover_logic(subckt);
    CHECK(logic.output("X").function == "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)");
  }

  std::puts("discover: sky130_fd_sc_hd__dfxtp_1 and dlrtp_1 read and stay sequential");
  for (const char* cell : {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlrtp_1"}) {
    INFO(cell);
    std::string message = refusal(kit_netlist(), cell);
    CHECK_THAT(message, ContainsSubstring("has feedback through nets") && ContainsSubstring("sequential"));
  }
}
