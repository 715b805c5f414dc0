// Unseen-point check of written tables against direct runs
#pragma once

#include <cstddef>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "arcs/arcs.h"
#include "char/measure.h"
#include "char/measurements.h"
#include "liberty/reader.h"

namespace nesa {

// Bound of every comparison: 5 % or 2 ps, whichever is larger, with no wider bound for any arc
constexpr double verify_percent = 5.0;
constexpr double verify_floor_ns = 0.002;

struct VerifyPoint {
  double slew = 0;         // ns
  double load = 0;         // pF
  bool midpoint = false;   // an interval midpoint on one axis; otherwise a random point
};

// Unseen points of one grid: four random points (the first in the last slew interval, the second in the
// last load interval), then the midpoint of every slew interval at a random load and of every load
// interval at a random slew. Random positions lie at 0.15 to 0.4 or 0.6 to 0.85 of an interval, so no
// point falls on a grid line, an interval midpoint of both axes or a grid-cell centre. Each axis needs
// two points or more.
std::vector<VerifyPoint> verify_points(const std::vector<double>& slews, const std::vector<double>& loads,
                                       std::uint64_t seed);

// The fixed seed of one arc, from the base seed and the arc's names
// The index_2 entries a net on the output can reach: those at or above its written C_Z (0 when it has none)
std::vector<double> reached_loads(const std::vector<double>& index_2, double own_capacitance);

std::uint64_t arc_seed(std::uint64_t seed, const std::string& cell, const Arc& arc);

// One timing group of an arc as written: its when (empty for the group without) and its tables
struct WrittenGroup {
  std::string when;
  TableSet tables;
  int line = 0;
};

// The timing groups of the arc in the cell's Liberty group. Throws when the pin, a group or a table is
// missing or garbled, or when the arc's groups do not share one grid.
std::vector<WrittenGroup> written_groups(const LibertyGroup& cell, const Arc& arc, const std::string& origin);

// States of the arc that the when allows (all for an empty when); throws when it allows none
std::vector<std::size_t> when_members(const Arc& arc, const std::vector<std::string>& inputs, const std::string& when);

struct Comparison {
  std::string when;
  std::string table;  // cell_rise, rise_transition, cell_fall, fall_transition
  VerifyPoint point;
  std::string state;  // the slowest member's minterm
  double table_ns = 0;
  double ngspice_ns = 0;

  double error_ns() const { return table_ns - ngspice_ns; }
  double allowed_ns() const;
  bool within() const;
  double ratio() const;  // |error| over allowed
};

// The comparison with the largest error against its bound (the first of equal ones); throws on none
const Comparison& worst_comparison(const std::vector<Comparison>& comparisons);

// The run of one state at one point
using ResultAt = std::function<const ToggleResult&(std::size_t state, std::size_t point)>;

// Whether a state of the arc makes the output edge: every state of a combinational arc makes both, a
// three-state state the one its driven level gives (enable: Z to that level; disable: cell_rise is 0 to Z)
bool makes_edge(const Arc& arc, const ArcState& state, Edge edge);

// Every table of the group at every point against the runs of its members: the largest delay for the
// delay table and the largest transition for the transition table, as the tables are written
std::vector<Comparison> compare_group(const Arc& arc, const WrittenGroup& group, const std::vector<std::size_t>& members,
                                      const std::vector<VerifyPoint>& points, const ResultAt& result);

// Period and step of a run at a point, from the written tables of the arc: the largest delay and three
// transitions, and the smallest transition, over the groups and edges
std::pair<double, double> verify_window(const std::vector<WrittenGroup>& groups, const VerifyPoint& point,
                                        const RunLimits& limits);

}  // namespace nesa
