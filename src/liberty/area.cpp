// Cell area
#include "liberty/area.h"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <fmt/format.h>

#include "char/own_cells.h"

namespace nesa {

namespace {

std::vector<std::string> lef_tokens(const std::string& line) {
  std::istringstream stream(line.substr(0, line.find('#')));
  std::vector<std::string> tokens;
  for (std::string token; stream >> token;) tokens.push_back(token);
  return tokens;
}

double size_number(const std::string& text, const std::string& where) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != text.size() || !std::isfinite(value) || value <= 0)
    throw std::runtime_error(fmt::format("{}: SIZE value '{}' is not a positive number", where, text));
  return value;
}

}  // namespace

double lef_macro_area(const std::string& lef, const std::string& macro) {
  std::ifstream in(lef);
  if (!in) throw std::runtime_error(fmt::format("cannot read {}", lef));

  // find the macro, then its SIZE before its END
  bool inside = false;
  double area = 0;
  int number = 0;
  std::string line;
  while (std::getline(in, line)) {
    ++number;
    auto tokens = lef_tokens(line);
    if (tokens.empty()) continue;
    std::string where = fmt::format("{}:{}", lef, number);
    if (!inside) {
      inside = tokens.size() >= 2 && tokens[0] == "MACRO" && tokens[1] == macro;
      continue;
    }
    if (tokens[0] == "MACRO")
      throw std::runtime_error(fmt::format("{}: MACRO {} has no END before the next MACRO", where, macro));
    if (tokens[0] == "END" && tokens.size() >= 2 && tokens[1] == macro) {
      if (area == 0) throw std::runtime_error(fmt::format("{}: MACRO {} ends without SIZE", where, macro));
      return area;
    }
    if (tokens[0] != "SIZE") continue;
    if (area != 0) throw std::runtime_error(fmt::format("{}: second SIZE in MACRO {}", where, macro));
    if (tokens.size() != 5 || tokens[2] != "BY" || tokens[4] != ";")
      throw std::runtime_error(fmt::format("{}: SIZE of MACRO {} is not 'SIZE w BY h ;'", where, macro));
    area = size_number(tokens[1], where) * size_number(tokens[3], where);
  }

  if (inside) throw std::runtime_error(fmt::format("{}:{}: MACRO {} has no END", lef, number, macro));
  throw std::runtime_error(fmt::format("{}:{}: no MACRO {} up to the end of the file", lef, number, macro));
}

double cell_area(const std::string& cell, const std::string& cells_toml, const Corner& corner) {
  // look up an own cell
  if (auto own = own_cell(cell, cells_toml)) {
    if (!own->area) throw std::runtime_error(fmt::format("{}: cell {} has no area", cells_toml, cell));
    if (!std::isfinite(*own->area) || *own->area <= 0)
      throw std::runtime_error(fmt::format("{}: area of cell {} is not a positive number", cells_toml, cell));
    return *own->area;
  }

  // take a kit cell's area from its LEF macro
  if (cell.rfind("sky130_fd_sc_hd__", 0) == 0) {
    if (corner.kit_lef.empty()) throw std::runtime_error(fmt::format("corner {} names no kit LEF", corner.name));
    return lef_macro_area(corner.kit_lef, cell);
  }
  throw std::runtime_error(fmt::format("cell {} has no area: {} does not list it and it is no kit cell", cell, cells_toml));
}

}  // namespace nesa
