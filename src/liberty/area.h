// Cell area for the library
#pragma once

#include <string>

#include "char/corner.h"

namespace nesa {

// An own cell's area from cells.toml (area = 5.0048); a kit cell that cells.toml does not list takes the
// area of the shipped Liberty of the corner. A cell with neither, or an entry without area, throws.
double cell_area(const std::string& cell, const std::string& cells_toml, const Corner& corner);

}  // namespace nesa
