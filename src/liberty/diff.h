// Pin and arc comparison of two Liberty inputs
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "arcs/arcs.h"
#include "liberty/reader.h"
#include "logic/cell_logic.h"

namespace nesa {

struct DiffArc {
  std::string related_pin;   // one pin; a Liberty list of several gives one arc each
  std::string timing_type;   // combinational where the group names none
  std::string timing_sense;  // empty where the group names none
  std::string when;          // empty for a default arc
};

struct DiffPin {
  std::string name;
  std::string direction;
  std::string function;     // empty where absent
  std::string three_state;  // empty where absent
  std::vector<DiffArc> arcs;
};

struct DiffCell {
  std::string name;
  std::string origin;  // file, or netlist for a discovered cell
  std::vector<DiffPin> pins;
};

// The pin groups of a Liberty cell; throws naming origin and line on a garbled pin, timing group or expression
DiffCell liberty_diff_cell(const LibertyGroup& cell, const std::string& origin);

// A discovered cell as nesa lib writes it: per arc a default timing group, and one with when per class
// where the arc has several
DiffCell discovered_diff_cell(const CellLogic& logic, const std::vector<Arc>& arcs, const std::string& origin);

// Mismatch lines, left value before right:
//   pins and direction; function and three_state by truth table;
//   per (pin, related_pin) the set of timing_type;
//   per (pin, related_pin, timing_type) the set of timing_sense over all its groups;
//   per when that both sides write (equal by truth table) the set of timing_sense under it
std::vector<std::string> compare_cells(const DiffCell& left, const DiffCell& right);

struct DiffReport {
  std::vector<std::string> mismatches;
  std::size_t cells = 0;
};

// Cells both inputs hold, or the named ones, which both must hold. An input is a Liberty file or a folder
// whose *.lib files (searched recursively) are read. Throws on an input that cannot be read, a cell in two
// files of one input, a named cell missing from an input, and inputs that share no cell.
DiffReport diff_liberty(const std::string& left, const std::string& right, const std::vector<std::string>& cells);

// Cells of a netlist, discovered as nesa discover does, against a Liberty file or folder; with no cells
// named, the netlist's one .subckt
DiffReport diff_discovered(const std::string& netlist, const std::vector<std::string>& cells,
                           const std::string& liberty);

}  // namespace nesa
