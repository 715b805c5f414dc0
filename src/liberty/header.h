// Library header taken from the kit's Liberty of the corner
#pragma once

#include <string>
#include <vector>

#include "pdk/corner.h"
#include "liberty/reader.h"

namespace nesa {

// Attributes carried from the kit's library group, in the order written
const std::vector<std::string>& header_attribute_names();

// library (nesa__CORNER) with the carried attributes, the default operating conditions group and
// every voltage_map entry of the kit file; a missing attribute or a kit file for another corner throws
LibertyGroup kit_header(const std::string& kit_liberty, const Corner& corner);
LibertyGroup kit_header(const Corner& corner);

std::string library_name(const std::string& corner);

// Power of one leakage_power_unit in nW (1nW gives 1, 1pW gives 0.001)
double leakage_unit_nw(const LibertyGroup& header);

}  // namespace nesa
