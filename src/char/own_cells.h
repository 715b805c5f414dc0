// Own cells as cells/cells.toml lists them
#pragma once

#include <optional>
#include <string>

namespace nesa {

struct OwnCell {
  std::string name;
  std::string grid;           // kit cell whose index grids the cell takes; empty when not given
  std::optional<double> area; // um2
};

// The cell's entry, or nothing for a cell the file does not list; an unreadable file throws
std::optional<OwnCell> own_cell(const std::string& cell, const std::string& cells_toml);

}  // namespace nesa
