// Cell area for the library
#pragma once

#include <string>

#include "pdk/corner.h"

namespace nesa {

// An own cell's area from cells.toml (area = 5.0048); a kit cell that cells.toml does not list takes the
// SIZE of its macro in the kit LEF. A cell with neither, or an entry without area, throws.
double cell_area(const std::string& cell, const std::string& cells_toml, const Corner& corner);

// Width times height of the macro's SIZE w BY h in a LEF file, in um2. A missing file, macro or SIZE,
// or a SIZE that is not two positive numbers, throws naming the file and line.
double lef_macro_area(const std::string& lef, const std::string& macro);

}  // namespace nesa
