#include <catch2/catch_test_macros.hpp>

#include "pdk/corner.h"

TEST_CASE("tt corner resolves its kit files", "[corner]") {
  auto corner = nesa::corner_by_name("tt");
  CHECK(corner.vdd == 1.8);
  CHECK_FALSE(nesa::model_lines(corner).empty());
  CHECK_THROWS(nesa::corner_by_name("nokit"));
}
