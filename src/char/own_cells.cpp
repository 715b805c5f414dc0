#include "char/own_cells.h"

#include <stdexcept>

#include <fmt/format.h>
#include <toml++/toml.hpp>

namespace nesa {

std::optional<OwnCell> own_cell(const std::string& cell, const std::string& cells_toml) {
  toml::table cells;
  try {
    cells = toml::parse_file(cells_toml);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(fmt::format("{}: {}", cells_toml, error.description()));
  }
  const auto* entry = cells[cell].as_table();
  if (!entry) return std::nullopt;

  OwnCell own{cell, "", std::nullopt};
  if (const auto* grid = entry->get("grid")) {
    auto text = grid->value<std::string>();
    if (!text) throw std::runtime_error(fmt::format("{}: grid of cell {} is not a string", cells_toml, cell));
    own.grid = *text;
  }
  if (const auto* area = entry->get("area")) {
    own.area = area->value<double>();
    if (!own.area) throw std::runtime_error(fmt::format("{}: area of cell {} is not a number", cells_toml, cell));
  }
  return own;
}

}  // namespace nesa
