// Worker processes that keep their deck loaded between units
#pragma once

#include <condition_variable>
#include <cstddef>
#include <functional>
#include <map>
#include <memory>
#include <mutex>
#include <optional>
#include <string>
#include <thread>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/deck.h"

namespace nesa {

// One unit of work: the runs of one class of one arc, one cell's pins or leakage
struct Unit {
  std::size_t cell = 0;
  DeckKind kind = DeckKind::Arc;
  long size = 0;       // runs it holds, to deal the largest first
  std::string label;   // for progress lines
  nlohmann::json task;  // what the worker does
};

// A ready unit as the dealer sees it
struct Candidate {
  std::size_t cell = 0;
  DeckKind kind = DeckKind::Arc;
  long size = 0;
  std::size_t order = 0;  // submission order
};

// The deck a worker holds loaded
struct Held {
  std::size_t cell = 0;
  DeckKind kind = DeckKind::Arc;
};

// The unit an idle worker takes: of the ready units of its own cell and deck kind the largest, else of its
// own cell, else of any cell; equal sizes go in submission order. Throws on an empty list.
std::size_t pick_unit(const std::vector<Candidate>& ready, const std::optional<Held>& held);

// What happened to one unit, in the parent's clock (seconds since the pool started)
struct UnitRecord {
  std::size_t cell = 0;
  DeckKind kind = DeckKind::Arc;
  std::string label;
  int slot = -1;
  double dealt = 0, finished = 0;
  nlohmann::json result;
};

// Forked workers fed one unit at a time through pipes. serve runs in the worker, may keep state between
// units (the loaded deck), and throws on a failure. Units come from any thread through run(); a dealer
// thread hands them out as workers fall idle. The workers are forked in the constructor, before any
// thread of the pool starts, so build the pool before starting threads of your own.
class WorkerPool {
 public:
  using Serve = std::function<nlohmann::json(int slot, const Unit& unit)>;
  WorkerPool(int jobs, Serve serve);
  ~WorkerPool();
  WorkerPool(const WorkerPool&) = delete;
  WorkerPool& operator=(const WorkerPool&) = delete;

  // Deal the units and wait for all of them. Results come back in the order given. Throws when one of
  // them failed or the pool stopped after another failure.
  std::vector<nlohmann::json> run(const std::vector<Unit>& units);

  // Close the workers and wait for them; returns the record of every finished unit
  std::vector<UnitRecord> finish();

  int jobs() const { return static_cast<int>(workers_.size()); }

 private:
  struct Worker {
    int pid = -1;
    int request_fd = -1, reply_fd = -1;
    bool busy = false, alive = true;
    std::optional<Held> held;
    std::size_t unit = 0;
    std::string buffer;
  };
  struct Pending {
    Unit unit;
    std::size_t order = 0;
    bool done = false, failed = false;
    std::string error;
    nlohmann::json result;
    double dealt = 0;
    int slot = -1;
  };

  void deal();
  void deal_units();
  void serve_requests(int slot, int request_fd, int reply_fd);
  double now() const;

  Serve serve_;
  std::vector<Worker> workers_;
  std::map<std::size_t, std::shared_ptr<Pending>> pending_;  // by order
  std::vector<UnitRecord> records_;
  std::mutex mutex_;
  std::condition_variable changed_;
  std::thread dealer_;
  int wake_read_ = -1, wake_write_ = -1;
  std::size_t next_order_ = 0;
  bool stopping_ = false;
  std::string failure_;
  double started_ = 0;
};

}  // namespace nesa
