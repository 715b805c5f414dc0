// Cell set-up for measurement and verification
#include <filesystem>
#include <stdexcept>

#include <fmt/format.h>

#include "char/measure.h"
#include "char/own_cells.h"
#include "liberty/reader.h"

namespace fs = std::filesystem;

namespace nesa {

std::string grid_source(const std::string& cell, const std::string& cells_toml) {
  auto own = own_cell(cell, cells_toml);
  if (!own) return cell;
  if (own->grid.empty()) throw std::runtime_error(fmt::format("{}: cell {} names no grid", cells_toml, cell));
  return own->grid;
}

CellSetup prepare_cell(const std::string& netlist, const std::string& cell, const Corner& corner,
                       const std::vector<std::string>& models, const std::string& cells_toml,
                       const DiscoverOptions& options) {
  CellSetup setup;
  setup.subckt = read_subckt(netlist, cell);
  setup.name = setup.subckt.name;
  setup.netlist = fs::absolute(netlist).lexically_normal().string();
  setup.logic = discover_logic(setup.subckt, options);
  setup.arcs = find_arcs(setup.subckt, setup.logic);
  setup.corner = corner;
  setup.models = models;
  setup.grid_source = grid_source(setup.name, cells_toml);
  setup.kit_grid = kit_grid(corner.kit_liberty, setup.grid_source);
  LibertyGroup source = read_liberty_cell(corner.kit_liberty, setup.grid_source);
  setup.thresholds = thresholds_from_liberty(source, corner.kit_liberty);

  // the grid source's three-state output capacitance, which its index_2 holds
  if (const LibertyGroup* kit_cell = source.child("cell", setup.grid_source))
    for (const auto* pin : kit_cell->children("pin"))
      if (pin->attribute("three_state")) setup.kit_output_capacitance = pin_capacitance(*pin, corner.kit_liberty);
  return setup;
}

}  // namespace nesa
