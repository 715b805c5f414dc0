// Conducting series stacks
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "arcs/arcs.h"
#include "logic/switch_graph.h"

namespace nesa {

// More simple paths than this for one output edge is an error
constexpr std::size_t stack_path_limit = 10000;

// Every simple path from output over the devices of its stage that conduct under conducting, ending on a
// power net (toward_power) or a ground net, that holds a device whose gate level differs between before and
// after. Device names run from the output end; shortest first, ties by names.
std::vector<Stack> conducting_stacks(const SwitchGraph& graph, int output, const std::vector<Level>& conducting,
                                     const std::vector<Level>& before, const std::vector<Level>& after,
                                     bool toward_power);

// Shortest first, then by device names
bool stack_before(const Stack& a, const Stack& b);

// Both edges' stacks as one string (rise XP3 / fall XN1 XN3, XN2 XN3)
std::string stack_signature(const std::vector<Stack>& rise, const std::vector<Stack>& fall);

// Least and greatest depth of an arc over its states and edges, each taken from the shortest stack
struct DepthRange {
  int least = 0;
  int greatest = 0;
};
DepthRange depth_range(const Arc& arc);

}  // namespace nesa
