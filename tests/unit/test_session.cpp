#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>
#include <unistd.h>

#include "char/measure.h"
#include "liberty/reader.h"
#include "oai21_setup.h"
#include "plain_deck.h"
#include "spice/session.h"

namespace fs = std::filesystem;

TEST_CASE("a session run of oai21_a B1 agrees with a plain ngspice deck", "[session][spice]") {
  std::puts("session: oai21_a B1, state A1&!A2, slew 0.122474 ns, load 0.0063473 pF, against ngspice -b");
  fs::path folder = oai21::fresh_folder("session_plain");
  auto plain = plain::run_deck(plain::fill_deck("oai21_a_b1_plain.sp", folder));
  for (const char* name : {"rise_delay", "rise_transition", "fall_delay", "fall_transition"}) REQUIRE(plain.count(name));

  auto setup = oai21::setup("oai21_a", NESA_TEST_ROOT "/cells/oai21_a.spice");

  nesa::Cache cache((folder / "cache").string());
  nesa::Runner runner(setup, nesa::DeckKind::Arc, cache, (folder / "run").string());
  auto spec = oai21::b1_toggle(0b001, 2, 0.002);
  auto result = runner.toggle(spec, "oai21_a Y<-B1 state A1&!A2");
  CHECK(runner.stats().loads == 1);
  CHECK(runner.stats().simulated == 1);

  const auto* fall = result.output_edge(nesa::Edge::Fall);
  const auto* rise = result.output_edge(nesa::Edge::Rise);
  REQUIRE(fall);
  REQUIRE(rise);
  std::map<std::string, double> session{{"rise_delay", rise->delay_ns},
                                        {"rise_transition", rise->transition_ns},
                                        {"fall_delay", fall->delay_ns},
                                        {"fall_transition", fall->transition_ns}};
  for (const auto& [name, value] : session) {
    double reference = plain.at(name) * 1e9;
    double allowed = std::max(0.01 * std::fabs(reference), 0.0005);
    std::printf("  %-16s session %.5f ns, plain deck %.5f ns, difference %.3f ps (allowed %.3f ps)\n", name.c_str(), value,
                reference, (value - reference) * 1e3, allowed * 1e3);
    CHECK(std::fabs(value - reference) <= allowed);
  }

  // a second run alters the loaded deck: no second load, and the cache answers a repeat
  auto heavier = spec;
  heavier.load_pf = 0.0148068;
  auto second = runner.toggle(heavier, "oai21_a Y<-B1 state A1&!A2 heavier");
  CHECK(second.output_edge(nesa::Edge::Fall)->delay_ns > fall->delay_ns);
  CHECK(runner.stats().loads == 1);
  runner.toggle(spec, "oai21_a Y<-B1 state A1&!A2 again");
  CHECK(runner.stats().cache_hits == 1);
  CHECK(runner.stats().simulated == 2);
  fs::remove_all(folder);
}

TEST_CASE("stepping notes that converged are no error, a failed step is", "[session]") {
  std::puts("session: ngspice output lines sorted into errors and notes");
  CHECK_FALSE(nesa::is_spice_error("stderr Note: Starting dynamic gmin stepping"));
  CHECK_FALSE(nesa::is_spice_error("stderr Note: Dynamic gmin stepping completed"));
  CHECK_FALSE(nesa::is_spice_error("stderr Note: Starting source stepping"));
  CHECK_FALSE(nesa::is_spice_error("stderr Note: Source stepping completed"));
  CHECK_FALSE(nesa::is_spice_error("stdout No. of Data Rows : 1"));
  CHECK(nesa::is_spice_error("stderr Warning: Dynamic gmin stepping failed"));
  CHECK(nesa::is_spice_error("stderr Note: gmin stepping failed"));
  CHECK(nesa::is_spice_error("stderr Note: Transient op started"));
  CHECK(nesa::is_spice_error("stderr Error: no such vector y"));
  CHECK(nesa::is_spice_error("stdout doAnalyses: TRAN:  Timestep too small"));
}

TEST_CASE("a garbled deck fails loudly", "[session][spice]") {
  std::puts("session: unknown subcircuit, garbled card, failed analysis");
  auto corner = nesa::corner_by_name("tt");
  std::vector<std::string> deck{"* garbled", "V1 a 0 1.8", "X1 a b nosuchcell", "R1 b 0 1k", ".end"};
  {
    nesa::Session session;
    CHECK_THROWS_WITH(session.load(deck, "garbled deck"), Catch::Matchers::ContainsSubstring("unknown subckt"));
  }
  {
    nesa::Session session;
    deck[2] = "Q7 a b (( garbage";
    CHECK_THROWS_AS(session.load(deck, "garbled card"), nesa::SpiceError);
  }
  {
    nesa::Session session;
    CHECK_THROWS(session.load({"* no end", "R1 a 0 1k"}, "no end"));
  }
  {
    // check that an aborted run leaves no vector to read (V2 fights V1 once V1 leaves 1 V)
    nesa::Session session;
    session.load({"* fight", "V1 a 0 PWL(0 1 1n 1.8)", "V2 c 0 1", "R1 a b 1k", "C1 b 0 1p", "S1 a c a 0 sw", ".model sw sw vt=1.5 ron=0 roff=1g", ".end"}, "fight");
    session.command("tran 10p 0.5n");
    CHECK(session.vector("b").size() > 10);
    CHECK_THROWS_AS(session.command("tran 10p 5n"), nesa::SpiceError);
    CHECK_THROWS_AS(session.vector("b"), nesa::SpiceError);
    CHECK_THROWS(session.command("nosuchcommand"));
    CHECK_THROWS_WITH(session.load({"* again", ".end"}, "again"), Catch::Matchers::ContainsSubstring("already holds"));
    CHECK(session.loads() == 1);
  }
  {
    nesa::Session first;
    CHECK_THROWS_AS(nesa::Session(), nesa::SpiceError);
  }
}

TEST_CASE("supply and pin charge of a session run agree with a plain ngspice deck", "[session][spice][energy]") {
  std::puts("session: oai21_a B1 charges and internal energy, state A1&!A2, 3 ns period, against ngspice -b");
  fs::path folder = oai21::fresh_folder("session_energy");
  auto plain = plain::run_deck(plain::fill_deck("oai21_a_b1_energy.sp", folder));
  for (const char* name : {"power_fall", "well_fall", "pin_fall", "power_rise", "well_rise", "pin_rise"})
    REQUIRE(plain.count(name));

  auto setup = oai21::setup("oai21_a", NESA_TEST_ROOT "/cells/oai21_a.spice");

  nesa::Cache cache((folder / "cache").string());
  nesa::Runner runner(setup, nesa::DeckKind::Arc, cache, (folder / "run").string());
  auto spec = oai21::b1_toggle(0b001, 3, 0.002);
  auto result = runner.toggle(spec, "oai21_a Y<-B1 state A1&!A2");
  REQUIRE(result.period_ns == 3);

  // source currents flow into the + node, so the charge a source delivers is minus its integral
  const double vdd = 1.8;
  for (const auto& edge : result.edges) {
    bool falls = edge.input == nesa::Edge::Fall;
    std::string suffix = falls ? "_fall" : "_rise";
    double supply = -(plain.at("power" + suffix) + plain.at("well" + suffix)) * 1e12;
    double pin = -plain.at("pin" + suffix) * 1e12;

    // Y rises on the B1 fall, and the supply has then charged the load as well
    REQUIRE(edge.output_moves);
    CHECK((edge.output == nesa::Edge::Rise) == falls);
    double load_energy = falls ? spec.load_pf * vdd * vdd : 0.0;
    double expected = vdd * supply - load_energy;
    std::printf("  B1 %s: supply %.5f pC (plain %.5f), pin %.5f pC (plain %.5f), internal %.5f pJ (from plain %.5f)\n",
                falls ? "fall" : "rise", edge.supply_charge_pc, supply, edge.pin_charge_pc, pin, edge.energy_pj, expected);
    CHECK(std::fabs(edge.supply_charge_pc - supply) <= 0.02 * std::fabs(supply) + 1e-5);
    CHECK(std::fabs(edge.pin_charge_pc - pin) <= 0.02 * std::fabs(pin) + 1e-5);
    CHECK(std::fabs(edge.energy_pj - expected) <= 0.02 * vdd * std::fabs(supply) + 1e-4);
  }
  fs::remove_all(folder);
}

TEST_CASE("a run is repeated with a longer period up to the rerun count, then fails", "[session][spice][limits]") {
  std::puts("session: rerun count, one rerun short of what the run needs and exactly enough");
  fs::path folder = oai21::fresh_folder("session_reruns");
  auto setup = oai21::setup("oai21_a", NESA_TEST_ROOT "/cells/oai21_a.spice");

  // a period far too short for 80.6 fF: the output cannot settle before the next edge
  auto spec = oai21::b1_toggle(0b001, 0.3, 0.002);
  spec.load_pf = 0.0805764;

  // find how many doublings the run needs; one session per process, so each runner ends before the next
  nesa::RunLimits generous;
  generous.reruns = 8;
  int needed = 0;
  {
    nesa::Cache cache((folder / "cache_generous").string());
    nesa::Runner first(setup, nesa::DeckKind::Arc, cache, (folder / "run").string(), generous);
    needed = first.toggle(spec, "oai21_a Y<-B1 state A1&!A2 slew 0.122474 ns load 0.0805764 pF").reruns;
  }
  std::printf("  from a 0.3 ns period the run needs %d reruns\n", needed);
  REQUIRE(needed >= 2);

  // one short of it fails loudly, naming the run
  {
    nesa::RunLimits short_of = generous;
    short_of.reruns = needed - 1;
    nesa::Cache cache((folder / "cache_short").string());
    nesa::Runner failing(setup, nesa::DeckKind::Arc, cache, (folder / "run").string(), short_of);
    CHECK_THROWS_WITH(failing.toggle(spec, "oai21_a Y<-B1 state A1&!A2 slew 0.122474 ns load 0.0805764 pF"),
                      Catch::Matchers::ContainsSubstring("oai21_a Y<-B1 state A1&!A2 slew 0.122474 ns load 0.0805764 pF") &&
                          Catch::Matchers::ContainsSubstring(fmt::format("after {} reruns", needed - 1)));
  }

  // exactly enough passes
  {
    nesa::RunLimits exact = generous;
    exact.reruns = needed;
    nesa::Cache cache((folder / "cache_exact").string());
    nesa::Runner passing(setup, nesa::DeckKind::Arc, cache, (folder / "run").string(), exact);
    CHECK(passing.toggle(spec, "oai21_a Y<-B1 exact").reruns == needed);
  }
  fs::remove_all(folder);
}
