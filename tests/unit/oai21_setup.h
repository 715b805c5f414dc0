// Hand-built oai21 cell logic and arcs for the measurement tests
#pragma once

#include <cstdint>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <fmt/format.h>
#include <unistd.h>

#include "char/measure.h"
#include "liberty/reader.h"

namespace oai21 {

// An empty folder of the test's own under the temporary directory
inline std::filesystem::path fresh_folder(const std::string& name) {
  auto folder = std::filesystem::temp_directory_path() / fmt::format("nesa_{}_{}", name, ::getpid());
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

inline std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// The .subckt as the tests need it: name, ports and the text for the cache key
inline nesa::Subckt subckt(const std::string& path, const std::string& name) {
  nesa::Subckt cell;
  cell.name = name;
  cell.path = path;
  cell.ports = {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.text = read_text(path);
  return cell;
}

// Y = !((A1 | A2) & B1), inputs in port order: bit 0 A1, bit 1 A2, bit 2 B1
inline nesa::CellLogic logic(const std::string& name) {
  nesa::CellLogic logic;
  logic.cell = name;
  logic.inputs = {"A1", "A2", "B1"};
  logic.outputs = {"Y"};
  logic.power = {"VPWR"};
  logic.power_wells = {"VPB"};
  logic.ground = {"VGND"};
  logic.ground_wells = {"VNB"};
  nesa::OutputLogic y;
  y.name = "Y";
  y.function = "(!A1&!A2) | (!B1)";
  for (unsigned v = 0; v < 8; ++v) {
    bool a1 = v & 1, a2 = v & 2, b1 = v & 4;
    y.table.push_back(((a1 || a2) && b1) ? nesa::Level::Zero : nesa::Level::One);
  }
  logic.outs.push_back(y);
  return logic;
}

inline nesa::ArcState state(unsigned vector, const std::string& minterm, int when_class) {
  nesa::ArcState s;
  s.vector = vector;
  s.minterm = minterm;
  s.y_low = nesa::Level::One;
  s.y_high = nesa::Level::Zero;
  s.when_class = when_class;
  return s;
}

// Arcs A1 (!A2&B1), A2 (!A1&B1) and B1 (!A1&A2, A1&!A2, A1&A2), each state its own class
inline std::vector<nesa::Arc> arcs() {
  auto arc = [](const char* pin) {
    nesa::Arc a;
    a.output = "Y";
    a.related_pin = pin;
    a.type = nesa::TimingType::Combinational;
    a.sense = nesa::TimingSense::NegativeUnate;
    return a;
  };
  nesa::Arc a1 = arc("A1"), a2 = arc("A2"), b1 = arc("B1");
  a1.states = {state(0b100, "!A2&B1", 0)};
  a1.classes = {{"!A2&B1", {0}, "a1"}};
  a2.states = {state(0b100, "!A1&B1", 0)};
  a2.classes = {{"!A1&B1", {0}, "a2"}};
  b1.states = {state(0b010, "!A1&A2", 0), state(0b001, "A1&!A2", 1), state(0b011, "A1&A2", 2)};
  b1.classes = {{"!A1&A2", {0}, "b1 a2"}, {"A1&!A2", {1}, "b1 a1"}, {"A1&A2", {2}, "b1 a1 a2"}};
  return {a1, a2, b1};
}

// The tt corner, its models and the kit header's thresholds
inline void add_corner(nesa::CellSetup& setup) {
  setup.corner = nesa::corner_by_name("tt");
  setup.models = nesa::model_lines(setup.corner);
  auto kit = nesa::read_liberty_cell(setup.corner.kit_liberty, "sky130_fd_sc_hd__o21ai_1");
  setup.thresholds = nesa::thresholds_from_liberty(kit, setup.corner.kit_liberty);
}

// Measurement set-up of oai21_a or oai21_b from a netlist file, with the hand-built logic and arcs
inline nesa::CellSetup setup(const std::string& name, const std::string& path) {
  nesa::CellSetup setup;
  setup.name = name;
  setup.netlist = path;
  setup.subckt = subckt(path, name);
  setup.logic = logic(name);
  setup.arcs = arcs();
  add_corner(setup);
  return setup;
}

// B1 toggling in a side state at slew 0.122474 ns and load 0.0063473 pF, a point of the o21ai_1 grid
inline nesa::ToggleSpec b1_toggle(std::uint32_t vector, double period_ns, double step_ns) {
  nesa::ToggleSpec spec;
  spec.pin = "B1";
  spec.vector = vector;
  spec.output = "Y";
  spec.slew_ns = 0.122474;
  spec.load_pf = 0.0063473;
  spec.base_load_pf = 0.0005;
  spec.period_ns = period_ns;
  spec.step_ns = step_ns;
  return spec;
}

}  // namespace oai21
