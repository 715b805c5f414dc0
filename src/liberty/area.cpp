// Cell area
#include "liberty/area.h"

#include <cmath>
#include <stdexcept>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "liberty/reader.h"

namespace nesa {

double cell_area(const std::string& cell, const std::string& cells_toml, const Corner& corner) {
  toml::table cells;
  try {
    cells = toml::parse_file(cells_toml);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(fmt::format("{}: {}", cells_toml, error.description()));
  }

  // look up an own cell
  if (const auto* entry = cells[cell].as_table()) {
    const auto* node = entry->get("area");
    if (!node) throw std::runtime_error(fmt::format("{}: cell {} has no area", cells_toml, cell));
    auto area = node->value<double>();
    if (!area || !std::isfinite(*area) || *area <= 0)
      throw std::runtime_error(fmt::format("{}: area of cell {} is not a positive number", cells_toml, cell));
    return *area;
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
