// Two-dimensional lookup table as Liberty stores it
#pragma once

#include <vector>

namespace nesa {

struct Table {
  std::vector<double> index_1;              // input_net_transition, ns
  std::vector<double> index_2;              // total_output_net_capacitance, pF; empty for 1-D tables
  std::vector<std::vector<double>> values;  // [index_1][index_2], or [index_1][0] for 1-D

  bool one_dimensional() const { return index_2.empty(); }
};

}  // namespace nesa
