// Unseen-point check of written tables against direct runs
#include "char/verify.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <random>
#include <stdexcept>

#include <fmt/format.h>

#include "char/tables.h"
#include "liberty/expression.h"

namespace nesa {

namespace {

// A uniform number in [0, 1) from the top 53 bits, the same on every standard library
double uniform(std::mt19937_64& generator) { return static_cast<double>(generator() >> 11) * 0x1.0p-53; }

// A position inside an interval that stays off its ends and its midpoint: 0.15 to 0.4 or 0.6 to 0.85
double off_grid_fraction(std::mt19937_64& generator) {
  double u = uniform(generator);
  return u < 0.5 ? 0.15 + u * 0.5 : 0.6 + (u - 0.5) * 0.5;
}

double inside(const std::vector<double>& axis, std::size_t interval, double fraction) {
  return axis[interval] + fraction * (axis[interval + 1] - axis[interval]);
}

std::size_t any_interval(const std::vector<double>& axis, std::mt19937_64& generator) {
  auto intervals = axis.size() - 1;
  return std::min(intervals - 1, static_cast<std::size_t>(uniform(generator) * static_cast<double>(intervals)));
}

void check_axis(const std::vector<double>& axis, const char* name) {
  if (axis.size() < 2) throw std::runtime_error(fmt::format("verify points need two {} or more, not {}", name, axis.size()));
  for (std::size_t i = 1; i < axis.size(); ++i)
    if (!(axis[i] > axis[i - 1])) throw std::runtime_error(fmt::format("{} are not strictly increasing", name));
}

const char* delay_name(Edge edge) { return edge == Edge::Rise ? "cell_rise" : "cell_fall"; }
const char* transition_name(Edge edge) { return edge == Edge::Rise ? "rise_transition" : "fall_transition"; }

}  // namespace

std::vector<double> reached_loads(const std::vector<double>& index_2, double own_capacitance) {
  std::vector<double> loads;
  for (double load : index_2)
    if (!(load < own_capacitance)) loads.push_back(load);
  return loads;
}

std::vector<VerifyPoint> verify_points(const std::vector<double>& slews, const std::vector<double>& loads,
                                       std::uint64_t seed) {
  check_axis(slews, "slews");
  check_axis(loads, "loads");
  std::mt19937_64 generator(seed);
  std::vector<VerifyPoint> points;

  // draw the random points
  for (int k = 0; k < 4; ++k) {
    std::size_t i = k == 0 ? slews.size() - 2 : any_interval(slews, generator);
    std::size_t j = k == 1 ? loads.size() - 2 : any_interval(loads, generator);
    double slew = inside(slews, i, off_grid_fraction(generator));
    double load = inside(loads, j, off_grid_fraction(generator));
    points.push_back({slew, load, false});
  }

  // add the interval midpoints, each at a random position on the other axis
  for (std::size_t i = 0; i + 1 < slews.size(); ++i) {
    std::size_t j = any_interval(loads, generator);
    points.push_back({inside(slews, i, 0.5), inside(loads, j, off_grid_fraction(generator)), true});
  }
  for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
    std::size_t i = any_interval(slews, generator);
    points.push_back({inside(slews, i, off_grid_fraction(generator)), inside(loads, j, 0.5), true});
  }
  return points;
}

std::uint64_t arc_seed(std::uint64_t seed, const std::string& cell, const Arc& arc) {
  // FNV-1a over the names, so the points of an arc do not move when other arcs come or go
  std::string names = fmt::format("{}/{}/{}/{}/{}", cell, arc.output, arc.related_pin, liberty_name(arc.type),
                                  liberty_name(arc.sense));
  std::uint64_t hash = 14695981039346656037ull;
  for (unsigned char c : names) {
    hash ^= c;
    hash *= 1099511628211ull;
  }
  return hash ^ seed;
}

std::vector<WrittenGroup> written_groups(const LibertyGroup& cell, const Arc& arc, const std::string& origin) {
  std::string name = cell.args.empty() ? "?" : cell.args.front();
  std::string what = fmt::format("{}: {} {} <- {} ({}, {})", origin, name, arc.output, arc.related_pin,
                                 liberty_name(arc.type), liberty_name(arc.sense));
  const LibertyGroup* pin = cell.child("pin", arc.output);
  if (!pin) throw std::runtime_error(fmt::format("{}: no pin {}", what, arc.output));

  auto simple = [&](const LibertyGroup& group, const char* attribute) -> std::string {
    const auto* found = group.attribute(attribute);
    if (!found || found->values.size() != 1)
      throw std::runtime_error(fmt::format("{}:{}: timing group without {}", origin, group.line, attribute));
    return found->values.front();
  };

  std::vector<WrittenGroup> groups;
  for (const auto* timing : pin->children("timing")) {
    if (simple(*timing, "related_pin") != arc.related_pin || simple(*timing, "timing_type") != liberty_name(arc.type) ||
        simple(*timing, "timing_sense") != liberty_name(arc.sense))
      continue;
    WrittenGroup group;
    group.line = timing->line;
    if (const auto* when = timing->attribute("when")) {
      if (when->values.size() != 1 || when->values.front().empty())
        throw std::runtime_error(fmt::format("{}:{}: empty when", origin, timing->line));
      group.when = when->values.front();
    }
    // a disable's transitions are the scalar 0 that is written for a disabled output
    bool disable = arc.type == TimingType::ThreeStateDisable;
    for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
      if (disable && std::string(table).find("transition") != std::string::npos) continue;
      auto found = timing->children(table);
      if (found.size() > 1) throw std::runtime_error(fmt::format("{}:{}: {} twice", origin, timing->line, table));
      if (!found.empty()) group.tables[table] = read_table(*found.front(), origin);
    }
    groups.push_back(std::move(group));
  }
  if (groups.empty()) throw std::runtime_error(what + ": no timing group");

  // one group without when, every when once, and one grid for all delay and transition tables
  int without = 0;
  std::map<std::string, int> whens;
  for (const auto& group : groups) {
    if (group.when.empty()) ++without;
    else if (++whens[group.when] > 1) throw std::runtime_error(fmt::format("{}: when {} twice", what, group.when));
  }
  if (without != 1) throw std::runtime_error(fmt::format("{}: {} timing groups without when", what, without));
  const Table* first = nullptr;
  for (const auto& group : groups) {
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
      bool delay = group.tables.count(delay_name(edge)) > 0;
      bool transition = group.tables.count(transition_name(edge)) > 0;
      if (delay != transition && arc.type != TimingType::ThreeStateDisable)
        throw std::runtime_error(fmt::format("{}:{}: {} and {} come in pairs", origin, group.line, delay_name(edge),
                                             transition_name(edge)));
    }
    if (group.tables.empty()) throw std::runtime_error(fmt::format("{}:{}: timing group without tables", origin, group.line));
    for (const auto& [table_name, table] : group.tables) {
      if (table.one_dimensional()) throw std::runtime_error(fmt::format("{}:{}: {} has one axis", origin, group.line, table_name));
      if (!first) first = &table;
      if (!same_grid(table, *first))
        throw std::runtime_error(fmt::format("{}:{}: {} is on another grid than the arc's first table", origin, group.line, table_name));
    }
  }
  return groups;
}

std::vector<std::size_t> when_members(const Arc& arc, const std::vector<std::string>& inputs, const std::string& when) {
  std::vector<std::size_t> members;
  auto parsed = when.empty() ? nullptr : parse_expression(when);
  for (std::size_t s = 0; s < arc.states.size(); ++s) {
    if (!parsed) {
      members.push_back(s);
      continue;
    }
    std::map<std::string, bool> levels;
    for (std::size_t i = 0; i < inputs.size(); ++i)
      if (inputs[i] != arc.related_pin) levels[inputs[i]] = (arc.states[s].vector >> i) & 1u;
    if (evaluate(*parsed, levels)) members.push_back(s);
  }
  if (members.empty())
    throw std::runtime_error(fmt::format("{} <- {}: when \"{}\" allows no sensitising state", arc.output, arc.related_pin, when));
  return members;
}

double Comparison::allowed_ns() const { return allowed_error(ngspice_ns, verify_percent, verify_floor_ns); }

bool Comparison::within() const { return std::fabs(error_ns()) <= allowed_ns(); }

double Comparison::ratio() const { return std::fabs(error_ns()) / allowed_ns(); }

const Comparison& worst_comparison(const std::vector<Comparison>& comparisons) {
  if (comparisons.empty()) throw std::runtime_error("no comparisons to take the worst of");
  const Comparison* worst = &comparisons.front();
  for (const auto& comparison : comparisons) {
    if (!std::isfinite(comparison.ratio()))
      throw std::runtime_error(fmt::format("comparison of {} is not finite", comparison.table));
    if (comparison.ratio() > worst->ratio()) worst = &comparison;
  }
  return *worst;
}

bool makes_edge(const Arc& arc, const ArcState& state, Edge edge) {
  if (arc.type == TimingType::Combinational) return true;
  Level driven = state.y_low == Level::Z ? state.y_high : state.y_low;
  // an enable goes to the driven level; a disable's cell_rise is 0 to Z
  bool rise = arc.type == TimingType::ThreeStateEnable ? driven == Level::One : driven == Level::Zero;
  return rise == (edge == Edge::Rise);
}

std::vector<Comparison> compare_group(const Arc& arc, const WrittenGroup& group, const std::vector<std::size_t>& members,
                                      const std::vector<VerifyPoint>& points, const ResultAt& result) {
  if (members.empty()) throw std::runtime_error("a timing group without member states");
  std::vector<Comparison> comparisons;
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    auto delay = group.tables.find(delay_name(edge));
    if (delay == group.tables.end()) continue;
    bool disable = arc.type == TimingType::ThreeStateDisable;
    const Table* transition = disable ? nullptr : &group.tables.at(transition_name(edge));

    // the members that make this edge: each state of a three-state arc makes one edge only
    std::vector<std::size_t> making;
    for (std::size_t s : members)
      if (makes_edge(arc, arc.states.at(s), edge)) making.push_back(s);
    if (making.empty())
      throw std::runtime_error(fmt::format("{} <- {}: timing group \"{}\" has {} but no state makes that edge", arc.output,
                                           arc.related_pin, group.when, delay_name(edge)));
    for (std::size_t p = 0; p < points.size(); ++p) {
      const VerifyPoint& point = points[p];

      // take the largest delay and the largest transition over the members at this point
      std::vector<double> delays, transitions;
      for (std::size_t s : making) {
        const EdgeResult* e = result(s, p).output_edge(edge);
        if (!e)
          throw std::runtime_error(fmt::format("{} <- {} state {}: the output does not {} at {:g} ns, {:g} pF", arc.output,
                                               arc.related_pin, arc.states.at(s).minterm, edge_name(edge), point.slew,
                                               point.load));
        delays.push_back(e->delay_ns);
        transitions.push_back(e->transition_ns);
      }
      std::size_t slowest = index_of_largest(delays);
      std::size_t widest = index_of_largest(transitions);

      comparisons.push_back({group.when, delay_name(edge), point, arc.states.at(making[slowest]).minterm,
                             interpolate(delay->second, point.slew, point.load), delays[slowest]});
      if (transition)
        comparisons.push_back({group.when, transition_name(edge), point, arc.states.at(making[widest]).minterm,
                               interpolate(*transition, point.slew, point.load), transitions[widest]});
    }
  }
  if (comparisons.empty()) throw std::runtime_error(fmt::format("timing group \"{}\" has no delay table", group.when));
  return comparisons;
}

std::pair<double, double> verify_window(const std::vector<WrittenGroup>& groups, const VerifyPoint& point,
                                        const RunLimits& limits) {
  double settle = 0, transition = std::numeric_limits<double>::infinity();
  for (const auto& group : groups)
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
      auto delay = group.tables.find(delay_name(edge));
      if (delay == group.tables.end()) continue;
      double d = interpolate(delay->second, point.slew, point.load);
      double t = interpolate(group.tables.at(transition_name(edge)), point.slew, point.load);
      settle = std::max(settle, d + 3 * t);
      transition = std::min(transition, t);
    }
  if (!(settle > 0) || !(transition > 0) || !std::isfinite(transition))
    throw std::runtime_error(fmt::format("no positive delay and transition to size a run at {:g} ns, {:g} pF", point.slew,
                                         point.load));
  return toggle_window(point.slew, settle, transition, limits);
}

}  // namespace nesa
