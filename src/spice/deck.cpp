// Deck templates and alter commands
#include "spice/deck.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

namespace nesa {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string number(double value) { return fmt::format("{:.10g}", value); }

std::string join(const std::vector<std::string>& items, const char* separator) {
  std::string text;
  for (const auto& item : items) {
    if (!text.empty()) text += separator;
    text += item;
  }
  return text;
}

// Check that every port has one role
void check_roles(const DeckCell& cell) {
  std::map<std::string, int> roles;
  for (const auto* group : {&cell.inputs, &cell.outputs, &cell.power, &cell.ground})
    for (const auto& port : *group) ++roles[port];
  for (const auto& port : cell.ports) {
    auto found = roles.find(port);
    if (found == roles.end()) throw std::runtime_error(fmt::format("{}: port {} has no role in the deck", cell.subckt, port));
    if (found->second > 1) throw std::runtime_error(fmt::format("{}: port {} has more than one role", cell.subckt, port));
  }
  if (roles.size() != cell.ports.size())
    throw std::runtime_error(fmt::format("{}: the deck names a pin the .subckt does not have", cell.subckt));
}

}  // namespace

const char* deck_kind_name(DeckKind kind) {
  switch (kind) {
    case DeckKind::Arc: return "arc";
    case DeckKind::Capacitance: return "capacitance";
    case DeckKind::Leakage: return "leakage";
    case DeckKind::Enable: return "enable";
    case DeckKind::Disable: return "disable";
  }
  return "unknown";
}

DeckKind deck_kind_named(const std::string& name) {
  for (DeckKind kind : {DeckKind::Arc, DeckKind::Capacitance, DeckKind::Leakage, DeckKind::Enable, DeckKind::Disable})
    if (name == deck_kind_name(kind)) return kind;
  throw std::runtime_error("unknown deck kind " + name);
}

std::string template_path(DeckKind kind) {
  return std::string(NESA_SOURCE_DIR) + "/decks/" + deck_kind_name(kind) + ".sp";
}

std::string read_template(DeckKind kind) {
  std::string path = template_path(kind);
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read deck template " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& origin) {
  std::string filled;
  std::set<std::string> used;
  int line = 1;
  for (std::size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (c == '\n') ++line;
    if (c == '}') throw std::runtime_error(fmt::format("{}:{}: '}}' without '{{'", origin, line));
    if (c != '{') {
      filled += c;
      continue;
    }
    std::size_t end = text.find('}', i);
    std::size_t newline = text.find('\n', i);
    if (end == std::string::npos || (newline != std::string::npos && newline < end))
      throw std::runtime_error(fmt::format("{}:{}: '{{' without '}}'", origin, line));
    std::string name = text.substr(i + 1, end - i - 1);
    auto value = values.find(name);
    if (value == values.end()) throw std::runtime_error(fmt::format("{}:{}: unknown placeholder {{{}}}", origin, line, name));
    filled += value->second;
    used.insert(name);
    i = end;
  }
  for (const auto& [name, value] : values)
    if (!used.count(name)) throw std::runtime_error(fmt::format("{}: no placeholder {{{}}}", origin, name));
  return filled;
}

std::string source_name(const std::string& pin) { return "vin_" + lower(pin); }
std::string supply_name(const std::string& port) { return "vsup_" + lower(port); }
std::string load_name(const std::string& pin) { return "cload_" + lower(pin); }
std::string tie_name(const std::string& pin) { return "vtie_" + lower(pin); }
std::string pull_up_name(const std::string& pin) { return "vpullup_" + lower(pin); }
std::string pull_down_name(const std::string& pin) { return "vpulldown_" + lower(pin); }

namespace {

const Pwl& output_pwl(const std::map<std::string, Pwl>& waves, const std::string& pin, const char* what,
                      const std::string& cell) {
  auto found = waves.find(pin);
  if (found == waves.end()) throw std::runtime_error(fmt::format("{}: no {} on output {}", cell, what, pin));
  return found->second;
}

// Control nodes of the pulls are named after the sources that drive them
std::string control_node(const std::string& source) { return source.substr(1); }

}  // namespace

std::string pwl_text(const Pwl& points) {
  if (points.empty()) throw std::runtime_error("empty PWL");
  std::vector<std::string> items;
  double previous = -1;
  for (const auto& [time, volts] : points) {
    if (!(time > previous)) throw std::runtime_error(fmt::format("PWL time {} does not follow {}", number(time), number(previous)));
    previous = time;
    items.push_back(number(time));
    items.push_back(number(volts));
  }
  return join(items, " ");
}

std::vector<std::string> build_deck(DeckKind kind, const std::string& template_text, const DeckCell& cell,
                                    const Corner& corner, const std::vector<std::string>& model_lines,
                                    const Stimulus& stimulus) {
  check_roles(cell);
  if (cell.netlist.empty() || cell.netlist.front() != '/')
    throw std::runtime_error(fmt::format("{}: netlist path '{}' is not absolute", cell.subckt, cell.netlist));
  if (model_lines.empty()) throw std::runtime_error(fmt::format("no model lines for corner {}", corner.name));

  std::vector<std::string> supplies;
  for (const auto& port : cell.power) supplies.push_back(fmt::format("{} {} 0 {}", supply_name(port), port, number(corner.vdd)));
  for (const auto& port : cell.ground) supplies.push_back(fmt::format("{} {} 0 0", supply_name(port), port));

  std::vector<std::string> sources;
  for (const auto& pin : cell.inputs) {
    if (kind == DeckKind::Leakage) {
      auto level = stimulus.dc.find(pin);
      if (level == stimulus.dc.end()) throw std::runtime_error(fmt::format("{}: no DC level for input {}", cell.subckt, pin));
      sources.push_back(fmt::format("{} {} 0 DC {}", source_name(pin), pin, number(level->second)));
    } else {
      auto wave = stimulus.pwl.find(pin);
      if (wave == stimulus.pwl.end()) throw std::runtime_error(fmt::format("{}: no PWL for input {}", cell.subckt, pin));
      sources.push_back(fmt::format("{} {} 0 PWL({})", source_name(pin), pin, pwl_text(wave->second)));
    }
  }

  std::map<std::string, std::string> values{
      {"cell", cell.subckt},
      {"corner", corner.name},
      {"models", join(model_lines, "\n")},
      {"netlist", cell.netlist},
      {"temp", number(corner.temp)},
      {"supplies", join(supplies, "\n")},
      {"sources", join(sources, "\n")},
      {"instance", fmt::format("xdut {} {}", join(cell.ports, " "), cell.subckt)},
  };
  if (kind == DeckKind::Disable) {
    std::vector<std::string> ties;
    for (const auto& pin : cell.outputs)
      ties.push_back(fmt::format("{} {} 0 PWL({})", tie_name(pin), pin, pwl_text(output_pwl(stimulus.tie, pin, "tie", cell.subckt))));
    values["ties"] = join(ties, "\n");
  } else if (kind != DeckKind::Leakage) {
    std::vector<std::string> loads;
    for (const auto& pin : cell.outputs) {
      auto load = stimulus.load.find(pin);
      if (load == stimulus.load.end()) throw std::runtime_error(fmt::format("{}: no load on output {}", cell.subckt, pin));
      loads.push_back(fmt::format("{} {} 0 {}", load_name(pin), pin, number(load->second)));
    }
    values["loads"] = join(loads, "\n");
  }

  // pull each output to a rail through pull_ohms while a control is at 1, and draw nothing at 0
  if (kind == DeckKind::Enable) {
    std::vector<std::string> pulls;
    for (const auto& pin : cell.outputs) {
      std::string up = pull_up_name(pin), down = pull_down_name(pin), node = lower(pin);
      pulls.push_back(fmt::format("{} {} 0 PWL({})", up, control_node(up), pwl_text(output_pwl(stimulus.pull_up, pin, "pull-up control", cell.subckt))));
      pulls.push_back(fmt::format("{} {} 0 PWL({})", down, control_node(down),
                                  pwl_text(output_pwl(stimulus.pull_down, pin, "pull-down control", cell.subckt))));
      pulls.push_back(fmt::format("bpull_{} {} 0 I = (v({}) * (v({}) - {}) + v({}) * v({})) / {}", node, pin, control_node(up), node,
                                  number(corner.vdd), control_node(down), node, number(pull_ohms)));
    }
    values["pulls"] = join(pulls, "\n");
  }

  std::string origin = std::string("decks/") + deck_kind_name(kind) + ".sp";
  std::vector<std::string> lines;
  std::istringstream filled(fill_template(template_text, values, origin));
  for (std::string line; std::getline(filled, line);) lines.push_back(line);
  while (!lines.empty() && lines.back().empty()) lines.pop_back();
  if (lines.empty() || lower(lines.back()) != ".end") throw std::runtime_error(origin + ": the deck does not end with .end");
  return lines;
}

std::vector<std::string> alter_commands(DeckKind kind, const DeckCell& cell, const Stimulus& stimulus) {
  std::vector<std::string> commands;
  for (const auto& pin : cell.inputs) {
    if (kind == DeckKind::Leakage) {
      auto level = stimulus.dc.find(pin);
      if (level == stimulus.dc.end()) throw std::runtime_error(fmt::format("{}: no DC level for input {}", cell.subckt, pin));
      commands.push_back(fmt::format("alter {} dc = {}", source_name(pin), number(level->second)));
    } else {
      auto wave = stimulus.pwl.find(pin);
      if (wave == stimulus.pwl.end()) throw std::runtime_error(fmt::format("{}: no PWL for input {}", cell.subckt, pin));
      commands.push_back(fmt::format("alter @{}[pwl] = [ {} ]", source_name(pin), pwl_text(wave->second)));
    }
  }
  if (kind == DeckKind::Disable)
    for (const auto& pin : cell.outputs)
      commands.push_back(fmt::format("alter @{}[pwl] = [ {} ]", tie_name(pin), pwl_text(output_pwl(stimulus.tie, pin, "tie", cell.subckt))));
  else if (kind != DeckKind::Leakage)
    for (const auto& pin : cell.outputs) {
      auto load = stimulus.load.find(pin);
      if (load == stimulus.load.end()) throw std::runtime_error(fmt::format("{}: no load on output {}", cell.subckt, pin));
      commands.push_back(fmt::format("alter {} = {}", load_name(pin), number(load->second)));
    }
  if (kind == DeckKind::Enable)
    for (const auto& pin : cell.outputs) {
      commands.push_back(fmt::format("alter @{}[pwl] = [ {} ]", pull_up_name(pin), pwl_text(output_pwl(stimulus.pull_up, pin, "pull-up control", cell.subckt))));
      commands.push_back(fmt::format("alter @{}[pwl] = [ {} ]", pull_down_name(pin),
                                     pwl_text(output_pwl(stimulus.pull_down, pin, "pull-down control", cell.subckt))));
    }
  return commands;
}

}  // namespace nesa
