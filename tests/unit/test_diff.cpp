#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/diff.h"
#include "liberty/expression.h"
#include "liberty/reader.h"
#include "pdk/corner.h"

using Catch::Matchers::ContainsSubstring;
using Lines = std::vector<std::string>;

namespace {

std::string diff_case(const std::string& name) { return std::string(NESA_TEST_ROOT) + "/tests/cases/diff/" + name; }

Lines mismatches(const std::string& left, const std::string& right, const std::vector<std::string>& cells = {}) {
  return nesa::diff_liberty(diff_case(left), diff_case(right), cells).mismatches;
}

nesa::DiffCell base_cell(const std::string& name) {
  std::string path = diff_case("base.lib");
  auto library = nesa::read_liberty_cells(path, {name});
  return nesa::liberty_diff_cell(*library.child("cell", name), path);
}

nesa::DiffPin& pin_of(nesa::DiffCell& cell, const std::string& name) {
  return *std::find_if(cell.pins.begin(), cell.pins.end(), [&](const nesa::DiffPin& pin) { return pin.name == name; });
}

}  // namespace

TEST_CASE("diff of equal libraries prints no line", "[diff]") {
  std::puts("diff: base.lib against the same cells in other notation, and against a folder");
  auto report = nesa::diff_liberty(diff_case("base.lib"), diff_case("same.lib"), {});
  CHECK(report.cells == 3);
  CHECK(report.mismatches.empty());
  CHECK(mismatches("same.lib", "base.lib").empty());

  report = nesa::diff_liberty(diff_case("base.lib"), diff_case("folder"), {});
  CHECK(report.cells == 3);
  CHECK(report.mismatches.empty());

  report = nesa::diff_liberty(diff_case("base.lib"), diff_case("folder/mux2i.lib"), {});
  CHECK(report.cells == 1);
  CHECK(report.mismatches.empty());
}

TEST_CASE("diff prints a changed timing_sense in both orders", "[diff]") {
  std::puts("diff: einvp enable arc negative_unate");
  CHECK(mismatches("base.lib", "sense.lib") ==
        Lines{"einvp Z timing TE->Z three_state_enable: timing_sense positive_unate / negative_unate"});
  CHECK(mismatches("sense.lib", "base.lib") ==
        Lines{"einvp Z timing TE->Z three_state_enable: timing_sense negative_unate / positive_unate"});
}

TEST_CASE("diff prints a changed timing_type", "[diff]") {
  std::puts("diff: einvp disable arc written as combinational");
  CHECK(mismatches("base.lib", "type.lib") ==
        Lines{"einvp Z timing TE->Z: timing_type three_state_disable three_state_enable / combinational three_state_enable"});
  CHECK(mismatches("type.lib", "base.lib") ==
        Lines{"einvp Z timing TE->Z: timing_type combinational three_state_enable / three_state_disable three_state_enable"});
}

TEST_CASE("diff prints a dropped arc", "[diff]") {
  std::puts("diff: mux2i without its positive_unate S arc, and without its A1 arc");
  CHECK(mismatches("base.lib", "dropped.lib") ==
        Lines{"mux2i Y timing S->Y combinational: timing_sense negative_unate positive_unate / negative_unate"});
  CHECK(mismatches("dropped.lib", "base.lib") ==
        Lines{"mux2i Y timing S->Y combinational: timing_sense negative_unate / negative_unate positive_unate"});

  auto left = base_cell("mux2i");
  auto right = left;
  auto& arcs = pin_of(right, "Y").arcs;
  arcs.erase(std::remove_if(arcs.begin(), arcs.end(), [](const nesa::DiffArc& arc) { return arc.related_pin == "A1"; }),
             arcs.end());
  CHECK(nesa::compare_cells(left, right) == Lines{"mux2i Y timing A1->Y: timing_type combinational / none"});
  CHECK(nesa::compare_cells(right, left) == Lines{"mux2i Y timing A1->Y: timing_type none / combinational"});
}

TEST_CASE("diff compares three_state by truth table", "[diff]") {
  std::puts("diff: (TE') against !TE, and against TE");
  auto left = base_cell("einvp");
  auto right = left;
  REQUIRE(pin_of(left, "Z").three_state == "(TE')");
  pin_of(right, "Z").three_state = "!TE";
  CHECK(nesa::compare_cells(left, right).empty());

  CHECK(mismatches("base.lib", "three_state.lib") == Lines{"einvp Z: three_state \"(TE')\" / \"TE\""});
  pin_of(right, "Z").three_state.clear();
  CHECK(nesa::compare_cells(left, right) == Lines{"einvp Z: three_state \"(TE')\" / none"});
}

TEST_CASE("diff reads the shipped einvp_8's postfix three_state", "[diff][kit]") {
  std::puts("diff: sky130_fd_sc_hd__einvp_8 of the shipped tt Liberty, (TE') against nesa's (!TE) and against (TE)");
  const std::string kit = nesa::kit_root() + "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
  const Lines cell = {"sky130_fd_sc_hd__einvp_8"};
  auto report = nesa::diff_liberty(kit, diff_case("einvp_8_nesa.lib"), cell);
  CHECK(report.cells == 1);
  CHECK(report.mismatches.empty());
  CHECK(nesa::diff_liberty(kit, diff_case("einvp_8_enable_high.lib"), cell).mismatches ==
        Lines{"sky130_fd_sc_hd__einvp_8 Z: three_state \"(TE')\" / \"(TE)\""});
}

TEST_CASE("diff compares the sense under a when both sides write", "[diff]") {
  std::puts("diff: oai21 B1 arc under A2 positive_unate; a when on one side alone");
  CHECK(mismatches("base.lib", "when.lib") ==
        Lines{"oai21 Y timing B1->Y combinational: timing_sense negative_unate / negative_unate positive_unate",
              "oai21 Y timing B1->Y combinational when \"A2\": timing_sense negative_unate / positive_unate"});
  CHECK(mismatches("when.lib", "base.lib") ==
        Lines{"oai21 Y timing B1->Y combinational: timing_sense negative_unate positive_unate / negative_unate",
              "oai21 Y timing B1->Y combinational when \"A2\": timing_sense positive_unate / negative_unate"});

  auto left = base_cell("oai21");
  auto right = left;
  nesa::DiffArc extra{"B1", "combinational", "negative_unate", "A1&A2"};
  pin_of(right, "Y").arcs.push_back(extra);
  CHECK(nesa::compare_cells(left, right).empty());
}

TEST_CASE("diff compares pins and directions", "[diff]") {
  std::puts("diff: a pin missing and a direction changed");
  auto left = base_cell("mux2i");
  auto right = left;
  pin_of(right, "S").direction = "output";
  CHECK(nesa::compare_cells(left, right) == Lines{"mux2i S: direction input / output"});

  right = left;
  right.pins.erase(right.pins.begin());
  CHECK(nesa::compare_cells(left, right) == Lines{"mux2i A0: direction input / no pin"});
  CHECK(nesa::compare_cells(right, left) == Lines{"mux2i A0: direction no pin / input"});
}

TEST_CASE("diff fails on a garbled Liberty", "[diff]") {
  std::puts("diff: an unclosed group and a garbled function");
  CHECK_THROWS_WITH(mismatches("base.lib", "garbled.lib"), ContainsSubstring("garbled.lib:"));
  CHECK_THROWS_WITH(mismatches("garbled.lib", "base.lib"), ContainsSubstring("garbled.lib:"));
  CHECK_THROWS_WITH(mismatches("base.lib", "garbled_function.lib"),
                    ContainsSubstring("garbled_function.lib:16: function"));
}

TEST_CASE("diff fails on a named cell that one side lacks", "[diff]") {
  std::puts("diff: --cell einvp against a file of mux2i alone, in both orders");
  CHECK_THROWS_WITH(mismatches("base.lib", "folder/mux2i.lib", {"einvp"}),
                    ContainsSubstring("cell einvp is not in " + diff_case("folder/mux2i.lib") + " (the second input)"));
  CHECK_THROWS_WITH(mismatches("folder/mux2i.lib", "base.lib", {"einvp"}),
                    ContainsSubstring("cell einvp is not in " + diff_case("folder/mux2i.lib") + " (the first input)"));

  auto report = nesa::diff_liberty(diff_case("base.lib"), diff_case("folder"), {"mux2i", "einvp", "mux2i"});
  CHECK(report.cells == 2);
  CHECK(report.mismatches.empty());
}

TEST_CASE("diff fails on inputs it cannot use", "[diff]") {
  std::puts("diff: no shared cell, a cell in two files, a folder without Liberty, a kit that does not exist");
  CHECK_THROWS_WITH(mismatches("einv.lib", "base.lib"),
                    ContainsSubstring(diff_case("einv.lib") + " and " + diff_case("base.lib") + " share no cell"));
  CHECK_THROWS_WITH(mismatches("twice", "base.lib"), ContainsSubstring("cell mux2i is in both"));
  CHECK_THROWS_WITH(nesa::diff_liberty(std::string(NESA_TEST_ROOT) + "/tests/cases/meas", diff_case("base.lib"), {}),
                    ContainsSubstring("no Liberty file"));

  const char* pdk_root = std::getenv("PDK_ROOT");
  std::string missing = std::string(pdk_root ? pdk_root : "/opt/pdk") +
                        "/nokit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
  CHECK_THROWS_WITH(nesa::diff_liberty(diff_case("base.lib"), missing, {}), ContainsSubstring(missing));
  CHECK_THROWS_WITH(nesa::diff_liberty(missing, diff_case("base.lib"), {}), ContainsSubstring(missing));
}

TEST_CASE("diff of a discovered netlist against a Liberty", "[diff]") {
  std::puts("diff: einv.spice discovered against einv.lib and einv_sense.lib");
  std::string netlist = std::string(NESA_TEST_ROOT) + "/tests/cases/einv.spice";
  auto report = nesa::diff_discovered(netlist, {}, diff_case("einv.lib"));
  CHECK(report.cells == 1);
  CHECK(report.mismatches.empty());
  CHECK(nesa::diff_discovered(netlist, {"einv"}, diff_case("einv.lib")).mismatches.empty());

  CHECK(nesa::diff_discovered(netlist, {}, diff_case("einv_sense.lib")).mismatches ==
        Lines{"einv Z timing A->Z combinational: timing_sense negative_unate / positive_unate"});

  CHECK_THROWS_WITH(nesa::diff_discovered(netlist, {}, diff_case("base.lib")), ContainsSubstring("share no cell"));
  CHECK_THROWS_WITH(nesa::diff_discovered(netlist, {"nope"}, diff_case("einv.lib")), ContainsSubstring("nope"));
}

TEST_CASE("diff of the six kit cells discovered against the shipped tt Liberty", "[diff][kit]") {
  std::puts("diff: mux2i_1 o2bb2ai_1 a222oi_1 ebufn_2 einvn_4 einvp_8 against the shipped tt Liberty");
  const char* pdk_root = std::getenv("PDK_ROOT");
  std::string hd = std::string(pdk_root ? pdk_root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd";
  std::vector<std::string> cells;
  for (const char* cell : {"mux2i_1", "o2bb2ai_1", "a222oi_1", "ebufn_2", "einvn_4", "einvp_8"})
    cells.push_back(std::string("sky130_fd_sc_hd__") + cell);
  auto report = nesa::diff_discovered(hd + "/spice/sky130_fd_sc_hd.spice", cells,
                                      hd + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  CHECK(report.cells == 6);
  CHECK(report.mismatches == Lines{});
}

TEST_CASE("expressions are equal by truth table in Liberty's whole syntax", "[diff][liberty]") {
  std::puts("expression: postfix ', blank, *, +, |, ^, constants, the name limit");
  CHECK(nesa::equivalent_expressions("(TE')", "!TE"));
  CHECK(nesa::equivalent_expressions("A B", "A&B"));
  CHECK(nesa::equivalent_expressions("A*B'", "A&!B"));
  CHECK(nesa::equivalent_expressions("A+B", "A|B"));
  CHECK(nesa::equivalent_expressions("A^B", "(A&!B) | (!A&B)"));
  CHECK(nesa::equivalent_expressions("A | 1", "1"));
  CHECK(nesa::equivalent_expressions("(A+B)'", "!A !B"));
  CHECK_FALSE(nesa::equivalent_expressions("0", "1"));
  CHECK_FALSE(nesa::equivalent_expressions("A", "B"));
  CHECK_FALSE(nesa::equivalent_expressions("A&B", "A|B"));
  CHECK_THROWS(nesa::parse_expression("1A"));
  CHECK_THROWS(nesa::parse_expression("A&"));
  CHECK_THROWS(nesa::parse_expression("(A"));

  std::string sixteen, seventeen;
  for (int i = 0; i < 17; ++i) {
    std::string name = "P" + std::to_string(i);
    if (i < 16) sixteen += (sixteen.empty() ? "" : "&") + name;
    seventeen += (seventeen.empty() ? "" : "&") + name;
  }
  CHECK(nesa::equivalent_expressions(sixteen, sixteen));
  CHECK_THROWS_WITH(nesa::equivalent_expressions(seventeen, seventeen), ContainsSubstring("17 names"));
}

TEST_CASE("Liberty reader lists and reads named cells without parsing the others", "[diff][liberty]") {
  std::puts("liberty reader: cell names and one cell past braces in a string and a comment");
  CHECK(nesa::liberty_cell_names(diff_case("braces.lib")) == Lines{"a", "b"});
  auto library = nesa::read_liberty_cells(diff_case("braces.lib"), {"b"});
  CHECK(library.children("cell").size() == 1);
  REQUIRE(library.child("cell", "b"));
  CHECK(library.child("cell", "b")->child("pin", "Y")->attribute("function")->values.at(0) == "0");
  CHECK(nesa::liberty_cell_names(diff_case("base.lib")) == Lines{"mux2i", "einvp", "oai21"});
  CHECK_THROWS_WITH(nesa::liberty_cell_names(diff_case("garbled.lib")), ContainsSubstring("garbled.lib:"));
}
