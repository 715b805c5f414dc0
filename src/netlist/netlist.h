// Transistor netlist of one cell
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace nesa {

// A reader or discovery failure; the message names file, line, device, net or vector
struct NetlistError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Channel { N, P };

struct Device {
  std::string name;  // card name as written, with the path of any flattened instance (x1.XN3)
  Channel channel = Channel::N;
  std::string model;  // sky130_fd_pr__nfet_01v8 ...
  std::string drain, gate, source, bulk;
  double w_um = 0;  // total width, micrometres (the models' scale is 1u)
  double l_um = 0;
  int nf = 1;
  double m = 1;
  int line = 0;  // line of the card in the file
};

struct Subckt {
  std::string name;
  std::string path;                // file it was read from
  std::vector<std::string> ports;  // in .subckt order
  std::vector<Device> devices;     // flattened
  std::string text;                // this .subckt and every .subckt it calls, as read (cache key)
};

// Parse a SPICE number with an optional scale suffix (650000u, 0.65u, 1e-06, 2meg)
double parse_spice_number(const std::string& token);

// Read the one .subckt of a file, or the one named by cell; throws NetlistError
Subckt read_subckt(const std::string& path, const std::string& cell = "");
Subckt parse_subckt(const std::string& text, const std::string& origin, const std::string& cell = "");

}  // namespace nesa
