// Arc, pin and leakage units of one cell
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

#include "char/measure.h"

namespace nesa {

namespace {

// a rough output capacitance of the cell itself, pF
constexpr double own_capacitance = 0.002;

Table grid_table(const Grid& grid) {
  Table table;
  table.index_1 = grid.slews;
  table.index_2 = grid.loads;
  table.values.assign(grid.slews.size(), std::vector<double>(grid.loads.size(), 0.0));
  return table;
}

const char* delay_table(Edge edge) { return edge == Edge::Rise ? "cell_rise" : "cell_fall"; }
const char* transition_table(Edge edge) { return edge == Edge::Rise ? "rise_transition" : "fall_transition"; }
const char* power_table(Edge edge) { return edge == Edge::Rise ? "rise_power" : "fall_power"; }

}  // namespace

ToggleSpec arc_toggle_spec(const Arc& arc, const ArcState& state, double slew, double load, double base_load,
                           std::pair<double, double> period_step) {
  ToggleSpec spec;
  spec.pin = arc.related_pin;
  spec.vector = state.vector;
  spec.output = arc.output;
  spec.slew_ns = slew;
  spec.load_pf = load;
  spec.base_load_pf = base_load;
  std::tie(spec.period_ns, spec.step_ns) = period_step;
  return spec;
}

DeckKind arc_deck(const Arc& arc) {
  switch (arc.type) {
    case TimingType::Combinational: return DeckKind::Arc;
    case TimingType::ThreeStateEnable: return DeckKind::Enable;
    case TimingType::ThreeStateDisable: return DeckKind::Disable;
  }
  throw std::runtime_error("unknown timing type");
}

std::pair<double, double> disable_window(double slew_ns, const RunLimits& limits) {
  // the current follows the input ramp, so the ramp sets both
  double ramp = slew_ns / 0.6;
  return {limits.period_multiple * (ramp + 0.2), (ramp + 0.02) / (2.5 * limits.steps_per_transition)};
}

ArcGrid arc_grid(const CellSetup& setup, const std::string& output, double own_capacitance) {
  const OutputLogic& out = setup.logic.output(output);
  ArcGrid grid;
  Table table = setup.kit_grid;
  if (!out.three_state.empty()) {
    if (!(own_capacitance > 0))
      throw std::runtime_error(fmt::format("{}/{}: a three-state output needs its measured capacitance", setup.name, output));
    grid.own_capacitance = own_capacitance;

    // an own cell places its grid source's external loads outside and adds its own C_Z to index_2
    if (setup.grid_source != setup.name)
      for (std::size_t j = 0; j < table.index_2.size(); ++j) {
        double external = table.index_2[j] - setup.kit_output_capacitance;
        if (!(external > 0))
          throw std::runtime_error(fmt::format("{}/{}: index_2 entry {} of {} ({:g} pF) is not above its C_Z ({:g} pF)", setup.name,
                                               output, j + 1, setup.grid_source, table.index_2[j], setup.kit_output_capacitance));
        table.index_2[j] = round_index(external + own_capacitance);
      }
    for (std::size_t j = 0; j < table.index_2.size(); ++j)
      if (!(table.index_2[j] > 0))
        throw std::runtime_error(fmt::format("{}/{}: index_2 entry {} ({:g} pF) is not a capacitance", setup.name, output,
                                             j + 1, table.index_2[j]));

    // A kit cell keeps its shipped index_2 where it lies below nesa's C_Z, but no net holds less than C_Z and
    // no run can place a negative capacitor (ngspice diverges behind the devices' own resistances). Such
    // entries are written by extrapolation, and C_Z itself, with nothing outside, is run in their place.
    std::vector<double> reached;
    for (double entry : table.index_2) (entry < own_capacitance ? grid.below : reached).push_back(entry);
    if (!grid.below.empty()) {
      if (reached.empty())
        throw std::runtime_error(fmt::format("{}/{}: every index_2 entry lies below the output's C_Z ({:g} pF)", setup.name,
                                             output, own_capacitance));
      if (reached.front() > own_capacitance) reached.insert(reached.begin(), own_capacitance);
      table.index_2 = reached;
    }
  }
  grid.start = base_grid(table);
  return grid;
}

Table extend_below(const Table& table, const std::vector<double>& below) {
  if (below.empty()) return table;
  if (table.index_2.size() < 2) throw std::runtime_error("extrapolation below the first load needs two loads or more");
  for (std::size_t k = 0; k < below.size(); ++k)
    if (!(below[k] < table.index_2.front()) || (k > 0 && !(below[k] > below[k - 1])))
      throw std::runtime_error(fmt::format("load {:g} pF is not below the first load {:g} pF in increasing order", below[k],
                                           table.index_2.front()));

  // the straight line through the first two loads of each row
  Table extended;
  extended.index_1 = table.index_1;
  extended.index_2 = below;
  extended.index_2.insert(extended.index_2.end(), table.index_2.begin(), table.index_2.end());
  double x0 = table.index_2[0], x1 = table.index_2[1];
  for (const auto& row : table.values) {
    std::vector<double> line;
    for (double x : below) line.push_back(row[0] + (row[1] - row[0]) * (x - x0) / (x1 - x0));
    line.insert(line.end(), row.begin(), row.end());
    extended.values.push_back(std::move(line));
  }
  return extended;
}

double pin_run_load(const CellSetup& setup, const ArcGrid& grid) {
  if (grid.own_capacitance == 0) return grid.start.loads.front();
  if (setup.grid_source != setup.name) return grid.start.loads.front() - grid.own_capacitance;
  return setup.kit_grid.index_2.front() - setup.kit_output_capacitance;
}

double OutputCapacitance::written() const {
  return std::stod(fmt::format("{:.10g}", std::max(rise, fall)));
}

OutputCapacitance measure_output_capacitance(Runner& runner, const std::string& output, Progress& progress) {
  const CellSetup& setup = runner.setup();
  const CellLogic& logic = setup.logic;
  const OutputLogic& out = logic.output(output);
  Grid grid = base_grid(setup.kit_grid);
  double slew = nearest_value(grid.slews, 0.1);

  std::vector<std::uint32_t> disabled;
  for (std::uint32_t vector = 0; vector < out.table.size(); ++vector)
    if (out.table[vector] == Level::Z) disabled.push_back(vector);
  if (disabled.empty()) throw std::runtime_error(fmt::format("{}/{}: the output is never disabled", setup.name, output));
  progress.plan("output capacitance", static_cast<int>(disabled.size()));

  OutputCapacitance capacitance;
  for (std::uint32_t vector : disabled) {
    ToggleSpec spec;
    spec.pin = output;
    spec.vector = vector;
    spec.slew_ns = slew;
    double ramp = slew / 0.6;
    spec.period_ns = runner.limits().period_multiple * (ramp + 0.1);
    spec.step_ns = ramp / runner.limits().steps_per_transition;
    auto result = runner.toggle(spec, fmt::format("{} output {} capacitance state {} slew {:g} ns", setup.name, output,
                                                  full_minterm(logic, vector), slew));
    for (const auto& edge : result.edges) {
      double value = std::fabs(edge.pin_charge_pc) / setup.corner.vdd;
      double& largest = edge.input == Edge::Rise ? capacitance.rise : capacitance.fall;
      largest = std::max(largest, value);
    }
    progress.done("output capacitance");
  }
  if (!(capacitance.rise > 0) || !(capacitance.fall > 0))
    throw std::runtime_error(fmt::format("{}/{}: no charge flows into the disabled output", setup.name, output));
  return capacitance;
}

void Estimates::add(double slew, double load, const ToggleResult& result) {
  double settle = 0, transition = std::numeric_limits<double>::infinity();
  for (const auto& edge : result.edges)
    if (edge.output_moves) {
      settle = std::max(settle, edge.delay_ns + 3 * edge.transition_ns);
      transition = std::min(transition, edge.transition_ns);
    }
  if (settle > 0 && transition > 0) seen_.push_back({slew, load, settle, transition});
}

std::pair<double, double> Estimates::period_step(double slew, double load, const RunLimits& limits) const {
  // an untried state: settling through 30 kOhm and a transition through 3 kOhm, both on the safe side
  double settle = 0.05 + 30 * load;
  double transition = 0.005 + 3 * load;
  if (!seen_.empty()) {
    auto [s, t] = from_corners(slew, load);
    if (s > 0) {
      settle = s;
      transition = t;
    } else {
      const Seen& nearest = closest(slew, load);
      double ratio = (load + own_capacitance) / (nearest.load + own_capacitance);
      settle = nearest.settle * ratio;
      transition = nearest.transition * ratio;
    }
  }
  return toggle_window(slew, settle, transition, limits);
}

const Estimates::Seen& Estimates::closest(double slew, double load) const {
  const Seen* nearest = &seen_.front();
  double best = std::numeric_limits<double>::infinity();
  for (const auto& s : seen_) {
    double distance = std::fabs(std::log(slew / s.slew)) +
                      std::fabs(std::log((load + own_capacitance) / (s.load + own_capacitance)));
    if (distance < best) {
      best = distance;
      nearest = &s;
    }
  }
  return *nearest;
}

const Estimates::Seen* Estimates::at(double slew, double load) const {
  for (const auto& s : seen_)
    if (s.slew == slew && s.load == load) return &s;
  return nullptr;
}

// interpolate settle and transition over the corners of the runs so far (zero outside them)
std::pair<double, double> Estimates::from_corners(double slew, double load) const {
  double s0 = seen_.front().slew, s1 = s0, c_low = seen_.front().load, c_high = c_low;
  for (const auto& s : seen_) {
    s0 = std::min(s0, s.slew);
    s1 = std::max(s1, s.slew);
    c_low = std::min(c_low, s.load);
    c_high = std::max(c_high, s.load);
  }
  const Seen *a = at(s0, c_low), *b = at(s0, c_high), *c = at(s1, c_low), *d = at(s1, c_high);
  if (!a || !b || !c || !d || s1 == s0 || c_high == c_low) return {0, 0};
  if (slew < s0 || slew > s1 || load < c_low || load > c_high) return {0, 0};
  double u = (slew - s0) / (s1 - s0), v = (load - c_low) / (c_high - c_low);
  auto mix = [&](double Seen::*field) {
    return (1 - u) * (1 - v) * a->*field + (1 - u) * v * b->*field + u * (1 - v) * c->*field + u * v * d->*field;
  };
  return {mix(&Seen::settle), mix(&Seen::transition)};
}

long ArcUnit::size() const {
  long count = 0;
  for (const auto& state : runs) count += static_cast<long>(state.points.size());
  return count;
}

void to_json(nlohmann::json& j, const ArcUnit& unit) {
  j = nlohmann::json{{"arc", unit.arc},
                     {"label", unit.label},
                     {"kind", deck_kind_name(unit.kind)},
                     {"load_offset_pf", unit.load_offset_pf},
                     {"runs", nlohmann::json::array()}};
  for (const auto& state : unit.runs) {
    nlohmann::json seen = nlohmann::json::array();
    for (const auto& s : state.estimates.seen()) seen.push_back({s.slew, s.load, s.settle, s.transition});
    j["runs"].push_back({{"state", state.state}, {"points", state.points}, {"seen", seen}});
  }
}

void from_json(const nlohmann::json& j, ArcUnit& unit) {
  j.at("arc").get_to(unit.arc);
  j.at("label").get_to(unit.label);
  unit.kind = deck_kind_named(j.at("kind").get<std::string>());
  j.at("load_offset_pf").get_to(unit.load_offset_pf);
  unit.runs.clear();
  for (const auto& item : j.at("runs")) {
    StateRuns state;
    item.at("state").get_to(state.state);
    item.at("points").get_to(state.points);
    for (const auto& s : item.at("seen"))
      state.estimates.seen().push_back({s.at(0).get<double>(), s.at(1).get<double>(), s.at(2).get<double>(),
                                        s.at(3).get<double>()});
    unit.runs.push_back(std::move(state));
  }
}

ArcUnitResults run_arc_unit(Runner& runner, const ArcUnit& unit) {
  const CellSetup& setup = runner.setup();
  if (unit.arc >= setup.arcs.size()) throw std::runtime_error(fmt::format("{}: no arc {}", setup.name, unit.arc));
  const Arc& arc = setup.arcs[unit.arc];
  if (runner.kind() != unit.kind || arc_deck(arc) != unit.kind)
    throw std::runtime_error(fmt::format("{}: unit {} asks the {} deck of a {} arc from the {} deck", setup.name, unit.label,
                                         deck_kind_name(unit.kind), liberty_name(arc.type), deck_kind_name(runner.kind())));
  double base_load = base_grid(setup.kit_grid).loads.front();
  ArcUnitResults results;
  for (const auto& state : unit.runs) {
    if (state.state >= arc.states.size())
      throw std::runtime_error(fmt::format("{} {}<-{}: no state {}", setup.name, arc.output, arc.related_pin, state.state));
    const ArcState& s = arc.states[state.state];
    Estimates estimates = state.estimates;
    results.emplace_back();
    for (const Point& point : state.points) {
      double external = external_load(unit, point.second);
      auto window = unit.kind == DeckKind::Disable ? disable_window(point.first, runner.limits())
                                                   : estimates.period_step(point.first, point.second, runner.limits());
      ToggleSpec spec = arc_toggle_spec(arc, s, point.first, external, base_load, window);
      auto result = runner.toggle(spec, fmt::format("{} {}<-{} {} state {} slew {:g} ns load {:g} pF ({:g} pF outside)",
                                                    setup.name, arc.output, arc.related_pin, liberty_name(arc.type), s.minterm,
                                                    point.first, point.second, external));
      estimates.add(point.first, point.second, result);
      results.back().push_back(result);
    }
  }
  return results;
}

double external_load(DeckKind kind, double index_2, double own_capacitance, const std::string& what) {
  // a disable run holds the output at VDD/2, so its load plays no part and runs of one slew are one run
  if (kind == DeckKind::Disable) return 0;
  if (!(own_capacitance >= 0))
    throw std::runtime_error(fmt::format("{}: C_Z {:g} pF is not a capacitance", what, own_capacitance));
  double external = index_2 - own_capacitance;
  if (!(external >= 0))
    throw std::runtime_error(fmt::format("{}: index_2 {:g} pF lies below C_Z {:g} pF, which no net on the output can",
                                         what, index_2, own_capacitance));
  return external;
}

double external_load(const ArcUnit& unit, double index_2) {
  return external_load(unit.kind, index_2, unit.load_offset_pf, unit.label);
}

ClassEntry class_entry(const std::vector<const EdgeResult*>& members) {
  if (members.empty()) throw std::runtime_error("a class entry needs a member");
  std::vector<double> delays, transitions;
  for (const auto* member : members) {
    if (!member) throw std::runtime_error("a member has no run of this edge");
    delays.push_back(member->delay_ns);
    transitions.push_back(member->transition_ns);
  }
  const EdgeResult* slowest = members[index_of_largest(delays)];
  return {slowest->delay_ns, transitions[index_of_largest(transitions)], slowest->energy_pj};
}

ArcOutcome measure_arc(const CellSetup& setup, std::size_t arc_index, const ArcGrid& grid, const RunArcUnits& run_units,
                       const RunLimits& limits, long chunk_runs) {
  if (arc_index >= setup.arcs.size()) throw std::runtime_error(fmt::format("{}: no arc {}", setup.name, arc_index));
  if (chunk_runs < 1) throw std::runtime_error("a unit must hold one run or more");
  const Arc& arc = setup.arcs[arc_index];
  const Grid& start = grid.start;
  const DeckKind kind = arc_deck(arc);
  const bool disable = kind == DeckKind::Disable;
  auto screen = screen_points(start);
  std::string arc_name = fmt::format("{} {}<-{}", setup.name, arc.output, arc.related_pin);
  if (arc.type != TimingType::Combinational) arc_name += " " + std::string(liberty_name(arc.type));
  if (arc.states.empty() || arc.classes.empty())
    throw std::runtime_error(arc_name + ": the arc has no states or no when classes");
  ArcOutcome outcome;

  // Run (state, point) pairs as units of one group each (a stack class while screening, a when class
  // after), at most chunk_runs runs a unit. Every run of a batch takes the estimates its state had
  // before the batch and those of its own unit's earlier runs, so results do not depend on the dealing.
  std::vector<Estimates> estimates(arc.states.size());
  std::map<std::pair<std::size_t, Point>, ToggleResult> results;
  auto run_batch = [&](const std::vector<std::pair<std::size_t, Point>>& wanted, const std::vector<int>& group_of,
                       const std::vector<std::string>& group_names, const std::string& phase) {
    std::map<int, std::map<std::size_t, std::vector<Point>>> by_group;
    for (const auto& [state, point] : wanted)
      if (!results.count({state, point})) {
        auto& points = by_group[group_of.at(state)][state];
        if (std::find(points.begin(), points.end(), point) == points.end()) points.push_back(point);
      }
    std::vector<ArcUnit> units;
    for (const auto& [group, states] : by_group) {
      std::size_t first = units.size();
      auto open_unit = [&] {
        units.push_back({arc_index, "", {}, kind, grid.own_capacitance});
      };
      open_unit();
      for (const auto& [state, points] : states)
        for (const Point& point : points) {
          if (units.back().size() >= chunk_runs) open_unit();
          auto& runs = units.back().runs;
          if (runs.empty() || runs.back().state != state) runs.push_back({state, {}, estimates[state]});
          runs.back().points.push_back(point);
        }
      for (std::size_t u = first; u < units.size(); ++u)
        units[u].label = fmt::format("{} {} {} {}/{}", arc_name, phase, group_names.at(static_cast<std::size_t>(group)),
                                     u - first + 1, units.size() - first);
    }
    if (units.empty()) return;
    auto unit_results = run_units(units);
    if (unit_results.size() != units.size())
      throw std::runtime_error(fmt::format("{}: {} results for {} units", arc_name, unit_results.size(), units.size()));
    for (std::size_t u = 0; u < units.size(); ++u) {
      const auto& unit = units[u];
      if (unit_results[u].size() != unit.runs.size())
        throw std::runtime_error(fmt::format("{}: unit {} returned {} states, not {}", arc_name, unit.label,
                                             unit_results[u].size(), unit.runs.size()));
      for (std::size_t r = 0; r < unit.runs.size(); ++r) {
        const auto& state = unit.runs[r];
        if (unit_results[u][r].size() != state.points.size())
          throw std::runtime_error(fmt::format("{}: unit {} returned {} runs, not {}", arc_name, unit.label,
                                               unit_results[u][r].size(), state.points.size()));
        for (std::size_t p = 0; p < state.points.size(); ++p) {
          const auto& result = unit_results[u][r][p];
          estimates[state.state].add(state.points[p].first, state.points[p].second, result);
          results[{state.state, state.points[p]}] = result;
        }
      }
    }
    long count = 0;
    for (const auto& unit : units) count += unit.size();
    (phase == "screen" ? outcome.screen_runs : outcome.grid_runs) += count;
  };

  // screen every state at the corners and the centre, by stack class
  std::vector<int> stack_class_of(arc.states.size(), -1);
  std::vector<std::string> stack_names;
  for (std::size_t c = 0; c < arc.classes.size(); ++c) {
    for (int m : arc.classes[c].states) {
      if (m < 0 || static_cast<std::size_t>(m) >= arc.states.size())
        throw std::runtime_error(fmt::format("{}: a when class names state {}", arc_name, m));
      stack_class_of[static_cast<std::size_t>(m)] = static_cast<int>(c);
    }
    stack_names.push_back(arc.classes[c].when.empty() ? "-" : arc.classes[c].when);
  }
  for (std::size_t s = 0; s < arc.states.size(); ++s)
    if (stack_class_of[s] < 0) throw std::runtime_error(fmt::format("{}: state {} is in no class", arc_name, arc.states[s].minterm));
  std::vector<std::pair<std::size_t, Point>> screen_runs;
  for (std::size_t s = 0; s < arc.states.size(); ++s)
    for (const auto& point : screen) screen_runs.push_back({s, point});
  run_batch(screen_runs, stack_class_of, stack_names, "screen");

  ArcMeasurement am{arc.output, arc.related_pin, liberty_name(arc.type), liberty_name(arc.sense), {}, {}};
  // delays by output edge ("rise"), and the same with the transitions added ("rise transition")
  std::vector<EdgeDelays> delays(arc.states.size()), screen_figures(arc.states.size());
  auto transition_key = [](Edge edge) { return fmt::format("{} transition", edge_name(edge)); };
  for (std::size_t s = 0; s < arc.states.size(); ++s) {
    for (const auto& point : screen) {
      const auto& result = results.at({s, point});
      for (Edge edge : {Edge::Rise, Edge::Fall})
        if (const auto* e = result.output_edge(edge)) {
          delays[s][edge_name(edge)].push_back(e->delay_ns);
          screen_figures[s][transition_key(edge)].push_back(e->transition_ns);
        }
    }
    for (const auto& [edge, values] : delays[s]) screen_figures[s][edge] = values;
    for (const auto& [edge, values] : delays[s])
      if (values.size() != screen.size())
        throw std::runtime_error(fmt::format("{} state {}: the output {} at some screening points only", arc_name,
                                             arc.states[s].minterm, edge));
    if (delays[s].empty())
      throw std::runtime_error(fmt::format("{} state {}: the output does not move", arc_name, arc.states[s].minterm));
  }
  std::vector<Edge> edges;
  for (Edge edge : {Edge::Rise, Edge::Fall})
    for (const auto& state_delays : delays)
      if (state_delays.count(edge_name(edge)) && std::find(edges.begin(), edges.end(), edge) == edges.end()) edges.push_back(edge);
  auto has_edge = [&](std::size_t state, Edge edge) { return delays[state].count(edge_name(edge)) > 0; };

  // merge stack classes whose states agree within a quarter of the bound at every screening point
  std::vector<Figures> screened(arc.states.size());
  for (std::size_t s = 0; s < arc.states.size(); ++s)
    for (Edge edge : edges)
      for (const std::string& key : {std::string(edge_name(edge)), transition_key(edge)}) {
        auto found = screen_figures[s].find(key);
        if (found != screen_figures[s].end()) screened[s].insert(screened[s].end(), found->second.begin(), found->second.end());
      }
  std::vector<std::vector<std::size_t>> stack_classes;
  for (const auto& when_class : arc.classes) {
    stack_classes.emplace_back();
    for (int m : when_class.states) stack_classes.back().push_back(static_cast<std::size_t>(m));
  }
  // only classes that move the output the same ways may merge (the two edges of a three-state arc
  // come from different states)
  std::map<std::string, std::vector<std::size_t>> by_edges;
  for (std::size_t c = 0; c < stack_classes.size(); ++c) {
    std::string moves;
    for (const auto& item : delays[stack_classes[c].front()]) moves += item.first + " ";
    by_edges[moves].push_back(c);
  }
  std::vector<std::vector<std::size_t>> merged_groups;
  for (const auto& [moves, members] : by_edges) {
    std::vector<std::vector<std::size_t>> subset;
    for (std::size_t c : members) subset.push_back(stack_classes[c]);
    for (const auto& group : merge_classes(subset, screened, Bound{}.half().half())) {
      merged_groups.emplace_back();
      for (std::size_t index : group) merged_groups.back().push_back(members[index]);
    }
  }
  std::sort(merged_groups.begin(), merged_groups.end());
  std::vector<WhenClass> classes;
  for (const auto& group : merged_groups) {
    WhenClass merged;
    for (std::size_t c : group) {
      merged.states.insert(merged.states.end(), arc.classes[c].states.begin(), arc.classes[c].states.end());
      merged.signature += (merged.signature.empty() ? "" : "; ") + arc.classes[c].signature;
    }
    std::sort(merged.states.begin(), merged.states.end());
    merged.when = when_of_states(arc, setup.logic.inputs, merged.states);
    classes.push_back(std::move(merged));
  }
  std::vector<int> class_of(arc.states.size(), -1);
  std::vector<std::string> class_names;
  for (std::size_t c = 0; c < classes.size(); ++c) {
    for (int m : classes[c].states) class_of[static_cast<std::size_t>(m)] = static_cast<int>(c);
    class_names.push_back(classes[c].when.empty() ? "-" : classes[c].when);
  }
  for (std::size_t s = 0; s < arc.states.size(); ++s) am.screen.push_back({arc.states[s].minterm, class_of[s], delays[s]});
  std::printf("%s: %zu states, %zu stack classes, %zu when classes after merging those that agree within a quarter "
              "of the bound\n",
              arc_name.c_str(), arc.states.size(), arc.classes.size(), classes.size());
  std::fflush(stdout);

  // find the slowest members of each class
  std::vector<std::vector<std::size_t>> slowest(classes.size());
  std::set<std::size_t> full;
  for (std::size_t c = 0; c < classes.size(); ++c) {
    const auto& members = classes[c].states;
    if (members.empty()) throw std::runtime_error(fmt::format("{}: when class {} has no states", arc_name, c));
    std::vector<EdgeDelays> member_delays;
    for (int m : members) {
      std::set<std::string> edges_of_member, edges_of_first;
      for (const auto& item : delays[m]) edges_of_member.insert(item.first);
      for (const auto& item : delays[members.front()]) edges_of_first.insert(item.first);
      if (edges_of_member != edges_of_first)
        throw std::runtime_error(fmt::format("{}: members of class {} move the output in different directions", arc_name,
                                             classes[c].when));
      // A member with the widest transition somewhere runs the full grid too where it passes the others
      // by more than a quarter of the bound, as the tables take the largest transition on its own.
      member_delays.push_back(screen_figures[m]);
    }
    for (std::size_t index : full_grid_members(member_delays, Bound{}.half().half())) {
      slowest[c].push_back(static_cast<std::size_t>(members[index]));
      full.insert(static_cast<std::size_t>(members[index]));
    }
  }
  // The transition is the largest on its own: taken from the slowest member, it would jump wherever two
  // members' delays cross, and no grid refinement could follow it.
  auto edges_at = [&](const std::vector<std::size_t>& states, const Point& point, Edge edge) {
    std::vector<const EdgeResult*> members;
    for (std::size_t s : states) {
      const auto* e = results.at({s, point}).output_edge(edge);
      if (!e) throw std::runtime_error(fmt::format("{} state {}: no output {}", arc_name, arc.states[s].minterm, edge_name(edge)));
      members.push_back(e);
    }
    return members;
  };
  auto entry = [&](const std::vector<std::size_t>& states, const Point& point, Edge edge) {
    return class_entry(edges_at(states, point, edge));
  };
  // the states of a group that make an edge: a three-state class makes one edge only
  auto with_edge = [&](const std::vector<std::size_t>& states, Edge edge) {
    std::vector<std::size_t> kept;
    for (std::size_t s : states)
      if (has_edge(s, edge)) kept.push_back(s);
    return kept;
  };
  // Figures per point: each class's delay and transition per edge, then the group without when's. A grid
  // point runs every full-grid member. A check point runs, for each figure it asks, the members that hold
  // the largest value of that figure at the grid points it is interpolated from, and gives only the
  // figures it asks.
  std::vector<std::size_t> all(full.begin(), full.end());
  const std::size_t per_group = 2 * edges.size();
  auto group_states = [&](std::size_t group) -> const std::vector<std::size_t>& {
    return group < classes.size() ? slowest[group] : all;
  };
  auto largest_at = [&](const std::vector<std::size_t>& states, const Point& point, Edge edge, bool transition) {
    std::vector<double> values;
    for (const auto* e : edges_at(states, point, edge)) values.push_back(transition ? e->transition_ns : e->delay_ns);
    return states[index_of_largest(values)];
  };
  MeasureBatch batch = [&](const std::vector<Point>& points, const std::vector<Wanted>& wanted,
                           const std::vector<Around>& around) {
    auto asks = [&](std::size_t p, std::size_t k) { return wanted[p].empty() || wanted[p].at(k); };
    std::vector<std::vector<std::vector<std::size_t>>> over(points.size(), std::vector<std::vector<std::size_t>>(classes.size() + 1));
    std::vector<std::pair<std::size_t, Point>> runs;
    for (std::size_t p = 0; p < points.size(); ++p) {
      for (std::size_t g = 0; g <= classes.size(); ++g) {
        std::set<std::size_t> chosen;
        for (std::size_t k = g * per_group; k < (g + 1) * per_group; ++k) {
          if (!asks(p, k)) continue;
          if (around[p].empty()) {
            chosen.insert(group_states(g).begin(), group_states(g).end());
            continue;
          }
          Edge edge = edges[(k % per_group) / 2];
          std::vector<std::size_t> making = with_edge(group_states(g), edge);
          if (making.empty()) continue;
          for (const Point& from : around[p]) chosen.insert(largest_at(making, from, edge, k % 2 == 1));
        }
        over[p][g].assign(chosen.begin(), chosen.end());
        for (std::size_t s : chosen) runs.push_back({s, points[p]});
      }
    }
    run_batch(runs, class_of, class_names, "grid");
    std::vector<Figures> figures;
    for (std::size_t p = 0; p < points.size(); ++p) {
      Figures f(per_group * (classes.size() + 1), NAN);
      for (std::size_t g = 0; g <= classes.size(); ++g) {
        if (over[p][g].empty()) continue;
        for (std::size_t e = 0; e < edges.size(); ++e) {
          // an edge the group never makes is a flat zero, which asks for no check
          std::vector<std::size_t> making = with_edge(over[p][g], edges[e]);
          ClassEntry entry_here = making.empty() ? ClassEntry{} : entry(making, points[p], edges[e]);
          std::size_t k = g * per_group + 2 * e;
          if (asks(p, k)) f[k] = entry_here.delay_ns;
          if (asks(p, k + 1)) f[k + 1] = entry_here.transition_ns;
        }
      }
      figures.push_back(std::move(f));
    }
    return figures;
  };
  Refinement refined = refine_grid(start, batch, Bound{}.half(), limits.refine_rounds);
  // name a figure: class, edge, delay or transition; the default group's come last
  auto figure_name = [&](std::size_t k) {
    std::size_t group = k / per_group;
    Edge edge = edges[(k % per_group) / 2];
    std::string table = k % 2 == 0 ? delay_table(edge) : transition_table(edge);
    if (group >= classes.size()) return "default " + table;
    return fmt::format("{} {}", class_names[group], table);
  };
  std::string report;
  for (const auto& addition : refined.additions)
    report += fmt::format("{}: round {} adds {} {:.7g} ({} at {:.7g} ns, {:.7g} pF missed by {:.3g} ps in {}, half bound {:.3g} ps)\n",
                          arc_name, addition.round, addition.axis == 1 ? "slew" : "load", addition.value,
                          addition.centre ? "grid-cell centre" : addition.axis == 1 ? "slew midpoint" : "load midpoint",
                          addition.at.first, addition.at.second, addition.error_ns * 1e3, figure_name(addition.figure),
                          addition.allowed_ns * 1e3);
  report += fmt::format("{}: {} of {} midpoints and centres simulated ({} tables asked), the rest predicted within a "
                        "quarter of the bound\n",
                        arc_name, refined.checked, refined.candidates, refined.figures_checked);
  if (refined.unchecked > 0)
    report += fmt::format("{}: {} points of round {} stay unchecked (round limit {})\n", arc_name, refined.unchecked,
                          refined.rounds, limits.refine_rounds);
  std::fputs(report.c_str(), stdout);
  std::fflush(stdout);

  // fill class tables from the slowest members: largest delay and transition, energy of the slowest
  for (std::size_t c = 0; c < classes.size(); ++c) {
    ClassMeasurement cm;
    cm.when = classes[c].when;
    for (int m : classes[c].states) cm.minterms.push_back(arc.states[m].minterm);
    for (std::size_t s : slowest[c]) cm.slowest += (cm.slowest.empty() ? "" : " | ") + arc.states[s].minterm;
    for (Edge edge : edges) {
      if (!has_edge(slowest[c].front(), edge)) continue;
      Table delay = grid_table(refined.grid), slew = delay, power = delay;
      for (std::size_t i = 0; i < refined.grid.slews.size(); ++i)
        for (std::size_t j = 0; j < refined.grid.loads.size(); ++j) {
          ClassEntry e = entry(slowest[c], {refined.grid.slews[i], refined.grid.loads[j]}, edge);
          delay.values[i][j] = e.delay_ns;
          slew.values[i][j] = e.transition_ns;
          power.values[i][j] = e.energy_pj;
        }
      cm.tables[delay_table(edge)] = delay;
      // a disabled output makes no edge: its transition is written as a scalar 0, and it draws no power
      if (disable) continue;
      cm.tables[transition_table(edge)] = slew;
      cm.tables[power_table(edge)] = power;
    }
    if (!grid.below.empty())
      for (auto& [name, table] : cm.tables) table = extend_below(table, grid.below);
    am.classes.push_back(std::move(cm));
  }
  outcome.states = static_cast<int>(arc.states.size());
  outcome.classes = static_cast<int>(classes.size());
  outcome.stack_classes = static_cast<int>(arc.classes.size());
  outcome.entries = static_cast<long>(classes.size() * refined.grid.slews.size() * refined.grid.loads.size());
  outcome.measurement = std::move(am);
  return outcome;
}

std::vector<PinMeasurement> measure_pins(Runner& runner, double base_load_pf, Progress& progress) {
  const CellSetup& setup = runner.setup();
  const CellLogic& logic = setup.logic;
  const double vdd = setup.corner.vdd;
  Grid grid = base_grid(setup.kit_grid);

  // measure capacitance at the slew nearest 0.1 ns and the first load
  double cap_slew = nearest_value(grid.slews, 0.1);
  double cap_load = base_load_pf;
  if (!(cap_load > 0)) throw std::runtime_error(fmt::format("{}: pin runs need an external load, not {:g} pF", setup.name, cap_load));

  std::vector<PinMeasurement> pins;
  for (const auto& port : setup.subckt.ports) {
    auto output = std::find(logic.outputs.begin(), logic.outputs.end(), port);
    if (output != logic.outputs.end()) {
      // a three-state output's capacitance comes from the disable deck
      const OutputLogic& out = logic.outs.at(static_cast<std::size_t>(output - logic.outputs.begin()));
      pins.push_back({port, "output", out.function, out.three_state, 0, 0, {}});
      continue;
    }
    auto input = std::find(logic.inputs.begin(), logic.inputs.end(), port);
    if (input == logic.inputs.end()) continue;
    std::size_t bit = static_cast<std::size_t>(input - logic.inputs.begin());

    // list side states and the quiet ones
    std::vector<std::uint32_t> states, quiet;
    for (std::uint32_t vector = 0; vector < (1u << logic.inputs.size()); ++vector) {
      if ((vector >> bit) & 1u) continue;
      states.push_back(vector);
      bool moves = false;
      for (const auto& out : logic.outs) moves |= out.table.at(vector) != out.table.at(vector | (1u << bit));
      if (!moves) quiet.push_back(vector);
    }
    progress.plan("capacitance", static_cast<int>(states.size()));
    int power_runs = 0;
    for (double slew : grid.slews)
      if (slew != cap_slew) power_runs += static_cast<int>(quiet.size());
    progress.plan("power", power_runs);

    std::map<std::pair<std::uint32_t, double>, ToggleResult> results;
    auto run = [&](std::uint32_t vector, double slew, const char* phase) -> const ToggleResult& {
      auto found = results.find({vector, slew});
      if (found != results.end()) return found->second;
      ToggleSpec spec;
      spec.pin = port;
      spec.vector = vector;
      spec.slew_ns = slew;
      spec.base_load_pf = cap_load;
      // No output moves in a quiet state, so the ramp sets the step. Elsewhere the output's first guess does.
      bool still = std::find(quiet.begin(), quiet.end(), vector) != quiet.end();
      double ramp = slew / 0.6;
      spec.period_ns = runner.limits().period_multiple * (ramp + 0.05 + 30 * cap_load);
      spec.step_ns = (still ? ramp : std::min(ramp, 0.005 + 3 * cap_load)) / runner.limits().steps_per_transition;
      auto result = runner.toggle(spec, fmt::format("{} pin {} state {} slew {:g} ns load {:g} pF", setup.name, port,
                                                    full_minterm(logic, vector), slew, cap_load));
      progress.done(phase);
      return results[{vector, slew}] = result;
    };

    PinMeasurement pin{port, "input", "", "", 0, 0, {}};
    for (std::uint32_t vector : states) {
      const auto& result = run(vector, cap_slew, "capacitance");
      for (const auto& edge : result.edges) {
        double capacitance = std::fabs(edge.pin_charge_pc) / vdd;
        double& largest = edge.input == Edge::Rise ? pin.rise_capacitance : pin.fall_capacitance;
        largest = std::max(largest, capacitance);
      }
    }

    // average the power of quiet edges
    if (!quiet.empty()) {
      Table rise{grid.slews, {}, {}}, fall{grid.slews, {}, {}};
      for (double slew : grid.slews) {
        double rise_sum = 0, fall_sum = 0;
        for (std::uint32_t vector : quiet) {
          const auto& result = run(vector, slew, slew == cap_slew ? "capacitance" : "power");
          for (const auto& edge : result.edges) (edge.input == Edge::Rise ? rise_sum : fall_sum) += edge.energy_pj;
        }
        rise.values.push_back({rise_sum / static_cast<double>(quiet.size())});
        fall.values.push_back({fall_sum / static_cast<double>(quiet.size())});
      }
      pin.power["rise_power"] = rise;
      pin.power["fall_power"] = fall;
    } else {
      std::printf("%s pin %s: every edge moves an output, so the pin has no power table of its own\n", setup.name.c_str(),
                  port.c_str());
    }
    pins.push_back(std::move(pin));
  }
  return pins;
}

std::vector<LeakageState> measure_leakage(Runner& runner, Progress& progress) {
  const CellLogic& logic = runner.setup().logic;
  std::uint32_t count = 1u << logic.inputs.size();
  progress.plan("leakage", static_cast<int>(count));
  std::vector<LeakageState> states;
  for (std::uint32_t vector = 0; vector < count; ++vector) {
    states.push_back({full_minterm(logic, vector), runner.leakage_nw(vector)});
    progress.done("leakage");
  }
  return states;
}

}  // namespace nesa
