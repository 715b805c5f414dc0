// Run counts, loads and parallel efficiency of a measurement
#pragma once

#include <cstddef>
#include <map>
#include <vector>

#include "char/pool.h"

namespace nesa {

// Runs per final table entry may not pass this (entries count once per when class)
constexpr double runs_per_entry_budget = 2.0;

// Parallel efficiency that two workers must reach on one cell
constexpr double efficiency_budget = 0.9;

struct Budget {
  long arc_runs = 0;   // arc deck runs asked, cache hits included
  long runs = 0;       // every run asked: arc, capacitance and leakage decks
  long simulated = 0;
  long entries = 0;    // when classes x final grid points, over the arcs
  int loads = 0;
  double run_seconds = 0;   // CPU time of the simulated runs
  double load_seconds = 0;  // CPU time of the deck loads
  double first_dealt = 0, last_finished = 0;  // seconds since the workers started
  double held = 0;  // worker seconds its units held, dealing to reply
  int units = 0;

  double runs_per_entry() const;  // arc runs over entries; throws without entries
  double span() const { return last_finished - first_dealt; }
};

// Parallel efficiency: CPU time of the runs over wall time x workers. Throws on a wall time that is not
// positive or no workers.
double parallel_efficiency(double run_seconds, double wall_seconds, int workers);

// Figures of every cell from the record of the units (each record's result holds the unit's stats:
// runs, simulated, loads, run_seconds, load_seconds). Throws on a record without them.
std::map<std::size_t, Budget> budgets_by_cell(const std::vector<UnitRecord>& records);

// The figures of all cells together
Budget total_budget(const std::map<std::size_t, Budget>& cells);

}  // namespace nesa
