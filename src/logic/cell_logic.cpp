// Function and three_state of a static CMOS cell
#include "logic/cell_logic.h"

#include <algorithm>

#include <fmt/format.h>

#include "logic/sop.h"
#include "logic/switch_graph.h"
#include "netlist/spice_text.h"

namespace nesa {

const OutputLogic& CellLogic::output(const std::string& name) const {
  for (const OutputLogic& out : outs)
    if (out.name == name) return out;
  throw NetlistError("cell " + cell + " has no output " + name);
}

int CellLogic::input_index(const std::string& name) const {
  auto found = std::find(inputs.begin(), inputs.end(), name);
  return found == inputs.end() ? -1 : static_cast<int>(found - inputs.begin());
}

std::string describe_vector(const std::vector<std::string>& inputs, std::uint32_t vector) {
  std::string text;
  for (std::size_t i = 0; i < inputs.size(); ++i)
    text += fmt::format("{}{}={}", i ? " " : "", inputs[i], (vector >> i) & 1u);
  return text.empty() ? "(no inputs)" : text;
}

namespace {

bool listed(const std::vector<std::string>& list, const std::string& name) {
  return std::any_of(list.begin(), list.end(), [&](const std::string& item) { return equal_nocase(item, name); });
}

// Supply ports by their usual names, or as the options name them
void find_supplies(const Subckt& cell, const DiscoverOptions& options, CellLogic& logic) {
  const std::string where = cell.path + ": " + cell.name;
  auto take = [&](const std::vector<std::string>& named, const std::vector<std::string>& usual, const char* flag,
                  std::vector<std::string>& into) {
    if (named.empty()) {
      for (const std::string& port : cell.ports)
        if (listed(usual, port)) into.push_back(port);
      return;
    }
    for (const std::string& name : named) {
      auto port = std::find_if(cell.ports.begin(), cell.ports.end(),
                               [&](const std::string& p) { return equal_nocase(p, name); });
      if (port == cell.ports.end()) throw NetlistError(where + fmt::format(": {} {} is not a port", flag, name));
      into.push_back(*port);
    }
  };
  take(options.power, {"VPWR", "VDD"}, "--power", logic.power);
  take(options.ground, {"VGND", "VSS"}, "--ground", logic.ground);

  for (const std::string& port : logic.power)
    if (listed(logic.ground, port)) throw NetlistError(where + ": port " + port + " is named both power and ground");
  for (const std::string& port : cell.ports) {
    if (listed(logic.power, port) || listed(logic.ground, port)) continue;
    if (equal_nocase(port, "VPB")) logic.power_wells.push_back(port);
    if (equal_nocase(port, "VNB")) logic.ground_wells.push_back(port);
  }
  if (logic.power.empty()) throw NetlistError(where + ": no power port (VPWR or VDD; name one with --power)");
  if (logic.ground.empty()) throw NetlistError(where + ": no ground port (VGND or VSS; name one with --ground)");
}

}  // namespace

CellLogic discover_logic(const Subckt& cell, const DiscoverOptions& options) {
  const std::string where = cell.path + ": " + cell.name;
  CellLogic logic;
  logic.cell = cell.name;
  find_supplies(cell, options, logic);

  std::vector<std::string> power = logic.power, ground = logic.ground;
  power.insert(power.end(), logic.power_wells.begin(), logic.power_wells.end());
  ground.insert(ground.end(), logic.ground_wells.begin(), logic.ground_wells.end());
  SwitchGraph graph(cell, power, ground);
  const auto& devices = cell.devices;

  // every port, wells included, must reach a device
  for (const std::string& port : cell.ports)
    if (!graph.touched(graph.net(port))) throw NetlistError(where + ": port " + port + " is touched by no device");

  // inputs touch only gates, outputs lie on a channel
  for (const std::string& port : cell.ports) {
    int net = graph.net(port);
    if (graph.is_supply(net)) continue;
    bool gate = graph.drives_gate(net), channel = graph.on_channel(net);
    if (gate && channel)
      throw NetlistError(where + ": port " + port + " is both an input and an output: it drives the gate of " +
                         devices[graph.first_gate_device(net)].name + " and lies on the channel of " +
                         devices[graph.first_channel_device(net)].name);
    if (!gate && !channel) throw NetlistError(where + ": port " + port + " reaches no gate and no channel");
    (gate ? logic.inputs : logic.outputs).push_back(port);
  }
  if (logic.inputs.size() > 16)
    throw NetlistError(where + fmt::format(": {} inputs; discovery enumerates at most 16", logic.inputs.size()));
  if (logic.outputs.empty()) throw NetlistError(where + ": no output port (no signal port lies on a channel)");

  // every gate needs a driver
  std::vector<char> is_input(graph.nets().size(), 0);
  for (const std::string& input : logic.inputs) is_input[graph.net(input)] = 1;
  for (std::size_t d = 0; d < devices.size(); ++d) {
    int gate = graph.terminals()[d].gate;
    if (graph.is_supply(gate) || is_input[gate] || graph.component_of(gate) >= 0) continue;
    throw NetlistError(where + ": floating gate: net " + graph.nets()[gate] + " at the gate of " + devices[d].name +
                       " (line " + std::to_string(devices[d].line) + ") is neither an input nor driven by any channel");
  }
  graph.levelise();

  // levels and strength count on outputs and gate-driving nets only
  const std::size_t net_count = graph.nets().size();
  std::vector<char> judged(net_count, 0);
  for (std::size_t n = 0; n < net_count; ++n)
    judged[n] = graph.component_of(static_cast<int>(n)) >= 0 && graph.drives_gate(static_cast<int>(n));
  for (const std::string& output : logic.outputs) judged[graph.net(output)] = 1;

  // evaluate every vector stage by stage
  const std::uint32_t vectors = 1u << logic.inputs.size();
  logic.nets = graph.nets();
  logic.net_levels.assign(vectors, {});
  std::vector<std::uint8_t> strong(net_count, 0);
  for (std::uint32_t vector = 0; vector < vectors; ++vector) {
    std::vector<Level>& levels = logic.net_levels[vector];
    levels.assign(net_count, Level::Z);
    for (std::size_t n = 0; n < net_count; ++n) {
      if (graph.is_power(static_cast<int>(n))) levels[n] = Level::One;
      if (graph.is_ground(static_cast<int>(n))) levels[n] = Level::Zero;
    }
    for (std::size_t i = 0; i < logic.inputs.size(); ++i)
      levels[graph.net(logic.inputs[i])] = ((vector >> i) & 1u) ? Level::One : Level::Zero;

    for (std::size_t c = 0; c < graph.components().size(); ++c) {
      const Component& component = graph.components()[c];
      for (int gate : component.gate_nets) {
        if (levels[gate] != Level::Z) continue;
        int device = -1;
        for (int d : component.devices)
          if (graph.terminals()[d].gate == gate && device < 0) device = d;
        throw NetlistError(where + ": unresolvable enable: net " + graph.nets()[gate] + " drives the gate of " +
                           devices[device].name + " and is Z for vector " + describe_vector(logic.inputs, vector));
      }

      int fight = graph.evaluate(static_cast<int>(c), levels, strong);
      if (fight >= 0)
        throw NetlistError(where + ": fight on net " + graph.nets()[fight] + " for vector " +
                           describe_vector(logic.inputs, vector) + ": it conducts to both power and ground");

      if (options.allow_weak) continue;
      for (int n : component.nets) {
        if (!judged[n] || levels[n] == Level::Z || strong[n]) continue;
        bool one = levels[n] == Level::One;
        throw NetlistError(where + ": weak level on net " + graph.nets()[n] + " for vector " +
                           describe_vector(logic.inputs, vector) + fmt::format(
                               ": its {} arrives only through {} with no complementary device beside it "
                               "(--allow-weak accepts this)",
                               one ? 1 : 0, one ? "an NMOS" : "a PMOS"));
      }
    }

    // a device straight across the rails
    for (int d : graph.rail_devices()) {
      const Terminals& t = graph.terminals()[d];
      bool across = graph.is_power(t.drain) != graph.is_power(t.source);
      if (across && graph.conducts(d, levels))
        throw NetlistError(where + ": fight through " + devices[d].name + " for vector " +
                           describe_vector(logic.inputs, vector) + ": it joins power and ground");
    }
  }

  // output tables and expressions
  for (const std::string& output : logic.outputs) {
    int net = graph.net(output);
    OutputLogic out;
    out.name = output;
    out.table.resize(vectors);
    std::vector<bool> on(vectors), z(vectors), none(vectors, false);
    for (std::uint32_t vector = 0; vector < vectors; ++vector) {
      Level level = logic.net_levels[vector][net];
      out.table[vector] = level;
      on[vector] = level == Level::One;
      z[vector] = level == Level::Z;
    }
    if (std::all_of(z.begin(), z.end(), [](bool b) { return b; }))
      throw NetlistError(where + ": unresolvable enable: output " + output +
                         " is Z for every input vector (if it is a supply, name it with --power or --ground)");

    try {
      out.function = minimal_expression(logic.inputs, on, z, false, "function of " + output);
      if (std::any_of(z.begin(), z.end(), [](bool b) { return b; }))
        out.three_state = minimal_expression(logic.inputs, z, none, false, "three_state of " + output);
    } catch (const std::runtime_error& error) {
      throw NetlistError(where + ": " + error.what());
    }
    logic.outs.push_back(out);
  }
  return logic;
}

}  // namespace nesa
