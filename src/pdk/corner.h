// Process corners and the kit files that go with them
#pragma once

#include <string>
#include <vector>

namespace nesa {

struct Corner {
  std::string name;     // tt
  std::string process;  // section of libs.tech/combined/sky130.lib.spice
  double vdd = 0;
  double temp = 0;
  std::string kit_liberty;  // shipped sky130_fd_sc_hd Liberty of the corner
  std::string kit_lef;      // sky130_fd_sc_hd cell LEF, whose macro SIZE gives a kit cell's area
};

// $PDK_ROOT/sky130A, or an error when PDK_ROOT is unset or holds no sky130A
std::string kit_root();

// A corner by name; throws for a corner nesa does not characterise yet
Corner corner_by_name(const std::string& name);

// The .param and .include lines of the corner's section of libs.tech/combined/sky130.lib.spice,
// in its order, with absolute paths; loading them file by file is several times faster than .lib
std::vector<std::string> model_lines(const Corner& corner);

}  // namespace nesa
