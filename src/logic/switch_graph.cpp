// Switch-level graph of a cell
#include "logic/switch_graph.h"

#include <algorithm>
#include <climits>
#include <map>
#include <numeric>
#include <set>

namespace nesa {

namespace {

int find_root(std::vector<int>& parent, int x) {
  while (parent[x] != x) x = parent[x] = parent[parent[x]];
  return x;
}

// Kahn's order over nodes joined by (from, to) edges; false when some node is left on a cycle
bool acyclic(const std::vector<int>& nodes, const std::set<std::pair<int, int>>& edges) {
  std::map<int, int> incoming;
  for (int node : nodes) incoming[node] = 0;
  for (const auto& [from, to] : edges) {
    if (from == to) return false;
    ++incoming[to];
  }
  std::vector<int> ready;
  for (const auto& [node, count] : incoming)
    if (count == 0) ready.push_back(node);
  std::size_t done = 0;
  while (!ready.empty()) {
    int node = ready.back();
    ready.pop_back();
    ++done;
    for (auto edge = edges.lower_bound({node, INT_MIN}); edge != edges.end() && edge->first == node; ++edge)
      if (--incoming[edge->second] == 0) ready.push_back(edge->second);
  }
  return done == incoming.size();
}

}  // namespace

SwitchGraph::SwitchGraph(const Subckt& cell, const std::vector<std::string>& power,
                         const std::vector<std::string>& ground)
    : cell_(cell) {
  // number the nets, ports first
  auto add_net = [&](const std::string& name) {
    int index = net(name);
    if (index >= 0) return index;
    nets_.push_back(name);
    return static_cast<int>(nets_.size()) - 1;
  };
  for (const std::string& port : cell.ports) add_net(port);
  for (const Device& device : cell.devices) {
    terminals_.push_back({add_net(device.drain), add_net(device.gate), add_net(device.source)});
    add_net(device.bulk);
  }

  const std::size_t count = nets_.size();
  role_.assign(count, 0);
  for (const std::string& name : power) {
    int index = net(name);
    if (index < 0) throw NetlistError(cell.path + ": " + cell.name + " has no power net " + name);
    role_[index] = 1;
  }
  for (const std::string& name : ground) {
    int index = net(name);
    if (index < 0) throw NetlistError(cell.path + ": " + cell.name + " has no ground net " + name);
    if (role_[index] == 1) throw NetlistError(cell.path + ": " + name + " is named both power and ground");
    role_[index] = 2;
  }

  on_channel_.assign(count, 0);
  drives_gate_.assign(count, 0);
  touched_.assign(count, 0);
  channel_devices_.assign(count, {});
  for (std::size_t d = 0; d < terminals_.size(); ++d) {
    const Terminals& t = terminals_[d];
    on_channel_[t.drain] = on_channel_[t.source] = 1;
    drives_gate_[t.gate] = 1;
    touched_[t.drain] = touched_[t.gate] = touched_[t.source] = touched_[net(cell.devices[d].bulk)] = 1;
    channel_devices_[t.drain].push_back(static_cast<int>(d));
    if (t.source != t.drain) channel_devices_[t.source].push_back(static_cast<int>(d));
  }

  // join signal nets across channels
  std::vector<int> parent(count);
  std::iota(parent.begin(), parent.end(), 0);
  for (const Terminals& t : terminals_)
    if (!is_supply(t.drain) && !is_supply(t.source)) parent[find_root(parent, t.drain)] = find_root(parent, t.source);

  // one component per root, in order of first device
  component_of_.assign(count, -1);
  component_of_device_.assign(terminals_.size(), -1);
  std::vector<int> component_of_root(count, -1);
  for (std::size_t d = 0; d < terminals_.size(); ++d) {
    const Terminals& t = terminals_[d];
    int end = !is_supply(t.drain) ? t.drain : !is_supply(t.source) ? t.source : -1;
    if (end < 0) {
      rail_devices_.push_back(static_cast<int>(d));
      continue;
    }
    int root = find_root(parent, end);
    if (component_of_root[root] < 0) {
      component_of_root[root] = static_cast<int>(components_.size());
      components_.emplace_back();
    }
    int c = component_of_root[root];
    component_of_device_[d] = c;
    Component& component = components_[c];
    component.devices.push_back(static_cast<int>(d));
    for (int n : {t.drain, t.source}) {
      if (is_supply(n) || component_of_[n] >= 0) continue;
      component_of_[n] = c;
      component.nets.push_back(n);
    }
    if (std::find(component.gate_nets.begin(), component.gate_nets.end(), t.gate) == component.gate_nets.end())
      component.gate_nets.push_back(t.gate);
  }
}

int SwitchGraph::net(const std::string& name) const {
  auto found = std::find(nets_.begin(), nets_.end(), name);
  return found == nets_.end() ? -1 : static_cast<int>(found - nets_.begin());
}

int SwitchGraph::first_gate_device(int net) const {
  for (std::size_t d = 0; d < terminals_.size(); ++d)
    if (terminals_[d].gate == net) return static_cast<int>(d);
  return -1;
}

int SwitchGraph::first_channel_device(int net) const {
  return channel_devices_[net].empty() ? -1 : channel_devices_[net][0];
}

std::vector<int> SwitchGraph::pass_devices() const {
  const std::size_t count = nets_.size();

  // mark the meeting nets, which carry both channel types
  std::vector<char> has_n(count, 0), has_p(count, 0);
  for (std::size_t d = 0; d < terminals_.size(); ++d)
    for (int n : {terminals_[d].drain, terminals_[d].source})
      (cell_.devices[d].channel == Channel::N ? has_n : has_p)[n] = 1;
  auto meeting = [&](int n) { return !is_supply(n) && has_n[n] && has_p[n]; };

  // spread from the rails, stopping at meeting nets
  std::vector<char> fed(count, 0);
  std::vector<int> queue;
  for (std::size_t n = 0; n < count; ++n)
    if (is_supply(static_cast<int>(n))) fed[n] = 1, queue.push_back(static_cast<int>(n));
  for (std::size_t head = 0; head < queue.size(); ++head) {
    int n = queue[head];
    for (int d : channel_devices_[n]) {
      const Terminals& t = terminals_[d];
      int other = t.drain == n ? t.source : t.drain;
      if (fed[other] || meeting(other)) continue;
      fed[other] = 1;
      queue.push_back(other);
    }
  }

  std::vector<int> pass;
  for (std::size_t d = 0; d < terminals_.size(); ++d)
    if (!fed[terminals_[d].drain] && !fed[terminals_[d].source]) pass.push_back(static_cast<int>(d));
  return pass;
}

bool SwitchGraph::ordered_without(const std::vector<int>& pass, std::vector<PassSide>& sides) const {
  const int count = static_cast<int>(nets_.size());
  std::vector<char> cut(terminals_.size(), 0);
  for (int d : pass) cut[d] = 1;

  // join signal nets into stages over the devices left
  std::vector<int> parent(count);
  std::iota(parent.begin(), parent.end(), 0);
  for (std::size_t d = 0; d < terminals_.size(); ++d) {
    const Terminals& t = terminals_[d];
    if (!cut[d] && !is_supply(t.drain) && !is_supply(t.source))
      parent[find_root(parent, t.drain)] = find_root(parent, t.source);
  }
  auto stage = [&](int n) { return find_root(parent, n); };

  // count pass devices from the stages that hold a device left
  std::vector<int> distance(count, INT_MAX);
  std::vector<int> queue;
  for (std::size_t d = 0; d < terminals_.size(); ++d) {
    if (cut[d]) continue;
    for (int n : {terminals_[d].drain, terminals_[d].source})
      if (!is_supply(n) && distance[stage(n)] == INT_MAX) distance[stage(n)] = 0, queue.push_back(stage(n));
  }
  for (std::size_t head = 0; head < queue.size(); ++head) {
    int from = queue[head];
    for (int d : pass) {
      int a = stage(terminals_[d].drain), b = stage(terminals_[d].source);
      for (auto [near, far] : {std::pair{a, b}, std::pair{b, a}})
        if (near == from && distance[far] == INT_MAX) distance[far] = distance[from] + 1, queue.push_back(far);
    }
  }

  // read each pass device from its nearer end; ends at equal distance drive each other
  std::set<std::pair<int, int>> edges;
  sides.clear();
  for (int d : pass) {
    const Terminals& t = terminals_[d];
    int a = stage(t.drain), b = stage(t.source);
    PassSide side{d, t.drain, t.source, distance[a] != distance[b]};
    if (distance[b] < distance[a]) std::swap(side.from, side.to);
    if (a != b) {
      edges.insert({stage(side.from), stage(side.to)});
      if (!side.directed) edges.insert({stage(side.to), stage(side.from)});
    }
    sides.push_back(side);
  }

  // add an edge from each gate to the stages it switches
  for (std::size_t d = 0; d < terminals_.size(); ++d) {
    const Terminals& t = terminals_[d];
    if (!on_channel_[t.gate] || is_supply(t.gate)) continue;
    std::vector<int> driven{t.drain, t.source};
    if (cut[d]) {
      auto side = std::find_if(sides.begin(), sides.end(),
                               [&](const PassSide& p) { return p.device == static_cast<int>(d); });
      if (side->directed) driven = {side->to};
    }
    for (int n : driven)
      if (!is_supply(n)) edges.insert({stage(t.gate), stage(n)});
  }

  std::vector<int> stages;
  for (int n = 0; n < count; ++n)
    if (!is_supply(n) && on_channel_[n] && stage(n) == n) stages.push_back(n);
  return acyclic(stages, edges);
}

void SwitchGraph::levelise() {
  const int count = static_cast<int>(components_.size());
  std::vector<std::set<int>> drivers(count);
  for (int c = 0; c < count; ++c)
    for (int gate : components_[c].gate_nets)
      if (component_of_[gate] >= 0) drivers[c].insert(component_of_[gate]);

  // take ready components lowest index first
  std::vector<int> order;
  std::vector<char> placed(count, 0);
  while (static_cast<int>(order.size()) < count) {
    int ready = -1;
    for (int c = 0; c < count && ready < 0; ++c) {
      if (placed[c]) continue;
      bool free = std::all_of(drivers[c].begin(), drivers[c].end(), [&](int d) { return placed[d] && d != c; });
      if (free) ready = c;
    }
    if (ready < 0) break;
    placed[ready] = 1;
    order.push_back(ready);
  }

  if (static_cast<int>(order.size()) < count) {
    // name the gate nets on a cycle: c's gate driven by d, where c reaches d again
    auto reaches = [&](int from, int to) {
      std::vector<char> seen(count, 0);
      std::vector<int> stack{from};
      seen[from] = 1;
      while (!stack.empty()) {
        int c = stack.back();
        stack.pop_back();
        if (c == to) return true;
        for (int next = 0; next < count; ++next)
          if (!seen[next] && drivers[next].count(c)) seen[next] = 1, stack.push_back(next);
      }
      return false;
    };
    std::set<std::string> loop;
    for (int c = 0; c < count; ++c) {
      if (placed[c]) continue;
      for (int gate : components_[c].gate_nets) {
        int driver = component_of_[gate];
        if (driver >= 0 && !placed[driver] && reaches(c, driver)) loop.insert(nets_[gate]);
      }
    }
    std::string names;
    for (const std::string& name : loop) names += (names.empty() ? "" : ", ") + name;

    // tell a pass-transistor stage from feedback: cutting its pass devices leaves an order
    std::vector<PassSide> sides;
    std::vector<int> pass = pass_devices();
    bool merged = std::any_of(pass.begin(), pass.end(), [&](int d) { return !placed[component_of_device_[d]]; });
    if (merged && ordered_without(pass, sides)) {
      std::string devices;
      for (const PassSide& side : sides) {
        if (placed[component_of_device_[side.device]]) continue;
        devices += (devices.empty() ? "" : ", ") + cell_.devices[side.device].name + " (gate " +
                   nets_[terminals_[side.device].gate] + ", " + nets_[side.from] + (side.directed ? " -> " : " - ") +
                   nets_[side.to] + ")";
      }
      throw NetlistError(cell_.path + ": " + cell_.name + ": pass-transistor stage: " + devices +
                         "; these devices pass a signal rather than a supply and join stages into channel-connected "
                         "components that drive their own gates (nets " + names +
                         "), and levelising by component does not handle such a stage, so the cell is refused");
    }
    throw NetlistError(cell_.path + ": " + cell_.name + " has feedback through nets " + names +
                       "; sequential cells are out of scope");
  }

  // renumber in level order
  std::vector<Component> ordered;
  std::vector<int> renumber(count);
  for (int c : order) {
    renumber[c] = static_cast<int>(ordered.size());
    ordered.push_back(components_[c]);
  }
  components_ = std::move(ordered);
  for (int& c : component_of_)
    if (c >= 0) c = renumber[c];
  for (int& c : component_of_device_)
    if (c >= 0) c = renumber[c];
}

bool SwitchGraph::conducts(int device, const std::vector<Level>& levels) const {
  Level gate = levels[terminals_[device].gate];
  return cell_.devices[device].channel == Channel::N ? gate == Level::One : gate == Level::Zero;
}

int SwitchGraph::evaluate(int component, std::vector<Level>& levels, std::vector<std::uint8_t>& strong) const {
  const Component& c = components_[component];
  const std::size_t count = nets_.size();
  std::vector<char> conducting(terminals_.size(), 0);
  for (int d : c.devices) conducting[d] = conducts(d, levels);

  // breadth-first from one rail kind over conducting devices, all or of one channel type
  auto spread = [&](std::uint8_t rail, int channel_filter, std::vector<char>& reached) {
    reached.assign(count, 0);
    std::vector<int> queue;
    auto passes = [&](int d) {
      return conducting[d] && (channel_filter < 0 || static_cast<int>(cell_.devices[d].channel) == channel_filter);
    };
    for (int d : c.devices) {
      if (!passes(d)) continue;
      const Terminals& t = terminals_[d];
      for (auto [from, to] : {std::pair{t.drain, t.source}, std::pair{t.source, t.drain}}) {
        if (role_[from] == rail && !is_supply(to) && !reached[to]) reached[to] = 1, queue.push_back(to);
      }
    }
    for (std::size_t head = 0; head < queue.size(); ++head) {
      int n = queue[head];
      for (int d : channel_devices_[n]) {
        if (!passes(d)) continue;
        const Terminals& t = terminals_[d];
        int other = t.drain == n ? t.source : t.drain;
        if (is_supply(other) || reached[other]) continue;
        reached[other] = 1;
        queue.push_back(other);
      }
    }
  };

  std::vector<char> from_power, from_ground, strong_power, strong_ground;
  spread(1, -1, from_power);
  spread(2, -1, from_ground);
  spread(1, static_cast<int>(Channel::P), strong_power);
  spread(2, static_cast<int>(Channel::N), strong_ground);

  int fight = -1;
  for (int n : c.nets) {
    if (from_power[n] && from_ground[n] && fight < 0) fight = n;
    levels[n] = from_power[n] ? Level::One : from_ground[n] ? Level::Zero : Level::Z;
    strong[n] = (from_power[n] && strong_power[n]) || (from_ground[n] && strong_ground[n]);
  }
  return fight;
}

}  // namespace nesa
