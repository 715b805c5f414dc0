// Stored measurements of one cell at one corner (build/meas/CORNER/CELL.json)
#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/table.h"

namespace nesa {

// Table names as Liberty spells them: cell_rise, rise_transition, cell_fall, fall_transition,
// rise_power, fall_power
using TableSet = std::map<std::string, Table>;

struct StateScreen {
  std::string minterm;
  int when_class = -1;
  // delays at the screening points (grid corners and centre), by output edge: "rise", "fall"
  std::map<std::string, std::vector<double>> delays_ns;
};

struct ClassMeasurement {
  std::string when;
  std::vector<std::string> minterms;  // members
  std::string slowest;                // minterm whose full grid fills the tables
  TableSet tables;
};

struct ArcMeasurement {
  std::string output;
  std::string related_pin;
  std::string timing_type;   // combinational, three_state_enable, three_state_disable
  std::string timing_sense;  // positive_unate, negative_unate
  std::vector<StateScreen> screen;
  std::vector<ClassMeasurement> classes;
};

struct PinMeasurement {
  std::string name;
  std::string direction;          // input, output
  std::string function;           // outputs
  std::string three_state;        // three-state outputs
  double rise_capacitance = 0;    // pF
  double fall_capacitance = 0;    // pF
  TableSet power;                 // inputs: rise_power, fall_power over index_1 (edges that move no output)
};

struct LeakageState {
  std::string when;
  double value_nw = 0;
};

struct CellMeasurement {
  std::string cell;
  std::string corner;
  std::string netlist;             // as given on the command line, relative to the project
  std::string command;             // the command that made it
  int definitions_version = 0;
  int runs = 0;                    // transient and operating-point runs made (cache hits included)
  std::vector<PinMeasurement> pins;  // .subckt order, signals only
  std::vector<LeakageState> leakage;
  std::vector<ArcMeasurement> arcs;
};

void to_json(nlohmann::json& j, const Table& t);
void from_json(const nlohmann::json& j, Table& t);
void to_json(nlohmann::json& j, const CellMeasurement& m);
void from_json(const nlohmann::json& j, CellMeasurement& m);

CellMeasurement read_measurement(const std::string& path);
void write_measurement(const std::string& path, const CellMeasurement& m);  // temporary file, then rename

}  // namespace nesa
