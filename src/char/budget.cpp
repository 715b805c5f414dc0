// Run counts, loads and parallel efficiency of a measurement
#include "char/budget.h"

#include <algorithm>
#include <stdexcept>

#include <fmt/format.h>

namespace nesa {

double Budget::runs_per_entry() const {
  if (entries <= 0) throw std::runtime_error("no table entries to count runs against");
  return static_cast<double>(arc_runs) / static_cast<double>(entries);
}

double parallel_efficiency(double run_seconds, double wall_seconds, int workers) {
  if (workers < 1) throw std::runtime_error("parallel efficiency needs one worker or more");
  if (!(wall_seconds > 0)) throw std::runtime_error(fmt::format("wall time {:g} s is not positive", wall_seconds));
  if (run_seconds < 0) throw std::runtime_error(fmt::format("run time {:g} s is negative", run_seconds));
  return run_seconds / (wall_seconds * workers);
}

std::map<std::size_t, Budget> budgets_by_cell(const std::vector<UnitRecord>& records) {
  std::map<std::size_t, Budget> cells;
  for (const auto& record : records) {
    const auto& stats = record.result;
    for (const char* key : {"runs", "simulated", "loads", "run_seconds", "load_seconds"})
      if (!stats.is_object() || !stats.contains(key))
        throw std::runtime_error(fmt::format("unit {} has no {} in its record", record.label, key));
    bool first = !cells.count(record.cell);
    Budget& cell = cells[record.cell];
    long runs = stats.at("runs").get<long>();
    cell.runs += runs;
    // the disable deck also measures a three-state output's capacitance, which sets the arcs' loads
    if (record.kind == DeckKind::Arc || record.kind == DeckKind::Enable || record.kind == DeckKind::Disable) cell.arc_runs += runs;
    cell.simulated += stats.at("simulated").get<long>();
    cell.loads += stats.at("loads").get<int>();
    cell.run_seconds += stats.at("run_seconds").get<double>();
    cell.load_seconds += stats.at("load_seconds").get<double>();
    cell.first_dealt = first ? record.dealt : std::min(cell.first_dealt, record.dealt);
    cell.last_finished = first ? record.finished : std::max(cell.last_finished, record.finished);
    cell.held += record.finished - record.dealt;
    ++cell.units;
  }
  return cells;
}

Budget total_budget(const std::map<std::size_t, Budget>& cells) {
  Budget total;
  bool first = true;
  for (const auto& [index, cell] : cells) {
    total.arc_runs += cell.arc_runs;
    total.runs += cell.runs;
    total.simulated += cell.simulated;
    total.entries += cell.entries;
    total.loads += cell.loads;
    total.run_seconds += cell.run_seconds;
    total.load_seconds += cell.load_seconds;
    total.first_dealt = first ? cell.first_dealt : std::min(total.first_dealt, cell.first_dealt);
    total.last_finished = first ? cell.last_finished : std::max(total.last_finished, cell.last_finished);
    total.held += cell.held;
    total.units += cell.units;
    first = false;
  }
  return total;
}

}  // namespace nesa
