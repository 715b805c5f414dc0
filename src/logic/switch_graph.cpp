// Switch-level graph of a cell
#include "logic/switch_graph.h"

#include <algorithm>
#include <numeric>
#include <set>

namespace nesa {

namespace {

int find_root(std::vector<int>& parent, int x) {
  while (parent[x] != x) x = parent[x] = parent[parent[x]];
  return x;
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
    std::set<std::string> loop;
    for (int c = 0; c < count; ++c) {
      if (placed[c]) continue;
      for (int gate : components_[c].gate_nets)
        if (component_of_[gate] >= 0 && !placed[component_of_[gate]]) loop.insert(nets_[gate]);
    }
    std::string names;
    for (const std::string& name : loop) names += (names.empty() ? "" : ", ") + name;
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
