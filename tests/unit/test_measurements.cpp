#include <cstdio>
#include <filesystem>

#include <catch2/catch_test_macros.hpp>

#include "char/measurements.h"

TEST_CASE("measurements survive a JSON round trip", "[measurements]") {
  std::puts("measurements: round trip through a file");
  nesa::CellMeasurement m;
  m.cell = "oai21_a";
  m.corner = "tt";
  m.netlist = "cells/oai21_a.spice";
  m.definitions_version = 1;
  m.pins.push_back({"A1", "input", "", "", 0.0021, 0.0020, {}});
  m.leakage.push_back({"!A1&!A2&!B1", 0.05});
  nesa::ArcMeasurement arc{"Y", "B1", "combinational", "negative_unate", {}, {}};
  nesa::ClassMeasurement cls{"A1&!A2", {"A1&!A2"}, "A1&!A2", {}};
  cls.tables["cell_fall"] = nesa::Table{{0.01, 0.1}, {0.0005, 0.001}, {{1, 2}, {3, 4}}};
  arc.classes.push_back(cls);
  m.arcs.push_back(arc);

  auto path = (std::filesystem::temp_directory_path() / "nesa_meas_roundtrip.json").string();
  nesa::write_measurement(path, m);
  auto back = nesa::read_measurement(path);
  CHECK(back.cell == "oai21_a");
  CHECK(back.arcs.at(0).classes.at(0).tables.at("cell_fall").values.at(1).at(0) == 3);
  CHECK(back.leakage.at(0).value_nw == 0.05);
  std::filesystem::remove(path);
}

TEST_CASE("a table whose rows do not fit its index fails", "[measurements]") {
  std::puts("measurements: ragged table is refused");
  auto bad = nlohmann::json::parse(R"({"index_1":[0.01,0.1],"index_2":[1,2],"values":[[1,2],[3]]})");
  CHECK_THROWS(bad.get<nesa::Table>());
  CHECK_THROWS(nesa::read_measurement("/nonexistent/nesa.json"));
}
