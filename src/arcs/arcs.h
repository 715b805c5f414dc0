// Timing arcs, their sensitising states and when classes
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "logic/cell_logic.h"

namespace nesa {

enum class TimingType { Combinational, ThreeStateEnable, ThreeStateDisable };
enum class TimingSense { PositiveUnate, NegativeUnate };

const char* liberty_name(TimingType type);
const char* liberty_name(TimingSense sense);

// Conducting series path from the output to the rail it moves toward
struct Stack {
  std::vector<std::string> devices;  // device names, output end first
  int depth() const { return static_cast<int>(devices.size()); }
};

struct ArcState {
  std::uint32_t vector = 0;  // full input vector with the related pin at 0
  std::string minterm;       // side inputs in Liberty syntax, port order (A1&!A2)
  Level y_low = Level::Z;    // output with the related pin at 0
  Level y_high = Level::Z;   // output with the related pin at 1
  // every conducting stack through a switching device after the output edge, shortest first;
  // empty where that output edge does not occur in this arc
  std::vector<Stack> rise_stacks;  // output rising (or Z -> 1, or 0 -> Z for disable)
  std::vector<Stack> fall_stacks;  // output falling (or Z -> 0, or 1 -> Z for disable)
  int when_class = -1;             // index into Arc::classes
};

struct WhenClass {
  std::string when;             // OR of the members' minterms, minimised exactly over the side inputs;
                                // empty when the class holds every side state
  std::vector<int> states;      // indices into Arc::states
  std::string signature;        // the conducting-stack signature shared by the members
};

struct Arc {
  std::string output;
  std::string related_pin;
  TimingType type = TimingType::Combinational;
  TimingSense sense = TimingSense::NegativeUnate;
  std::vector<ArcState> states;
  std::vector<WhenClass> classes;

  // output edges this arc fills: rise -> cell_rise, fall -> cell_fall
  bool has_rise() const;
  bool has_fall() const;
  // the input edge of related_pin that makes the given output edge (true = rise)
  bool input_rises_for(bool output_rise) const;
};

// Arcs of every output, grouped by (output, related_pin, timing_type, timing_sense)
std::vector<Arc> find_arcs(const Subckt& cell, const CellLogic& logic);

// The when of some of an arc's states: their side states as a minimal sum of products over the side
// inputs (port order), or empty when they hold every side state
std::string when_of_states(const Arc& arc, const std::vector<std::string>& inputs, const std::vector<int>& states);

}  // namespace nesa
