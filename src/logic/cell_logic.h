// Function and three_state of a static CMOS cell
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "netlist/netlist.h"

namespace nesa {

enum class Level : std::uint8_t { Zero, One, Z };

struct DiscoverOptions {
  std::vector<std::string> power;   // overrides VPWR/VDD
  std::vector<std::string> ground;  // overrides VGND/VSS
  bool allow_weak = false;
};

struct OutputLogic {
  std::string name;
  std::vector<Level> table;  // index = input vector, bit i is inputs[i]
  std::string function;      // Liberty expression of the on-set, Z vectors as don't-cares
  std::string three_state;   // Liberty expression of the Z-set; empty when never Z
};

struct CellLogic {
  std::string cell;
  std::vector<std::string> inputs;   // signal ports in .subckt order
  std::vector<std::string> outputs;  // signal ports in .subckt order
  std::vector<std::string> power, ground, power_wells, ground_wells;
  std::vector<OutputLogic> outs;     // one per output, same order

  // net levels per vector (every net of the cell, rails included), for stacks and reports
  std::vector<std::string> nets;
  std::vector<std::vector<Level>> net_levels;  // [vector][net]

  const OutputLogic& output(const std::string& name) const;
  int input_index(const std::string& name) const;
};

// Switch-level discovery; throws NetlistError with device, net and vector named
CellLogic discover_logic(const Subckt& cell, const DiscoverOptions& options = {});

// An input vector as pin=value pairs in port order (A1=1 A2=0 B1=0)
std::string describe_vector(const std::vector<std::string>& inputs, std::uint32_t vector);

}  // namespace nesa
