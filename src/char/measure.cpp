// Arc, pin and leakage runs
#include "char/measure.h"

#include <ctime>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <optional>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

#include "liberty/reader.h"

namespace nesa {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

int index_of(const std::vector<std::string>& names, const std::string& name, const std::string& what) {
  auto found = std::find(names.begin(), names.end(), name);
  if (found == names.end()) throw std::runtime_error(fmt::format("{}: no pin {}", what, name));
  return static_cast<int>(found - names.begin());
}

Level level_of(const CellLogic& logic, std::size_t output, std::uint32_t vector) {
  const auto& table = logic.outs.at(output).table;
  if (vector >= table.size())
    throw std::runtime_error(fmt::format("{}: no level of {} for vector {}", logic.cell, logic.outs.at(output).name, vector));
  return table[vector];
}

bool driven(Level level) { return level != Level::Z; }

}  // namespace

DeckCell deck_cell(const CellSetup& setup) {
  DeckCell cell;
  cell.subckt = setup.subckt.name;
  cell.netlist = setup.netlist;
  cell.ports = setup.subckt.ports;
  cell.inputs = setup.logic.inputs;
  cell.outputs = setup.logic.outputs;
  cell.power = setup.logic.power;
  cell.power.insert(cell.power.end(), setup.logic.power_wells.begin(), setup.logic.power_wells.end());
  cell.ground = setup.logic.ground;
  cell.ground.insert(cell.ground.end(), setup.logic.ground_wells.begin(), setup.logic.ground_wells.end());
  return cell;
}

Thresholds thresholds_from_liberty(const LibertyGroup& library, const std::string& origin) {
  auto read = [&](const char* name) {
    const auto* attribute = library.attribute(name);
    if (!attribute || attribute->values.size() != 1)
      throw std::runtime_error(fmt::format("{}: library header has no {}", origin, name));
    try {
      return std::stod(attribute->values.front());
    } catch (const std::exception&) {
      throw std::runtime_error(fmt::format("{}:{}: {} '{}' is not a number", origin, attribute->line, name,
                                           attribute->values.front()));
    }
  };
  Thresholds t;
  t.input_rise = read("input_threshold_pct_rise") / 100;
  t.input_fall = read("input_threshold_pct_fall") / 100;
  t.output_rise = read("output_threshold_pct_rise") / 100;
  t.output_fall = read("output_threshold_pct_fall") / 100;
  t.slew_lower_rise = read("slew_lower_threshold_pct_rise") / 100;
  t.slew_upper_rise = read("slew_upper_threshold_pct_rise") / 100;
  t.slew_lower_fall = read("slew_lower_threshold_pct_fall") / 100;
  t.slew_upper_fall = read("slew_upper_threshold_pct_fall") / 100;
  t.slew_derate = read("slew_derate_from_library");
  return t;
}

std::string full_minterm(const CellLogic& logic, std::uint32_t vector) {
  std::string text;
  for (std::size_t i = 0; i < logic.inputs.size(); ++i) {
    if (!text.empty()) text += '&';
    if (!((vector >> i) & 1u)) text += '!';
    text += logic.inputs[i];
  }
  return text;
}

std::pair<double, double> toggle_window(double slew_ns, double settle_ns, double transition_ns, const RunLimits& limits) {
  return {limits.period_multiple * (slew_ns / 0.6 + settle_ns), transition_ns / limits.steps_per_transition};
}

ToggleTimes toggle_times(double period_ns) {
  double period = period_ns * 1e-9;
  ToggleTimes times;
  times.history = period / 4;
  times.first = times.history + period;
  times.second = times.first + period;
  times.stop = times.second + period;
  return times;
}

Stimulus toggle_stimulus(const DeckCell& cell, double vdd, const ToggleSpec& spec, double period_ns) {
  if (!(spec.slew_ns > 0) || !(period_ns > spec.slew_ns / 0.6))
    throw std::runtime_error(fmt::format("{} {}: slew {:g} ns does not fit a period of {:g} ns", cell.subckt, spec.pin,
                                         spec.slew_ns, period_ns));
  // stretch the ramp to slew / 0.6
  double ramp = spec.slew_ns / 0.6 * 1e-9;
  ToggleTimes t = toggle_times(period_ns);
  int bit = index_of(cell.inputs, spec.pin, cell.subckt);

  Stimulus stimulus;
  for (std::size_t i = 0; i < cell.inputs.size(); ++i) {
    const auto& pin = cell.inputs[i];
    if (static_cast<int>(i) == bit)
      stimulus.pwl[pin] = {{0, 0},          {t.history, 0},         {t.history + ramp, vdd}, {t.first, vdd},
                           {t.first + ramp, 0}, {t.second, 0}, {t.second + ramp, vdd}};
    else
      stimulus.pwl[pin] = {{0, ((spec.vector >> i) & 1u) ? vdd : 0.0}};
  }
  for (const auto& pin : cell.outputs) stimulus.load[pin] = (pin == spec.output ? spec.load_pf : spec.base_load_pf) * 1e-12;
  return stimulus;
}

const EdgeResult* ToggleResult::output_edge(Edge output) const {
  for (const auto& edge : edges)
    if (edge.output_moves && edge.output == output) return &edge;
  return nullptr;
}

void to_json(nlohmann::json& j, const ToggleResult& r) {
  j = nlohmann::json{{"period_ns", r.period_ns}, {"step_ns", r.step_ns}, {"reruns", r.reruns}, {"edges", nlohmann::json::array()}};
  for (const auto& e : r.edges)
    j["edges"].push_back({{"input", edge_name(e.input)},
                          {"pin_charge_pc", e.pin_charge_pc},
                          {"supply_charge_pc", e.supply_charge_pc},
                          {"leakage_pc", e.leakage_pc},
                          {"energy_pj", e.energy_pj},
                          {"output_moves", e.output_moves},
                          {"output", edge_name(e.output)},
                          {"delay_ns", e.delay_ns},
                          {"transition_ns", e.transition_ns}});
}

void from_json(const nlohmann::json& j, ToggleResult& r) {
  j.at("period_ns").get_to(r.period_ns);
  j.at("step_ns").get_to(r.step_ns);
  j.at("reruns").get_to(r.reruns);
  const auto& edges = j.at("edges");
  if (edges.size() != 2) throw std::runtime_error("a toggle result holds two edges");
  for (std::size_t i = 0; i < 2; ++i) {
    const auto& e = edges[i];
    auto& edge = r.edges[i];
    edge.input = e.at("input").get<std::string>() == "rise" ? Edge::Rise : Edge::Fall;
    e.at("pin_charge_pc").get_to(edge.pin_charge_pc);
    e.at("supply_charge_pc").get_to(edge.supply_charge_pc);
    e.at("leakage_pc").get_to(edge.leakage_pc);
    e.at("energy_pj").get_to(edge.energy_pj);
    e.at("output_moves").get_to(edge.output_moves);
    edge.output = e.at("output").get<std::string>() == "rise" ? Edge::Rise : Edge::Fall;
    e.at("delay_ns").get_to(edge.delay_ns);
    e.at("transition_ns").get_to(edge.transition_ns);
  }
}

void to_json(nlohmann::json& j, const UnitStats& s) {
  j = nlohmann::json{{"runs", s.runs},         {"simulated", s.simulated},     {"cache_hits", s.cache_hits},
                     {"reruns", s.reruns},     {"dc_points", s.dc_points},     {"loads", s.loads},
                     {"run_seconds", s.run_seconds}, {"load_seconds", s.load_seconds}};
}

UnitStats UnitStats::since(const UnitStats& before) const {
  UnitStats d;
  d.runs = runs - before.runs;
  d.simulated = simulated - before.simulated;
  d.cache_hits = cache_hits - before.cache_hits;
  d.reruns = reruns - before.reruns;
  d.dc_points = dc_points - before.dc_points;
  d.loads = loads - before.loads;
  d.run_seconds = run_seconds - before.run_seconds;
  d.load_seconds = load_seconds - before.load_seconds;
  return d;
}

void Progress::plan(const std::string& phase, int runs) {
  if (!counts_.count(phase)) order_.push_back(phase);
  counts_[phase].second += runs;
}

void Progress::done(const std::string& phase) {
  if (!counts_.count(phase)) order_.push_back(phase);
  auto& count = counts_[phase];
  ++count.first;
  if (++since_print_ >= every_ || count.first == count.second) print();
}

void Progress::print() {
  since_print_ = 0;
  std::string line = fmt::format("{} {}:", cell_, kind_);
  for (std::size_t i = 0; i < order_.size(); ++i) {
    const auto& [done, planned] = counts_[order_[i]];
    line += fmt::format("{} {}/{} {}", i ? "," : "", done, planned, order_[i]);
  }
  std::printf("%s\n", line.c_str());
  std::fflush(stdout);
}

namespace {

double cpu_seconds() {
  timespec now{};
  ::clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now);
  return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

}  // namespace

Runner::Runner(const CellSetup& setup, DeckKind kind, Cache& cache, std::string run_dir, RunLimits limits)
    : setup_(setup), kind_(kind), cache_(cache), run_dir_(std::move(run_dir)), limits_(limits) {
  deck_ = deck_cell(setup);
  template_text_ = read_template(kind);

  // hash what decides every run of this deck
  KeyBuilder key;
  key.add("definitions", definitions_version);
  key.add("ngspice", ngspice_build_id());
  key.add("deck", deck_kind_name(kind));
  key.add("template", template_text_);
  for (const auto& line : setup.models) {
    if (lower(line).rfind(".include", 0) != 0) {
      key.add("model line", line);
      continue;
    }
    std::string path = line.substr(8);
    path.erase(0, path.find_first_not_of(" \t\"'"));
    path.erase(path.find_last_not_of(" \t\"'") + 1);
    for (const auto& file : include_closure(path)) key.add("model file", file_digest(file));
  }
  key.add("subckt", setup.subckt.text);
  for (const auto* group : {&deck_.ports, &deck_.inputs, &deck_.outputs, &deck_.power, &deck_.ground}) {
    std::string names;
    for (const auto& name : *group) names += name + " ";
    key.add("pins", names);
  }
  key.add("corner", setup.corner.name + " " + setup.corner.process);
  key.add("vdd", setup.corner.vdd);
  key.add("temp", setup.corner.temp);
  const auto& t = setup.thresholds;
  for (double value : {t.input_rise, t.input_fall, t.output_rise, t.output_fall, t.slew_lower_rise, t.slew_upper_rise,
                       t.slew_lower_fall, t.slew_upper_fall, t.slew_derate})
    key.add("threshold", value);
  key.add("settle", limits.settle_fraction);
  key.add("steps", static_cast<double>(limits.least_steps_per_transition));
  base_key_ = key.digest();
}

Runner::~Runner() = default;

Session& Runner::session() {
  if (session_) return *session_;
  std::filesystem::create_directories(run_dir_);
  session_ = std::make_unique<Session>(fmt::format("{}/{}.{}.log", run_dir_, setup_.name, deck_kind_name(kind_)));
  Stimulus neutral;
  for (const auto& pin : deck_.inputs) {
    neutral.pwl[pin] = {{0, 0}};
    neutral.dc[pin] = 0;
  }
  for (const auto& pin : deck_.outputs) {
    neutral.load[pin] = 0;
    neutral.pull_up[pin] = neutral.pull_down[pin] = {{0, 0}};
    neutral.tie[pin] = {{0, setup_.corner.vdd / 2}};
  }
  auto lines = build_deck(kind_, template_text_, deck_, setup_.corner, setup_.models, neutral);
  double before = cpu_seconds();
  session_->load(lines, fmt::format("{} {} deck", setup_.name, deck_kind_name(kind_)));
  stats_.load_seconds += cpu_seconds() - before;
  ++stats_.loads;
  std::printf("%s %s: deck loaded (load %d)\n", setup_.name.c_str(), deck_kind_name(kind_), session_->loads());
  std::fflush(stdout);
  return *session_;
}

std::string Runner::key(const nlohmann::json& parameters) const {
  return KeyBuilder().add("base", base_key_).add("run", parameters.dump()).digest();
}

double Runner::steady_supply_current(std::uint32_t vector) {
  auto found = steady_.find(vector);
  if (found != steady_.end()) return found->second;
  Session& spice = session();
  Stimulus levels;
  for (std::size_t i = 0; i < deck_.inputs.size(); ++i)
    levels.pwl[deck_.inputs[i]] = {{0, ((vector >> i) & 1u) ? setup_.corner.vdd : 0.0}};
  for (const auto& pin : deck_.outputs) {
    levels.load[pin] = 0;
    levels.pull_up[pin] = levels.pull_down[pin] = {{0, 0}};
  }
  for (const auto& command : alter_commands(kind_, deck_, levels)) spice.command(command);
  spice.command("op");
  double current = 0;
  for (const auto& port : deck_.power) current -= spice.vector(supply_name(port) + "#branch").at(0);
  spice.command("destroy all");
  ++stats_.dc_points;
  return steady_[vector] = current;
}

namespace {

bool is_output(const DeckCell& cell, const std::string& pin) {
  return std::find(cell.outputs.begin(), cell.outputs.end(), pin) != cell.outputs.end();
}

// A control PWL that is 1 from on to off (seconds), with 1 ps ramps
Pwl control(double on, double off) {
  constexpr double ramp = 1e-12;
  if (!(off > on + 2 * ramp)) return {{0, 0}};
  return {{0, 0}, {on, 0}, {on + ramp, 1}, {off - ramp, 1}, {off, 0}};
}

}  // namespace

double last_fall(const Waveform& current, double enabled, double start, double end, double share) {
  auto above = [&](std::size_t i) { return current.value[i] / enabled > share; };
  const auto& t = current.time;
  if (t.empty() || value_at(current, end) / enabled > share) return -1;
  double found = -1;
  for (std::size_t i = 0; i + 1 < t.size() && t[i] < end; ++i) {
    if (t[i + 1] < start || !above(i) || above(i + 1)) continue;
    double a = current.value[i] / enabled, b = current.value[i + 1] / enabled;
    found = t[i] + (a - share) / (a - b) * (t[i + 1] - t[i]);
  }
  return found;
}

double disable_rerun_step(double step_ns, double delay_ns, int fall_points, double fall_ns, const RunLimits& limits) {
  double finer = 0;
  auto want = [&](double step) { finer = finer > 0 ? std::min(finer, step) : step; };

  // the step against the delay
  double allowed = std::max(limits.least_step_ns, delay_ns / limits.steps_per_delay);
  if (step_ns > allowed) want(std::max(limits.least_step_ns, allowed / 2));

  // time points across the current's fall
  if (fall_points < limits.least_steps_per_transition) want(fall_ns / limits.steps_per_transition);
  return finer;
}

EnableEdges enable_edges(const CellLogic& logic, std::size_t output, std::uint32_t low, std::uint32_t high) {
  Level at_low = level_of(logic, output, low), at_high = level_of(logic, output, high);
  if (driven(at_low) == driven(at_high))
    throw std::runtime_error(fmt::format("{}: output {} does not change between enabled and disabled for vectors {} and {}",
                                         logic.cell, logic.outs.at(output).name, low, high));
  EnableEdges edges;
  edges.enabled_high = driven(at_high);
  edges.level = edges.enabled_high ? at_high : at_low;
  // the toggle rises (history), falls (first measured edge) and rises (second)
  edges.disable_edge = edges.enabled_high ? 0 : -1;
  edges.enable_edge = edges.enabled_high ? 1 : 0;
  return edges;
}

Stimulus run_stimulus(DeckKind kind, const DeckCell& cell, const CellLogic& logic, double vdd, const ToggleSpec& spec,
                      double period_ns) {
  ToggleTimes t = toggle_times(period_ns);
  double ramp = spec.slew_ns / 0.6 * 1e-9;

  // swing an output of a disabled cell through its tie
  if (is_output(cell, spec.pin)) {
    if (kind != DeckKind::Disable) throw std::runtime_error(fmt::format("{} {}: an output swings in the disable deck only", cell.subckt, spec.pin));
    if (!(spec.slew_ns > 0) || !(period_ns * 1e-9 > ramp))
      throw std::runtime_error(fmt::format("{} {}: slew {:g} ns does not fit a period of {:g} ns", cell.subckt, spec.pin,
                                           spec.slew_ns, period_ns));
    Stimulus stimulus;
    for (std::size_t i = 0; i < cell.inputs.size(); ++i) stimulus.pwl[cell.inputs[i]] = {{0, ((spec.vector >> i) & 1u) ? vdd : 0.0}};
    for (const auto& pin : cell.outputs)
      stimulus.tie[pin] = pin == spec.pin ? Pwl{{0, 0}, {t.history, 0}, {t.history + ramp, vdd}, {t.first, vdd},
                                               {t.first + ramp, 0}, {t.second, 0}, {t.second + ramp, vdd}}
                                          : Pwl{{0, vdd / 2}};
    return stimulus;
  }

  Stimulus stimulus = toggle_stimulus(cell, vdd, spec, period_ns);
  if (kind == DeckKind::Disable) {
    stimulus.load.clear();
    for (const auto& pin : cell.outputs) stimulus.tie[pin] = {{0, vdd / 2}};
  }
  if (kind != DeckKind::Enable) return stimulus;

  // hold the measured output at the rail opposite its enabled level from the end of the disabling
  // ramp until shortly before the enabling edge
  for (const auto& pin : cell.outputs) {
    stimulus.pull_up[pin] = {{0, 0}};
    stimulus.pull_down[pin] = {{0, 0}};
  }
  std::size_t output = static_cast<std::size_t>(index_of(cell.outputs, spec.output, cell.subckt));
  int bit = index_of(cell.inputs, spec.pin, cell.subckt);
  std::uint32_t low = spec.vector & ~(1u << bit), high = low | (1u << bit);
  EnableEdges edges = enable_edges(logic, output, low, high);
  double starts[3] = {t.history, t.first, t.second};
  double disabled = starts[edges.disable_edge + 1] + ramp;
  double enabling = starts[edges.enable_edge + 1];
  double release = enabling - pull_release_share * (t.first - t.history - ramp);
  Pwl pull = control(disabled, release);
  (edges.level == Level::One ? stimulus.pull_down : stimulus.pull_up)[spec.output] = pull;
  return stimulus;
}

Runner::Verdict Runner::simulate(const ToggleSpec& spec, double period_ns, double step_ns, ToggleResult& result,
                                 std::string& reason) {
  const double vdd = setup_.corner.vdd;
  const auto& thresholds = setup_.thresholds;
  const bool swing = is_output(deck_, spec.pin);
  const bool tied = kind_ == DeckKind::Disable;
  std::uint32_t low = spec.vector, high = spec.vector;
  if (!swing) {
    int bit = index_of(deck_.inputs, spec.pin, setup_.name);
    low = spec.vector & ~(1u << bit);
    high = low | (1u << bit);
  }

  // Take the steady supply currents first, because their operating points alter the sources too.
  double steady_low = tied ? 0 : steady_supply_current(low);
  double steady_high = tied ? 0 : steady_supply_current(high);

  Session& spice = session();
  Stimulus stimulus = run_stimulus(kind_, deck_, setup_.logic, vdd, spec, period_ns);
  for (const auto& command : alter_commands(kind_, deck_, stimulus)) spice.command(command);
  ToggleTimes times = toggle_times(period_ns);
  double t2 = times.first, t3 = times.second, stop = times.stop;
  // Refuse a step limit that gives too many time points. ngspice takes it as given and would run for hours.
  if (!(step_ns > 0) || stop / (step_ns * 1e-9) > limits_.most_time_points)
    throw std::runtime_error(fmt::format("a step limit of {:g} ps over {:g} ns exceeds {:g} time points", step_ns * 1e3,
                                         stop * 1e9, limits_.most_time_points));
  spice.command(fmt::format("tran {:.10g} {:.10g} 0 {:.10g}", step_ns * 1e-9, stop, step_ns * 1e-9));

  // read the vectors
  std::vector<double> time = spice.vector("time");
  auto read = [&](const std::string& vector, const std::string& name) {
    Waveform wave{time, spice.vector(vector), name};
    if (wave.value.size() != time.size()) throw std::runtime_error("vector " + vector + " is not as long as time");
    return wave;
  };
  Waveform pin = read(lower(spec.pin), spec.pin);
  std::vector<Waveform> outputs, ties;
  for (const auto& name : deck_.outputs) {
    outputs.push_back(read(lower(name), name));
    if (tied) ties.push_back(read(tie_name(name) + "#branch", name + " current"));
  }
  Waveform supply{time, std::vector<double>(time.size(), 0.0), "supply current"};
  for (const auto& port : deck_.power) {
    Waveform current = read(supply_name(port) + "#branch", port + " current");
    for (std::size_t i = 0; i < current.value.size(); ++i) supply.value[i] -= current.value[i];
  }
  Waveform into_pin = swing ? Waveform{} : read(source_name(spec.pin) + "#branch", spec.pin + " current");
  for (double& value : into_pin.value) value = -value;
  spice.command("destroy all");
  // the last window ends at the last time point, which ngspice places at the stop time up to rounding
  if (time.empty() || std::fabs(time.back() - stop) > 1e-6 * stop)
    throw std::runtime_error(fmt::format("the run ended at {:g} s, not at {:g} s", time.empty() ? 0.0 : time.back(), stop));
  stop = time.back();
  const double starts[2] = {t2, t3};
  const double ends[2] = {t3, stop};

  int measured = -1;
  for (std::size_t o = 0; o < outputs.size(); ++o)
    if (deck_.outputs[o] == spec.output) measured = static_cast<int>(o);

  // charge into a swung output of the disabled cell: the tie's branch current flows out of the cell
  if (swing) {
    int o = index_of(deck_.outputs, spec.pin, setup_.name);
    if (driven(level_of(setup_.logic, static_cast<std::size_t>(o), spec.vector)))
      throw std::runtime_error(fmt::format("output {} is driven in state {}", spec.pin, full_minterm(setup_.logic, spec.vector)));
    for (int e = 0; e < 2; ++e) {
      EdgeResult& edge = result.edges[e];
      edge = EdgeResult{};
      edge.input = e == 0 ? Edge::Fall : Edge::Rise;
      edge.pin_charge_pc = -integrate(ties[static_cast<std::size_t>(o)], starts[e], ends[e]) * 1e12;
    }
    return Verdict::Good;
  }

  bool longer = false;
  double finer = 0;
  auto settled = [&](std::uint32_t vector, double at, const char* when) {
    if (tied) return;
    for (std::size_t o = 0; o < outputs.size(); ++o) {
      Level level = level_of(setup_.logic, o, vector);
      if (!driven(level)) continue;
      double rail = level == Level::One ? vdd : 0.0;
      double value = value_at(outputs[o], at);
      if (std::fabs(value - rail) > limits_.settle_fraction * vdd) {
        longer = true;
        reason = fmt::format("output {} at {:.4g} V, not within {:g} % of {:g} V {}", outputs[o].name, value,
                             100 * limits_.settle_fraction, rail, when);
      }
    }
  };

  // check that the history edge settled
  settled(high, t2, "before the first measured edge");

  // the enable deck's pulled output must sit at its rail when the pull lets go
  std::optional<EnableEdges> enable;
  if (kind_ == DeckKind::Enable) {
    if (measured < 0) throw std::runtime_error("the enable deck needs a measured output");
    enable = enable_edges(setup_.logic, static_cast<std::size_t>(measured), low, high);
    const Pwl& control = (enable->level == Level::One ? stimulus.pull_down : stimulus.pull_up).at(spec.output);
    if (control.size() < 5) throw std::runtime_error("the period leaves no time to pull the output to its rail");
    double release = control[3].first;
    double rail = enable->level == Level::One ? 0.0 : vdd;
    double value = value_at(outputs[static_cast<std::size_t>(measured)], release);
    if (std::fabs(value - rail) > limits_.settle_fraction * vdd) {
      longer = true;
      reason = fmt::format("output {} at {:.4g} V, not within {:g} % of {:g} V when the pull lets go", spec.output, value,
                           100 * limits_.settle_fraction, rail);
    }
  }

  for (int e = 0; e < 2; ++e) {
    EdgeResult& edge = result.edges[e];
    edge = EdgeResult{};
    edge.input = e == 0 ? Edge::Fall : Edge::Rise;
    std::uint32_t before = e == 0 ? high : low;
    std::uint32_t after = e == 0 ? low : high;
    double start = starts[e], end = ends[e];
    settled(after, end, e == 0 ? "before the second measured edge" : "at the end of the run");

    double in_level = vdd * (edge.input == Edge::Rise ? thresholds.input_rise : thresholds.input_fall);
    double input_cross = crossing(pin, in_level, edge.input, start);
    double split = input_cross;

    if (measured >= 0) {
      Level from = level_of(setup_.logic, measured, before), to = level_of(setup_.logic, measured, after);
      // an enabling edge starts from the rail the pull held
      if (enable && e == enable->enable_edge) from = enable->level == Level::One ? Level::Zero : Level::One;
      const Waveform& out = outputs[measured];

      // disable: the current into the tie falls to a share of its enabled value
      if (tied && driven(from) && !driven(to)) {
        edge.output_moves = true;
        edge.output = from == Level::Zero ? Edge::Rise : Edge::Fall;
        const Waveform& current = ties[static_cast<std::size_t>(measured)];
        double enabled = value_at(current, start);
        double earlier = value_at(current, start - 0.1 * (ends[0] - starts[0]));
        if (!(std::fabs(enabled) > least_enabled_amps))
          throw std::runtime_error(fmt::format("output {} drives {:.3g} A into its tie before the disabling edge", out.name, enabled));
        if (std::fabs(earlier - enabled) > limits_.settle_fraction * std::fabs(enabled)) {
          longer = true;
          reason = fmt::format("the current into the tie of {} still moves before the disabling edge ({:.4g} A, then {:.4g} A)",
                               out.name, earlier, enabled);
        }
        // The input's edge couples into the output and can dip the current below the share for a moment
        // before the stack turns off, so the disable ends at the last fall through the share.
        double off = last_fall(current, enabled, start, end);
        if (off < 0) {
          longer = true;
          reason = fmt::format("the current into the tie of {} is above {:g} of its enabled value at the end of the window",
                               out.name, disable_current_share);
        } else {
          edge.delay_ns = (off - input_cross) * 1e9;

          // resolve the delay and the current's fall, which a step taken from the input ramp need not do
          double fall_start = last_fall(current, enabled, start, off, disable_fall_start_share);
          if (fall_start < 0) fall_start = start;
          int fall_points = 0;
          for (double t : current.time) fall_points += t >= fall_start && t <= off;
          double wanted = disable_rerun_step(step_ns, edge.delay_ns, fall_points, (off - fall_start) * 1e9, limits_);
          if (wanted > 0) {
            finer = finer > 0 ? std::min(finer, wanted) : wanted;
            if (reason.empty())
              reason = fmt::format("a step limit of {:g} ps with {} time points across the fall of the current into the tie of "
                                   "{} does not resolve a disable delay of {:g} ps",
                                   step_ns * 1e3, fall_points, out.name, edge.delay_ns * 1e3);
          }
        }
        continue;
      }

      if (!tied && driven(from) && driven(to) && from != to) {
        edge.output_moves = true;
        edge.output = to == Level::One ? Edge::Rise : Edge::Fall;
        try {
          double out_level = vdd * (edge.output == Edge::Rise ? thresholds.output_rise : thresholds.output_fall);
          double output_cross = crossing(out, out_level, edge.output, start);
          if (output_cross > end) throw WaveformError(fmt::format("{} crosses after the window", out.name));
          edge.delay_ns = (output_cross - input_cross) * 1e9;
          edge.transition_ns = transition(out, edge.output, start, vdd, thresholds) * 1e9;
          split = output_cross;

          // count time steps across the 20-80 % span
          double lower_level = vdd * (edge.output == Edge::Rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall);
          double upper_level = vdd * (edge.output == Edge::Rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall);
          double first = crossing(out, edge.output == Edge::Rise ? lower_level : upper_level, edge.output, start);
          double last = crossing(out, edge.output == Edge::Rise ? upper_level : lower_level, edge.output, first);
          double span = last - first;
          if (largest_step(out, first, last) > span / limits_.least_steps_per_transition) {
            double wanted = span * 1e9 * thresholds.slew_derate / limits_.steps_per_transition;
            finer = finer > 0 ? std::min(finer, wanted) : wanted;
            if (reason.empty())
              reason = fmt::format("fewer than {} time points across the {} transition", limits_.least_steps_per_transition,
                                   edge_name(edge.output));
          }
        } catch (const WaveformError& error) {
          longer = true;
          reason = error.what();
        }
      }
    }
    if (tied) continue;

    // sum the loads the supply charges, from the level each output starts at
    double load_share = 0;
    for (std::size_t o = 0; o < outputs.size(); ++o) {
      Level from = level_of(setup_.logic, o, before), to = level_of(setup_.logic, o, after);
      if (enable && static_cast<int>(o) == measured && e == enable->enable_edge)
        from = enable->level == Level::One ? Level::Zero : Level::One;
      if (from == Level::Zero && to == Level::One) {
        // take the charge the load holds at the end of the window, not a full swing
        double load = (deck_.outputs[o] == spec.output ? spec.load_pf : spec.base_load_pf) * 1e-12;
        load_share += load * vdd * (value_at(outputs[o], end) - value_at(outputs[o], start));
      }
    }

    edge.supply_charge_pc = integrate(supply, start, end) * 1e12;
    edge.pin_charge_pc = integrate(into_pin, start, end) * 1e12;
    double steady_before = e == 0 ? steady_high : steady_low;
    double steady_after = e == 0 ? steady_low : steady_high;
    edge.leakage_pc = (steady_before * (split - start) + steady_after * (end - split)) * 1e12;
    edge.energy_pj = vdd * (edge.supply_charge_pc - edge.leakage_pc) - load_share * 1e12;
  }

  if (longer && finer > 0) {
    result.step_ns = finer;
    return Verdict::Longer;
  }
  if (longer) return Verdict::Longer;
  if (finer > 0) {
    result.step_ns = finer;
    return Verdict::Finer;
  }
  return Verdict::Good;
}

Runner& HeldDeck::runner(const CellSetup& setup, std::size_t cell, DeckKind kind, int slot) {
  if (!cache_) cache_ = std::make_unique<Cache>(cache_folder_);
  if (!runner_ || cell_ != cell || kind_ != kind) {
    runner_.reset();
    std::string folder = fmt::format("{}/w{}", run_root_, slot);
    std::filesystem::create_directories(folder);
    runner_ = std::make_unique<Runner>(setup, kind, *cache_, folder);
    cell_ = cell;
    kind_ = kind;
  }
  return *runner_;
}

std::string Runner::toggle_key(const ToggleSpec& spec) const {
  return key({{"run", "toggle"},
              {"pin", spec.pin},
              {"vector", spec.vector},
              {"output", spec.output},
              {"slew_ns", spec.slew_ns},
              {"load_pf", spec.load_pf},
              {"base_load_pf", spec.base_load_pf},
              {"period_ns", spec.period_ns},
              {"step_ns", spec.step_ns}});
}

std::string Runner::leakage_key(std::uint32_t vector) const { return key({{"run", "leakage"}, {"vector", vector}}); }

ToggleResult Runner::toggle(const ToggleSpec& spec, const std::string& what) {
  if (kind_ == DeckKind::Leakage) throw std::runtime_error(what + ": the leakage deck has no transient runs");
  std::string run_key = toggle_key(spec);
  ++stats_.runs;
  if (auto stored = cache_.find(run_key)) {
    ++stats_.cache_hits;
    ToggleResult result = stored->get<ToggleResult>();
    result.cached = true;
    return result;
  }

  double period = spec.period_ns, step = spec.step_ns;
  // a first run loads the deck, and the load is counted apart
  double started = cpu_seconds(), loading = stats_.load_seconds;
  for (int attempt = 0;; ++attempt) {
    ToggleResult result;
    std::string reason;
    Verdict verdict;
    try {
      verdict = simulate(spec, period, step, result, reason);
    } catch (const std::exception& error) {
      throw std::runtime_error(fmt::format("{}: {}", what, error.what()));
    }
    if (verdict == Verdict::Good) {
      result.period_ns = period;
      result.step_ns = step;
      result.reruns = attempt;
      stats_.reruns += attempt;
      ++stats_.simulated;
      stats_.run_seconds += cpu_seconds() - started - (stats_.load_seconds - loading);
      cache_.store(run_key, result);
      return result;
    }
    if (attempt == limits_.reruns)
      throw std::runtime_error(fmt::format("{}: {} after {} reruns (period {:g} ns, step {:g} ps)", what, reason,
                                           limits_.reruns, period, step * 1e3));
    if (verdict == Verdict::Longer) period *= 2;
    if (result.step_ns > 0) step = std::min(step, result.step_ns);
  }
}

double Runner::leakage_nw(std::uint32_t vector) {
  if (kind_ != DeckKind::Leakage) throw std::runtime_error("leakage runs need the leakage deck");
  std::string run_key = leakage_key(vector);
  ++stats_.runs;
  if (auto stored = cache_.find(run_key)) {
    ++stats_.cache_hits;
    return stored->get<double>();
  }
  Session& spice = session();
  double started = cpu_seconds();
  Stimulus levels;
  for (std::size_t i = 0; i < deck_.inputs.size(); ++i)
    levels.dc[deck_.inputs[i]] = ((vector >> i) & 1u) ? setup_.corner.vdd : 0.0;
  std::string what = fmt::format("{} leakage state {}", setup_.name, full_minterm(setup_.logic, vector));
  double power = 0;
  try {
    for (const auto& command : alter_commands(kind_, deck_, levels)) spice.command(command);
    spice.command("op");
    // sum -V x I over every source (the branch current flows into the + terminal)
    for (const auto& port : deck_.power) power -= setup_.corner.vdd * spice.vector(supply_name(port) + "#branch").at(0);
    for (const auto& [pin, volts] : levels.dc) power -= volts * spice.vector(source_name(pin) + "#branch").at(0);
    spice.command("destroy all");
  } catch (const std::exception& error) {
    throw std::runtime_error(fmt::format("{}: {}", what, error.what()));
  }
  double nanowatts = power * 1e9;
  if (!std::isfinite(nanowatts)) throw std::runtime_error(what + ": leakage is not finite");
  ++stats_.simulated;
  stats_.run_seconds += cpu_seconds() - started;
  cache_.store(run_key, nanowatts);
  return nanowatts;
}

}  // namespace nesa
