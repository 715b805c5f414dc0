#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>
#include <tuple>

#include <catch2/catch_test_macros.hpp>
#include <fmt/format.h>
#include <unistd.h>

#include "arcs/arcs.h"
#include "char/measure.h"
#include "liberty/reader.h"
#include "oai21_setup.h"

namespace fs = std::filesystem;

namespace {

struct Discovered {
  nesa::Subckt subckt;
  nesa::CellLogic logic;
  std::vector<nesa::Arc> arcs;
};

Discovered discover(const std::string& cell) {
  Discovered found;
  found.subckt = nesa::read_subckt(NESA_TEST_ROOT "/cells/" + cell + ".spice");
  found.logic = nesa::discover_logic(found.subckt);
  found.arcs = nesa::find_arcs(found.subckt, found.logic);
  return found;
}

// related_pin, timing_type, timing_sense and the when classes of every arc
std::set<std::tuple<std::string, std::string, std::string, std::string>> arc_set(const Discovered& cell) {
  std::set<std::tuple<std::string, std::string, std::string, std::string>> set;
  for (const auto& arc : cell.arcs)
    for (const auto& when_class : arc.classes)
      set.insert({arc.related_pin, nesa::liberty_name(arc.type), nesa::liberty_name(arc.sense), when_class.when});
  return set;
}

// related_pin, timing_type, timing_sense and the minterms of every state of every arc
using StateSet = std::set<std::tuple<std::string, std::string, std::string, std::set<std::string>>>;

StateSet state_set(const Discovered& cell) {
  StateSet set;
  for (const auto& arc : cell.arcs) {
    std::set<std::string> minterms;
    for (const auto& state : arc.states) minterms.insert(state.minterm);
    set.insert({arc.related_pin, nesa::liberty_name(arc.type), nesa::liberty_name(arc.sense), minterms});
  }
  return set;
}

// B1 rise -> Y fall delay of one state at one grid point, in its own session
double b1_fall_delay(const Discovered& cell, std::uint32_t vector, const fs::path& folder) {
  nesa::CellSetup setup;
  setup.name = cell.subckt.name;
  setup.netlist = cell.subckt.path;
  setup.subckt = cell.subckt;
  setup.logic = cell.logic;
  setup.arcs = cell.arcs;
  oai21::add_corner(setup);

  nesa::Cache cache((folder / "cache").string());
  nesa::Runner runner(setup, nesa::DeckKind::Arc, cache, (folder / ("run_" + setup.name)).string());
  auto result = runner.toggle(oai21::b1_toggle(vector, 2, 0.002), setup.name + " Y<-B1");
  const auto* fall = result.output_edge(nesa::Edge::Fall);
  REQUIRE(fall);
  return fall->delay_ns;
}

}  // namespace

TEST_CASE("oai21_a and oai21_b: same function and arcs, different B1 fall delay", "[arrangement][spice]") {
  std::puts("arrangement: discover oai21_a and oai21_b");
  auto a = discover("oai21_a");
  auto b = discover("oai21_b");
  CHECK(a.logic.outs.at(0).table == b.logic.outs.at(0).table);
  CHECK(a.logic.outs.at(0).function == b.logic.outs.at(0).function);
  CHECK(arc_set(a) == arc_set(b));
  CHECK(arc_set(a).size() == 5);

  // A1&A2 puts both parallel devices in the stack, at Y in oai21_a and at VGND in oai21_b
  fs::path folder = fs::temp_directory_path() / fmt::format("nesa_arrangement_{}", ::getpid());
  fs::remove_all(folder);
  for (auto [vector, minterm] : {std::pair{0b011u, "A1&A2"}, std::pair{0b001u, "A1&!A2"}}) {
    double delay_a = b1_fall_delay(a, vector, folder);
    double delay_b = b1_fall_delay(b, vector, folder);
    double difference = (delay_a - delay_b) / delay_b;
    std::printf("  B1 rise -> Y fall, state %-6s at 0.122474 ns, 6.3473 fF: oai21_a %.2f ps, oai21_b %.2f ps (%+.1f %%)\n",
                minterm, delay_a * 1e3, delay_b * 1e3, difference * 100);
    // the simulation's own error is below 0.2 %, so 2 % is a real difference of arrangement
    if (std::string(minterm) == "A1&A2") CHECK(std::fabs(difference) > 0.02);
  }
  fs::remove_all(folder);
}

TEST_CASE("cla_e and cla_f, bridge_g and bridge_h: same function and arc states", "[arrangement]") {
  // When classes follow the conducting stacks and may differ between arrangements, so only their counts print.
  struct Pair {
    const char* first;
    const char* second;
    std::size_t arcs, states;
  };
  for (const Pair& pair : {Pair{"cla_e", "cla_f", 7, 85}, Pair{"bridge_g", "bridge_h", 5, 26}}) {
    std::printf("arrangement: discover %s and %s\n", pair.first, pair.second);
    INFO(pair.first << " and " << pair.second);
    auto first = discover(pair.first);
    auto second = discover(pair.second);
    REQUIRE(first.logic.inputs == second.logic.inputs);
    REQUIRE(first.logic.outputs == second.logic.outputs);
    REQUIRE(first.logic.outs.size() == 1);
    CHECK(first.logic.outs.at(0).table == second.logic.outs.at(0).table);

    StateSet states = state_set(first);
    CHECK(states == state_set(second));
    CHECK(states.size() == pair.arcs);
    std::size_t count = 0;
    for (const auto& arc : states) count += std::get<3>(arc).size();
    CHECK(count == pair.states);

    // print the class counts side by side
    for (const auto& arc : first.arcs) {
      const nesa::Arc* other = nullptr;
      for (const auto& candidate : second.arcs)
        if (candidate.related_pin == arc.related_pin && candidate.type == arc.type && candidate.sense == arc.sense)
          other = &candidate;
      REQUIRE(other);
      auto classes = [](const nesa::Arc& of) {
        return fmt::format("{} class{}", of.classes.size(), of.classes.size() == 1 ? "" : "es");
      };
      std::printf("  %s <- %s: %zu state%s, %s %s, %s %s\n", arc.output.c_str(), arc.related_pin.c_str(),
                  arc.states.size(), arc.states.size() == 1 ? "" : "s", pair.first, classes(arc).c_str(), pair.second,
                  classes(*other).c_str());
    }
  }
}
