// Worker pool: the dealer's choice, units through forked workers, failures, and the run figures
#include <csignal>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "char/budget.h"
#include "char/measure.h"
#include "char/pool.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using nesa::DeckKind;

namespace {

nesa::Unit unit_of(std::size_t cell, long size, const std::string& label, DeckKind kind = DeckKind::Arc) {
  return {cell, kind, size, label, {}};
}

// a worker that records what it ran and in which order
nesa::WorkerPool::Serve echo() {
  return [](int slot, const nesa::Unit& unit) {
    if (unit.label == "fails") throw std::runtime_error("planted failure");
    if (unit.label == "dies") std::raise(SIGKILL);
    return nlohmann::json{{"label", unit.label},
                          {"slot", slot},
                          {"stats", {{"runs", unit.size}, {"simulated", unit.size}, {"loads", 0}, {"run_seconds", 0.0},
                                     {"load_seconds", 0.0}}}};
  };
}

std::vector<std::string> labels_in_order(const std::vector<nesa::UnitRecord>& records) {
  std::vector<std::string> labels;
  for (const auto& record : records) labels.push_back(record.label);
  return labels;
}

}  // namespace

TEST_CASE("dealer: largest first, unequal sizes given in both orders", "[pool]") {
  std::puts("pool: sizes 3 and 7 of one cell, in both orders, to a worker holding nothing");
  std::vector<nesa::Candidate> ready{{0, DeckKind::Arc, 3, 0}, {0, DeckKind::Arc, 7, 1}};
  CHECK(nesa::pick_unit(ready, std::nullopt) == 1);
  std::swap(ready[0], ready[1]);
  CHECK(nesa::pick_unit(ready, std::nullopt) == 0);

  std::puts("pool: equal sizes go in submission order");
  std::vector<nesa::Candidate> equal{{0, DeckKind::Arc, 5, 4}, {1, DeckKind::Arc, 5, 2}};
  CHECK(nesa::pick_unit(equal, std::nullopt) == 1);
  std::swap(equal[0], equal[1]);
  CHECK(nesa::pick_unit(equal, std::nullopt) == 0);
  CHECK_THROWS(nesa::pick_unit({}, std::nullopt));
}

TEST_CASE("dealer: a worker keeps its cell and deck while that cell has units", "[pool]") {
  // cell 1's unit is larger, but the worker holds cell 0's arc deck
  std::vector<nesa::Candidate> ready{{1, DeckKind::Arc, 50, 0}, {0, DeckKind::Arc, 2, 1}, {0, DeckKind::Leakage, 9, 2}};
  std::puts("pool: same cell and deck first, however small");
  CHECK(nesa::pick_unit(ready, nesa::Held{0, DeckKind::Arc}) == 1);
  std::puts("pool: then the same cell with another deck");
  CHECK(nesa::pick_unit(ready, nesa::Held{0, DeckKind::Capacitance}) == 2);
  std::puts("pool: another cell only when its own has none left");
  std::vector<nesa::Candidate> others{{1, DeckKind::Arc, 50, 0}, {2, DeckKind::Arc, 60, 1}};
  CHECK(nesa::pick_unit(others, nesa::Held{0, DeckKind::Arc}) == 1);
}

TEST_CASE("pool: units run in forked workers in the dealer's order", "[pool]") {
  std::puts("pool: one worker, cell 0 holds sizes 5 and 1, cell 1 holds 3");
  nesa::WorkerPool pool(1, echo());
  auto results = pool.run({unit_of(1, 3, "c1 3"), unit_of(0, 1, "c0 1"), unit_of(0, 5, "c0 5")});
  REQUIRE(results.size() == 3);
  CHECK(results[0].at("label") == "c1 3");
  CHECK(results[2].at("label") == "c0 5");
  auto records = pool.finish();
  // the largest first, then its cell's other unit before the larger unit of cell 1
  CHECK(labels_in_order(records) == std::vector<std::string>{"c0 5", "c0 1", "c1 3"});
  for (const auto& record : records) {
    CHECK(record.slot == 0);
    CHECK(record.finished >= record.dealt);
  }
}

TEST_CASE("pool: every unit once over two workers, from two threads", "[pool]") {
  std::puts("pool: twenty units from two threads on two workers");
  nesa::WorkerPool pool(2, echo());
  std::vector<nlohmann::json> first, second;
  std::thread other([&] {
    std::vector<nesa::Unit> units;
    for (int i = 0; i < 10; ++i) units.push_back(unit_of(1, i + 1, "b" + std::to_string(i)));
    second = pool.run(units);
  });
  std::vector<nesa::Unit> units;
  for (int i = 0; i < 10; ++i) units.push_back(unit_of(0, 10 - i, "a" + std::to_string(i)));
  first = pool.run(units);
  other.join();
  auto records = pool.finish();
  CHECK(records.size() == 20);
  for (int i = 0; i < 10; ++i) {
    CHECK(first.at(i).at("label") == "a" + std::to_string(i));
    CHECK(second.at(i).at("label") == "b" + std::to_string(i));
  }
}

TEST_CASE("pool: a failed unit fails its caller and stops the dealing", "[pool]") {
  std::puts("pool: a unit that throws in its worker");
  nesa::WorkerPool pool(1, echo());
  CHECK_THROWS_WITH(pool.run({unit_of(0, 2, "fine"), unit_of(0, 1, "fails")}), ContainsSubstring("planted failure"));
  std::puts("pool: no unit starts after it");
  CHECK_THROWS_WITH(pool.run({unit_of(0, 1, "later")}), ContainsSubstring("stopped after a failure"));
  CHECK_NOTHROW(pool.finish());
}

TEST_CASE("pool: a worker killed by a signal fails its unit", "[pool]") {
  std::puts("pool: a unit whose worker dies");
  nesa::WorkerPool pool(2, echo());
  CHECK_THROWS_WITH(pool.run({unit_of(0, 1, "dies")}), ContainsSubstring("signal"));
  CHECK_THROWS(nesa::WorkerPool(0, echo()));
}

TEST_CASE("run figures against a hand count", "[pool]") {
  // cell 0: two arc units and a capacitance unit, cell 1: a leakage unit
  auto record = [](std::size_t cell, DeckKind kind, long runs, int loads, double cpu, double dealt, double finished) {
    nesa::UnitRecord r;
    r.cell = cell;
    r.kind = kind;
    r.label = "unit";
    r.dealt = dealt;
    r.finished = finished;
    r.result = {{"runs", runs}, {"simulated", runs - 1}, {"loads", loads}, {"run_seconds", cpu}, {"load_seconds", 0.5 * loads}};
    return r;
  };
  std::vector<nesa::UnitRecord> log{record(0, DeckKind::Arc, 10, 1, 4.0, 0, 5), record(1, DeckKind::Leakage, 2, 1, 0.2, 2, 3),
                                    record(0, DeckKind::Arc, 6, 0, 3.0, 1, 4), record(0, DeckKind::Capacitance, 4, 1, 1.0, 5, 7)};
  std::puts("pool: cell 0 has 16 arc runs for 8 entries, 20 runs, 2 loads, 8 s of runs over 7 s");
  auto cells = nesa::budgets_by_cell(log);
  REQUIRE(cells.size() == 2);
  nesa::Budget& cell = cells.at(0);
  cell.entries = 8;
  CHECK(cell.arc_runs == 16);
  CHECK(cell.runs == 20);
  CHECK(cell.simulated == 17);
  CHECK(cell.loads == 2);
  CHECK(cell.load_seconds == Approx(1.0));
  CHECK(cell.runs_per_entry() == Approx(2.0));
  CHECK(cell.span() == Approx(7.0));
  CHECK(cell.held == Approx(5.0 + 3.0 + 2.0));
  CHECK(nesa::parallel_efficiency(cell.run_seconds, cell.span(), 2) == Approx(8.0 / 14));

  std::puts("pool: all cells, 8.2 s of runs over a 10 s wall at two workers");
  auto total = nesa::total_budget(cells);
  CHECK(total.runs == 22);
  CHECK(total.loads == 3);
  CHECK(total.span() == Approx(7.0));
  CHECK(total.held == Approx(11.0));
  CHECK(nesa::parallel_efficiency(total.run_seconds, 10.0, 2) == Approx(0.41));

  std::puts("pool: no entries, no wall time, no workers or a record without its counts fail");
  CHECK_THROWS(cells.at(1).runs_per_entry());
  CHECK_THROWS(nesa::parallel_efficiency(1.0, 0.0, 2));
  CHECK_THROWS(nesa::parallel_efficiency(1.0, 1.0, 0));
  log[1].result.erase("run_seconds");
  CHECK_THROWS_WITH(nesa::budgets_by_cell(log), ContainsSubstring("run_seconds"));
}

TEST_CASE("a class entry takes the slower member's delay and energy and the widest transition", "[pool]") {
  nesa::EdgeResult fast, slow;
  fast.delay_ns = 0.10;
  fast.transition_ns = 0.020;
  fast.energy_pj = 1.0;
  slow.delay_ns = 0.12;
  slow.transition_ns = 0.015;
  slow.energy_pj = 2.0;
  std::puts("pool: members given in both orders");
  for (const auto& members : {std::vector<const nesa::EdgeResult*>{&fast, &slow}, std::vector<const nesa::EdgeResult*>{&slow, &fast}}) {
    auto entry = nesa::class_entry(members);
    CHECK(entry.delay_ns == 0.12);
    CHECK(entry.transition_ns == 0.020);
    CHECK(entry.energy_pj == 2.0);
  }
  CHECK_THROWS(nesa::class_entry({}));
  CHECK_THROWS(nesa::class_entry({&fast, nullptr}));
}
