// Cell area
#include "liberty/area.h"

#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "char/own_cells.h"
#include "liberty/reader.h"

namespace nesa {

double cell_area(const std::string& cell, const std::string& cells_toml, const Corner& corner) {
  // look up an own cell
  if (auto own = own_cell(cell, cells_toml)) {
    if (!own->area) throw std::runtime_error(fmt::format("{}: cell {} has no area", cells_toml, cell));
    if (!std::isfinite(*own->area) || *own->area <= 0)
      throw std::runtime_error(fmt::format("{}: area of cell {} is not a positive number", cells_toml, cell));
    return *own->area;
  }

  // look up a kit cell
  if (cell.rfind("sky130_fd_sc_hd__", 0) == 0) {
    LibertyGroup kit = read_liberty_cell(corner.kit_liberty, cell);
    const LibertyGroup* group = kit.child("cell", cell);
    const LibertyAttribute* area = group ? group->attribute("area") : nullptr;
    if (!area) throw std::runtime_error(fmt::format("{}: cell {} has no area", corner.kit_liberty, cell));
    return std::stod(area->values.at(0));
  }
  throw std::runtime_error(fmt::format("cell {} has no area: {} does not list it and it is no kit cell", cell, cells_toml));
}

}  // namespace nesa
