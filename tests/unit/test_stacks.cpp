// Conducting stack tests, counted by hand from the netlists
#include <cstdio>
#include <map>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "arcs/arcs.h"
#include "arcs/stacks.h"
#include "logic/cell_logic.h"
#include "netlist/netlist.h"

using nesa::TimingSense;
using nesa::TimingType;

namespace {

using Paths = std::vector<std::vector<std::string>>;

std::string case_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/tests/cases/" + name; }
std::string cell_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/cells/" + name; }

std::vector<nesa::Arc> arcs_of(const std::string& path) {
  nesa::Subckt cell = nesa::read_subckt(path);
  return nesa::find_arcs(cell, nesa::discover_logic(cell));
}

Paths paths(const std::vector<nesa::Stack>& stacks) {
  Paths list;
  for (const nesa::Stack& stack : stacks) list.push_back(stack.devices);
  return list;
}

// Expected stacks of one state: output rise, output fall
struct Expected {
  std::string related;
  TimingType type;
  TimingSense sense;
  std::string minterm;
  Paths rise, fall;
};

// every_state: the list holds every state of every arc of the cell
void check_stacks(const std::string& path, const std::vector<Expected>& expected, bool every_state = true) {
  std::vector<nesa::Arc> arcs = arcs_of(path);
  std::size_t states = 0;
  for (const nesa::Arc& arc : arcs) states += arc.states.size();
  if (every_state) CHECK(states == expected.size());

  for (const Expected& e : expected) {
    std::printf("stacks: %s %s %s %s\n", path.substr(path.rfind('/') + 1).c_str(), e.related.c_str(),
                nesa::liberty_name(e.type), e.minterm.c_str());
    INFO(e.related << " " << nesa::liberty_name(e.type) << " " << e.minterm);
    const nesa::ArcState* found = nullptr;
    for (const nesa::Arc& arc : arcs)
      if (arc.related_pin == e.related && arc.type == e.type && arc.sense == e.sense)
        for (const nesa::ArcState& state : arc.states)
          if (state.minterm == e.minterm) found = &state;
    REQUIRE(found);
    CHECK(paths(found->rise_stacks) == e.rise);
    CHECK(paths(found->fall_stacks) == e.fall);
  }
}

constexpr TimingType comb = TimingType::Combinational;
constexpr TimingSense negative = TimingSense::NegativeUnate;
constexpr TimingSense positive = TimingSense::PositiveUnate;

}  // namespace

TEST_CASE("Hand count: oai21_a", "[stacks]") {
  // pull-up XP1 (A1) from VPWR to p1, XP2 (A2) p1 to Y, XP3 (B1) VPWR to Y;
  // pull-down XN1 (A1) and XN2 (A2) from Y to n1, XN3 (B1) n1 to VGND
  check_stacks(cell_path("oai21_a.spice"),
               {
                   {"A1", comb, negative, "!A2&B1", {{"XP2", "XP1"}}, {{"XN1", "XN3"}}},
                   {"A2", comb, negative, "!A1&B1", {{"XP2", "XP1"}}, {{"XN2", "XN3"}}},
                   {"B1", comb, negative, "A1&!A2", {{"XP3"}}, {{"XN1", "XN3"}}},
                   {"B1", comb, negative, "!A1&A2", {{"XP3"}}, {{"XN2", "XN3"}}},
                   {"B1", comb, negative, "A1&A2", {{"XP3"}}, {{"XN1", "XN3"}, {"XN2", "XN3"}}},
               });
}

TEST_CASE("Hand count: oai21_b", "[stacks]") {
  // pull-up as oai21_a; pull-down XN3 (B1) from Y to n1, XN1 (A1) and XN2 (A2) n1 to VGND
  check_stacks(cell_path("oai21_b.spice"),
               {
                   {"A1", comb, negative, "!A2&B1", {{"XP2", "XP1"}}, {{"XN3", "XN1"}}},
                   {"A2", comb, negative, "!A1&B1", {{"XP2", "XP1"}}, {{"XN3", "XN2"}}},
                   {"B1", comb, negative, "A1&!A2", {{"XP3"}}, {{"XN3", "XN1"}}},
                   {"B1", comb, negative, "!A1&A2", {{"XP3"}}, {{"XN3", "XN2"}}},
                   {"B1", comb, negative, "A1&A2", {{"XP3"}}, {{"XN3", "XN1"}, {"XN3", "XN2"}}},
               });
}

TEST_CASE("Hand count: bridge through E", "[stacks]") {
  // E only matters when the path crosses the bridge: A-E-D or C-E-B down, C-E-B or D-E-A up
  check_stacks(case_path("bridge.spice"),
               {
                   {"E", comb, negative, "!A&B&C&!D", {{"XPD", "XPE", "XPA"}}, {{"XNC", "XNE", "XNB"}}},
                   {"E", comb, negative, "A&!B&!C&D", {{"XPC", "XPE", "XPB"}}, {{"XNA", "XNE", "XND"}}},
                   // A: B, or E and D, closes the pull-down behind XNA; six states in all
                   {"A", comb, negative, "B&!C&!D&!E", {{"XPC", "XPA"}, {"XPD", "XPE", "XPA"}}, {{"XNA", "XNB"}}},
                   {"A", comb, negative, "B&!C&D&!E", {{"XPC", "XPA"}}, {{"XNA", "XNB"}}},
                   {"A", comb, negative, "B&!C&!D&E", {{"XPC", "XPA"}}, {{"XNA", "XNB"}}},
                   {"A", comb, negative, "!B&!C&D&E", {{"XPC", "XPA"}}, {{"XNA", "XNE", "XND"}}},
                   {"A", comb, negative, "B&!C&D&E", {{"XPC", "XPA"}}, {{"XNA", "XNB"}, {"XNA", "XNE", "XND"}}},
                   {"A", comb, negative, "B&C&!D&!E", {{"XPD", "XPE", "XPA"}}, {{"XNA", "XNB"}}},
               },
               false);
}

TEST_CASE("Hand count: bridge_g through A", "[stacks]") {
  // pull-down XNA (A) Y-n1, XNB (B) n1-VGND, XNC (C) Y-n2, XND (D) n2-VGND, XNE (E) n1-n2;
  // pull-up XPA (A) VPWR-p1, XPC (C) p1-Y, XPB (B) VPWR-p2, XPD (D) p2-Y, XPE (E) p1-p2.
  // A changes Y where C·D and C·E·B are false and B or E·D is true: six side states.
  const std::string path = cell_path("bridge_g.spice");
  check_stacks(path,
               {
                   {"A", comb, negative, "B&!C&!D&!E", {{"XPC", "XPA"}, {"XPD", "XPE", "XPA"}}, {{"XNA", "XNB"}}},
                   {"A", comb, negative, "B&C&!D&!E", {{"XPD", "XPE", "XPA"}}, {{"XNA", "XNB"}}},
                   {"A", comb, negative, "B&!C&D&!E", {{"XPC", "XPA"}}, {{"XNA", "XNB"}}},
                   {"A", comb, negative, "B&!C&!D&E", {{"XPC", "XPA"}}, {{"XNA", "XNB"}}},
                   {"A", comb, negative, "!B&!C&D&E", {{"XPC", "XPA"}}, {{"XNA", "XNE", "XND"}}},
                   {"A", comb, negative, "B&!C&D&E", {{"XPC", "XPA"}}, {{"XNA", "XNB"}, {"XNA", "XNE", "XND"}}},
               },
               false);

  // six states in all, the deepest with XPD XPE XPA or XNA XNE XND as their only stack
  std::puts("stacks: bridge_g.spice A state count and depth range");
  const nesa::Arc* a = nullptr;
  std::vector<nesa::Arc> arcs = arcs_of(path);
  for (const nesa::Arc& arc : arcs)
    if (arc.related_pin == "A") a = &arc;
  REQUIRE(a);
  CHECK(a->states.size() == 6);
  nesa::DepthRange range = nesa::depth_range(*a);
  CHECK(range.least == 2);
  CHECK(range.greatest == 3);
}

TEST_CASE("Hand count: multi-stage cells switch on inner nets", "[stacks]") {
  // einv: EN reaches the pull-up through the inner inverter's EN_B; a disable lists the path that drove
  check_stacks(case_path("einv.spice"),
               {
                   {"A", comb, negative, "EN", {{"XPE", "XPA"}}, {{"XNE", "XNA"}}},
                   {"EN", TimingType::ThreeStateEnable, positive, "!A", {{"XPE", "XPA"}}, {}},
                   {"EN", TimingType::ThreeStateEnable, positive, "A", {}, {{"XNE", "XNA"}}},
                   {"EN", TimingType::ThreeStateDisable, negative, "!A", {}, {{"XPE", "XPA"}}},
                   {"EN", TimingType::ThreeStateDisable, negative, "A", {{"XNE", "XNA"}}, {}},
               });

  // xnor2: the second stage sees A through AN as well as directly
  check_stacks(case_path("xnor2.spice"),
               {
                   {"A", comb, positive, "B", {{"XP3", "XP2"}}, {{"XN3", "XN4"}}},
                   {"A", comb, negative, "!B", {{"XP4", "XP1"}}, {{"XN1", "XN2"}}},
                   {"B", comb, positive, "A", {{"XP3", "XP2"}}, {{"XN1", "XN2"}}},
                   {"B", comb, negative, "!A", {{"XP4", "XP1"}}, {{"XN3", "XN4"}}},
               });
}

TEST_CASE("Stacks sort shortest first, then by name", "[stacks]") {
  std::puts("stacks: order of unequal stacks, both ways round");
  nesa::Stack short_stack{{"XN9"}}, long_stack{{"XN1", "XN2"}}, other{{"XN1", "XN3"}};
  CHECK(nesa::stack_before(short_stack, long_stack));
  CHECK_FALSE(nesa::stack_before(long_stack, short_stack));
  CHECK(nesa::stack_before(long_stack, other));
  CHECK_FALSE(nesa::stack_before(other, long_stack));
  CHECK_FALSE(nesa::stack_before(other, other));
}

TEST_CASE("Depth range of an arc, states in either order", "[stacks]") {
  nesa::ArcState shallow, deep;
  shallow.rise_stacks = {nesa::Stack{{"XP3"}}};
  shallow.fall_stacks = {nesa::Stack{{"XN1", "XN3"}}};
  deep.rise_stacks = {nesa::Stack{{"XP2", "XP1", "XP0"}}};
  deep.fall_stacks = {nesa::Stack{{"XN1", "XN3"}}, nesa::Stack{{"XN2", "XN4", "XN5", "XN6"}}};

  nesa::Arc arc;
  for (const auto& order : {std::vector<nesa::ArcState>{shallow, deep}, std::vector<nesa::ArcState>{deep, shallow}}) {
    std::puts("stacks: depth range");
    arc.states = order;
    nesa::DepthRange range = nesa::depth_range(arc);
    CHECK(range.least == 1);
    CHECK(range.greatest == 3);
  }

  std::puts("stacks: a state with one edge only");
  nesa::ArcState enable;
  enable.fall_stacks = {nesa::Stack{{"XNE", "XNA"}}};
  arc.states = {enable};
  nesa::DepthRange range = nesa::depth_range(arc);
  CHECK(range.least == 2);
  CHECK(range.greatest == 2);
}

TEST_CASE("Signature names stacks by device", "[stacks]") {
  std::puts("stacks: signature text");
  CHECK(nesa::stack_signature({nesa::Stack{{"XP3"}}}, {nesa::Stack{{"XN1", "XN3"}}, nesa::Stack{{"XN2", "XN3"}}}) ==
        "rise XP3 / fall XN1 XN3, XN2 XN3");
  CHECK(nesa::stack_signature({}, {nesa::Stack{{"XNE", "XNA"}}}) == "rise - / fall XNE XNA");
}
