// Timing arcs, their sensitising states and when classes
#include "arcs/arcs.h"

#include <algorithm>
#include <map>
#include <stdexcept>

#include "arcs/stacks.h"
#include "logic/sop.h"
#include "logic/switch_graph.h"

namespace nesa {

const char* liberty_name(TimingType type) {
  switch (type) {
    case TimingType::Combinational: return "combinational";
    case TimingType::ThreeStateEnable: return "three_state_enable";
    case TimingType::ThreeStateDisable: return "three_state_disable";
  }
  return "";
}

const char* liberty_name(TimingSense sense) {
  return sense == TimingSense::PositiveUnate ? "positive_unate" : "negative_unate";
}

namespace {

// The level a three-state arc drives on its enabled side
Level driven_level(const ArcState& state) { return state.y_low == Level::Z ? state.y_high : state.y_low; }

}  // namespace

bool Arc::has_rise() const {
  if (type == TimingType::Combinational) return !states.empty();
  Level wanted = type == TimingType::ThreeStateEnable ? Level::One : Level::Zero;
  return std::any_of(states.begin(), states.end(), [&](const ArcState& s) { return driven_level(s) == wanted; });
}

bool Arc::has_fall() const {
  if (type == TimingType::Combinational) return !states.empty();
  Level wanted = type == TimingType::ThreeStateEnable ? Level::Zero : Level::One;
  return std::any_of(states.begin(), states.end(), [&](const ArcState& s) { return driven_level(s) == wanted; });
}

bool Arc::input_rises_for(bool output_rise) const {
  bool positive = sense == TimingSense::PositiveUnate;
  if (type == TimingType::Combinational) return positive == output_rise;
  return positive;
}

std::string when_of_states(const Arc& arc, const std::vector<std::string>& inputs, const std::vector<int>& states) {
  std::vector<std::string> side;
  int related = -1;
  for (std::size_t i = 0; i < inputs.size(); ++i) {
    if (inputs[i] == arc.related_pin) related = static_cast<int>(i);
    else side.push_back(inputs[i]);
  }
  if (related < 0) throw std::runtime_error("when of " + arc.related_pin + ": it is no input");
  if (states.empty()) throw std::runtime_error("when of " + arc.related_pin + ": no states");

  // pack each state's side inputs, then cover them exactly
  const std::size_t side_states = std::size_t{1} << side.size();
  std::vector<bool> on(side_states, false), none(side_states, false);
  for (int s : states) {
    std::uint32_t vector = arc.states.at(static_cast<std::size_t>(s)).vector, packed = 0;
    for (int i = 0, j = 0; i < static_cast<int>(inputs.size()); ++i) {
      if (i == related) continue;
      if ((vector >> i) & 1u) packed |= 1u << j;
      ++j;
    }
    on[packed] = true;
  }
  if (std::all_of(on.begin(), on.end(), [](bool b) { return b; })) return "";
  return minimal_expression(side, on, none, true, "when of " + arc.output + " from " + arc.related_pin);
}

std::vector<Arc> find_arcs(const Subckt& cell, const CellLogic& logic) {
  std::vector<std::string> power = logic.power, ground = logic.ground;
  power.insert(power.end(), logic.power_wells.begin(), logic.power_wells.end());
  ground.insert(ground.end(), logic.ground_wells.begin(), logic.ground_wells.end());
  SwitchGraph graph(cell, power, ground);
  if (graph.nets() != logic.nets)
    throw NetlistError(cell.path + ": " + cell.name + ": the cell logic was discovered from another netlist");

  const int inputs = static_cast<int>(logic.inputs.size());
  const std::uint32_t vectors = 1u << inputs;
  const auto& levels = logic.net_levels;
  std::vector<Arc> arcs;

  for (const OutputLogic& out : logic.outs) {
    const int y = graph.net(out.name);
    for (int x = 0; x < inputs; ++x) {
      const std::uint32_t bit = 1u << x;

      // side inputs in port order
      std::vector<std::string> side;
      for (int i = 0; i < inputs; ++i)
        if (i != x) side.push_back(logic.inputs[i]);
      auto side_vector = [&](std::uint32_t vector) {
        std::uint32_t packed = 0;
        for (int i = 0, j = 0; i < inputs; ++i) {
          if (i == x) continue;
          if ((vector >> i) & 1u) packed |= 1u << j;
          ++j;
        }
        return packed;
      };

      // arcs of this pin pair, keyed by type and sense
      std::map<std::pair<TimingType, TimingSense>, Arc> found;
      auto arc_of = [&](TimingType type, TimingSense sense) -> Arc& {
        Arc& arc = found[{type, sense}];
        arc.output = out.name;
        arc.related_pin = logic.inputs[x];
        arc.type = type;
        arc.sense = sense;
        return arc;
      };
      auto stacks = [&](std::uint32_t conducting, std::uint32_t before, std::uint32_t after, bool toward_power) {
        return conducting_stacks(graph, y, levels[conducting], levels[before], levels[after], toward_power);
      };

      for (std::uint32_t low = 0; low < vectors; ++low) {
        if (low & bit) continue;
        const std::uint32_t high = low | bit;
        ArcState state;
        state.vector = low;
        state.y_low = out.table[low];
        state.y_high = out.table[high];
        if (state.y_low == state.y_high) continue;
        Cube literal{side_vector(low), (1u << side.size()) - 1};
        state.minterm = side.empty() ? "" : format_sop({literal}, side, true);

        // output switches between levels
        if (state.y_low != Level::Z && state.y_high != Level::Z) {
          std::uint32_t at_one = state.y_high == Level::One ? high : low;
          std::uint32_t at_zero = at_one == high ? low : high;
          state.rise_stacks = stacks(at_one, at_zero, at_one, true);
          state.fall_stacks = stacks(at_zero, at_one, at_zero, false);
          TimingSense sense = state.y_high == Level::One ? TimingSense::PositiveUnate : TimingSense::NegativeUnate;
          arc_of(TimingType::Combinational, sense).states.push_back(state);
          continue;
        }

        // one edge of the pin enables and the other disables
        bool enabled_high = state.y_low == Level::Z;
        std::uint32_t enabled = enabled_high ? high : low;
        std::uint32_t disabled = enabled_high ? low : high;
        Level driven = driven_level(state);
        bool one = driven == Level::One;

        ArcState enable = state;
        if (one)
          enable.rise_stacks = stacks(enabled, disabled, enabled, true);
        else
          enable.fall_stacks = stacks(enabled, disabled, enabled, false);
        TimingSense enable_sense = enabled_high ? TimingSense::PositiveUnate : TimingSense::NegativeUnate;
        arc_of(TimingType::ThreeStateEnable, enable_sense).states.push_back(enable);

        // a disable lists the path that drove the output before the edge: 0->Z (cell_rise) the pull-down,
        // 1->Z (cell_fall) the pull-up
        ArcState disable = state;
        if (one)
          disable.fall_stacks = stacks(enabled, enabled, disabled, true);
        else
          disable.rise_stacks = stacks(enabled, enabled, disabled, false);
        TimingSense disable_sense = enabled_high ? TimingSense::NegativeUnate : TimingSense::PositiveUnate;
        arc_of(TimingType::ThreeStateDisable, disable_sense).states.push_back(disable);
      }

      // when classes by stack signature, in order of first state
      for (auto& [key, arc] : found) {
        std::map<std::string, int> class_of;
        for (std::size_t s = 0; s < arc.states.size(); ++s) {
          ArcState& state = arc.states[s];
          if (state.rise_stacks.empty() && state.fall_stacks.empty())
            throw NetlistError(cell.path + ": " + cell.name + ": no conducting stack from " + out.name + " for " +
                               arc.related_pin + " with " + describe_vector(logic.inputs, state.vector));
          std::string signature = stack_signature(state.rise_stacks, state.fall_stacks);
          auto known = class_of.find(signature);
          if (known == class_of.end()) {
            known = class_of.emplace(signature, static_cast<int>(arc.classes.size())).first;
            arc.classes.push_back({"", {}, signature});
          }
          state.when_class = known->second;
          arc.classes[known->second].states.push_back(static_cast<int>(s));
        }

        // exact when over the side inputs; a class holding every side state needs none
        for (WhenClass& when : arc.classes) when.when = when_of_states(arc, logic.inputs, when.states);
      }

      // combinational, enable, disable; positive before negative
      for (TimingType type : {TimingType::Combinational, TimingType::ThreeStateEnable, TimingType::ThreeStateDisable})
        for (TimingSense sense : {TimingSense::PositiveUnate, TimingSense::NegativeUnate}) {
          auto arc = found.find({type, sense});
          if (arc != found.end()) arcs.push_back(std::move(arc->second));
        }
    }
  }
  return arcs;
}

}  // namespace nesa
