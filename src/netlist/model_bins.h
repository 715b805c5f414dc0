// Size bins of the sky130 device models
#pragma once

#include <string>
#include <vector>

namespace nesa {

// One binned model card, bounds in metres as the kit writes them
struct SizeBin {
  std::string model;  // nshort_model.40
  double l_min = 0, l_max = 0, w_min = 0, w_max = 0;
};

struct ModelFamily {
  std::string name;        // sky130_fd_pr__nfet_01v8
  std::string base_model;  // nshort_model
  std::string file;        // model file whose .subckt defines the family
  std::vector<SizeBin> bins;
};

// Bins of a device family from the model files a tt deck includes, each file read at most once per process;
// throws NetlistError
const ModelFamily& model_family(const std::string& name);

// True when W and L (micrometres) fall in one bin, with the simulator's own 1 nm slack at each bound
bool fits_bin(const SizeBin& bin, double w_um, double l_um);

}  // namespace nesa
