// nesa measure
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <future>
#include <limits>
#include <map>
#include <memory>
#include <mutex>
#include <set>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <fmt/format.h>

#include "arcs/arcs.h"
#include "char/budget.h"
#include "char/invocation.h"
#include "char/measure.h"
#include "char/pool.h"
#include "cli/commands.h"
#include "logic/cell_logic.h"
#include "netlist/netlist.h"

namespace fs = std::filesystem;

namespace nesa::cli {

namespace {

struct MeasureOptions {
  std::vector<std::string> netlists;
  std::vector<std::string> cells;  // --cell, for a library file
  std::string corner;
  int jobs = 0;
  std::string cells_toml = "cells/cells.toml";
  std::string out = "build/meas";
  std::string shard;
  std::vector<std::string> power, ground;
  bool allow_weak = false;
};

struct Prepared {
  std::string given;  // netlist path as written in the measurement
  CellSetup setup;
};

std::vector<Prepared> prepare(const MeasureOptions& options) {
  Corner corner = corner_by_name(options.corner);
  std::vector<std::string> models = model_lines(corner);

  // read one cell per file, or the named cells of one library file
  std::vector<std::pair<std::string, std::string>> wanted;
  if (options.cells.empty()) {
    for (const auto& netlist : options.netlists) wanted.push_back({netlist, ""});
  } else {
    if (options.netlists.size() != 1) throw std::runtime_error("--cell takes exactly one library file");
    for (const auto& cell : options.cells) wanted.push_back({options.netlists.front(), cell});
  }

  std::vector<Prepared> cells;
  for (const auto& [netlist, name] : wanted) {
    Prepared cell;
    cell.given = relative(netlist);
    cell.setup = prepare_cell(netlist, name, corner, models, options.cells_toml,
                              DiscoverOptions{options.power, options.ground, options.allow_weak});
    for (const auto& other : cells)
      if (other.setup.name == cell.setup.name) throw std::runtime_error(fmt::format("cell {} is given twice", cell.setup.name));
    cells.push_back(std::move(cell));
  }
  return cells;
}

// runs of a pin or leakage unit, to deal the largest first
long unit_size(const CellSetup& setup, DeckKind kind) {
  long inputs = static_cast<long>(setup.logic.inputs.size());
  long slews = static_cast<long>(setup.kit_grid.index_1.size() + 2);
  if (kind == DeckKind::Capacitance) return inputs * (1L << (inputs - 1)) * (1 + slews / 2);
  return 1L << inputs;
}

nlohmann::json serve_unit(const std::vector<Prepared>& cells, HeldDeck& deck, int slot, const Unit& unit) {
  if (unit.cell >= cells.size()) throw std::runtime_error(fmt::format("no cell {}", unit.cell));
  const CellSetup& setup = cells[unit.cell].setup;
  Runner& runner = deck.runner(setup, unit.cell, unit.kind, slot);
  UnitStats before = runner.stats();

  nlohmann::json result;
  CellMeasurement part;
  part.cell = setup.name;
  part.corner = setup.corner.name;
  part.definitions_version = definitions_version;
  switch (unit.kind) {
    case DeckKind::Disable:
      if (unit.task.contains("output")) {
        Progress progress(setup.name, "disable");
        OutputCapacitance capacitance = measure_output_capacitance(runner, unit.task.at("output").get<std::string>(), progress);
        result["rise"] = capacitance.rise;
        result["fall"] = capacitance.fall;
        break;
      }
      [[fallthrough]];
    case DeckKind::Arc:
    case DeckKind::Enable: result["results"] = run_arc_unit(runner, unit.task.get<ArcUnit>()); break;
    case DeckKind::Capacitance: {
      Progress progress(setup.name, "capacitance");
      part.pins = measure_pins(runner, unit.task.at("base_load_pf").get<double>(), progress);
      result["part"] = part;
      break;
    }
    case DeckKind::Leakage: {
      Progress progress(setup.name, "leakage");
      part.leakage = measure_leakage(runner, progress);
      result["part"] = part;
      break;
    }
  }

  // the unit's share of the session's counts
  result["stats"] = runner.stats().since(before);
  return result;
}

// Largest arc units: small enough that the last units of a cell spread over the workers
constexpr long chunk_runs = 24;

void run_measure(const MeasureOptions& options) {
  auto started = std::chrono::steady_clock::now();
  auto seconds_since = [](std::chrono::steady_clock::time_point from) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - from).count();
  };
  std::string command = command_line();
  int jobs = options.jobs > 0 ? options.jobs : static_cast<int>(::sysconf(_SC_NPROCESSORS_ONLN));
  int shard = 0, shards = 1;
  if (!options.shard.empty()) {
    if (std::sscanf(options.shard.c_str(), "%d/%d", &shard, &shards) != 2 || shards < 1 || shard < 0 || shard >= shards)
      throw std::runtime_error("--shard takes i/N with 0 <= i < N, not " + options.shard);
  }

  std::vector<Prepared> cells = prepare(options);
  fs::path out = options.out;
  fs::path work = out.has_parent_path() ? out.parent_path() : fs::path(".");
  fs::path run_root = work / "run", cache_folder = work / "cache";

  // this shard's (cell, deck kind) pairs
  std::vector<std::pair<std::size_t, DeckKind>> mine;
  std::size_t index = 0;
  for (std::size_t c = 0; c < cells.size(); ++c)
    for (DeckKind kind : {DeckKind::Arc, DeckKind::Capacitance, DeckKind::Leakage})
      if (static_cast<int>(index++ % static_cast<std::size_t>(shards)) == shard) mine.push_back({c, kind});
  std::printf("nesa measure: %zu cells at %s on %d workers, %zu cell decks in this shard (runs in %s, cache in %s), "
              "set up in %.1f s\n",
              cells.size(), options.corner.c_str(), jobs, mine.size(), run_root.string().c_str(),
              cache_folder.string().c_str(), seconds_since(started));
  std::fflush(stdout);

  // fork the workers before any thread starts
  HeldDeck deck(run_root.string(), cache_folder.string());
  WorkerPool pool(jobs, [&cells, &deck](int slot, const Unit& unit) { return serve_unit(cells, deck, slot, unit); });
  auto pool_started = std::chrono::steady_clock::now();

  // The three-state outputs' capacitance comes first, because it sets the loads of every run there.
  std::vector<std::map<std::string, std::shared_future<OutputCapacitance>>> own_capacitance(cells.size());
  std::vector<std::promise<OutputCapacitance>> promised;
  std::vector<std::pair<std::size_t, std::string>> capacitance_units;
  // a shard with the cell's arc or pin deck measures it; the cache serves a second shard
  std::set<std::size_t> wanting;
  for (const auto& [c, kind] : mine)
    if (kind != DeckKind::Leakage) wanting.insert(c);
  for (std::size_t c : wanting)
    for (const auto& out : cells[c].setup.logic.outs)
      if (!out.three_state.empty()) capacitance_units.push_back({c, out.name});
  promised.resize(capacitance_units.size());
  for (std::size_t i = 0; i < capacitance_units.size(); ++i) {
    const auto& [c, output] = capacitance_units[i];
    own_capacitance[c][output] = promised[i].get_future().share();
  }

  // one thread drives each arc and each pin or leakage unit; the workers run what they ask
  std::vector<std::vector<ArcOutcome>> arcs(cells.size());
  std::vector<CellMeasurement> pins(cells.size()), leakage(cells.size());
  std::vector<std::set<DeckKind>> done(cells.size());
  std::vector<std::string> errors;
  std::mutex guard;
  std::vector<std::thread> drivers;
  auto drive = [&](const std::string& what, std::function<void()> work) {
    drivers.emplace_back([&, what, work] {
      try {
        work();
      } catch (const std::exception& error) {
        std::lock_guard<std::mutex> lock(guard);
        errors.push_back(fmt::format("{}: {}", what, error.what()));
      }
    });
  };
  for (std::size_t i = 0; i < capacitance_units.size(); ++i) {
    const auto& [c, output] = capacitance_units[i];
    drive(fmt::format("{} {} capacitance", cells[c].setup.name, output), [&, c = c, output = output, i] {
      try {
        Unit unit{c, DeckKind::Disable, 4, fmt::format("measure {} {} capacitance", cells[c].setup.name, output), {{"output", output}}};
        auto reply = pool.run({unit}).at(0);
        promised[i].set_value({reply.at("rise").get<double>(), reply.at("fall").get<double>()});
      } catch (...) {
        promised[i].set_exception(std::current_exception());
        throw;
      }
    });
  }
  // the capacitor outside an output in arc and pin runs: index_2 less its capacitance when it floats
  auto grid_of = [&](std::size_t c, const std::string& output) {
    auto found = own_capacitance[c].find(output);
    return arc_grid(cells[c].setup, output, found == own_capacitance[c].end() ? 0.0 : found->second.get().written());
  };
  for (const auto& [c, kind] : mine) {
    const CellSetup& setup = cells[c].setup;
    if (kind == DeckKind::Arc) {
      arcs[c].resize(setup.arcs.size());
      for (std::size_t a = 0; a < setup.arcs.size(); ++a)
        drive(fmt::format("{} {}<-{}", setup.name, setup.arcs[a].output, setup.arcs[a].related_pin), [&, c = c, a] {
          RunArcUnits run_units = [&, c](const std::vector<ArcUnit>& units) {
            std::vector<Unit> work;
            for (const auto& unit : units) work.push_back({c, unit.kind, unit.size(), "measure " + unit.label, nlohmann::json(unit)});
            std::vector<ArcUnitResults> results;
            for (auto& result : pool.run(work)) results.push_back(result.at("results").get<ArcUnitResults>());
            return results;
          };
          ArcGrid grid = grid_of(c, cells[c].setup.arcs[a].output);
          arcs[c][a] = measure_arc(cells[c].setup, a, grid, run_units, RunLimits{}, chunk_runs);
        });
      continue;
    }
    drive(fmt::format("{} {}", setup.name, deck_kind_name(kind)), [&, c = c, kind = kind] {
      nlohmann::json task = nlohmann::json::object();
      if (kind == DeckKind::Capacitance) {
        // every output takes the external load of its first index_2; a three-state output takes its grid
        // source's first index_2 less the source's C_Z, which stays positive where a kit cell's first
        // index_2 lies below nesa's C_Z (einvn_4: the kit's own 0.5 fF)
        double base = std::numeric_limits<double>::infinity();
        for (const auto& output : cells[c].setup.logic.outputs)
          base = std::min(base, pin_run_load(cells[c].setup, grid_of(c, output)));
        task["base_load_pf"] = base;
      }
      Unit unit{c, kind, unit_size(cells[c].setup, kind), fmt::format("measure {} {}", cells[c].setup.name, deck_kind_name(kind)), task};
      auto part = pool.run({unit}).at(0).at("part").get<CellMeasurement>();
      (kind == DeckKind::Capacitance ? pins : leakage)[c] = std::move(part);
    });
  }
  for (auto& driver : drivers) driver.join();
  auto records = pool.finish();
  double dealing = seconds_since(pool_started);
  if (!errors.empty()) {
    std::string message = "measurement failed:";
    for (const auto& error : errors) message += "\n  " + error;
    throw std::runtime_error(message);
  }
  for (const auto& [c, kind] : mine) done[c].insert(kind);

  // assemble the cells whose decks all ran here, and count their runs
  auto budgets = budgets_by_cell(records);
  for (std::size_t c = 0; c < cells.size(); ++c) {
    const CellSetup& setup = cells[c].setup;
    if (done[c].size() != 3) {
      if (!done[c].empty())
        std::printf("nesa measure: %s: %zu of 3 decks in this shard; its runs are in the cache for an unsharded run\n",
                    setup.name.c_str(), done[c].size());
      continue;
    }
    CellMeasurement m;
    m.cell = setup.name;
    m.corner = setup.corner.name;
    m.netlist = cells[c].given;
    m.command = command;
    m.definitions_version = definitions_version;
    m.pins = pins[c].pins;
    for (auto& pin : m.pins) {
      auto found = own_capacitance[c].find(pin.name);
      if (found == own_capacitance[c].end()) continue;
      pin.rise_capacitance = found->second.get().rise;
      pin.fall_capacitance = found->second.get().fall;
    }
    m.leakage = leakage[c].leakage;
    int states = 0, stack_classes = 0, classes = 0;
    Budget& budget = budgets[c];
    for (auto& outcome : arcs[c]) {
      m.arcs.push_back(outcome.measurement);
      states += outcome.states;
      stack_classes += outcome.stack_classes;
      classes += outcome.classes;
      budget.entries += outcome.entries;
    }
    m.runs = static_cast<int>(budget.runs);
    std::string target = (out / options.corner / (setup.name + ".json")).string();
    write_measurement(target, m);
    double per_entry = budget.runs_per_entry();
    std::printf("%s: %d arc states, %d stack classes, %d when classes after merging -> %s\n", setup.name.c_str(), states,
                stack_classes, classes, relative(target).c_str());
    // A cell measured alone has a parallel efficiency of its own; beside others, the share of the worker
    // time its units held that went into runs.
    std::string use = budget.held > 0 ? fmt::format("{:.2f} of it in runs", budget.run_seconds / budget.held) : "";
    if (budget.span() > 0 && cells.size() == 1)
      use = fmt::format("parallel efficiency {:.2f} at {} workers", parallel_efficiency(budget.run_seconds, budget.span(), jobs), jobs);
    std::printf("%s: %ld arc runs for %ld table entries, %.2f runs an entry (budget %.1f%s); %ld runs in all, %ld "
                "simulated, %d loads, %.1f s CPU in runs and %.1f s in loads; %d units held the workers %.1f s over "
                "%.1f s, %s\n",
                setup.name.c_str(), budget.arc_runs, budget.entries, per_entry, runs_per_entry_budget,
                per_entry > runs_per_entry_budget ? ", over it" : "", budget.runs, budget.simulated, budget.loads,
                budget.run_seconds, budget.load_seconds, budget.units, budget.held, budget.span(), use.c_str());
  }
  Budget total = total_budget(budgets);
  double wall = seconds_since(started);
  std::printf("nesa measure: in all %ld runs (%ld simulated), %d loads, %.1f s CPU in runs and %.1f s in loads, "
              "wall %.1f s (%.1f s with the workers); parallel efficiency %.2f at %d workers (CPU in runs over wall x "
              "workers)\n",
              total.runs, total.simulated, total.loads, total.run_seconds, total.load_seconds, wall, dealing,
              parallel_efficiency(total.run_seconds, wall, jobs), jobs);
  std::printf("nesa measure: done in %.1f s\n", wall);
}

}  // namespace

void add_measure(CLI::App& app) {
  auto* command = app.add_subcommand("measure", "Measure every arc, pin and leakage state of cells in ngspice");
  auto options = std::make_shared<MeasureOptions>();
  command->add_option("netlist", options->netlists, "SPICE files, one cell each (or one library file with --cell)")->required();
  command->add_option("--cell", options->cells, "a .subckt of the library file (repeatable)")->allow_extra_args(false);
  command->add_option("--corner", options->corner, "corner, e.g. tt")->required();
  command->add_option("--jobs", options->jobs, "worker processes (default: the number of processors)");
  command->add_option("--cells", options->cells_toml, "own cells and their grid source")->capture_default_str();
  command->add_option("--out", options->out, "folder for CORNER/CELL.json")->capture_default_str();
  command->add_option("--shard", options->shard, "take the (cell, deck kind) pairs whose index modulo N is i (i/N)");
  command->add_option("--power", options->power, "Power port (repeatable; replaces VPWR/VDD)")->allow_extra_args(false);
  command->add_option("--ground", options->ground, "Ground port (repeatable; replaces VGND/VSS)")->allow_extra_args(false);
  command->add_flag("--allow-weak", options->allow_weak, "Accept outputs and gate nets driven through pass devices");
  command->callback([options] { run_measure(*options); });
}

}  // namespace nesa::cli
