// Liberty reading: groups, attributes, the kit's header and grids
#pragma once

#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "char/table.h"

namespace nesa {

struct LibertyAttribute {
  std::string name;
  std::vector<std::string> values;  // one for a simple attribute (name : value), the arguments of a complex one
  bool complex = false;             // name (a, b, ...)
  int line = 0;
};

struct LibertyGroup {
  std::string type;                 // library, cell, pin, timing, cell_rise ...
  std::vector<std::string> args;    // ("sky130_fd_sc_hd__o21ai_1")
  std::vector<LibertyAttribute> attributes;
  std::vector<LibertyGroup> groups;
  int line = 0;

  const LibertyAttribute* attribute(const std::string& name) const;
  std::vector<const LibertyGroup*> children(const std::string& type) const;
  const LibertyGroup* child(const std::string& type, const std::string& arg) const;
};

// Parse a whole Liberty file; throws with file and line on a syntax error
LibertyGroup read_liberty(const std::string& path);
LibertyGroup parse_liberty(const std::string& text, const std::string& origin);

// The library group and one cell of a large file, without building the other cells
LibertyGroup read_liberty_cell(const std::string& path, const std::string& cell);

// The library group with the named cells only; the other cells are skipped by brace matching, so a
// garbled statement inside one of them goes unseen
LibertyGroup read_liberty_cells(const std::string& path, const std::set<std::string>& cells);

// Names of the file's cell groups in file order, without parsing their contents
std::vector<std::string> liberty_cell_names(const std::string& path);

// The library group with its attributes and groups up to the first cell
LibertyGroup read_liberty_header(const std::string& path);

// Same type, arguments, attributes and groups in the same order; line numbers are ignored
bool same_content(const LibertyGroup& a, const LibertyGroup& b);
bool same_content(const LibertyAttribute& a, const LibertyAttribute& b);

// The value of a whole word that is one finite number ("0.05", "1e-3"), or nothing
std::optional<double> liberty_number(const std::string& word);

// A table group (cell_rise, rise_power ...) with its index_1, index_2 and values; a scalar table has
// values only. Throws with the origin and line on a missing, garbled or ragged part.
Table read_table(const LibertyGroup& group, const std::string& origin);

// The pin group's capacitance attribute; throws naming origin and the pin when it is missing, garbled
// or not above 0
double pin_capacitance(const LibertyGroup& pin, const std::string& origin);

// index_1 and index_2 of the cell's first delay table (values left empty)
Table kit_grid(const std::string& kit_liberty, const std::string& cell);

}  // namespace nesa
