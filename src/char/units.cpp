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

// Period and step estimates per state, from the runs it has made. Inside the rectangle of the four
// screening corners the estimate is bilinear over them. Elsewhere the nearest run is scaled by load.
class Estimates {
 public:
  void add(double slew, double load, const ToggleResult& result) {
    double settle = 0, transition = std::numeric_limits<double>::infinity();
    for (const auto& edge : result.edges)
      if (edge.output_moves) {
        settle = std::max(settle, edge.delay_ns + 3 * edge.transition_ns);
        transition = std::min(transition, edge.transition_ns);
      }
    if (settle > 0 && transition > 0) seen_.push_back({slew, load, settle, transition});
  }

  // period and step limit (ns) for a run at (slew ns, load pF)
  std::pair<double, double> period_step(double slew, double load, const RunLimits& limits) const {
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
        double ratio = (load + c0) / (nearest.load + c0);
        settle = nearest.settle * ratio;
        transition = nearest.transition * ratio;
      }
    }
    return toggle_window(slew, settle, transition, limits);
  }

 private:
  static constexpr double c0 = 0.002;  // pF, a rough output capacitance of the cell itself
  struct Seen {
    double slew, load, settle, transition;
  };

  const Seen& closest(double slew, double load) const {
    const Seen* nearest = &seen_.front();
    double best = std::numeric_limits<double>::infinity();
    for (const auto& s : seen_) {
      double distance = std::fabs(std::log(slew / s.slew)) + std::fabs(std::log((load + c0) / (s.load + c0)));
      if (distance < best) {
        best = distance;
        nearest = &s;
      }
    }
    return *nearest;
  }

  const Seen* at(double slew, double load) const {
    for (const auto& s : seen_)
      if (s.slew == slew && s.load == load) return &s;
    return nullptr;
  }

  // interpolate settle and transition over the corners of the runs so far (zero outside them)
  std::pair<double, double> from_corners(double slew, double load) const {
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

  std::vector<Seen> seen_;
};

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

// One output edge at one point over some members: the largest delay and the largest transition, each on
// its own, and the energy of the member with the largest delay
struct Entry {
  double delay = 0, transition = 0, energy = 0;
};

}  // namespace

std::vector<ArcMeasurement> measure_arcs(Runner& runner, Progress& progress) {
  const CellSetup& setup = runner.setup();
  const RunLimits& limits = runner.limits();
  Grid start = base_grid(setup.kit_grid);
  auto screen = screen_points(start);
  double base_load = start.loads.front();
  std::vector<ArcMeasurement> measured;

  for (const Arc& arc : setup.arcs) {
    std::string arc_name = fmt::format("{} {}<-{}", setup.name, arc.output, arc.related_pin);
    if (arc.type != TimingType::Combinational)
      throw std::runtime_error(fmt::format("{}: {} arcs are not measured yet", arc_name, liberty_name(arc.type)));
    if (arc.states.empty() || arc.classes.empty())
      throw std::runtime_error(arc_name + ": the arc has no states or no when classes");

    std::vector<Estimates> estimates(arc.states.size());
    std::map<std::pair<std::size_t, Point>, ToggleResult> results;
    auto run = [&](std::size_t state, double slew, double load, const char* phase) -> const ToggleResult& {
      auto found = results.find({state, {slew, load}});
      if (found != results.end()) return found->second;
      const ArcState& s = arc.states[state];
      ToggleSpec spec;
      spec.pin = arc.related_pin;
      spec.vector = s.vector;
      spec.output = arc.output;
      spec.slew_ns = slew;
      spec.load_pf = load;
      spec.base_load_pf = base_load;
      std::tie(spec.period_ns, spec.step_ns) = estimates[state].period_step(slew, load, limits);
      auto result = runner.toggle(spec, fmt::format("{} state {} slew {:g} ns load {:g} pF", arc_name, s.minterm, slew, load));
      estimates[state].add(slew, load, result);
      progress.done(phase);
      return results[{state, {slew, load}}] = result;
    };

    // screen every state at the corners and the centre
    ArcMeasurement am{arc.output, arc.related_pin, liberty_name(arc.type), liberty_name(arc.sense), {}, {}};
    progress.plan("screen", static_cast<int>(arc.states.size() * screen.size()));
    // delays by output edge ("rise"), and the same with the transitions added ("rise transition")
    std::vector<EdgeDelays> delays(arc.states.size()), screen_figures(arc.states.size());
    auto transition_key = [](Edge edge) { return fmt::format("{} transition", edge_name(edge)); };
    for (std::size_t s = 0; s < arc.states.size(); ++s) {
      for (const auto& [slew, load] : screen) {
        const auto& result = run(s, slew, load, "screen");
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
      if (delays.front().count(edge_name(edge))) edges.push_back(edge);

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
      for (int m : when_class.states) {
        if (m < 0 || static_cast<std::size_t>(m) >= arc.states.size())
          throw std::runtime_error(fmt::format("{}: a when class names state {}", arc_name, m));
        stack_classes.back().push_back(static_cast<std::size_t>(m));
      }
    }
    std::vector<WhenClass> classes;
    for (const auto& group : merge_classes(stack_classes, screened, Bound{}.half().half())) {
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
    for (std::size_t c = 0; c < classes.size(); ++c)
      for (int m : classes[c].states) class_of[static_cast<std::size_t>(m)] = static_cast<int>(c);
    for (std::size_t s = 0; s < arc.states.size(); ++s) am.screen.push_back({arc.states[s].minterm, class_of[s], delays[s]});
    std::printf("%s: %zu states, %zu stack classes, %zu when classes after merging those that agree within a quarter "
                "of the bound\n",
                arc_name.c_str(), arc.states.size(), arc.classes.size(), classes.size());

    // find the slowest members of each class
    std::vector<std::vector<std::size_t>> slowest(classes.size());
    std::set<std::size_t> full;
    for (std::size_t c = 0; c < classes.size(); ++c) {
      const auto& members = classes[c].states;
      if (members.empty()) throw std::runtime_error(fmt::format("{}: when class {} has no states", arc_name, c));
      std::vector<EdgeDelays> member_delays;
      for (int m : members) {
        if (m < 0 || static_cast<std::size_t>(m) >= arc.states.size())
          throw std::runtime_error(fmt::format("{}: when class {} names state {}", arc_name, c, m));
        std::set<std::string> edges_of_member, edges_of_first;
        for (const auto& item : delays[m]) edges_of_member.insert(item.first);
        for (const auto& item : delays[members.front()]) edges_of_first.insert(item.first);
        if (edges_of_member != edges_of_first)
          throw std::runtime_error(fmt::format("{}: members of class {} move the output in different directions", arc_name,
                                               classes[c].when));
        // a member with the widest transition somewhere runs the full grid too, as the tables take the
        // largest transition on its own
        member_delays.push_back(screen_figures[m]);
      }
      for (std::size_t index : slowest_members(member_delays)) {
        slowest[c].push_back(static_cast<std::size_t>(members[index]));
        full.insert(static_cast<std::size_t>(members[index]));
      }
    }
    // collect each class's figures, then the arc's worst-of
    // The transition is the largest on its own: taken from the slowest member, it would jump wherever two
    // members' delays cross, and no grid refinement could follow it.
    auto entry = [&](const std::vector<std::size_t>& states, const Point& point, Edge edge) {
      std::vector<const EdgeResult*> edges_here;
      std::vector<double> delays_here, transitions_here;
      for (std::size_t s : states) {
        const auto* e = results.at({s, point}).output_edge(edge);
        if (!e) throw std::runtime_error(fmt::format("{} state {}: no output {}", arc_name, arc.states[s].minterm, edge_name(edge)));
        edges_here.push_back(e);
        delays_here.push_back(e->delay_ns);
        transitions_here.push_back(e->transition_ns);
      }
      const EdgeResult* slowest_edge = edges_here[index_of_largest(delays_here)];
      return Entry{slowest_edge->delay_ns, transitions_here[index_of_largest(transitions_here)], slowest_edge->energy_pj};
    };
    // Figures per point: each class's delay and transition per edge, then the group without when's. A
    // point runs the members of the classes whose figures it wants, and all of them for the default group.
    std::vector<std::size_t> all(full.begin(), full.end());
    const std::size_t per_group = 2 * edges.size();
    auto group_states = [&](std::size_t group) -> const std::vector<std::size_t>& {
      return group < classes.size() ? slowest[group] : all;
    };
    MeasureBatch batch = [&](const std::vector<Point>& points, const std::vector<Wanted>& wanted) {
      std::vector<std::set<std::size_t>> needed(points.size());
      int missing = 0;
      for (std::size_t p = 0; p < points.size(); ++p) {
        for (std::size_t g = 0; g <= classes.size(); ++g) {
          bool want = wanted[p].empty();
          for (std::size_t k = g * per_group; k < (g + 1) * per_group && !want; ++k) want = wanted[p].at(k);
          if (want) needed[p].insert(group_states(g).begin(), group_states(g).end());
        }
        for (std::size_t s : needed[p]) missing += results.count({s, points[p]}) ? 0 : 1;
      }
      progress.plan("grid", missing);
      std::vector<Figures> figures;
      for (std::size_t p = 0; p < points.size(); ++p) {
        const Point& point = points[p];
        for (std::size_t s : needed[p]) run(s, point.first, point.second, "grid");
        Figures f;
        for (std::size_t g = 0; g <= classes.size(); ++g) {
          bool ready = true;
          for (std::size_t s : group_states(g)) ready = ready && results.count({s, point});
          for (Edge edge : edges) {
            Entry e = ready ? entry(group_states(g), point, edge) : Entry{NAN, NAN, NAN};
            f.push_back(e.delay);
            f.push_back(e.transition);
          }
        }
        figures.push_back(std::move(f));
      }
      return figures;
    };
    int before = runner.stats().runs;
    Refinement refined = refine_grid(start, batch, Bound{}.half(), limits.refine_rounds);
    runner.stats().full_grid_runs += runner.stats().runs - before;
    // name a figure: class, edge, delay or transition; the default group's come last
    auto figure_name = [&](std::size_t k) {
      std::size_t group = k / per_group;
      Edge edge = edges[(k % per_group) / 2];
      std::string table = k % 2 == 0 ? delay_table(edge) : transition_table(edge);
      if (group >= classes.size()) return "default " + table;
      return fmt::format("{} {}", classes[group].when.empty() ? "-" : classes[group].when, table);
    };
    for (const auto& addition : refined.additions)
      std::printf("%s: round %d adds %s %.7g (%s at %.7g ns, %.7g pF missed by %.3g ps in %s, half bound %.3g ps)\n",
                  arc_name.c_str(), addition.round, addition.axis == 1 ? "slew" : "load", addition.value,
                  addition.centre ? "grid-cell centre" : addition.axis == 1 ? "slew midpoint" : "load midpoint",
                  addition.at.first, addition.at.second, addition.error_ns * 1e3, figure_name(addition.figure).c_str(),
                  addition.allowed_ns * 1e3);
    std::printf("%s: %d of %d midpoints and centres simulated (%d tables asked), the rest predicted within a quarter "
                "of the bound\n",
                arc_name.c_str(), refined.checked, refined.candidates, refined.figures_checked);
    if (refined.unchecked > 0)
      std::printf("%s: %d points of round %d stay unchecked (round limit %d)\n", arc_name.c_str(), refined.unchecked,
                  refined.rounds, limits.refine_rounds);
    std::fflush(stdout);

    // fill class tables from the slowest members: largest delay and transition, energy of the slowest
    for (std::size_t c = 0; c < classes.size(); ++c) {
      ClassMeasurement cm;
      cm.when = classes[c].when;
      for (int m : classes[c].states) cm.minterms.push_back(arc.states[m].minterm);
      for (std::size_t s : slowest[c]) cm.slowest += (cm.slowest.empty() ? "" : " | ") + arc.states[s].minterm;
      for (Edge edge : edges) {
        Table delay = grid_table(refined.grid), slew = delay, power = delay;
        for (std::size_t i = 0; i < refined.grid.slews.size(); ++i)
          for (std::size_t j = 0; j < refined.grid.loads.size(); ++j) {
            Entry e = entry(slowest[c], {refined.grid.slews[i], refined.grid.loads[j]}, edge);
            delay.values[i][j] = e.delay;
            slew.values[i][j] = e.transition;
            power.values[i][j] = e.energy;
          }
        cm.tables[delay_table(edge)] = delay;
        cm.tables[transition_table(edge)] = slew;
        cm.tables[power_table(edge)] = power;
      }
      am.classes.push_back(std::move(cm));
    }
    runner.stats().states += static_cast<int>(arc.states.size());
    runner.stats().classes += static_cast<int>(classes.size());
    runner.stats().stack_classes += static_cast<int>(arc.classes.size());
    measured.push_back(std::move(am));
  }
  return measured;
}

std::vector<PinMeasurement> measure_pins(Runner& runner, Progress& progress) {
  const CellSetup& setup = runner.setup();
  const CellLogic& logic = setup.logic;
  const double vdd = setup.corner.vdd;
  Grid grid = base_grid(setup.kit_grid);

  // measure capacitance at the slew nearest 0.1 ns and the first load
  double cap_slew = nearest_value(grid.slews, 0.1);
  double cap_load = grid.loads.front();

  std::vector<PinMeasurement> pins;
  for (const auto& port : setup.subckt.ports) {
    auto output = std::find(logic.outputs.begin(), logic.outputs.end(), port);
    if (output != logic.outputs.end()) {
      const OutputLogic& out = logic.outs.at(static_cast<std::size_t>(output - logic.outputs.begin()));
      if (!out.three_state.empty())
        throw std::runtime_error(fmt::format("{} {}: the capacitance of a three-state output is not measured yet", setup.name, port));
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
  runner.stats().states += static_cast<int>(pins.size());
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
  runner.stats().states += static_cast<int>(count);
  return states;
}

}  // namespace nesa
