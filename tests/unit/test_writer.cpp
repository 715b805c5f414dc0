#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "pdk/corner.h"
#include "char/measurements.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string root = NESA_TEST_ROOT;

nesa::CellMeasurement oai21_a() { return nesa::read_measurement(root + "/tests/cases/meas/tt/oai21_a.json"); }

// write and read back
nesa::LibertyGroup round_trip(const nesa::CellMeasurement& m, double area = 5.0048) {
  auto corner = nesa::corner_by_name("tt");
  auto library = nesa::cell_library(nesa::kit_header(corner), m, area);
  std::string text = nesa::format_liberty(library, nesa::header_comment("nesa lib --corner tt --out test", {}, library));
  return nesa::parse_liberty(text, "written.lib");
}

std::size_t count_values(const std::string& list) { return static_cast<std::size_t>(std::count(list.begin(), list.end(), ',')) + 1; }

std::vector<double> numbers(const std::string& list) {
  std::vector<double> values;
  std::istringstream in(list);
  std::string item;
  while (std::getline(in, item, ',')) values.push_back(std::stod(item));
  return values;
}

// every table group below a group, with the chain of types that leads to it
void each_table(const nesa::LibertyGroup& group, const std::function<void(const nesa::LibertyGroup&)>& visit) {
  for (const auto& child : group.groups) {
    if (child.attribute("values")) visit(child);
    each_table(child, visit);
  }
}

std::vector<const nesa::LibertyGroup*> timings(const nesa::LibertyGroup& pin, const std::string& related) {
  std::vector<const nesa::LibertyGroup*> found;
  for (const auto* timing : pin.children("timing"))
    if (timing->attribute("related_pin")->values[0] == related) found.push_back(timing);
  return found;
}

double entry(const nesa::LibertyGroup& table, std::size_t row, std::size_t column) {
  return numbers(table.attribute("values")->values.at(row)).at(column);
}

}  // namespace

TEST_CASE("every table has a template of its own shape", "[writer]") {
  std::puts("writer: oai21_a tables against their templates (R7)");
  auto library = round_trip(oai21_a());
  const auto* cell = library.child("cell", "oai21_a");
  REQUIRE(cell);

  std::size_t tables = 0;
  each_table(*cell, [&](const nesa::LibertyGroup& table) {
    ++tables;
    const std::string& name = table.args.at(0);
    INFO(table.type << " (" << name << ") at line " << table.line);
    if (name == "scalar") {
      CHECK_FALSE(table.attribute("index_1"));
      CHECK(table.attribute("values")->values.size() == 1);
      return;
    }
    const nesa::LibertyGroup* shape = library.child("lu_table_template", name);
    if (!shape) shape = library.child("power_lut_template", name);
    REQUIRE(shape);
    for (const char* index : {"index_1", "index_2"}) {
      const auto* written = table.attribute(index);
      const auto* declared = shape->attribute(index);
      REQUIRE(bool(written) == bool(declared));
      if (written) CHECK(count_values(written->values.at(0)) == count_values(declared->values.at(0)));
    }

    // rows follow index_1, columns index_2; a one-axis table is one row along index_1
    const auto& rows = table.attribute("values")->values;
    std::size_t points_1 = count_values(table.attribute("index_1")->values.at(0));
    if (const auto* index_2 = table.attribute("index_2")) {
      CHECK(rows.size() == points_1);
      for (const auto& row : rows) CHECK(count_values(row) == count_values(index_2->values.at(0)));
    } else {
      REQUIRE(rows.size() == 1);
      CHECK(count_values(rows[0]) == points_1);
    }
  });
  CHECK(tables > 0);
  CHECK(library.child("lu_table_template", "del_1_9_7"));
  CHECK(library.child("power_lut_template", "power_outputs_9_7"));
  CHECK(library.child("power_lut_template", "power_inputs_9"));
  CHECK_FALSE(library.child("lu_table_template", "del_1_7_7"));
}

TEST_CASE("header attributes equal the kit's", "[writer][kit]") {
  std::puts("writer: header of nesa__tt against the shipped tt Liberty");
  auto corner = nesa::corner_by_name("tt");
  auto kit = nesa::read_liberty_header(corner.kit_liberty);
  auto library = round_trip(oai21_a());
  CHECK(library.args.at(0) == "nesa__tt");

  for (const auto& name : nesa::header_attribute_names()) {
    INFO(name);
    const auto* ours = library.attribute(name);
    const auto* theirs = kit.attribute(name);
    REQUIRE(ours);
    REQUIRE(theirs);
    CHECK(ours->values == theirs->values);
  }

  std::vector<std::vector<std::string>> kit_map, our_map;
  for (const auto& attribute : kit.attributes)
    if (attribute.name == "voltage_map") kit_map.push_back(attribute.values);
  for (const auto& attribute : library.attributes)
    if (attribute.name == "voltage_map") our_map.push_back(attribute.values);
  CHECK(our_map == kit_map);
  CHECK_FALSE(our_map.empty());

  const auto* conditions = library.child("operating_conditions", "tt_025C_1v80");
  REQUIRE(conditions);
  CHECK(nesa::same_content(*conditions, *kit.child("operating_conditions", "tt_025C_1v80")));

  std::puts("writer: kit header leaves out waveforms, wire loads and the kit's templates");
  CHECK(library.children("wire_load").empty());
  CHECK(library.children("normalized_driver_waveform").empty());
  CHECK_FALSE(library.child("lu_table_template", "driver_waveform_template"));
}

TEST_CASE("kit header refuses a missing attribute and another corner", "[writer][kit]") {
  auto corner = nesa::corner_by_name("tt");
  auto dir = std::filesystem::temp_directory_path() / "nesa_header_test";
  std::filesystem::create_directories(dir);
  std::string full;
  {
    std::ifstream in(corner.kit_liberty);
    std::ostringstream text;
    text << in.rdbuf();
    full = text.str();
  }
  auto header_end = full.find("\n    cell (");
  REQUIRE(header_end != std::string::npos);
  std::string header = full.substr(0, header_end + 1) + "    cell (\"x\") { area : 1; }\n}\n";

  std::puts("writer: kit header without slew_derate_from_library fails");
  std::string no_derate = header;
  auto at = no_derate.find("slew_derate_from_library");
  REQUIRE(at != std::string::npos);
  no_derate.replace(at, std::string("slew_derate_from_library").size(), "slew_derate_from_nowhere");
  auto path = (dir / "no_derate.lib").string();
  nesa::write_text_file(path, no_derate);
  CHECK_THROWS_WITH(nesa::kit_header(path, corner), ContainsSubstring("slew_derate_from_library"));

  std::puts("writer: kit header of another voltage fails");
  auto other = corner;
  other.vdd = 1.6;
  auto good = (dir / "good.lib").string();
  nesa::write_text_file(good, header);
  CHECK_NOTHROW(nesa::kit_header(good, corner));
  CHECK_THROWS(nesa::kit_header(good, other));
  CHECK_THROWS(nesa::kit_header((dir / "absent.lib").string(), corner));
  std::filesystem::remove_all(dir);
}

TEST_CASE("default and conditional timing groups", "[writer]") {
  auto m = oai21_a();
  auto library = round_trip(m);
  const auto* y = library.child("cell", "oai21_a")->child("pin", "Y");
  REQUIRE(y);

  std::puts("writer: one group without when for a single-class arc");
  auto a1 = timings(*y, "A1");
  REQUIRE(a1.size() == 1);
  CHECK_FALSE(a1[0]->attribute("when"));
  CHECK(a1[0]->attribute("timing_sense")->values[0] == "negative_unate");
  CHECK(a1[0]->attribute("timing_type")->values[0] == "combinational");

  std::puts("writer: B1 has a default group and one group per when class");
  const auto& arc = m.arcs.at(2);
  REQUIRE(arc.related_pin == "B1");
  auto b1 = timings(*y, "B1");
  REQUIRE(b1.size() == 1 + arc.classes.size());
  CHECK_FALSE(b1[0]->attribute("when"));
  CHECK_FALSE(b1[0]->attribute("sdf_cond"));
  for (std::size_t k = 0; k < arc.classes.size(); ++k) {
    const auto* timing = b1[k + 1];
    REQUIRE(timing->attribute("when"));
    CHECK(timing->attribute("when")->values[0] == arc.classes[k].when);
    CHECK(timing->attribute("sdf_cond")->values[0] == nesa::sdf_condition(arc.classes[k].when));
  }
  CHECK(b1[1]->attribute("when")->values[0] == "A1&!A2");
  CHECK(b1[1]->attribute("sdf_cond")->values[0] == "A1 == 1'b1 && A2 == 1'b0");

  std::puts("writer: default B1 entries are the largest delay and the largest transition over the classes");
  const auto* cell_fall = b1[0]->child("cell_fall", "del_1_9_7");
  const auto* fall_transition = b1[0]->child("fall_transition", "del_1_9_7");
  REQUIRE(cell_fall);
  REQUIRE(fall_transition);
  std::set<std::size_t> winners, widest_winners;
  for (std::size_t i = 0; i < 9; ++i)
    for (std::size_t j = 0; j < 7; ++j) {
      std::size_t slowest = 0, widest = 0;
      for (std::size_t k = 1; k < arc.classes.size(); ++k) {
        if (arc.classes[k].tables.at("cell_fall").values[i][j] > arc.classes[slowest].tables.at("cell_fall").values[i][j])
          slowest = k;
        if (arc.classes[k].tables.at("fall_transition").values[i][j] >
            arc.classes[widest].tables.at("fall_transition").values[i][j])
          widest = k;
      }
      winners.insert(slowest);
      widest_winners.insert(widest);
      CHECK(entry(*cell_fall, i, j) == Approx(arc.classes[slowest].tables.at("cell_fall").values[i][j]).epsilon(1e-9));
      CHECK(entry(*fall_transition, i, j) ==
            Approx(arc.classes[widest].tables.at("fall_transition").values[i][j]).epsilon(1e-9));
    }
  // the test input is built so that two classes each win somewhere
  CHECK(winners.size() >= 2);
  CHECK(widest_winners.size() >= 2);

  std::puts("writer: output power per related pin, without when");
  auto powers = y->children("internal_power");
  REQUIRE(powers.size() == 3);
  CHECK(powers[2]->attribute("related_pin")->values[0] == "B1");
  CHECK_FALSE(powers[2]->attribute("when"));
  const auto* fall_power = powers[2]->child("fall_power", "power_outputs_9_7");
  REQUIRE(fall_power);
  for (std::size_t i : {0u, 8u})
    for (std::size_t j : {0u, 6u}) {
      std::size_t slowest = 0;
      for (std::size_t k = 1; k < arc.classes.size(); ++k)
        if (arc.classes[k].tables.at("cell_fall").values[i][j] > arc.classes[slowest].tables.at("cell_fall").values[i][j])
          slowest = k;
      CHECK(entry(*fall_power, i, j) == Approx(arc.classes[slowest].tables.at("fall_power").values[i][j]).epsilon(1e-9));
    }
}

TEST_CASE("a related pin with two arcs on different grids gets one internal_power per arc", "[writer]") {
  // B1 as a second arc of the other sense in other states, one slew line moved so the grids differ
  auto m = oai21_a();
  nesa::ArcMeasurement second = m.arcs.at(2);
  REQUIRE(second.related_pin == "B1");
  second.timing_sense = "positive_unate";
  for (auto& when_class : second.classes) {
    when_class.when = "!(" + when_class.when + ")";
    for (auto& [name, table] : when_class.tables)
      if (!table.index_1.empty()) table.index_1.back() *= 1.1;
  }
  m.arcs.push_back(second);

  std::puts("writer: two B1 arcs on different grids, one internal_power each with the arc's states as when");
  auto library = round_trip(m);
  const auto* y = library.child("cell", "oai21_a")->child("pin", "Y");
  REQUIRE(y);
  std::vector<const nesa::LibertyGroup*> b1;
  for (const auto* power : y->children("internal_power"))
    if (power->attribute("related_pin")->values[0] == "B1") b1.push_back(power);
  REQUIRE(b1.size() == 2);
  std::string first_when = "(" + m.arcs[2].classes[0].when + ")";
  REQUIRE(b1[0]->attribute("when"));
  CHECK(b1[0]->attribute("when")->values[0].rfind(first_when, 0) == 0);
  CHECK(b1[1]->attribute("when")->values[0].rfind("(" + second.classes[0].when + ")", 0) == 0);
  CHECK(b1[0]->child("fall_power", "power_outputs_9_7"));

  std::puts("writer: a single arc per related pin keeps one internal_power without when");
  for (const auto* power : y->children("internal_power"))
    if (power->attribute("related_pin")->values[0] != "B1") CHECK_FALSE(power->attribute("when"));
}

TEST_CASE("pins, leakage and limits of the cell", "[writer]") {
  auto m = oai21_a();
  auto library = round_trip(m);
  const auto* cell = library.child("cell", "oai21_a");

  std::puts("writer: area, leakage per state and its mean");
  CHECK(cell->attribute("area")->values[0] == "5.0048");
  auto leakage = cell->children("leakage_power");
  REQUIRE(leakage.size() == m.leakage.size());
  double sum = 0;
  for (std::size_t k = 0; k < leakage.size(); ++k) {
    CHECK(leakage[k]->attribute("when")->values[0] == m.leakage[k].when);
    CHECK(std::stod(leakage[k]->attribute("value")->values[0]) == Approx(m.leakage[k].value_nw));
    sum += m.leakage[k].value_nw;
  }
  CHECK(std::stod(cell->attribute("cell_leakage_power")->values[0]) == Approx(sum / 8));

  std::puts("writer: pg pins, input capacitance and max_transition");
  CHECK(cell->child("pg_pin", "VPWR")->attribute("pg_type")->values[0] == "primary_power");
  CHECK(cell->child("pg_pin", "VGND")->attribute("related_bias_pin")->values[0] == "VNB");
  const auto* a2 = cell->child("pin", "A2");
  CHECK(std::stod(a2->attribute("capacitance")->values[0]) == Approx(0.00262));
  CHECK(std::stod(a2->attribute("fall_capacitance")->values[0]) == Approx(0.00236));
  CHECK(std::stod(a2->attribute("max_transition")->values[0]) == Approx(1.5));
  CHECK(a2->children("internal_power").size() == 1);

  std::puts("writer: output function, max_capacitance, no capacitance on a driven output");
  const auto* y = cell->child("pin", "Y");
  CHECK(y->attribute("function")->values[0] == "(!A1&!A2) | (!B1)");
  CHECK(std::stod(y->attribute("max_capacitance")->values[0]) == Approx(0.0805764));
  CHECK_FALSE(y->attribute("capacitance"));
  CHECK_FALSE(y->attribute("three_state"));

  std::puts("writer: pins in the measurement's order");
  std::vector<std::string> order;
  for (const auto* pin : cell->children("pin")) order.push_back(pin->args[0]);
  CHECK(order == std::vector<std::string>{"A1", "A2", "B1", "Y"});
}

TEST_CASE("a three-state cell: scalar disable transitions and Z capacitance", "[writer]") {
  std::puts("writer: hand-built three-state cell");
  nesa::Table delay{{0.01, 0.5, 1.5}, {0.0005, 0.005}, {{0.05, 0.08}, {0.09, 0.12}, {0.2, 0.26}}};
  nesa::Table slew{{0.01, 0.5, 1.5}, {0.0005, 0.005}, {{0.03, 0.07}, {0.05, 0.09}, {0.08, 0.13}}};
  nesa::Table zeros{{0.01, 0.5, 1.5}, {0.0005, 0.005}, {{0, 0}, {0, 0}, {0, 0}}};

  nesa::CellMeasurement m;
  m.cell = "einv_test";
  m.corner = "tt";
  m.pins = {{"A", "input", "", "", 0.002, 0.0021, {}},
            {"EN", "input", "", "", 0.003, 0.0028, {}},
            {"Z", "output", "!A", "!EN", 0.0011, 0.0012, {}}};
  m.leakage = {{"!A&!EN", 0.1}, {"A&!EN", 0.2}, {"!A&EN", 0.3}, {"A&EN", 0.4}};
  nesa::ClassMeasurement both{"", {}, "", {{"cell_rise", delay}, {"rise_transition", slew}, {"cell_fall", delay},
                                            {"fall_transition", slew}}};
  m.arcs.push_back({"Z", "A", "combinational", "negative_unate", {}, {both}});
  m.arcs.push_back({"Z", "EN", "three_state_enable", "positive_unate", {}, {both}});
  nesa::ClassMeasurement disable{"", {}, "", {{"cell_rise", delay}, {"cell_fall", delay}, {"rise_transition", zeros}}};
  m.arcs.push_back({"Z", "EN", "three_state_disable", "negative_unate", {}, {disable}});

  auto library = round_trip(m, 3.75);
  const auto* z = library.child("cell", "einv_test")->child("pin", "Z");
  REQUIRE(z);
  CHECK(z->attribute("three_state")->values[0] == "!EN");
  CHECK(std::stod(z->attribute("capacitance")->values[0]) == Approx(0.0012));

  auto groups = timings(*z, "EN");
  REQUIRE(groups.size() == 2);
  const auto* off = groups[1];
  CHECK(off->attribute("timing_type")->values[0] == "three_state_disable");
  REQUIRE(off->child("rise_transition", "scalar"));
  REQUIRE(off->child("fall_transition", "scalar"));
  CHECK(off->child("fall_transition", "scalar")->attribute("values")->values == std::vector<std::string>{"0"});
  CHECK(off->child("cell_rise", "del_1_3_2"));

  std::puts("writer: a disable transition that is not 0 fails");
  auto bad = m;
  bad.arcs[2].classes[0].tables["rise_transition"] = slew;
  CHECK_THROWS_WITH(round_trip(bad), ContainsSubstring("must be 0"));

  std::puts("writer: a three-state output without capacitance fails");
  bad = m;
  bad.pins[2].fall_capacitance = 0;
  CHECK_THROWS(round_trip(bad));
}

TEST_CASE("broken measurements fail loudly", "[writer]") {
  auto m = oai21_a();

  std::puts("writer: missing or zero area");
  CHECK_THROWS(round_trip(m, 0.0));
  CHECK_THROWS(round_trip(m, std::nan("")));

  std::puts("writer: ragged table in memory and in a file");
  auto ragged = m;
  ragged.arcs[2].classes[1].tables["cell_rise"].values[4].pop_back();
  CHECK_THROWS_WITH(round_trip(ragged), ContainsSubstring("row 4"));
  CHECK_THROWS(nesa::read_measurement(root + "/tests/cases/meas_ragged/tt/oai21_a.json"));

  std::puts("writer: a class on another grid than its arc's first class");
  auto regrid = m;
  regrid.arcs[2].classes[2].tables["cell_fall"].index_2[6] = 0.09;
  CHECK_THROWS_WITH(round_trip(regrid), ContainsSubstring("grid"));

  std::puts("writer: a delay without its transition, an unknown table, an input-less when");
  auto lone = m;
  lone.arcs[0].classes[0].tables.erase("rise_transition");
  CHECK_THROWS(round_trip(lone));
  auto unknown = m;
  unknown.arcs[0].classes[0].tables["cell_rize"] = m.arcs[0].classes[0].tables.at("cell_rise");
  CHECK_THROWS_WITH(round_trip(unknown), ContainsSubstring("cell_rize"));
  auto stranger = m;
  stranger.arcs[2].classes[0].when = "A1&!C9";
  CHECK_THROWS_WITH(round_trip(stranger), ContainsSubstring("C9"));

  std::puts("writer: a related pin that is no input, a wrong timing type, no leakage");
  auto related = m;
  related.arcs[0].related_pin = "Y";
  CHECK_THROWS(round_trip(related));
  auto type = m;
  type.arcs[0].timing_type = "combinatorial";
  CHECK_THROWS(round_trip(type));
  auto dry = m;
  dry.leakage.clear();
  CHECK_THROWS(round_trip(dry));
  auto arcless = m;
  arcless.arcs.clear();
  CHECK_THROWS_WITH(round_trip(arcless), ContainsSubstring("without a timing arc"));
}

TEST_CASE("SDF conditions from Liberty expressions", "[writer]") {
  std::puts("writer: sdf_cond forms");
  CHECK(nesa::sdf_condition("A1&!A2") == "A1 == 1'b1 && A2 == 1'b0");
  CHECK(nesa::sdf_condition("!A2") == "A2 == 1'b0");
  CHECK(nesa::sdf_condition("(A1&!A2) | (!A1&A2)") == "(A1 == 1'b1 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1)");
  CHECK(nesa::sdf_condition("A' B") == "A == 1'b0 && B == 1'b1");
  CHECK(nesa::sdf_condition("A*B+C") == "(A == 1'b1 && B == 1'b1) || C == 1'b1");
  CHECK(nesa::sdf_condition("!(A|B)") == "!(A == 1'b1 || B == 1'b1)");
  CHECK(nesa::sdf_condition("A^B&C") == "((A == 1'b1) ^ (B == 1'b1)) && C == 1'b1");
  CHECK(nesa::expression_names("(!A1&!A2) | (!B1)") == std::vector<std::string>{"A1", "A2", "B1"});

  std::puts("writer: garbled expressions fail");
  CHECK_THROWS(nesa::sdf_condition(""));
  CHECK_THROWS(nesa::sdf_condition("A1&"));
  CHECK_THROWS(nesa::sdf_condition("(A1|A2"));
  CHECK_THROWS(nesa::sdf_condition("A1 # A2"));
}

TEST_CASE("written library reads back whole", "[writer]") {
  std::puts("writer: file written through a rename reads back");
  auto corner = nesa::corner_by_name("tt");
  auto library = nesa::cell_library(nesa::kit_header(corner), oai21_a(), 5.0048);
  std::string text = nesa::format_liberty(library, nesa::header_comment("nesa lib --corner tt --out x", {"note"}, library));
  CHECK(text.rfind("/*\n * Generated by nesa.", 0) == 0);
  CHECK(text.find("Command: nesa lib --corner tt --out x") != std::string::npos);
  CHECK(text.find(corner.kit_liberty) == std::string::npos);
  CHECK(text.find("Delay: from the input crossing 50 % of VDD to the output crossing 50 %.") != std::string::npos);
  CHECK(text.find("20 % to 80 % time divided by slew_derate_from_library (1)") != std::string::npos);
  CHECK(text.find("Internal power: charge drawn from VPWR and VPB over the edge") != std::string::npos);

  auto path = (std::filesystem::temp_directory_path() / "nesa_writer_test" / "oai21_a.lib").string();
  nesa::write_text_file(path, text);
  auto back = nesa::read_liberty(path);
  CHECK(nesa::same_content(back, nesa::parse_liberty(text, "text")));
  CHECK(back.child("cell", "oai21_a"));
  std::filesystem::remove_all(std::filesystem::path(path).parent_path());
}
