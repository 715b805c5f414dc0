// Forked workers: dealing, failures and the end of the run
#include <cstdio>
#include <set>

#include <catch2/catch_test_macros.hpp>

#include "char/workers.h"

TEST_CASE("workers run every unit once", "[workers]") {
  std::puts("workers: five units on two workers");
  auto run = nesa::run_workers(5, 2, [](std::size_t, int) { return 0; }, [](std::size_t unit) { return std::to_string(unit); });
  CHECK(run.failures.empty());
  CHECK(run.not_started == 0);
  std::set<std::size_t> units;
  for (const auto& [unit, slot] : run.finished) {
    units.insert(unit);
    CHECK((slot == 0 || slot == 1));
  }
  CHECK(units == std::set<std::size_t>{0, 1, 2, 3, 4});
  CHECK_NOTHROW(nesa::throw_on_failures(run, "test"));
}

TEST_CASE("a failed unit stops the dealing and the run ends", "[workers]") {
  std::puts("workers: unit 0 fails on one worker, so units 1 to 3 never start");
  auto run = nesa::run_workers(4, 1, [](std::size_t unit, int) { return unit == 0 ? 2 : 0; },
                               [](std::size_t unit) { return std::to_string(unit); });
  CHECK(run.finished.empty());
  REQUIRE(run.failures.size() == 1);
  CHECK(run.not_started == 3);
  CHECK_THROWS(nesa::throw_on_failures(run, "test"));

  std::puts("workers: a failure on the last unit, after the others finished");
  auto last = nesa::run_workers(3, 2, [](std::size_t unit, int) { return unit == 2 ? 1 : 0; },
                                [](std::size_t unit) { return std::to_string(unit); });
  CHECK(last.failures.size() == 1);
  CHECK(last.not_started == 0);
  CHECK_THROWS(nesa::throw_on_failures(last, "test"));
  CHECK_THROWS(nesa::run_workers(1, 0, [](std::size_t, int) { return 0; }, [](std::size_t) { return std::string(); }));
}
