// Cell area tests
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/area.h"
#include "pdk/corner.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string root = NESA_TEST_ROOT;
const std::string fixture = root + "/tests/fixtures/kit_cells.lef";
const std::string mux2i = "sky130_fd_sc_hd__mux2i_1";
const std::string o2bb2ai = "sky130_fd_sc_hd__o2bb2ai_1";

std::string fixture_text() {
  std::ifstream in(fixture);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// write the fixture with one text replaced
std::string variant(const std::filesystem::path& dir, const std::string& name, const std::string& from, const std::string& to) {
  std::string text = fixture_text();
  auto at = text.find(from);
  REQUIRE(at != std::string::npos);
  text.replace(at, from.size(), to);
  auto path = (dir / name).string();
  std::ofstream(path) << text;
  return path;
}

}  // namespace

TEST_CASE("own cell area from cells.toml", "[area][kit]") {
  auto corner = nesa::corner_by_name("tt");
  std::puts("area: own cell from cells.toml");
  CHECK(nesa::cell_area("oai21_a", root + "/cells/cells.toml", corner) == 5.0048);

  std::puts("area: an entry without area, an unknown cell and a missing file fail");
  CHECK_THROWS_WITH(nesa::cell_area("oai21_a", root + "/tests/cases/cells_no_area.toml", corner),
                    ContainsSubstring("no area"));
  CHECK_THROWS(nesa::cell_area("nokit", root + "/cells/cells.toml", corner));
  CHECK_THROWS(nesa::cell_area("oai21_a", root + "/tests/cases/absent.toml", corner));
}

TEST_CASE("kit cell area from the LEF macro SIZE", "[area][kit]") {
  // 3.68 x 2.72 = 10.0096 and 3.22 x 2.72 = 8.7584, multiplied by hand
  std::puts("area: SIZE products of the LEF excerpt");
  CHECK(nesa::lef_macro_area(fixture, mux2i) == Approx(10.0096).epsilon(1e-12));
  CHECK(nesa::lef_macro_area(fixture, o2bb2ai) == Approx(8.7584).epsilon(1e-12));

  std::puts("area: a kit cell through the corner's LEF");
  auto corner = nesa::corner_by_name("tt");
  auto excerpt = corner;
  excerpt.kit_lef = fixture;
  CHECK(nesa::cell_area(o2bb2ai, root + "/cells/cells.toml", excerpt) == Approx(8.7584).epsilon(1e-12));

  // 1.84 x 2.72 = 5.0048
  std::puts("area: o21ai_1 from the kit LEF");
  CHECK(nesa::cell_area("sky130_fd_sc_hd__o21ai_1", root + "/cells/cells.toml", corner) == Approx(5.0048).epsilon(1e-12));

  std::puts("area: a missing macro, file or LEF path fails");
  CHECK_THROWS_WITH(nesa::lef_macro_area(fixture, "sky130_fd_sc_hd__nokit_1"),
                    ContainsSubstring("kit_cells.lef:222: no MACRO sky130_fd_sc_hd__nokit_1"));
  CHECK_THROWS_WITH(nesa::cell_area("sky130_fd_sc_hd__a222oi_1", root + "/cells/cells.toml", excerpt),
                    ContainsSubstring("no MACRO sky130_fd_sc_hd__a222oi_1"));
  CHECK_THROWS_WITH(nesa::lef_macro_area(root + "/tests/fixtures/absent.lef", mux2i), ContainsSubstring("absent.lef"));
  auto nameless = corner;
  nameless.kit_lef.clear();
  CHECK_THROWS_WITH(nesa::cell_area(mux2i, root + "/cells/cells.toml", nameless), ContainsSubstring("no kit LEF"));
}

TEST_CASE("garbled and missing LEF SIZE", "[area]") {
  auto dir = std::filesystem::temp_directory_path() / "nesa_area_test";
  std::filesystem::create_directories(dir);
  const std::string size = "SIZE 3.680 BY 2.720 ;";

  std::puts("area: garbled SIZE lines fail at their line");
  for (const auto& [name, garbled] : {std::pair<std::string, std::string>{"letter.lef", "SIZE 3.680 BY 2.72O ;"},
                                      {"no_by.lef", "SIZE 3.680 2.720 ;"},
                                      {"no_semicolon.lef", "SIZE 3.680 BY 2.720"},
                                      {"comma.lef", "SIZE 3,680 BY 2.720 ;"},
                                      {"negative.lef", "SIZE 3.680 BY -2.720 ;"},
                                      {"zero.lef", "SIZE 0 BY 2.720 ;"},
                                      {"nan.lef", "SIZE nan BY 2.720 ;"}}) {
    INFO(garbled);
    CHECK_THROWS_WITH(nesa::lef_macro_area(variant(dir, name, size, garbled), mux2i), ContainsSubstring(name + ":6: SIZE"));
  }

  std::puts("area: just inside the limit, a small positive width");
  CHECK(nesa::lef_macro_area(variant(dir, "small.lef", size, "SIZE 0.005 BY 2.720 ;"), mux2i) == Approx(0.0136).epsilon(1e-12));

  std::puts("area: a macro without SIZE, with two, or without END fails");
  CHECK_THROWS_WITH(nesa::lef_macro_area(variant(dir, "sizeless.lef", size, ""), mux2i),
                    ContainsSubstring("sizeless.lef:110: MACRO " + mux2i + " ends without SIZE"));
  CHECK_THROWS_WITH(nesa::lef_macro_area(variant(dir, "twice.lef", size, size + "\n  " + size), mux2i),
                    ContainsSubstring("twice.lef:7: second SIZE"));
  CHECK_THROWS_WITH(nesa::lef_macro_area(variant(dir, "endless.lef", "END " + mux2i, ""), mux2i),
                    ContainsSubstring("endless.lef:111: MACRO " + mux2i + " has no END"));
  CHECK_THROWS_WITH(nesa::lef_macro_area(variant(dir, "tailless.lef", "END " + o2bb2ai, ""), o2bb2ai),
                    ContainsSubstring("tailless.lef:222: MACRO " + o2bb2ai + " has no END"));

  std::puts("area: the other macro of a garbled file still reads");
  CHECK(nesa::lef_macro_area(variant(dir, "other.lef", size, "SIZE 3.680 2.720 ;"), o2bb2ai) == Approx(8.7584).epsilon(1e-12));
  std::filesystem::remove_all(dir);
}
