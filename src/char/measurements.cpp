// Stored measurements as JSON
#include "char/measurements.h"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>

#include <unistd.h>

namespace nesa {

void to_json(nlohmann::json& j, const Table& t) {
  j = nlohmann::json{{"index_1", t.index_1}, {"values", t.values}};
  if (!t.index_2.empty()) j["index_2"] = t.index_2;
}

void from_json(const nlohmann::json& j, Table& t) {
  j.at("index_1").get_to(t.index_1);
  t.index_2 = j.value("index_2", std::vector<double>{});
  j.at("values").get_to(t.values);
  std::size_t columns = t.index_2.empty() ? 1 : t.index_2.size();
  if (t.values.size() != t.index_1.size())
    throw std::runtime_error("table has " + std::to_string(t.values.size()) + " rows for " +
                             std::to_string(t.index_1.size()) + " index_1 points");
  for (const auto& row : t.values)
    if (row.size() != columns)
      throw std::runtime_error("table row has " + std::to_string(row.size()) + " values for " +
                               std::to_string(columns) + " index_2 points");
}

namespace {

nlohmann::json screen_json(const StateScreen& s) {
  return {{"minterm", s.minterm}, {"when_class", s.when_class}, {"delays_ns", s.delays_ns}};
}

nlohmann::json class_json(const ClassMeasurement& c) {
  nlohmann::json tables = nlohmann::json::object();
  for (const auto& [name, table] : c.tables) tables[name] = table;
  return {{"when", c.when}, {"minterms", c.minterms}, {"slowest", c.slowest}, {"tables", tables}};
}

TableSet tables_from(const nlohmann::json& j) {
  TableSet tables;
  for (const auto& [name, table] : j.items()) tables[name] = table.get<Table>();
  return tables;
}

}  // namespace

void to_json(nlohmann::json& j, const CellMeasurement& m) {
  j = nlohmann::json::object();
  j["cell"] = m.cell;
  j["corner"] = m.corner;
  j["netlist"] = m.netlist;
  j["command"] = m.command;
  j["definitions_version"] = m.definitions_version;
  j["runs"] = m.runs;

  j["pins"] = nlohmann::json::array();
  for (const auto& pin : m.pins) {
    nlohmann::json p{{"name", pin.name},
                     {"direction", pin.direction},
                     {"rise_capacitance", pin.rise_capacitance},
                     {"fall_capacitance", pin.fall_capacitance}};
    if (!pin.function.empty()) p["function"] = pin.function;
    if (!pin.three_state.empty()) p["three_state"] = pin.three_state;
    if (!pin.power.empty()) {
      p["power"] = nlohmann::json::object();
      for (const auto& [name, table] : pin.power) p["power"][name] = table;
    }
    j["pins"].push_back(p);
  }

  j["leakage"] = nlohmann::json::array();
  for (const auto& state : m.leakage) j["leakage"].push_back({{"when", state.when}, {"value_nw", state.value_nw}});

  j["arcs"] = nlohmann::json::array();
  for (const auto& arc : m.arcs) {
    nlohmann::json a{{"output", arc.output},
                     {"related_pin", arc.related_pin},
                     {"timing_type", arc.timing_type},
                     {"timing_sense", arc.timing_sense},
                     {"screen", nlohmann::json::array()},
                     {"classes", nlohmann::json::array()}};
    for (const auto& s : arc.screen) a["screen"].push_back(screen_json(s));
    for (const auto& c : arc.classes) a["classes"].push_back(class_json(c));
    j["arcs"].push_back(a);
  }
}

void from_json(const nlohmann::json& j, CellMeasurement& m) {
  j.at("cell").get_to(m.cell);
  j.at("corner").get_to(m.corner);
  j.at("netlist").get_to(m.netlist);
  m.command = j.value("command", "");
  j.at("definitions_version").get_to(m.definitions_version);
  m.runs = j.value("runs", 0);

  for (const auto& p : j.at("pins")) {
    PinMeasurement pin;
    p.at("name").get_to(pin.name);
    p.at("direction").get_to(pin.direction);
    pin.function = p.value("function", "");
    pin.three_state = p.value("three_state", "");
    p.at("rise_capacitance").get_to(pin.rise_capacitance);
    p.at("fall_capacitance").get_to(pin.fall_capacitance);
    if (p.contains("power")) pin.power = tables_from(p.at("power"));
    m.pins.push_back(std::move(pin));
  }

  for (const auto& l : j.at("leakage")) m.leakage.push_back({l.at("when").get<std::string>(), l.at("value_nw").get<double>()});

  for (const auto& a : j.at("arcs")) {
    ArcMeasurement arc;
    a.at("output").get_to(arc.output);
    a.at("related_pin").get_to(arc.related_pin);
    a.at("timing_type").get_to(arc.timing_type);
    a.at("timing_sense").get_to(arc.timing_sense);
    for (const auto& s : a.at("screen")) {
      StateScreen screen;
      s.at("minterm").get_to(screen.minterm);
      s.at("when_class").get_to(screen.when_class);
      s.at("delays_ns").get_to(screen.delays_ns);
      arc.screen.push_back(std::move(screen));
    }
    for (const auto& c : a.at("classes")) {
      ClassMeasurement cls;
      c.at("when").get_to(cls.when);
      c.at("minterms").get_to(cls.minterms);
      c.at("slowest").get_to(cls.slowest);
      cls.tables = tables_from(c.at("tables"));
      arc.classes.push_back(std::move(cls));
    }
    m.arcs.push_back(std::move(arc));
  }
}

CellMeasurement read_measurement(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read measurements " + path);
  try {
    return nlohmann::json::parse(in).get<CellMeasurement>();
  } catch (const std::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
}

void write_measurement(const std::string& path, const CellMeasurement& m) {
  std::filesystem::path target(path);
  if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
  std::string temporary = path + ".tmp" + std::to_string(::getpid());
  {
    std::ofstream out(temporary);
    if (!out) throw std::runtime_error("cannot write " + temporary);
    out << nlohmann::json(m).dump(1) << '\n';
    if (!out) throw std::runtime_error("cannot write " + temporary);
  }
  std::filesystem::rename(temporary, target);
}

}  // namespace nesa
