// Conducting series stacks
#include "arcs/stacks.h"

#include <algorithm>
#include <functional>

#include <fmt/format.h>

namespace nesa {

bool stack_before(const Stack& a, const Stack& b) {
  if (a.depth() != b.depth()) return a.depth() < b.depth();
  return a.devices < b.devices;
}

std::vector<Stack> conducting_stacks(const SwitchGraph& graph, int output, const std::vector<Level>& conducting,
                                     const std::vector<Level>& before, const std::vector<Level>& after,
                                     bool toward_power) {
  const Subckt& cell = graph.cell();
  int component = graph.component_of(output);
  if (component < 0) throw NetlistError(cell.path + ": net " + graph.nets()[output] + " lies on no channel");

  // devices that conduct, and devices whose gate switches
  std::vector<char> on(cell.devices.size(), 0), switching(cell.devices.size(), 0);
  for (int d : graph.components()[component].devices) {
    int gate = graph.terminals()[d].gate;
    on[d] = graph.conducts(d, conducting);
    switching[d] = before[gate] != after[gate];
  }

  // depth-first over simple paths that stop at the first rail
  std::vector<Stack> stacks;
  std::vector<char> visited(graph.nets().size(), 0);
  std::vector<int> path;
  std::function<void(int, bool)> walk = [&](int net, bool switched) {
    visited[net] = 1;
    for (int d : graph.channel_devices(net)) {
      if (!on[d]) continue;
      const Terminals& t = graph.terminals()[d];
      int other = t.drain == net ? t.source : t.drain;
      bool now_switched = switched || switching[d];
      if (graph.is_supply(other)) {
        bool target = toward_power ? graph.is_power(other) : graph.is_ground(other);
        if (!target || !now_switched) continue;
        Stack stack;
        for (int p : path) stack.devices.push_back(cell.devices[p].name);
        stack.devices.push_back(cell.devices[d].name);
        stacks.push_back(stack);
        if (stacks.size() > stack_path_limit)
          throw NetlistError(cell.path + fmt::format(": more than {} conducting paths from {}", stack_path_limit,
                                                     graph.nets()[output]));
        continue;
      }
      if (visited[other]) continue;
      path.push_back(d);
      walk(other, now_switched);
      path.pop_back();
    }
    visited[net] = 0;
  };
  walk(output, false);

  std::sort(stacks.begin(), stacks.end(), stack_before);
  return stacks;
}

std::string stack_signature(const std::vector<Stack>& rise, const std::vector<Stack>& fall) {
  auto join = [](const std::vector<Stack>& stacks) {
    std::string text;
    for (const Stack& stack : stacks) {
      if (!text.empty()) text += ",";
      for (const std::string& device : stack.devices) text += " " + device;
    }
    return text.empty() ? std::string(" -") : text;
  };
  return "rise" + join(rise) + " / fall" + join(fall);
}

DepthRange depth_range(const Arc& arc) {
  DepthRange range;
  for (const ArcState& state : arc.states)
    for (const std::vector<Stack>* stacks : {&state.rise_stacks, &state.fall_stacks}) {
      if (stacks->empty()) continue;
      int depth = stacks->front().depth();
      range.least = range.least == 0 ? depth : std::min(range.least, depth);
      range.greatest = std::max(range.greatest, depth);
    }
  return range;
}

}  // namespace nesa
