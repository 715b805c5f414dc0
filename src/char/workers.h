// Forked workers, one unit of work each at a time
#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace nesa {

struct WorkerRun {
  std::vector<std::pair<std::size_t, int>> finished;  // unit, worker slot
  std::vector<std::string> failures;                  // one line per failed unit
  std::size_t not_started = 0;                        // units left when a failure stopped the dealing
};

// Deal units 0..count-1 in order to at most jobs forked workers. work(unit, slot) runs in the child and
// returns its exit code; name(unit) labels the progress lines. After a failure no further unit starts.
WorkerRun run_workers(std::size_t count, int jobs, const std::function<int(std::size_t unit, int slot)>& work,
                      const std::function<std::string(std::size_t unit)>& name);

// Ends with every failure listed
void throw_on_failures(const WorkerRun& run, const std::string& what);

// The command line as given, with the program named nesa
std::string command_line();

// Path relative to the working folder, so written commands are the same on every machine
std::string relative(const std::string& path);

}  // namespace nesa
