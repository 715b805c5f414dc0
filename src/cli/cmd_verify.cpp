// nesa verify
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "char/invocation.h"
#include "char/measure.h"
#include "char/pool.h"
#include "char/verify.h"
#include "cli/commands.h"
#include "liberty/reader.h"

namespace fs = std::filesystem;

namespace nesa::cli {

namespace {

struct VerifyOptions {
  std::string corner;
  std::string lib;  // default build/lib/CORNER
  std::string meas = "build/meas";
  std::string cells_toml = "cells/cells.toml";
  std::string out = "build/verify";
  std::vector<std::string> only;
  int jobs = 0;
  std::uint64_t seed = 1;
};

struct ArcPlan {
  std::size_t arc = 0;
  double own_capacitance = 0;  // written C_Z of a three-state output, subtracted from index_2 in runs
  std::vector<WrittenGroup> groups;
  std::vector<std::vector<std::size_t>> members;  // per group
  std::vector<VerifyPoint> points;
};

struct CellPlan {
  std::string library;  // the Liberty file, relative
  CellSetup setup;
  std::vector<ArcPlan> arcs;
};

struct ArcJob {
  std::size_t cell = 0;
  std::size_t arc = 0;  // index into CellPlan::arcs
  long runs = 0;
};

std::string arc_label(const CellSetup& setup, const Arc& arc) {
  if (arc.type == TimingType::Combinational) return fmt::format("{} {}<-{}", setup.name, arc.output, arc.related_pin);
  return fmt::format("{} {}<-{} {}", setup.name, arc.output, arc.related_pin, liberty_name(arc.type));
}

std::vector<fs::path> liberty_files(const fs::path& folder) {
  if (!fs::is_directory(folder)) throw std::runtime_error("no Liberty folder " + folder.string());
  std::vector<fs::path> files;
  for (const auto& entry : fs::directory_iterator(folder))
    if (entry.is_regular_file() && entry.path().extension() == ".lib") files.push_back(entry.path());
  std::sort(files.begin(), files.end());
  if (files.empty()) throw std::runtime_error("no .lib files in " + folder.string());
  return files;
}

// The capacitance written on a three-state output, 0 on an output that never floats
double written_capacitance(const LibertyGroup& cell, const CellSetup& setup, const std::string& output, const std::string& origin) {
  if (setup.logic.output(output).three_state.empty()) return 0;
  const LibertyGroup* pin = cell.child("pin", output);
  if (!pin) throw std::runtime_error(fmt::format("{}: no pin {}", origin, output));
  return pin_capacitance(*pin, origin);
}

std::vector<CellPlan> plan_cells(const VerifyOptions& options, const std::string& lib_folder) {
  Corner corner = corner_by_name(options.corner);
  std::vector<std::string> models = model_lines(corner);
  std::vector<CellPlan> cells;
  for (const auto& file : liberty_files(lib_folder)) {
    std::string name = file.stem().string();
    if (!options.only.empty() && std::find(options.only.begin(), options.only.end(), name) == options.only.end()) continue;

    // read the written cell and the netlist it was measured from
    std::string origin = relative(file.string());
    LibertyGroup library = read_liberty(file.string());
    const LibertyGroup* cell = library.child("cell", name);
    if (!cell) throw std::runtime_error(fmt::format("{}: no cell {}", origin, name));
    fs::path meas_file = fs::path(options.meas) / options.corner / (name + ".json");
    CellMeasurement measurement = read_measurement(meas_file.string());
    if (measurement.netlist.empty()) throw std::runtime_error(meas_file.string() + ": names no netlist");

    CellPlan plan;
    plan.library = origin;
    plan.setup = prepare_cell(measurement.netlist, name, corner, models, options.cells_toml, DiscoverOptions{});

    // match every discovered arc to its written groups
    for (std::size_t a = 0; a < plan.setup.arcs.size(); ++a) {
      const Arc& arc = plan.setup.arcs[a];
      ArcPlan arc_plan;
      arc_plan.arc = a;
      arc_plan.groups = written_groups(*cell, arc, origin);
      arc_plan.own_capacitance = written_capacitance(*cell, plan.setup, arc.output, origin);
      for (const auto& group : arc_plan.groups)
        arc_plan.members.push_back(when_members(arc, plan.setup.logic.inputs, group.when));
      const Table& grid = arc_plan.groups.front().tables.begin()->second;

      // index_2 entries below C_Z are extrapolated and no net reaches them, so points stay at or above C_Z
      std::vector<double> loads = reached_loads(grid.index_2, arc_plan.own_capacitance);
      if (loads.size() < grid.index_2.size())
        std::printf("%s %s<-%s %s: %zu index_2 entries below C_Z %g pF are extrapolated and not compared\n", name.c_str(),
                    arc.output.c_str(), arc.related_pin.c_str(), liberty_name(arc.type), grid.index_2.size() - loads.size(),
                    arc_plan.own_capacitance);
      arc_plan.points = verify_points(grid.index_1, loads, arc_seed(options.seed, name, arc));
      plan.arcs.push_back(std::move(arc_plan));
    }

    // refuse written groups that no discovered arc explains
    std::size_t written = 0, matched = 0;
    for (const auto* pin : cell->children("pin")) written += pin->children("timing").size();
    for (const auto& arc_plan : plan.arcs) matched += arc_plan.groups.size();
    if (written != matched)
      throw std::runtime_error(fmt::format("{}: {} timing groups written, {} belong to discovered arcs", origin, written, matched));
    cells.push_back(std::move(plan));
  }
  if (cells.empty()) throw std::runtime_error("no cell to verify in " + lib_folder);
  return cells;
}

// Every state of one arc at each of its points
nlohmann::json verify_arc(const std::vector<CellPlan>& cells, HeldDeck& deck, int slot, const Unit& unit) {
  std::size_t c = unit.task.at("cell").get<std::size_t>(), a = unit.task.at("arc").get<std::size_t>();
  const CellPlan& cell = cells.at(c);
  const CellSetup& setup = cell.setup;
  const ArcPlan& plan = cell.arcs.at(a);
  const Arc& arc = setup.arcs[plan.arc];
  DeckKind kind = arc_deck(arc);
  Runner& runner = deck.runner(setup, c, kind, slot);
  Progress progress(setup.name, "verify");
  progress.plan(fmt::format("{}<-{}", arc.output, arc.related_pin), static_cast<int>(unit.size));
  double base_load = plan.groups.front().tables.begin()->second.index_2.front() - plan.own_capacitance;

  nlohmann::json results = nlohmann::json::array();
  for (const ArcState& state : arc.states) {
    nlohmann::json row = nlohmann::json::array();
    for (const VerifyPoint& point : plan.points) {
      bool disable = kind == DeckKind::Disable;
      double external = external_load(kind, point.load, plan.own_capacitance, arc_label(setup, arc));
      auto window = disable ? disable_window(point.slew, runner.limits()) : verify_window(plan.groups, point, runner.limits());
      ToggleSpec spec = arc_toggle_spec(arc, state, point.slew, external, base_load, window);
      auto result = runner.toggle(spec, fmt::format("{} state {} slew {:g} ns load {:g} pF", arc_label(setup, arc),
                                                    state.minterm, point.slew, point.load));
      row.push_back(result);
      progress.done(fmt::format("{}<-{}", arc.output, arc.related_pin));
    }
    results.push_back(std::move(row));
  }
  return {{"results", results}};
}

std::string csv_field(const std::string& text) { return text.empty() ? "-" : text; }

struct ArcVerdict {
  std::string label;
  std::size_t groups = 0, points = 0, runs = 0, comparisons = 0, misses = 0;
  Comparison worst_delay, worst_slew;
};

std::string describe(const Comparison& c) {
  return fmt::format("{:+.2f} ps ({:+.2f} %, {:.2f} of the bound)", c.error_ns() * 1e3,
                     100 * c.error_ns() / std::fabs(c.ngspice_ns), c.ratio());
}

void run_verify(const VerifyOptions& options) {
  auto started = std::chrono::steady_clock::now();
  std::string lib_folder = options.lib.empty() ? "build/lib/" + options.corner : options.lib;
  int jobs = options.jobs > 0 ? options.jobs : static_cast<int>(::sysconf(_SC_NPROCESSORS_ONLN));
  std::vector<CellPlan> cells = plan_cells(options, lib_folder);

  // one unit an arc
  std::vector<ArcJob> units;
  for (std::size_t c = 0; c < cells.size(); ++c)
    for (std::size_t a = 0; a < cells[c].arcs.size(); ++a) {
      const auto& plan = cells[c].arcs[a];
      long runs = static_cast<long>(cells[c].setup.arcs[plan.arc].states.size() * plan.points.size());
      units.push_back({c, a, runs});
    }
  long total_runs = 0;
  for (const auto& unit : units) total_runs += unit.runs;

  fs::path out = fs::path(options.out) / options.corner;
  fs::path work = fs::path(options.meas).has_parent_path() ? fs::path(options.meas).parent_path() : fs::path(".");
  fs::path run_root = out / "run", cache_folder = work / "cache";
  std::printf("nesa verify: %zu cells, %zu arcs, %ld runs at %s on %d workers (seed %llu, cache in %s)\n", cells.size(),
              units.size(), total_runs, options.corner.c_str(), jobs, static_cast<unsigned long long>(options.seed),
              cache_folder.string().c_str());
  std::fflush(stdout);

  // deal the arcs to workers, largest first
  HeldDeck deck(run_root.string(), cache_folder.string());
  std::vector<nlohmann::json> replies;
  {
    WorkerPool pool(jobs, [&cells, &deck](int slot, const Unit& unit) { return verify_arc(cells, deck, slot, unit); });
    std::vector<Unit> work;
    for (const auto& unit : units) {
      const CellSetup& setup = cells[unit.cell].setup;
      work.push_back({unit.cell, arc_deck(setup.arcs[cells[unit.cell].arcs[unit.arc].arc]), unit.runs,
                      "verify " + arc_label(setup, setup.arcs[cells[unit.cell].arcs[unit.arc].arc]),
                      {{"cell", unit.cell}, {"arc", unit.arc}}});
    }
    replies = pool.run(work);
    pool.finish();
  }

  // compare every written group with the largest delay and transition of the states it allows
  fs::create_directories(out);
  std::ofstream csv(out / "errors.csv");
  csv << "cell,output,related_pin,timing_type,timing_sense,when,table,edge,figure,point,slew_ns,load_pf,state,table_ns,"
         "ngspice_ns,error_ps,error_pct,allowed_ps,within\n";
  std::vector<ArcVerdict> verdicts;
  std::vector<std::pair<std::string, Comparison>> misses;
  std::vector<Comparison> every;
  for (std::size_t index = 0; index < units.size(); ++index) {
    const ArcJob& unit = units[index];
    const CellPlan& cell = cells[unit.cell];
    const ArcPlan& plan = cell.arcs[unit.arc];
    const Arc& arc = cell.setup.arcs[plan.arc];
    const nlohmann::json& stored = replies.at(index).at("results");
    std::string label = arc_label(cell.setup, arc);
    if (stored.size() != arc.states.size()) throw std::runtime_error(label + ": not one row per state");
    std::vector<std::vector<ToggleResult>> results;
    for (const auto& row : stored) {
      if (row.size() != plan.points.size()) throw std::runtime_error(label + ": not one run per point");
      results.push_back(row.get<std::vector<ToggleResult>>());
    }
    ResultAt at = [&](std::size_t state, std::size_t point) -> const ToggleResult& { return results.at(state).at(point); };

    ArcVerdict verdict;
    verdict.label = arc_label(cell.setup, arc);
    verdict.groups = plan.groups.size();
    verdict.points = plan.points.size();
    verdict.runs = static_cast<std::size_t>(unit.runs);
    std::vector<Comparison> delays, slews;
    for (std::size_t g = 0; g < plan.groups.size(); ++g)
      for (const Comparison& c : compare_group(arc, plan.groups[g], plan.members[g], plan.points, at)) {
        bool delay = c.table.rfind("cell_", 0) == 0;
        bool rise = c.table.find("rise") != std::string::npos;
        (delay ? delays : slews).push_back(c);
        every.push_back(c);
        ++verdict.comparisons;
        if (!c.within()) {
          ++verdict.misses;
          misses.push_back({verdict.label, c});
        }
        csv << fmt::format("{},{},{},{},{},{},{},{},{},{},{:.7g},{:.7g},{},{:.7g},{:.7g},{:.4f},{:.4f},{:.4f},{}\n",
                           cell.setup.name, arc.output, arc.related_pin, liberty_name(arc.type), liberty_name(arc.sense),
                           csv_field(c.when), c.table, rise ? "rise" : "fall", delay ? "delay" : "slew",
                           c.point.midpoint ? "midpoint" : "random", c.point.slew, c.point.load, csv_field(c.state),
                           c.table_ns, c.ngspice_ns, c.error_ns() * 1e3, 100 * c.error_ns() / std::fabs(c.ngspice_ns),
                           c.allowed_ns() * 1e3, c.within() ? 1 : 0);
      }
    verdict.worst_delay = worst_comparison(delays);
    if (!slews.empty()) verdict.worst_slew = worst_comparison(slews);
    verdicts.push_back(verdict);
  }
  if (!csv.flush()) throw std::runtime_error("cannot write " + (out / "errors.csv").string());

  // report per arc, then the whole
  std::sort(verdicts.begin(), verdicts.end(), [](const ArcVerdict& a, const ArcVerdict& b) { return a.label < b.label; });
  std::printf("\n%-22s %6s %6s %6s  %-40s  %-40s  %s\n", "arc", "groups", "points", "runs", "worst delay", "worst slew",
              "verdict");
  for (const auto& v : verdicts)
    std::printf("%-22s %6zu %6zu %6zu  %-40s  %-40s  %s\n", v.label.c_str(), v.groups, v.points, v.runs,
                describe(v.worst_delay).c_str(), v.worst_slew.table.empty() ? "-" : describe(v.worst_slew).c_str(),
                v.misses ? fmt::format("{} misses", v.misses).c_str() : "pass");
  const Comparison& worst = worst_comparison(every);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::printf("\nnesa verify: %zu comparisons at unseen points, bound %g %% or %g ps; worst %s, %s at %.5g ns, %.5g pF "
              "(when %s, state %s); %zu misses; %.1f s -> %s\n",
              every.size(), verify_percent, verify_floor_ns * 1e3, describe(worst).c_str(), worst.table.c_str(),
              worst.point.slew, worst.point.load, csv_field(worst.when).c_str(), csv_field(worst.state).c_str(),
              misses.size(), seconds, relative((out / "errors.csv").string()).c_str());
  if (misses.empty()) return;

  std::sort(misses.begin(), misses.end(),
            [](const auto& a, const auto& b) { return a.second.ratio() > b.second.ratio(); });
  std::printf("misses, largest first:\n");
  for (std::size_t i = 0; i < misses.size() && i < 40; ++i) {
    const auto& [label, c] = misses[i];
    std::printf("  %s when %s %s at %.5g ns, %.5g pF (%s): table %.5g ps, ngspice %.5g ps (state %s), %s\n", label.c_str(),
                csv_field(c.when).c_str(), c.table.c_str(), c.point.slew, c.point.load, c.point.midpoint ? "midpoint" : "random",
                c.table_ns * 1e3, c.ngspice_ns * 1e3, c.state.c_str(), describe(c).c_str());
  }
  throw Exit{exit_mismatch};
}

}  // namespace

void add_verify(CLI::App& app) {
  auto* command = app.add_subcommand("verify", "Compare the written tables with direct ngspice runs at unseen points");
  auto options = std::make_shared<VerifyOptions>();
  command->add_option("--corner", options->corner, "corner, e.g. tt")->required();
  command->add_option("--lib", options->lib, "folder of per-cell libraries (default build/lib/CORNER)");
  command->add_option("--meas", options->meas, "folder holding CORNER/CELL.json")->capture_default_str();
  command->add_option("--cells", options->cells_toml, "own cells and their grid source")->capture_default_str();
  command->add_option("--out", options->out, "folder for CORNER/errors.csv and the run folders")->capture_default_str();
  command->add_option("--cell", options->only, "verify only this cell (repeatable)")->allow_extra_args(false);
  command->add_option("--jobs", options->jobs, "worker processes (default: the number of processors)");
  command->add_option("--seed", options->seed, "base seed of the unseen points")->capture_default_str();
  command->callback([options] { run_verify(*options); });
}

}  // namespace nesa::cli
