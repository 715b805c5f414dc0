// Library header from the kit
#include "liberty/header.h"

#include <cmath>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

namespace nesa {

namespace {

double number(const LibertyAttribute& attribute, std::size_t at, const std::string& origin) {
  const std::string& text = attribute.values.at(at);
  auto value = liberty_number(text);
  if (!value)
    throw std::runtime_error(fmt::format("{}:{}: {} is not a number ({})", origin, attribute.line, attribute.name, text));
  return *value;
}

const LibertyAttribute& required(const LibertyGroup& group, const std::string& name, const std::string& origin) {
  const auto* attribute = group.attribute(name);
  if (!attribute) throw std::runtime_error(fmt::format("{}: the library header has no {}", origin, name));
  return *attribute;
}

// Measurements are in ns, pF and V; another unit in the kit would need a conversion nesa does not make
void check_unit(const LibertyGroup& kit, const std::string& name, const std::vector<std::string>& expected,
                const std::string& origin) {
  const auto& attribute = required(kit, name, origin);
  bool same = attribute.values.size() == expected.size();
  for (std::size_t i = 0; same && i < expected.size(); ++i) {
    const std::string& value = attribute.values[i];
    same = value == expected[i];
    if (!same && i == 0 && expected.size() == 2) {
      try {
        same = std::stod(value) == std::stod(expected[i]);
      } catch (const std::exception&) {
        same = false;
      }
    }
  }
  if (!same)
    throw std::runtime_error(fmt::format("{}:{}: {} is {}, but measurements are stored in {}", origin, attribute.line,
                                         name, fmt::join(attribute.values, ", "), fmt::join(expected, ", ")));
}

void check_close(double kit, double corner, const std::string& what, const std::string& origin) {
  if (std::fabs(kit - corner) > 1e-9 * std::max(1.0, std::fabs(corner)))
    throw std::runtime_error(fmt::format("{}: {} is {}, the corner has {}", origin, what, kit, corner));
}

}  // namespace

const std::vector<std::string>& header_attribute_names() {
  static const std::vector<std::string> names = {
      "technology",
      "delay_model",
      "time_unit",
      "voltage_unit",
      "current_unit",
      "leakage_power_unit",
      "pulling_resistance_unit",
      "capacitive_load_unit",
      "default_cell_leakage_power",
      "default_fanout_load",
      "default_inout_pin_cap",
      "default_input_pin_cap",
      "default_output_pin_cap",
      "default_max_transition",
      "default_leakage_power_density",
      "default_operating_conditions",
      "input_threshold_pct_fall",
      "input_threshold_pct_rise",
      "output_threshold_pct_fall",
      "output_threshold_pct_rise",
      "slew_derate_from_library",
      "slew_lower_threshold_pct_fall",
      "slew_lower_threshold_pct_rise",
      "slew_upper_threshold_pct_fall",
      "slew_upper_threshold_pct_rise",
      "nom_process",
      "nom_temperature",
      "nom_voltage",
  };
  return names;
}

std::string library_name(const std::string& corner) { return "nesa__" + corner; }

LibertyGroup kit_header(const std::string& kit_liberty, const Corner& corner) {
  LibertyGroup kit = read_liberty_header(kit_liberty);

  LibertyGroup header;
  header.type = "library";
  header.args = {library_name(corner.name)};

  // copy the carried attributes
  for (const auto& name : header_attribute_names()) header.attributes.push_back(required(kit, name, kit_liberty));
  for (const auto& attribute : kit.attributes)
    if (attribute.name == "voltage_map") {
      if (attribute.values.size() != 2)
        throw std::runtime_error(fmt::format("{}:{}: voltage_map needs a name and a voltage", kit_liberty, attribute.line));
      number(attribute, 1, kit_liberty);
      header.attributes.push_back(attribute);
    }

  // check units of the stored measurements
  check_unit(kit, "time_unit", {"1ns"}, kit_liberty);
  check_unit(kit, "voltage_unit", {"1V"}, kit_liberty);
  check_unit(kit, "capacitive_load_unit", {"1", "pf"}, kit_liberty);
  leakage_unit_nw(kit);

  // check that the kit file is the corner's
  const auto& condition_name = required(kit, "default_operating_conditions", kit_liberty).values.at(0);
  const LibertyGroup* conditions = kit.child("operating_conditions", condition_name);
  if (!conditions)
    throw std::runtime_error(fmt::format("{}: no operating_conditions ({}) for default_operating_conditions", kit_liberty,
                                         condition_name));
  check_close(number(required(*conditions, "voltage", kit_liberty), 0, kit_liberty), corner.vdd,
              "operating_conditions voltage", kit_liberty);
  check_close(number(required(*conditions, "temperature", kit_liberty), 0, kit_liberty), corner.temp,
              "operating_conditions temperature", kit_liberty);
  check_close(number(required(kit, "nom_voltage", kit_liberty), 0, kit_liberty), corner.vdd, "nom_voltage", kit_liberty);
  check_close(number(required(kit, "nom_temperature", kit_liberty), 0, kit_liberty), corner.temp, "nom_temperature",
              kit_liberty);
  header.groups.push_back(*conditions);

  // check the supplies the cells name
  std::map<std::string, double> supplies;
  for (const auto& attribute : header.attributes)
    if (attribute.name == "voltage_map") supplies[attribute.values[0]] = number(attribute, 1, kit_liberty);
  for (const char* pin : {"VGND", "VNB", "VPB", "VPWR"})
    if (!supplies.count(pin)) throw std::runtime_error(fmt::format("{}: no voltage_map for {}", kit_liberty, pin));
  check_close(supplies["VPWR"], corner.vdd, "voltage_map VPWR", kit_liberty);
  check_close(supplies["VGND"], 0.0, "voltage_map VGND", kit_liberty);
  return header;
}

LibertyGroup kit_header(const Corner& corner) { return kit_header(corner.kit_liberty, corner); }

double leakage_unit_nw(const LibertyGroup& header) {
  const auto* attribute = header.attribute("leakage_power_unit");
  if (!attribute || attribute->values.size() != 1) throw std::runtime_error("library header has no leakage_power_unit");
  static const std::map<std::string, double> units = {{"1mW", 1e6}, {"100uW", 1e5}, {"10uW", 1e4}, {"1uW", 1e3},
                                                      {"100nW", 1e2}, {"10nW", 10}, {"1nW", 1}, {"100pW", 0.1},
                                                      {"10pW", 0.01}, {"1pW", 1e-3}};
  auto found = units.find(attribute->values[0]);
  if (found == units.end())
    throw std::runtime_error(fmt::format("leakage_power_unit {} is not a Liberty power unit", attribute->values[0]));
  return found->second;
}

}  // namespace nesa
