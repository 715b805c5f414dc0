// SPICE decks filled from the templates in decks/
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "pdk/corner.h"

namespace nesa {

enum class DeckKind { Arc, Capacitance, Leakage, Enable, Disable };

const char* deck_kind_name(DeckKind kind);  // arc, capacitance, leakage, enable, disable
DeckKind deck_kind_named(const std::string& name);  // throws for an unknown name

// The cell as a deck sees it: ports in .subckt order and the role of each
struct DeckCell {
  std::string subckt;   // .subckt name
  std::string netlist;  // absolute path of the file that holds it
  std::vector<std::string> ports;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> power;   // held at vdd (VPWR, VPB)
  std::vector<std::string> ground;  // held at 0 (VGND, VNB)
};

// A piecewise-linear waveform, seconds and volts
using Pwl = std::vector<std::pair<double, double>>;

// What one run applies: a PWL (arc and capacitance decks) or a DC level (leakage deck) per
// input, and a load per output in farads. The enable deck adds per output the controls of its pull
// to VDD and to ground (0 off, 1 on); the disable deck holds each output with a source (tie, volts)
// in place of the load.
struct Stimulus {
  std::map<std::string, Pwl> pwl;
  std::map<std::string, double> dc;
  std::map<std::string, double> load;
  std::map<std::string, Pwl> pull_up, pull_down;
  std::map<std::string, Pwl> tie;
};

// decks/NAME.sp of the source tree
std::string template_path(DeckKind kind);
std::string read_template(DeckKind kind);

// Replace every {name}. An unknown or unused name, or a brace left over, throws naming origin.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& origin);

// Element names the decks use
std::string source_name(const std::string& pin);  // vin_a1
std::string supply_name(const std::string& port);  // vsup_vpwr
std::string load_name(const std::string& pin);     // cload_y
std::string tie_name(const std::string& pin);      // vtie_z
std::string pull_up_name(const std::string& pin);    // vpullup_z, the control of the pull to VDD
std::string pull_down_name(const std::string& pin);  // vpulldown_z

// Resistance of an enable deck's pull while its control is at 1
constexpr double pull_ohms = 100;

// The deck of one cell and kind with the stimulus of one run, split into lines
std::vector<std::string> build_deck(DeckKind kind, const std::string& template_text, const DeckCell& cell,
                                    const Corner& corner, const std::vector<std::string>& model_lines,
                                    const Stimulus& stimulus);

// The alter commands that give a loaded deck the stimulus of another run
std::vector<std::string> alter_commands(DeckKind kind, const DeckCell& cell, const Stimulus& stimulus);

// PWL points as ngspice reads them in a deck (0 0 1e-10 1.8) or in alter ([ 0 0 1e-10 1.8 ])
std::string pwl_text(const Pwl& points);

}  // namespace nesa
