#include <cstdio>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "pdk/corner.h"
#include "char/measurements.h"
#include "liberty/header.h"
#include "liberty/merge.h"
#include "liberty/writer.h"

using Catch::Matchers::ContainsSubstring;

namespace {

const std::string root = NESA_TEST_ROOT;

// oai21_a as measured, and a renamed copy on the kit's 7-point slew grid
nesa::CellMeasurement measurement(const std::string& cell, bool seven_slews) {
  auto m = nesa::read_measurement(root + "/tests/cases/meas/tt/oai21_a.json");
  m.cell = cell;
  if (!seven_slews) return m;

  // drop the slews at 0.9338 and 1.2169 ns from every table
  auto trim = [](nesa::Table& table) {
    for (std::size_t row : {7u, 6u}) {
      table.index_1.erase(table.index_1.begin() + static_cast<long>(row));
      table.values.erase(table.values.begin() + static_cast<long>(row));
    }
  };
  for (auto& arc : m.arcs)
    for (auto& when_class : arc.classes)
      for (auto& [name, table] : when_class.tables) trim(table);
  for (auto& pin : m.pins)
    for (auto& [name, table] : pin.power) trim(table);
  return m;
}

nesa::LibraryFile written(const nesa::CellMeasurement& m, const std::string& origin) {
  auto corner = nesa::corner_by_name("tt");
  auto library = nesa::cell_library(nesa::kit_header(corner), m, 5.0048);
  std::string text = nesa::format_liberty(library, nesa::header_comment("nesa lib --corner tt --out test", {}, library));
  return {origin, nesa::parse_liberty(text, origin)};
}

std::vector<std::string> names_of(const nesa::LibertyGroup& library, const std::string& type) {
  std::vector<std::string> names;
  for (const auto* group : library.children(type)) names.push_back(group->args.at(0));
  return names;
}

}  // namespace

TEST_CASE("merge: header once, templates unioned, cells sorted", "[merge]") {
  std::puts("merge: two cells given in reverse name order");
  auto b = written(measurement("oai21_b", true), "oai21_b.lib");
  auto a = written(measurement("oai21_a", false), "oai21_a.lib");
  auto merged = nesa::merge_libraries({b, a}, "nesa__tt");

  CHECK(merged.args.at(0) == "nesa__tt");
  CHECK(names_of(merged, "cell") == std::vector<std::string>{"oai21_a", "oai21_b"});

  std::puts("merge: each header attribute once");
  for (const auto& name : nesa::header_attribute_names()) {
    std::size_t count = 0;
    for (const auto& attribute : merged.attributes) count += attribute.name == name;
    INFO(name);
    CHECK(count == 1);
  }
  CHECK(merged.attributes.size() == a.library.attributes.size());
  CHECK(merged.children("operating_conditions").size() == 1);

  std::puts("merge: templates of both shapes, each once");
  CHECK(names_of(merged, "lu_table_template") == std::vector<std::string>{"del_1_7_7", "del_1_9_7"});
  CHECK(names_of(merged, "power_lut_template") ==
        std::vector<std::string>{"power_inputs_7", "power_inputs_9", "power_outputs_7_7", "power_outputs_9_7"});

  std::puts("merge: the merged text reads back the same");
  std::string text = nesa::format_liberty(merged, nesa::header_comment("nesa merge --corner tt", {}, merged));
  CHECK(nesa::same_content(nesa::parse_liberty(text, "merged.lib"), merged));
  CHECK(text.find("cell (\"oai21_a\")") < text.find("cell (\"oai21_b\")"));
}

TEST_CASE("merge: a template clash fails", "[merge]") {
  std::puts("merge: del_1_9_7 with two contents");
  auto a = written(measurement("oai21_a", false), "oai21_a.lib");
  auto b = written(measurement("oai21_b", false), "oai21_b.lib");
  for (auto& group : b.library.groups)
    if (group.type == "lu_table_template" && group.args[0] == "del_1_9_7")
      for (auto& attribute : group.attributes)
        if (attribute.name == "index_1") attribute.values = {"1, 2, 3, 4, 5, 6, 7, 8, 10"};
  CHECK_THROWS_WITH(nesa::merge_libraries({a, b}, "nesa__tt"), ContainsSubstring("template del_1_9_7"));
  CHECK_THROWS_WITH(nesa::merge_libraries({b, a}, "nesa__tt"), ContainsSubstring("template del_1_9_7"));
}

TEST_CASE("merge: other headers, names and duplicates fail", "[merge]") {
  auto a = written(measurement("oai21_a", false), "oai21_a.lib");
  auto b = written(measurement("oai21_b", false), "oai21_b.lib");

  std::puts("merge: a header attribute that differs");
  auto changed = b;
  for (auto& attribute : changed.library.attributes)
    if (attribute.name == "slew_derate_from_library") attribute.values = {"0.5"};
  CHECK_THROWS_WITH(nesa::merge_libraries({a, changed}, "nesa__tt"), ContainsSubstring("slew_derate_from_library"));

  std::puts("merge: the same cell twice");
  CHECK_THROWS_WITH(nesa::merge_libraries({a, a}, "nesa__tt"), ContainsSubstring("cell oai21_a"));

  std::puts("merge: a library of another name, no files, a file without cells");
  CHECK_THROWS(nesa::merge_libraries({a, b}, "nesa__nokit"));
  CHECK_THROWS(nesa::merge_libraries({}, "nesa__tt"));
  auto empty = b;
  std::vector<nesa::LibertyGroup> kept;
  for (const auto& group : empty.library.groups)
    if (group.type != "cell") kept.push_back(group);
  empty.library.groups = kept;
  CHECK_THROWS_WITH(nesa::merge_libraries({a, empty}, "nesa__tt"), ContainsSubstring("no cell"));
}
