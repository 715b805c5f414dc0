// Arc and when-class tests
#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "arcs/arcs.h"
#include "pdk/corner.h"
#include "logic/cell_logic.h"
#include "netlist/netlist.h"

using nesa::TimingSense;
using nesa::TimingType;

namespace {

std::string case_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/tests/cases/" + name; }
std::string cell_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/cells/" + name; }

std::vector<nesa::Arc> arcs_of(const std::string& path) {
  nesa::Subckt cell = nesa::read_subckt(path);
  return nesa::find_arcs(cell, nesa::discover_logic(cell));
}

const nesa::Arc& arc(const std::vector<nesa::Arc>& arcs, const std::string& related, TimingType type,
                     TimingSense sense) {
  for (const nesa::Arc& a : arcs)
    if (a.related_pin == related && a.type == type && a.sense == sense) return a;
  FAIL("no " << nesa::liberty_name(type) << " " << nesa::liberty_name(sense) << " arc from " << related);
  throw;
}

std::vector<std::string> whens(const nesa::Arc& arc) {
  std::vector<std::string> list;
  for (const nesa::WhenClass& when : arc.classes) list.push_back(when.when);
  return list;
}

std::vector<std::string> minterms(const nesa::Arc& arc) {
  std::vector<std::string> list;
  for (const nesa::ArcState& state : arc.states) list.push_back(state.minterm);
  return list;
}

// Read a netlist with its .subckt line given other ports, the devices untouched
nesa::Subckt with_ports(const std::string& path, const std::string& ports) {
  std::ifstream file(path);
  std::stringstream text, rewritten;
  text << file.rdbuf();
  std::string line;
  while (std::getline(text, line)) {
    std::istringstream words(line);
    std::string card, name;
    words >> card >> name;
    if (card == ".subckt") line = card + " " + name + " " + ports;
    rewritten << line << "\n";
  }
  return nesa::parse_subckt(rewritten.str(), path + " (ports " + ports + ")");
}

const nesa::ArcState& state_of(const nesa::Arc& arc, const std::string& minterm) {
  for (const nesa::ArcState& state : arc.states)
    if (state.minterm == minterm) return state;
  FAIL("no state " << minterm << " in the " << nesa::liberty_name(arc.type) << " arc from " << arc.related_pin);
  throw;
}

// Every arc as text without its vector bits, sorted, so two port orders compare equal
std::vector<std::string> arc_lines(const std::vector<nesa::Arc>& arcs) {
  auto stack_text = [](const std::vector<nesa::Stack>& stacks) {
    std::string text;
    for (const nesa::Stack& stack : stacks) {
      text += "[";
      for (const std::string& device : stack.devices) text += " " + device;
      text += " ]";
    }
    return text;
  };
  std::vector<std::string> lines;
  for (const nesa::Arc& arc : arcs)
    for (const nesa::ArcState& state : arc.states)
      lines.push_back(arc.output + " " + arc.related_pin + " " + nesa::liberty_name(arc.type) + " " +
                      nesa::liberty_name(arc.sense) + " " + state.minterm + " when " +
                      arc.classes.at(state.when_class).when + " " +
                      std::to_string(static_cast<int>(state.y_low)) + std::to_string(static_cast<int>(state.y_high)) +
                      " rise" + stack_text(state.rise_stacks) + " fall" + stack_text(state.fall_stacks));
  std::sort(lines.begin(), lines.end());
  return lines;
}

}  // namespace

TEST_CASE("OAI21 arcs and when classes", "[arcs]") {
  for (const char* name : {"oai21_a.spice", "oai21_b.spice"}) {
    std::printf("arcs: %s\n", name);
    INFO(name);
    std::vector<nesa::Arc> arcs = arcs_of(cell_path(name));
    REQUIRE(arcs.size() == 3);
    for (const nesa::Arc& a : arcs) {
      INFO(a.related_pin);
      CHECK(a.output == "Y");
      CHECK(a.type == TimingType::Combinational);
      CHECK(a.sense == TimingSense::NegativeUnate);
      CHECK(a.has_rise());
      CHECK(a.has_fall());
      CHECK(a.input_rises_for(false));
      CHECK_FALSE(a.input_rises_for(true));
    }

    const nesa::Arc& a1 = arc(arcs, "A1", TimingType::Combinational, TimingSense::NegativeUnate);
    CHECK(minterms(a1) == std::vector<std::string>{"!A2&B1"});
    CHECK(whens(a1) == std::vector<std::string>{"!A2&B1"});
    CHECK(a1.states[0].vector == 0b100);
    CHECK(a1.states[0].y_low == nesa::Level::One);
    CHECK(a1.states[0].y_high == nesa::Level::Zero);

    const nesa::Arc& a2 = arc(arcs, "A2", TimingType::Combinational, TimingSense::NegativeUnate);
    CHECK(minterms(a2) == std::vector<std::string>{"!A1&B1"});
    CHECK(whens(a2) == std::vector<std::string>{"!A1&B1"});

    // one class per pull-down path by device, so A1&!A2 stands on its own (the planted when fault)
    const nesa::Arc& b1 = arc(arcs, "B1", TimingType::Combinational, TimingSense::NegativeUnate);
    CHECK(minterms(b1) == std::vector<std::string>{"A1&!A2", "!A1&A2", "A1&A2"});
    CHECK(whens(b1) == std::vector<std::string>{"A1&!A2", "!A1&A2", "A1&A2"});
    for (std::size_t c = 0; c < b1.classes.size(); ++c) {
      REQUIRE(b1.classes[c].states.size() == 1);
      CHECK(b1.states[b1.classes[c].states[0]].when_class == static_cast<int>(c));
    }
  }
}

TEST_CASE("Three-state inverter arcs", "[arcs]") {
  std::puts("arcs: einv.spice");
  std::vector<nesa::Arc> arcs = arcs_of(case_path("einv.spice"));
  REQUIRE(arcs.size() == 3);

  const nesa::Arc& data = arc(arcs, "A", TimingType::Combinational, TimingSense::NegativeUnate);
  CHECK(minterms(data) == std::vector<std::string>{"EN"});
  CHECK(whens(data) == std::vector<std::string>{"EN"});

  std::puts("arcs: EN enable, positive_unate");
  const nesa::Arc& enable = arc(arcs, "EN", TimingType::ThreeStateEnable, TimingSense::PositiveUnate);
  CHECK(minterms(enable) == std::vector<std::string>{"!A", "A"});
  CHECK(whens(enable) == std::vector<std::string>{"!A", "A"});
  CHECK(enable.has_rise());
  CHECK(enable.has_fall());
  CHECK(enable.input_rises_for(true));
  CHECK(enable.input_rises_for(false));
  CHECK(enable.states[0].y_low == nesa::Level::Z);
  CHECK(enable.states[0].y_high == nesa::Level::One);
  CHECK_FALSE(enable.states[0].rise_stacks.empty());
  CHECK(enable.states[0].fall_stacks.empty());
  CHECK(enable.states[1].rise_stacks.empty());
  CHECK_FALSE(enable.states[1].fall_stacks.empty());

  std::puts("arcs: EN disable, negative_unate");
  const nesa::Arc& disable = arc(arcs, "EN", TimingType::ThreeStateDisable, TimingSense::NegativeUnate);
  CHECK(minterms(disable) == std::vector<std::string>{"!A", "A"});
  CHECK_FALSE(disable.input_rises_for(true));
  CHECK_FALSE(disable.input_rises_for(false));

  // A=0 drives 1, which the disable takes to Z: 1->Z is cell_fall
  CHECK(disable.states[0].rise_stacks.empty());
  CHECK_FALSE(disable.states[0].fall_stacks.empty());
  CHECK_FALSE(disable.states[1].rise_stacks.empty());
  CHECK(disable.states[1].fall_stacks.empty());
}

TEST_CASE("Enable senses of three-state inverters whatever the port order", "[arcs]") {
  struct Cell {
    std::string path, enable, active, ports, swapped;
    bool active_high;
  };
  for (const Cell& cell : {
           Cell{cell_path("einv_own.spice"), "EN", "EN", "A EN VGND VNB VPB VPWR Z", "EN A VGND VNB VPB VPWR Z", true},
           Cell{case_path("einvn.spice"), "TE_B", "!TE_B", "A TE_B VGND VNB VPB VPWR Z", "TE_B A VGND VNB VPB VPWR Z",
                false},
       }) {
    const TimingSense enable_sense = cell.active_high ? TimingSense::PositiveUnate : TimingSense::NegativeUnate;
    const TimingSense disable_sense = cell.active_high ? TimingSense::NegativeUnate : TimingSense::PositiveUnate;
    std::vector<std::string> first_order;

    const std::string reversed = "Z VPWR VPB VNB VGND " + cell.enable + " A";
    for (const std::string& ports : {cell.ports, cell.swapped, reversed}) {
      std::printf("arcs: %s with ports %s\n", cell.path.c_str(), ports.c_str());
      INFO(cell.path << " with ports " << ports);
      nesa::Subckt subckt = with_ports(cell.path, ports);
      nesa::CellLogic logic = nesa::discover_logic(subckt);
      std::vector<std::string> inputs;
      std::istringstream words(ports);
      for (std::string word; words >> word;)
        if (word == "A" || word == cell.enable) inputs.push_back(word);
      CHECK(logic.inputs == inputs);
      CHECK(logic.output("Z").function == "(!A)");
      CHECK(logic.output("Z").three_state == (cell.active_high ? "(!EN)" : "(TE_B)"));
      std::vector<nesa::Arc> arcs = nesa::find_arcs(subckt, logic);
      REQUIRE(arcs.size() == 3);

      // data arc while enabled
      const nesa::Arc& data = arc(arcs, "A", TimingType::Combinational, TimingSense::NegativeUnate);
      CHECK(minterms(data) == std::vector<std::string>{cell.active});
      CHECK(whens(data) == std::vector<std::string>{cell.active});

      // enable: A=0 drives Z->1 (rise tables), A=1 drives Z->0 (fall tables)
      const nesa::Arc& enable = arc(arcs, cell.enable, TimingType::ThreeStateEnable, enable_sense);
      CHECK(enable.states.size() == 2);
      CHECK(enable.input_rises_for(true) == cell.active_high);
      CHECK(enable.input_rises_for(false) == cell.active_high);
      const nesa::ArcState& enable_low = state_of(enable, "!A");
      const nesa::ArcState& enable_high = state_of(enable, "A");
      CHECK((cell.active_high ? enable_low.y_low : enable_low.y_high) == nesa::Level::Z);
      CHECK((cell.active_high ? enable_low.y_high : enable_low.y_low) == nesa::Level::One);
      CHECK((cell.active_high ? enable_high.y_high : enable_high.y_low) == nesa::Level::Zero);
      CHECK_FALSE(enable_low.rise_stacks.empty());
      CHECK(enable_low.fall_stacks.empty());
      CHECK(enable_high.rise_stacks.empty());
      CHECK_FALSE(enable_high.fall_stacks.empty());

      // disable: A=1 leaves 0->Z (cell_rise), A=0 leaves 1->Z (cell_fall)
      const nesa::Arc& disable = arc(arcs, cell.enable, TimingType::ThreeStateDisable, disable_sense);
      CHECK(disable.states.size() == 2);
      CHECK(disable.input_rises_for(true) == !cell.active_high);
      CHECK(disable.input_rises_for(false) == !cell.active_high);
      const nesa::ArcState& disable_low = state_of(disable, "!A");
      const nesa::ArcState& disable_high = state_of(disable, "A");
      CHECK_FALSE(disable_high.rise_stacks.empty());
      CHECK(disable_high.fall_stacks.empty());
      CHECK(disable_low.rise_stacks.empty());
      CHECK_FALSE(disable_low.fall_stacks.empty());
      CHECK(disable.has_rise());
      CHECK(disable.has_fall());

      // the same arcs whatever the port order
      if (first_order.empty())
        first_order = arc_lines(arcs);
      else
        CHECK(arc_lines(arcs) == first_order);
    }
  }
}

TEST_CASE("Disable arcs with one driven level fill one edge", "[arcs]") {
  std::puts("arcs: has_rise and has_fall of a single-state disable arc, both levels");
  nesa::Arc arc;
  arc.type = TimingType::ThreeStateDisable;
  arc.sense = TimingSense::PositiveUnate;
  nesa::ArcState zero;
  zero.y_low = nesa::Level::Zero;
  zero.y_high = nesa::Level::Z;
  arc.states = {zero};
  CHECK(arc.has_rise());
  CHECK_FALSE(arc.has_fall());
  CHECK(arc.input_rises_for(true));

  nesa::ArcState one = zero;
  one.y_low = nesa::Level::One;
  arc.states = {one};
  CHECK_FALSE(arc.has_rise());
  CHECK(arc.has_fall());

  std::puts("arcs: the same for an enable arc");
  arc.type = TimingType::ThreeStateEnable;
  CHECK(arc.has_rise());
  CHECK_FALSE(arc.has_fall());
  arc.states = {zero};
  CHECK_FALSE(arc.has_rise());
  CHECK(arc.has_fall());
}

TEST_CASE("A non-unate pin gives two arcs", "[arcs]") {
  std::puts("arcs: xnor2.spice");
  std::vector<nesa::Arc> arcs = arcs_of(case_path("xnor2.spice"));
  REQUIRE(arcs.size() == 4);
  for (const char* pin : {"A", "B"}) {
    INFO(pin);
    std::string other = std::string(pin) == "A" ? "B" : "A";
    const nesa::Arc& positive = arc(arcs, pin, TimingType::Combinational, TimingSense::PositiveUnate);
    const nesa::Arc& negative = arc(arcs, pin, TimingType::Combinational, TimingSense::NegativeUnate);
    CHECK(minterms(positive) == std::vector<std::string>{other});
    CHECK(minterms(negative) == std::vector<std::string>{"!" + other});
    CHECK(positive.input_rises_for(true));
    CHECK_FALSE(negative.input_rises_for(true));
  }
  CHECK(arcs[0].sense == TimingSense::PositiveUnate);
  CHECK(arcs[1].sense == TimingSense::NegativeUnate);
}

TEST_CASE("A single-input cell has one unconditional state", "[arcs]") {
  std::puts("arcs: vdd_vss.spice inverter");
  std::vector<nesa::Arc> arcs = arcs_of(case_path("vdd_vss.spice"));
  REQUIRE(arcs.size() == 1);
  REQUIRE(arcs[0].states.size() == 1);
  CHECK(arcs[0].states[0].minterm.empty());
  REQUIRE(arcs[0].classes.size() == 1);
  CHECK(arcs[0].classes[0].when.empty());
}

TEST_CASE("Bridge arcs group states by the devices of their stacks", "[arcs]") {
  std::puts("arcs: bridge.spice E");
  std::vector<nesa::Arc> arcs = arcs_of(case_path("bridge.spice"));
  const nesa::Arc& e = arc(arcs, "E", TimingType::Combinational, TimingSense::NegativeUnate);
  CHECK(minterms(e) == std::vector<std::string>{"!A&B&C&!D", "A&!B&!C&D"});
  CHECK(whens(e) == std::vector<std::string>{"!A&B&C&!D", "A&!B&!C&D"});
}

TEST_CASE("A class of several states takes an exact multi-term when", "[arcs]") {
  std::puts("arcs: sky130_fd_sc_hd__o2bb2ai_1 from the kit, B1");
  std::string kit = nesa::kit_root() + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  nesa::Subckt cell = nesa::read_subckt(kit, "sky130_fd_sc_hd__o2bb2ai_1");
  std::vector<nesa::Arc> arcs = nesa::find_arcs(cell, nesa::discover_logic(cell));
  const nesa::Arc& b1 = arc(arcs, "B1", TimingType::Combinational, TimingSense::NegativeUnate);
  CHECK(minterms(b1) == std::vector<std::string>{"!A1_N&!A2_N&!B2", "A1_N&!A2_N&!B2", "!A1_N&A2_N&!B2"});
  CHECK(whens(b1) == std::vector<std::string>{"(!A1_N&!B2) | (!A2_N&!B2)"});
}

TEST_CASE("Liberty spellings", "[arcs]") {
  std::puts("arcs: liberty_name");
  CHECK(std::string(nesa::liberty_name(TimingType::Combinational)) == "combinational");
  CHECK(std::string(nesa::liberty_name(TimingType::ThreeStateEnable)) == "three_state_enable");
  CHECK(std::string(nesa::liberty_name(TimingType::ThreeStateDisable)) == "three_state_disable");
  CHECK(std::string(nesa::liberty_name(TimingSense::PositiveUnate)) == "positive_unate");
  CHECK(std::string(nesa::liberty_name(TimingSense::NegativeUnate)) == "negative_unate");
}
