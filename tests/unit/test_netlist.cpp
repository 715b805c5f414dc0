// Netlist reader tests
#include <cstdio>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "netlist/netlist.h"

using Catch::Matchers::ContainsSubstring;
using nesa::NetlistError;
using nesa::parse_spice_number;

namespace {

std::string case_path(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/tests/cases/" + name; }

const nesa::Device& device(const nesa::Subckt& cell, const std::string& name) {
  for (const nesa::Device& d : cell.devices)
    if (d.name == name) return d;
  FAIL("no device " << name << " in " << cell.name);
  throw;
}

}  // namespace

TEST_CASE("SPICE numbers read with their scale suffixes", "[netlist]") {
  std::puts("netlist: SPICE numbers and suffixes");
  CHECK(parse_spice_number("650000u") == 0.65);
  CHECK(parse_spice_number("0.65u") == 6.5e-7);
  CHECK(parse_spice_number("1e-06") == 1e-06);
  CHECK(parse_spice_number("1e+06u") == 1.0);
  CHECK(parse_spice_number("150000u") == 0.15);
  CHECK(parse_spice_number("2meg") == 2e6);
  CHECK(parse_spice_number("2MEG") == 2e6);
  CHECK(parse_spice_number("3k") == 3000);
  CHECK(parse_spice_number("7m") == 7e-3);
  CHECK(parse_spice_number("2n") == 2e-9);
  CHECK(parse_spice_number("1.5p") == 1.5e-12);
  CHECK(parse_spice_number("4f") == 4e-15);
  CHECK(parse_spice_number("1g") == 1e9);
  CHECK(parse_spice_number("1t") == 1e12);
  CHECK(parse_spice_number("10uF") == 1e-5);
  CHECK(parse_spice_number("1.8V") == 1.8);
  CHECK(parse_spice_number(".5") == 0.5);
  CHECK(parse_spice_number("-2.5e-3") == -2.5e-3);

  std::puts("netlist: strings that are not numbers");
  for (const char* text : {"", "abc", "u", "1e", "1.2.3", "1u5", "-", "e5"}) {
    INFO("token '" << text << "'");
    CHECK_THROWS_AS(parse_spice_number(text), NetlistError);
  }
}

TEST_CASE("Cards, continuation lines, comments and mixed case", "[netlist]") {
  std::puts("netlist: units.spice");
  nesa::Subckt cell = nesa::read_subckt(case_path("units.spice"));
  CHECK(cell.name == "units");
  CHECK(cell.ports == std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
  REQUIRE(cell.devices.size() == 3);

  SECTION("kit spelling of sizes") {
    const nesa::Device& p = device(cell, "X0");
    CHECK(p.channel == nesa::Channel::P);
    CHECK(p.model == "sky130_fd_pr__pfet_01v8_hvt");
    CHECK(p.w_um == 1.0);
    CHECK(p.l_um == 0.15);
    CHECK(p.line == 4);
    CHECK((p.drain == "Y" && p.gate == "A" && p.source == "VPWR" && p.bulk == "VPB"));
  }
  SECTION("card continued over '+' lines") {
    const nesa::Device& n = device(cell, "X1");
    CHECK(n.channel == nesa::Channel::N);
    CHECK(n.model == "sky130_fd_pr__nfet_01v8");
    CHECK(n.w_um == 0.65);
    CHECK(n.l_um == 0.15);
    CHECK(n.line == 5);
    CHECK((n.drain == "Y" && n.gate == "A" && n.source == "VGND" && n.bulk == "VNB"));
  }
  SECTION("M card, lower-case nets and multiplier") {
    const nesa::Device& m = device(cell, "M2");
    CHECK((m.drain == "Y" && m.gate == "A" && m.source == "VGND" && m.bulk == "VNB"));
    CHECK(m.w_um == 1.0);
    CHECK(m.m == 2);
    CHECK(m.nf == 1);
  }
  SECTION("cache text holds the .subckt lines only") {
    CHECK(cell.text.rfind(".SUBCKT units", 0) == 0);
    CHECK_THAT(cell.text, ContainsSubstring(".Ends units\n"));
    CHECK_THAT(cell.text, !ContainsSubstring("Reader syntax"));
    CHECK_THAT(cell.text, !ContainsSubstring(".end\n"));
  }
}

TEST_CASE("Empty, garbled and truncated netlists fail naming file and line", "[netlist]") {
  std::puts("netlist: empty.spice");
  CHECK_THROWS_WITH(nesa::read_subckt(case_path("empty.spice")),
                    ContainsSubstring("empty.spice:3:") && ContainsSubstring("no .subckt"));
  std::puts("netlist: garbled.spice");
  CHECK_THROWS_WITH(nesa::read_subckt(case_path("garbled.spice")),
                    ContainsSubstring("garbled.spice:4:") && ContainsSubstring("XN1"));
  std::puts("netlist: truncated.spice");
  CHECK_THROWS_WITH(nesa::read_subckt(case_path("truncated.spice")),
                    ContainsSubstring("truncated.spice:4:") && ContainsSubstring("line 2") &&
                        ContainsSubstring("no .ends"));
  std::puts("netlist: missing file");
  CHECK_THROWS_WITH(nesa::read_subckt(case_path("nokit.spice")), ContainsSubstring("nokit.spice"));
}

TEST_CASE("Continuation and parameters at the edge of the syntax", "[netlist]") {
  std::puts("netlist: continuation with no card before it");
  CHECK_THROWS_WITH(nesa::parse_subckt("+ A B\n.subckt x A Y\n.ends\n", "inline.spice"),
                    ContainsSubstring("inline.spice:1:"));
  std::puts("netlist: .ends naming another cell");
  CHECK_THROWS_WITH(nesa::parse_subckt(".subckt x A Y\n.ends y\n", "inline.spice"),
                    ContainsSubstring("inline.spice:2:"));
  std::puts("netlist: node after the parameters");
  CHECK_THROWS_WITH(nesa::parse_subckt(".subckt x A VGND VNB Y\nXN1 Y A w=0.65 VGND VNB sky130_fd_pr__nfet_01v8\n.ends\n",
                                       "inline.spice"),
                    ContainsSubstring("inline.spice:2:") && ContainsSubstring("XN1"));
  std::puts("netlist: transistor without a length");
  CHECK_THROWS_WITH(nesa::parse_subckt(".subckt x A VGND VNB Y\nXN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n.ends\n",
                                       "inline.spice"),
                    ContainsSubstring("inline.spice:2:") && ContainsSubstring("no l"));
  std::puts("netlist: fractional finger count");
  CHECK_THROWS_WITH(
      nesa::parse_subckt(".subckt x A VGND VNB Y\nXN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1.5\n.ends\n",
                         "inline.spice"),
      ContainsSubstring("nf=1.5"));
}

TEST_CASE("Sizes outside the model bins are refused", "[netlist]") {
  const std::string path = case_path("sizes.spice");
  for (const char* cell : {"at_wmin", "at_lmax", "fingers_fit"}) {
    std::printf("netlist: %s reads\n", cell);
    INFO(cell);
    CHECK_NOTHROW(nesa::read_subckt(path, cell));
  }

  struct Refused {
    const char* cell;
    const char* line;
    const char* device;
  };
  for (Refused refused : {Refused{"below_wmin", "sizes.spice:8:", "XN1"}, Refused{"below_lmin", "sizes.spice:11:", "XP1"},
                          Refused{"above_lmax", "sizes.spice:20:", "XN1"}, Refused{"fingers_narrow", "sizes.spice:28:", "XN1"},
                          Refused{"picometre", "sizes.spice:32:", "XN1"}}) {
    std::printf("netlist: %s is refused\n", refused.cell);
    INFO(refused.cell);
    CHECK_THROWS_WITH(nesa::read_subckt(path, refused.cell),
                      ContainsSubstring(refused.line) && ContainsSubstring(refused.device) &&
                          ContainsSubstring("no size bin"));
  }
}

TEST_CASE("A file with several cells needs --cell", "[netlist]") {
  const std::string path = case_path("multi.spice");
  std::puts("netlist: no cell named");
  CHECK_THROWS_WITH(nesa::read_subckt(path), ContainsSubstring("--cell") && ContainsSubstring("inv_a"));
  std::puts("netlist: a cell that is not there");
  CHECK_THROWS_WITH(nesa::read_subckt(path, "nokit"), ContainsSubstring("nokit") && ContainsSubstring("multi.spice"));
  std::puts("netlist: inv_b picked by name, any case");
  nesa::Subckt cell = nesa::read_subckt(path, "INV_B");
  CHECK(cell.name == "inv_b");
  CHECK(device(cell, "XN1").w_um == 1.3);
}

TEST_CASE("Instances of other cells in the file are flattened", "[netlist]") {
  std::puts("netlist: and2 from nand2 and inv");
  nesa::Subckt cell = nesa::read_subckt(case_path("hierarchy.spice"), "and2");
  REQUIRE(cell.devices.size() == 6);

  const nesa::Device& stack_top = device(cell, "X1.XN1");
  CHECK(stack_top.drain == "n");
  CHECK(stack_top.gate == "A");
  CHECK(stack_top.source == "X1.mid");
  CHECK(stack_top.w_um == 0.84);
  CHECK(device(cell, "X1.XN2").source == "VGND");
  CHECK(device(cell, "X2.XP1").gate == "n");
  CHECK(device(cell, "X2.XN1").drain == "X");
  CHECK(device(cell, "X2.XN1").w_um == 0.65);

  CHECK(cell.text.rfind(".subckt and2", 0) == 0);
  CHECK_THAT(cell.text, ContainsSubstring(".subckt nand2") && ContainsSubstring(".subckt inv "));
}

TEST_CASE("Elements other than kit transistors are errors", "[netlist]") {
  std::puts("netlist: resistor.spice");
  CHECK_THROWS_WITH(nesa::read_subckt(case_path("resistor.spice")),
                    ContainsSubstring("resistor.spice:5:") && ContainsSubstring("R1"));
  std::puts("netlist: unknown model");
  CHECK_THROWS_WITH(nesa::parse_subckt(".subckt x A VGND VNB Y\nXN1 Y A VGND VNB nokit_nfet w=0.65 l=0.15\n.ends\n",
                                       "inline.spice"),
                    ContainsSubstring("inline.spice:2:") && ContainsSubstring("nokit_nfet"));
  std::puts("netlist: kit device family without models");
  CHECK_THROWS_WITH(
      nesa::parse_subckt(".subckt x A VGND VNB Y\nXN1 Y A VGND VNB sky130_fd_pr__nfet_nokit w=0.65 l=0.15\n.ends\n",
                         "inline.spice"),
      ContainsSubstring("XN1") && ContainsSubstring("sky130_fd_pr__nfet_nokit"));
}
