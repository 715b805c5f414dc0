// nesa measure
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "arcs/arcs.h"
#include "char/measure.h"
#include "cli/commands.h"
#include "char/workers.h"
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

struct Unit {
  std::size_t cell = 0;
  DeckKind kind = DeckKind::Arc;
  long size = 0;  // runs expected, to deal the largest first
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

long unit_size(const CellSetup& setup, DeckKind kind) {
  long inputs = static_cast<long>(setup.logic.inputs.size());
  long grid = static_cast<long>((setup.kit_grid.index_1.size() + 2) * setup.kit_grid.index_2.size());
  switch (kind) {
    case DeckKind::Arc: {
      long runs = 0;
      for (const auto& arc : setup.arcs)
        runs += 5 * static_cast<long>(arc.states.size()) + 3 * grid * static_cast<long>(arc.classes.size());
      return runs;
    }
    case DeckKind::Capacitance: return inputs * (1L << (inputs - 1)) * static_cast<long>(setup.kit_grid.index_1.size() + 2);
    case DeckKind::Leakage: return 1L << inputs;
  }
  return 0;
}

std::string unit_file(const fs::path& run, const Unit& unit, const CellSetup& setup) {
  return (run / fmt::format("{}.{}.json", setup.name, deck_kind_name(unit.kind))).string();
}

// A worker: one unit in one libngspice session, results to its run folder
int run_unit(const Unit& unit, const CellSetup& setup, const fs::path& folder, const fs::path& cache_folder) {
  try {
    fs::create_directories(folder);
    Cache cache(cache_folder.string());
    Runner runner(setup, unit.kind, cache, folder.string());
    Progress progress(setup.name, deck_kind_name(unit.kind));
    CellMeasurement part;
    part.cell = setup.name;
    part.corner = setup.corner.name;
    part.definitions_version = definitions_version;
    switch (unit.kind) {
      case DeckKind::Arc: part.arcs = measure_arcs(runner, progress); break;
      case DeckKind::Capacitance: part.pins = measure_pins(runner, progress); break;
      case DeckKind::Leakage: part.leakage = measure_leakage(runner, progress); break;
    }
    part.runs = runner.stats().runs;
    write_measurement(unit_file(folder, unit, setup), part);
    std::ofstream stats(unit_file(folder, unit, setup) + ".stats");
    stats << nlohmann::json(runner.stats()).dump() << '\n';
    if (!stats) throw std::runtime_error("cannot write the statistics of the unit");
    return 0;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "nesa measure: error: %s %s: %s\n", setup.name.c_str(), deck_kind_name(unit.kind), error.what());
    return exit_error;
  }
}

void run_measure(const MeasureOptions& options) {
  auto started = std::chrono::steady_clock::now();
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

  // take this shard's units, largest first
  std::vector<Unit> units;
  for (std::size_t c = 0; c < cells.size(); ++c)
    for (DeckKind kind : {DeckKind::Arc, DeckKind::Capacitance, DeckKind::Leakage})
      units.push_back({c, kind, unit_size(cells[c].setup, kind)});
  std::vector<Unit> mine;
  for (std::size_t i = 0; i < units.size(); ++i)
    if (static_cast<int>(i % static_cast<std::size_t>(shards)) == shard) mine.push_back(units[i]);
  std::stable_sort(mine.begin(), mine.end(), [](const Unit& a, const Unit& b) { return a.size > b.size; });
  std::printf("nesa measure: %zu cells, %zu units at %s on %d workers (runs in %s, cache in %s)\n", cells.size(), mine.size(),
              options.corner.c_str(), jobs, run_root.string().c_str(), cache_folder.string().c_str());
  std::fflush(stdout);

  // deal units to forked workers, one session each
  auto unit_name = [&](std::size_t index) {
    return fmt::format("measure {} {}", cells[mine[index].cell].setup.name, deck_kind_name(mine[index].kind));
  };
  WorkerRun run = run_workers(
      mine.size(), jobs,
      [&](std::size_t index, int slot) {
        return run_unit(mine[index], cells[mine[index].cell].setup, run_root / fmt::format("w{}", slot), cache_folder);
      },
      unit_name);
  throw_on_failures(run, "measurement");
  const auto& finished = run.finished;

  // assemble the cells whose units all ran here
  std::map<std::size_t, std::vector<std::pair<std::size_t, int>>> by_cell;
  for (const auto& item : finished) by_cell[mine[item.first].cell].push_back(item);
  for (std::size_t c = 0; c < cells.size(); ++c) {
    const CellSetup& setup = cells[c].setup;
    if (by_cell[c].size() != 3) {
      if (!by_cell[c].empty())
        std::printf("nesa measure: %s: %zu of 3 units in this shard; its runs are in the cache for an unsharded run\n",
                    setup.name.c_str(), by_cell[c].size());
      continue;
    }
    CellMeasurement m;
    m.cell = setup.name;
    m.corner = setup.corner.name;
    m.netlist = cells[c].given;
    m.command = command;
    m.definitions_version = definitions_version;
    UnitStats total;
    for (const auto& [index, slot] : by_cell[c]) {
      const Unit& unit = mine[index];
      std::string file = unit_file(run_root / fmt::format("w{}", slot), unit, setup);
      CellMeasurement part = read_measurement(file);
      std::ifstream stats_file(file + ".stats");
      if (!stats_file) throw std::runtime_error("cannot read " + file + ".stats");
      UnitStats stats = nlohmann::json::parse(stats_file).get<UnitStats>();
      if (unit.kind == DeckKind::Arc) {
        m.arcs = part.arcs;
        total.states = stats.states;
        total.stack_classes = stats.stack_classes;
        total.classes = stats.classes;
        total.full_grid_runs = stats.full_grid_runs;
      }
      if (unit.kind == DeckKind::Capacitance) m.pins = part.pins;
      if (unit.kind == DeckKind::Leakage) m.leakage = part.leakage;
      m.runs += stats.runs;
      total.runs += stats.runs;
      total.simulated += stats.simulated;
      total.cache_hits += stats.cache_hits;
      total.reruns += stats.reruns;
      total.loads += stats.loads;
      total.dc_points += stats.dc_points;
    }
    std::string target = (out / options.corner / (setup.name + ".json")).string();
    write_measurement(target, m);
    std::printf("%s: %d arc states, %d stack classes, %d when classes, %d full-grid runs, %d runs (%d simulated, %d reruns, "
                "%d operating points), %d loads, %d cache hits -> %s\n",
                setup.name.c_str(), total.states, total.stack_classes, total.classes, total.full_grid_runs, total.runs,
                total.simulated,
                total.reruns, total.dc_points, total.loads, total.cache_hits, relative(target).c_str());
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::printf("nesa measure: done in %.1f s\n", seconds);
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
  command->add_option("--shard", options->shard, "take the units whose index modulo N is i (i/N)");
  command->add_option("--power", options->power, "Power port (repeatable; replaces VPWR/VDD)")->allow_extra_args(false);
  command->add_option("--ground", options->ground, "Ground port (repeatable; replaces VGND/VSS)")->allow_extra_args(false);
  command->add_flag("--allow-weak", options->allow_weak, "Accept outputs and gate nets driven through pass devices");
  command->callback([options] { run_measure(*options); });
}

}  // namespace nesa::cli
