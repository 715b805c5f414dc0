// Switch-level graph of a cell
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "logic/cell_logic.h"
#include "netlist/netlist.h"

namespace nesa {

// A channel-connected component: devices joined drain to source, supply nets excluded
struct Component {
  std::vector<int> devices;    // indices into Subckt::devices
  std::vector<int> nets;       // its non-supply channel nets
  std::vector<int> gate_nets;  // distinct gate nets of its devices
};

struct Terminals {
  int drain = -1, gate = -1, source = -1;
};

class SwitchGraph {
 public:
  // power and ground name the supply nets (rails and wells), which source 1 and 0
  SwitchGraph(const Subckt& cell, const std::vector<std::string>& power, const std::vector<std::string>& ground);

  const Subckt& cell() const { return cell_; }
  const std::vector<std::string>& nets() const { return nets_; }
  int net(const std::string& name) const;  // -1 when the cell has no such net
  bool is_power(int net) const { return role_[net] == 1; }
  bool is_ground(int net) const { return role_[net] == 2; }
  bool is_supply(int net) const { return role_[net] != 0; }
  bool on_channel(int net) const { return on_channel_[net]; }
  bool drives_gate(int net) const { return drives_gate_[net]; }
  bool touched(int net) const { return touched_[net]; }  // some device has its drain, gate, source or bulk on net
  int first_gate_device(int net) const;     // device whose gate is on net, or -1
  int first_channel_device(int net) const;  // device with drain or source on net, or -1
  const std::vector<int>& channel_devices(int net) const { return channel_devices_[net]; }

  const std::vector<Terminals>& terminals() const { return terminals_; }
  const std::vector<Component>& components() const { return components_; }
  int component_of(int net) const { return component_of_[net]; }  // -1 for supplies and gate-only nets
  int component_of_device(int device) const { return component_of_device_[device]; }

  // devices with both channel ends on supplies; they belong to no component
  const std::vector<int>& rail_devices() const { return rail_devices_; }

  // Devices that pass a signal rather than a supply. A meeting net is a signal net on the channel of both an
  // NMOS and a PMOS. A net is fed from a rail when a chain of devices joins it to a supply net through signal
  // nets none of which is a meeting net. A pass device has neither channel end on a supply net nor on a net fed
  // from a rail, so every path from a rail to its channel crosses the output of another stage.
  std::vector<int> pass_devices() const;

  // Order components so each follows the components driving its gates. A cycle throws: as a pass-transistor
  // stage when the order exists once pass devices are cut and each is read from its driving side, as feedback
  // otherwise.
  void levelise();

  bool conducts(int device, const std::vector<Level>& levels) const;

  // Fill the levels of one component's nets from its gate levels; strong marks a 1 reached from power over
  // PMOS only or a 0 reached from ground over NMOS only. Returns a net reached from both rails, or -1.
  int evaluate(int component, std::vector<Level>& levels, std::vector<std::uint8_t>& strong) const;

 private:
  // A pass device read from the end that drives it; directed is false when its ends are equally far from a
  // driving stage
  struct PassSide {
    int device = -1;
    int from = -1, to = -1;
    bool directed = false;
  };

  // True when the stages left after cutting pass have an order, each pass device driven from its nearer end
  bool ordered_without(const std::vector<int>& pass, std::vector<PassSide>& sides) const;

  const Subckt& cell_;
  std::vector<std::string> nets_;
  std::vector<std::uint8_t> role_;  // 0 signal, 1 power, 2 ground
  std::vector<std::uint8_t> on_channel_, drives_gate_, touched_;
  std::vector<Terminals> terminals_;
  std::vector<std::vector<int>> channel_devices_;  // per net, devices with drain or source on it
  std::vector<Component> components_;
  std::vector<int> component_of_, component_of_device_;
  std::vector<int> rail_devices_;
};

}  // namespace nesa
