// Liberty writer
#include "liberty/writer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <regex>
#include <set>
#include <stdexcept>

#include <fmt/format.h>
#include <unistd.h>

#include "char/tables.h"
#include "liberty/expression.h"
#include "liberty/header.h"

namespace nesa {

namespace {

// Format numbers and attributes

std::string number(double value) {
  if (value == 0) return "0";
  return fmt::format("{:.10g}", value);
}

LibertyAttribute simple(const std::string& name, const std::string& value) { return {name, {value}, false, 0}; }

LibertyAttribute complex_attribute(const std::string& name, std::vector<std::string> values) {
  return {name, std::move(values), true, 0};
}

std::string number_list(const std::vector<double>& values) {
  std::string text;
  for (double value : values) {
    if (!text.empty()) text += ", ";
    text += number(value);
  }
  return text;
}

// Build templates and tables

using Templates = std::map<std::string, LibertyGroup>;

std::string shape_suffix(const Table& table) {
  return table.one_dimensional() ? fmt::format("{}", table.index_1.size())
                                 : fmt::format("{}_{}", table.index_1.size(), table.index_2.size());
}

LibertyGroup template_group(const std::string& type, const std::string& name, const Table& table, const char* variable_1) {
  LibertyGroup group;
  group.type = type;
  group.args = {name};
  group.attributes.push_back(simple("variable_1", variable_1));
  if (!table.one_dimensional()) group.attributes.push_back(simple("variable_2", "total_output_net_capacitance"));

  // use placeholder indices 1..n, as the kit does
  auto placeholder = [](std::size_t count) {
    std::vector<double> points;
    for (std::size_t i = 1; i <= count; ++i) points.push_back(static_cast<double>(i));
    return number_list(points);
  };
  group.attributes.push_back(complex_attribute("index_1", {placeholder(table.index_1.size())}));
  if (!table.one_dimensional())
    group.attributes.push_back(complex_attribute("index_2", {placeholder(table.index_2.size())}));
  return group;
}

LibertyGroup table_group(const std::string& type, const std::string& template_name, const Table& table) {
  LibertyGroup group;
  group.type = type;
  group.args = {template_name};
  if (is_scalar(table)) {
    group.attributes.push_back(complex_attribute("values", {number(table.values[0][0])}));
    return group;
  }
  group.attributes.push_back(complex_attribute("index_1", {number_list(table.index_1)}));
  if (!table.one_dimensional()) group.attributes.push_back(complex_attribute("index_2", {number_list(table.index_2)}));
  std::vector<std::string> rows;
  if (table.one_dimensional()) {
    std::vector<double> column;
    for (const auto& row : table.values) column.push_back(row[0]);
    rows.push_back(number_list(column));
  } else {
    for (const auto& row : table.values) rows.push_back(number_list(row));
  }
  group.attributes.push_back(complex_attribute("values", rows));
  return group;
}

LibertyGroup delay_table(const std::string& type, const Table& table, Templates& templates) {
  if (is_scalar(table)) return table_group(type, "scalar", table);
  std::string name = delay_template_name(table);
  templates.emplace(name, template_group("lu_table_template", name, table, "input_net_transition"));
  return table_group(type, name, table);
}

LibertyGroup power_table(const std::string& type, const Table& table, bool output, Templates& templates) {
  if (is_scalar(table)) return table_group(type, "scalar", table);
  std::string name = power_template_name(table, output);
  templates.emplace(name, template_group("power_lut_template", name, table, "input_transition_time"));
  return table_group(type, name, table);
}

Table scalar(double value) { return Table{{}, {}, {{value}}}; }

// Check a measurement

const std::set<std::string> table_names = {"cell_rise", "rise_transition", "cell_fall",
                                           "fall_transition", "rise_power", "fall_power"};

struct Edge {
  const char* delay;
  const char* transition;
  const char* power;
};
const Edge edges[] = {{"cell_rise", "rise_transition", "rise_power"}, {"cell_fall", "fall_transition", "fall_power"}};

bool is_disable(const ArcMeasurement& arc) { return arc.timing_type == "three_state_disable"; }

void check_names(const std::string& expression, const std::set<std::string>& inputs, const std::string& what) {
  for (const auto& name : expression_names(expression))
    if (!inputs.count(name)) throw std::runtime_error(fmt::format("{} \"{}\" names {}, which is no input", what, expression, name));
}

void check_measurement(const CellMeasurement& m) {
  const std::string& cell = m.cell;
  if (cell.empty()) throw std::runtime_error("measurement without a cell name");
  if (m.pins.empty()) throw std::runtime_error(cell + ": no pins");

  // check pins
  std::set<std::string> inputs, outputs;
  for (const auto& pin : m.pins) {
    if (inputs.count(pin.name) || outputs.count(pin.name)) throw std::runtime_error(fmt::format("{}: pin {} twice", cell, pin.name));
    if (pin.direction == "input")
      inputs.insert(pin.name);
    else if (pin.direction == "output")
      outputs.insert(pin.name);
    else
      throw std::runtime_error(fmt::format("{}: pin {} has direction '{}'", cell, pin.name, pin.direction));
  }
  if (outputs.empty()) throw std::runtime_error(cell + ": no output pin");
  for (const auto& pin : m.pins) {
    std::string what = fmt::format("{}/{}", cell, pin.name);
    bool has_capacitance = pin.direction == "input" || !pin.three_state.empty();
    for (double value : {pin.rise_capacitance, pin.fall_capacitance})
      if (has_capacitance && !(std::isfinite(value) && value > 0))
        throw std::runtime_error(fmt::format("{}: capacitance {} pF is not a measured value", what, value));
    if (pin.direction == "output") {
      if (pin.function.empty()) throw std::runtime_error(what + ": output without a function");
      check_names(pin.function, inputs, what + " function");
      if (!pin.three_state.empty()) check_names(pin.three_state, inputs, what + " three_state");
      if (!pin.power.empty()) throw std::runtime_error(what + ": an output carries no pin power table");
    }
    for (const auto& [name, table] : pin.power) {
      if (name != "rise_power" && name != "fall_power")
        throw std::runtime_error(fmt::format("{}: unknown pin table {}", what, name));
      check_table(table, fmt::format("{} {}", what, name));
      if (!table.one_dimensional() || is_scalar(table))
        throw std::runtime_error(fmt::format("{} {}: an input's power table has index_1 only", what, name));
    }
  }

  // check leakage states
  if (m.leakage.empty()) throw std::runtime_error(cell + ": no leakage states");
  std::set<std::string> states;
  for (const auto& state : m.leakage) {
    if (!std::isfinite(state.value_nw) || state.value_nw < 0)
      throw std::runtime_error(fmt::format("{}: leakage {} nW of state {} is not a measured value", cell, state.value_nw, state.when));
    if (!states.insert(state.when).second) throw std::runtime_error(fmt::format("{}: leakage state {} twice", cell, state.when));
    if (m.leakage.size() > 1 || !state.when.empty()) check_names(state.when, inputs, cell + " leakage when");
  }

  // check arcs and their classes
  std::set<std::string> outputs_with_arcs;
  for (const auto& arc : m.arcs) {
    std::string what = fmt::format("{} arc {} -> {} ({}, {})", cell, arc.related_pin, arc.output, arc.timing_type, arc.timing_sense);
    if (!outputs.count(arc.output)) throw std::runtime_error(what + ": output is no output pin");
    if (!inputs.count(arc.related_pin)) throw std::runtime_error(what + ": related_pin is no input pin");
    if (arc.timing_type != "combinational" && arc.timing_type != "three_state_enable" && !is_disable(arc))
      throw std::runtime_error(what + ": unknown timing_type");
    if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate")
      throw std::runtime_error(what + ": unknown timing_sense");
    if (arc.classes.empty()) throw std::runtime_error(what + ": no when classes");
    outputs_with_arcs.insert(arc.output);

    // A three-state arc's classes may each make one edge, so each table is held to the first class
    // that has it. Combinational classes hold the same tables.
    const auto& first = arc.classes.front();
    bool three_state = arc.timing_type != "combinational";
    std::map<std::string, const Table*> grid_of;
    for (const auto& when_class : arc.classes)
      for (const auto& [name, table] : when_class.tables) grid_of.emplace(name, &table);
    std::set<std::string> whens;
    for (const auto& when_class : arc.classes) {
      std::string where = fmt::format("{}, class {}", what, when_class.when);
      if (arc.classes.size() > 1) {
        if (when_class.when.empty()) throw std::runtime_error(where + ": a class without when beside others");
        check_names(when_class.when, inputs, where + " when");
        if (!whens.insert(when_class.when).second) throw std::runtime_error(where + ": when twice");
      }
      if (when_class.tables.empty()) throw std::runtime_error(where + ": no tables");
      for (const auto& [name, table] : when_class.tables) {
        if (!table_names.count(name)) throw std::runtime_error(fmt::format("{}: unknown table {}", where, name));
        check_table(table, fmt::format("{} {}", where, name));
        if (!same_grid(table, *grid_of.at(name)) || (!three_state && !first.tables.count(name)))
          throw std::runtime_error(fmt::format("{}: {} is not on the grid of the arc's first class", where, name));
      }
      if (!three_state && when_class.tables.size() != first.tables.size())
        throw std::runtime_error(where + ": tables differ from the arc's first class");

      const auto& tables = when_class.tables;
      for (const auto& edge : edges) {
        bool delay = tables.count(edge.delay) > 0;
        if (!delay && (tables.count(edge.transition) || tables.count(edge.power)))
          throw std::runtime_error(fmt::format("{}: {} or {} without {}", where, edge.transition, edge.power, edge.delay));
        if (!delay) continue;
        if (is_scalar(tables.at(edge.delay))) throw std::runtime_error(fmt::format("{}: {} is a scalar", where, edge.delay));
        if (!is_disable(arc) && !tables.count(edge.transition))
          throw std::runtime_error(fmt::format("{}: {} without {}", where, edge.delay, edge.transition));
        if (is_disable(arc) && tables.count(edge.transition))
          for (const auto& row : tables.at(edge.transition).values)
            for (double value : row)
              if (value != 0)
                throw std::runtime_error(fmt::format("{}: a disable {} must be 0, found {}", where, edge.transition, value));
      }
      if (!tables.count("cell_rise") && !tables.count("cell_fall")) throw std::runtime_error(where + ": no delay table");
    }
  }
  for (const auto& output : outputs)
    if (!outputs_with_arcs.count(output)) throw std::runtime_error(fmt::format("{}/{}: output without a timing arc", cell, output));
}

// Build the cell

// The classes' tables of one name; a three-state class that makes the other edge has none
std::vector<const Table*> tables_of(const ArcMeasurement& arc, const std::string& name) {
  std::vector<const Table*> tables;
  for (const auto& when_class : arc.classes)
    if (when_class.tables.count(name)) tables.push_back(&when_class.tables.at(name));
  return tables;
}

// One timing group from a class's tables, or from the worst-of over the classes when tables is null
LibertyGroup timing_group(const ArcMeasurement& arc, const TableSet* tables, Templates& templates) {
  LibertyGroup timing;
  timing.type = "timing";
  timing.attributes.push_back(simple("related_pin", arc.related_pin));
  timing.attributes.push_back(simple("timing_sense", arc.timing_sense));
  timing.attributes.push_back(simple("timing_type", arc.timing_type));

  for (const auto& edge : edges) {
    if (tables ? !tables->count(edge.delay) : tables_of(arc, edge.delay).empty()) continue;
    Table delay, transition;
    if (tables) {
      delay = tables->at(edge.delay);
      if (!is_disable(arc)) transition = tables->at(edge.transition);
    } else {
      delay = worst_of(tables_of(arc, edge.delay)).delay;
      if (!is_disable(arc)) transition = worst_of(tables_of(arc, edge.transition)).delay;
    }

    // a disabled output makes no edge, so its transition is a scalar 0 as the kit writes it
    if (is_disable(arc)) transition = scalar(0);
    timing.groups.push_back(delay_table(edge.delay, delay, templates));
    timing.groups.push_back(delay_table(edge.transition, transition, templates));
  }
  return timing;
}

void add_timing(LibertyGroup& pin, const std::string& cell, const ArcMeasurement& arc, Templates& templates) {
  // add the default arc
  pin.groups.push_back(timing_group(arc, nullptr, templates));
  if (arc.classes.size() < 2) return;

  // add one conditional arc per when class
  for (const auto& when_class : arc.classes) {
    LibertyGroup timing = timing_group(arc, &when_class.tables, templates);
    std::string when = when_class.when;
    timing.attributes.push_back(simple("when", when));
    timing.attributes.push_back(simple("sdf_cond", sdf_condition(when)));
    pin.groups.push_back(std::move(timing));
  }
}

// The states an arc stands for, as the union of its classes' when
std::string arc_when(const ArcMeasurement& arc) {
  if (arc.classes.size() == 1) return arc.classes.front().when;
  std::string when;
  for (const auto& when_class : arc.classes) when += (when.empty() ? "(" : " | (") + when_class.when + ")";
  return when;
}

// One arc's internal_power: per output edge, the power of the class whose delay the default arc takes
// at that entry
LibertyGroup power_group(const ArcMeasurement& arc, const std::string& cell, Templates& templates) {
  LibertyGroup power;
  power.type = "internal_power";
  power.attributes.push_back(simple("related_pin", arc.related_pin));
  for (const auto& edge : edges) {
    std::vector<const Table*> delays, energies;
    std::size_t without = 0;
    for (const auto& when_class : arc.classes) {
      if (!when_class.tables.count(edge.delay)) continue;
      if (!when_class.tables.count(edge.power)) {
        ++without;
        continue;
      }
      delays.push_back(&when_class.tables.at(edge.delay));
      energies.push_back(&when_class.tables.at(edge.power));
    }
    if (delays.empty()) continue;
    if (without)
      throw std::runtime_error(fmt::format("{}/{}: {} is measured for some classes of the arc from {} only", cell,
                                           arc.output, edge.power, arc.related_pin));
    for (const auto* delay : delays)
      if (!same_grid(*delay, *delays.front()))
        throw std::runtime_error(fmt::format("{}/{}: classes of the arc from {} lie on different grids, so their {} cannot "
                                             "be merged", cell, arc.output, arc.related_pin, edge.power));
    power.groups.push_back(power_table(edge.power, pick(energies, worst_of(delays)), true, templates));
  }
  return power;
}

// One internal_power per arc. A related pin with two arcs to the output (mux2i_1 S, positive in some
// states and negative in others) gives each its states as when, because each arc is refined on its own
// grid. three_state_disable edges carry no output edge and give no power.
void add_output_power(LibertyGroup& pin, const std::string& cell, const CellMeasurement& m, Templates& templates) {
  auto powered = [&](const ArcMeasurement& arc) { return arc.output == pin.args[0] && !is_disable(arc); };
  for (const auto& arc : m.arcs) {
    if (!powered(arc)) continue;
    LibertyGroup power = power_group(arc, cell, templates);
    if (power.groups.empty()) continue;
    auto from_pin = [&](const ArcMeasurement& other) { return powered(other) && other.related_pin == arc.related_pin; };
    if (std::count_if(m.arcs.begin(), m.arcs.end(), from_pin) > 1) power.attributes.push_back(simple("when", arc_when(arc)));
    pin.groups.push_back(std::move(power));
  }
}

double largest_slew(const CellMeasurement& m, const PinMeasurement& pin) {
  double largest = -1;
  auto take = [&](const Table& table) {
    if (!table.index_1.empty()) largest = std::max(largest, table.index_1.back());
  };
  for (const auto& arc : m.arcs)
    if (arc.related_pin == pin.name)
      for (const auto& when_class : arc.classes)
        for (const auto& [name, table] : when_class.tables) take(table);
  for (const auto& [name, table] : pin.power) take(table);
  if (largest <= 0) throw std::runtime_error(fmt::format("{}/{}: no table gives a max_transition", m.cell, pin.name));
  return largest;
}

double largest_load(const CellMeasurement& m, const PinMeasurement& pin) {
  double largest = -1;
  for (const auto& arc : m.arcs)
    if (arc.output == pin.name)
      for (const auto& when_class : arc.classes)
        for (const auto& [name, table] : when_class.tables)
          if (!table.index_2.empty()) largest = std::max(largest, table.index_2.back());
  if (largest <= 0) throw std::runtime_error(fmt::format("{}/{}: no table gives a max_capacitance", m.cell, pin.name));
  return largest;
}

void add_capacitance(LibertyGroup& group, const PinMeasurement& pin) {
  group.attributes.push_back(simple("capacitance", number(std::max(pin.rise_capacitance, pin.fall_capacitance))));
  group.attributes.push_back(simple("rise_capacitance", number(pin.rise_capacitance)));
  group.attributes.push_back(simple("fall_capacitance", number(pin.fall_capacitance)));
}

LibertyGroup pg_pin(const char* name, const char* type, const char* bias) {
  LibertyGroup group;
  group.type = "pg_pin";
  group.args = {name};
  group.attributes.push_back(simple("pg_type", type));
  group.attributes.push_back(simple("voltage_name", name));
  if (bias) group.attributes.push_back(simple("related_bias_pin", bias));
  return group;
}

LibertyGroup cell_group(const LibertyGroup& header, const CellMeasurement& m, double area, Templates& templates) {
  check_measurement(m);
  if (!(std::isfinite(area) && area > 0)) throw std::runtime_error(fmt::format("{}: area {} is not a cell area", m.cell, area));

  LibertyGroup cell;
  cell.type = "cell";
  cell.args = {m.cell};
  cell.attributes.push_back(simple("area", number(area)));

  // write leakage per state and its mean
  double unit_nw = leakage_unit_nw(header);
  double sum = 0;
  for (const auto& state : m.leakage) {
    LibertyGroup leakage;
    leakage.type = "leakage_power";
    leakage.attributes.push_back(simple("value", number(state.value_nw / unit_nw)));
    if (!state.when.empty()) leakage.attributes.push_back(simple("when", state.when));
    cell.groups.push_back(std::move(leakage));
    sum += state.value_nw;
  }
  cell.attributes.push_back(
      simple("cell_leakage_power", number(sum / static_cast<double>(m.leakage.size()) / unit_nw)));

  // add supplies as the kit names them
  cell.groups.push_back(pg_pin("VGND", "primary_ground", "VNB"));
  cell.groups.push_back(pg_pin("VNB", "pwell", nullptr));
  cell.groups.push_back(pg_pin("VPB", "nwell", nullptr));
  cell.groups.push_back(pg_pin("VPWR", "primary_power", "VPB"));

  for (const auto& pin : m.pins) {
    LibertyGroup group;
    group.type = "pin";
    group.args = {pin.name};
    group.attributes.push_back(simple("direction", pin.direction));

    // write an input pin
    if (pin.direction == "input") {
      add_capacitance(group, pin);
      group.attributes.push_back(simple("related_power_pin", "VPWR"));
      group.attributes.push_back(simple("related_ground_pin", "VGND"));
      group.attributes.push_back(simple("max_transition", number(largest_slew(m, pin))));
      if (!pin.power.empty()) {
        LibertyGroup power;
        power.type = "internal_power";
        for (const char* name : {"rise_power", "fall_power"})
          if (pin.power.count(name)) power.groups.push_back(power_table(name, pin.power.at(name), false, templates));
        group.groups.push_back(std::move(power));
      }
      cell.groups.push_back(std::move(group));
      continue;
    }

    // write an output pin
    group.attributes.push_back(simple("function", pin.function));
    // OpenSTA adds this capacitance to the net of the driver itself, and the tables subtract exactly it
    if (!pin.three_state.empty()) {
      group.attributes.push_back(simple("three_state", pin.three_state));
      group.attributes.push_back(simple("capacitance", number(std::max(pin.rise_capacitance, pin.fall_capacitance))));
    }
    group.attributes.push_back(simple("related_power_pin", "VPWR"));
    group.attributes.push_back(simple("related_ground_pin", "VGND"));
    group.attributes.push_back(simple("max_capacitance", number(largest_load(m, pin))));
    add_output_power(group, m.cell, m, templates);
    for (const auto& arc : m.arcs)
      if (arc.output == pin.name) add_timing(group, m.cell, arc, templates);
    cell.groups.push_back(std::move(group));
  }
  return cell;
}

// Emit Liberty text

bool is_number(const std::string& text) {
  static const std::regex pattern(R"([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)");
  return std::regex_match(text, pattern);
}

std::string quoted(const std::string& text) { return "\"" + text + "\""; }

void emit(std::string& out, const LibertyGroup& group, int depth) {
  std::string indent(static_cast<std::size_t>(depth) * 4, ' ');
  std::string inner(static_cast<std::size_t>(depth + 1) * 4, ' ');

  std::string args;
  for (const auto& arg : group.args) args += (args.empty() ? "" : ", ") + quoted(arg);
  out += fmt::format("{}{} ({}) {{\n", indent, group.type, args);

  for (const auto& attribute : group.attributes) {
    if (!attribute.complex) {
      const std::string& value = attribute.values.at(0);
      out += fmt::format("{}{} : {};\n", inner, attribute.name, is_number(value) ? value : quoted(value));
      continue;
    }

    // quote table data, one row a line
    bool table_data = attribute.name == "index_1" || attribute.name == "index_2" || attribute.name == "index_3" ||
                      attribute.name == "values";
    std::string separator = table_data ? ", \\\n" + inner + "    " : ", ";
    std::string values;
    for (const auto& value : attribute.values) {
      if (!values.empty()) values += separator;
      values += table_data || !is_number(value) ? quoted(value) : value;
    }
    out += fmt::format("{}{}({});\n", inner, attribute.name, values);
  }

  for (const auto& child : group.groups) {
    if (depth == 0 && child.type == "cell") out += "\n";
    emit(out, child, depth + 1);
  }
  out += indent + "}\n";
}

}  // namespace

std::string delay_template_name(const Table& table) { return "del_1_" + shape_suffix(table); }

std::string power_template_name(const Table& table, bool output) {
  return (output ? "power_outputs_" : "power_inputs_") + shape_suffix(table);
}

LibertyGroup cell_library(const LibertyGroup& header, const CellMeasurement& measurement, double area) {
  Templates templates;
  LibertyGroup cell = cell_group(header, measurement, area, templates);

  LibertyGroup library = header;
  for (auto& [name, group] : templates) library.groups.push_back(std::move(group));
  library.groups.push_back(std::move(cell));
  return library;
}

std::string header_comment(const std::string& command, const std::vector<std::string>& notes,
                           const LibertyGroup& header) {
  std::vector<std::string> lines = {
      "Generated by nesa. Do not edit: rebuild it with the command below.",
      "Command: " + command,
  };
  lines.insert(lines.end(), notes.begin(), notes.end());

  // quote thresholds as the header gives them, rise and fall apart only where they differ
  auto value = [&](const std::string& name) {
    const auto* attribute = header.attribute(name);
    if (!attribute || attribute->values.size() != 1) throw std::runtime_error("library header has no " + name);
    return number(std::stod(attribute->values[0]));
  };
  auto percent = [&](const std::string& stem) {
    std::string rise = value(stem + "_rise"), fall = value(stem + "_fall");
    return rise == fall ? rise + " %" : "rise " + rise + " %, fall " + fall + " %";
  };
  std::string input = percent("input_threshold_pct");
  std::string output = percent("output_threshold_pct");
  std::string lower = percent("slew_lower_threshold_pct");
  std::string upper = percent("slew_upper_threshold_pct");
  std::string derate = value("slew_derate_from_library");

  const std::vector<std::string> definitions = {
      "",
      "Table values are taken from the measurement files that nesa measure writes from its ngspice runs",
      "(build/meas/CORNER/CELL.json). Units, thresholds, slew derate, operating conditions and voltage_map",
      "are read from the PDK's sky130_fd_sc_hd Liberty of the corner.",
      "",
      "Measurement definitions",
      fmt::format("Input edge: a straight ramp whose {} to {} time is the index_1 slew. Every measured edge", lower, upper),
      "follows the opposite edge in the same side state.",
      fmt::format("Delay: from the input crossing {} of VDD to the output crossing {}.", input, output),
      fmt::format("Transition: the output's {} to {} time divided by slew_derate_from_library ({}).", lower, upper, derate),
      "Load: index_2 is the total capacitance on the output net as OpenSTA sums it, which adds every pin's",
      "capacitance on the net, the driver's own included. An output that never floats has no capacitance",
      "written, so its external capacitor Cload is index_2. A three-state output has its capacitance C_Z",
      "written (measured with the driver off), so its Cload is index_2 - C_Z. An own three-state cell",
      "takes its grid source's external loads plus its own C_Z as index_2.",
      "three_state_enable: the output is enabled in the side state and disabled; the disabled output is",
      "then held at the opposite rail by a 100 ohm pull that is released shortly before the enabling edge.",
      "three_state_disable: the output is tied to VDD/2 through an ammeter. The delay runs from the input",
      "threshold to the output current falling to 10 % of its enabled value, at its last fall through",
      "10 % before the next edge. cell_rise is 0 to Z and cell_fall is 1 to Z. The figure does not depend",
      "on the load, and the transitions are a scalar 0.",
      "Pin capacitance: charge into the pin over a full swing divided by VDD, rise and fall, the largest",
      "over the side states. A three-state output's capacitance is measured with the driver off. Outputs",
      "that never float carry no capacitance.",
      "Leakage: power drawn from the supply sources at DC, per input state. cell_leakage_power is the mean.",
      "Internal power: charge drawn from VPWR and VPB over the edge times VDD, less the leakage over the",
      "window and, where the supply charges the load, the load's charge at the end of the window times",
      "VDD. three_state_disable edges give none.",
      "Timing groups: every table of a group takes at every entry the largest value over the side states",
      "the group stands for, delays and transitions each on their own. The group without when stands for",
      "every state of the arc, and its internal power is that of the class with the largest delay. When",
      "an arc has more than one class, a group with when and sdf_cond follows for each.",
      "No normalized_driver_waveform or driver_waveform is written, because the ramp is what nesa",
      "simulates. The kit's wire_load tables and templates are not carried.",
  };
  lines.insert(lines.end(), definitions.begin(), definitions.end());

  std::string comment = "/*\n";
  for (const auto& line : lines) {
    if (line.find("*/") != std::string::npos) throw std::runtime_error("comment line holds '*/': " + line);
    comment += line.empty() ? " *\n" : " * " + line + "\n";
  }
  return comment + " */\n";
}

std::string format_liberty(const LibertyGroup& library, const std::string& comment) {
  std::string out = comment;
  emit(out, library, 0);
  return out;
}

void write_text_file(const std::string& path, const std::string& text) {
  std::filesystem::path target(path);
  if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
  std::string temporary = path + ".tmp" + std::to_string(::getpid());
  {
    std::ofstream out(temporary, std::ios::binary);
    if (!out) throw std::runtime_error("cannot write " + temporary);
    out << text;
    if (!out.flush()) throw std::runtime_error("cannot write " + temporary);
  }
  std::filesystem::rename(temporary, target);
}

}  // namespace nesa
