// Plain ngspice decks of tests/cases for the session tests
#pragma once

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <fmt/format.h>

#include "oai21_setup.h"

namespace plain {

// A plain deck of tests/cases with the kit and project paths filled in, copied into folder
inline std::filesystem::path fill_deck(const std::string& name, const std::filesystem::path& folder) {
  const char* pdk = std::getenv("PDK_ROOT");
  REQUIRE(pdk);
  std::string text = oai21::read_text(NESA_TEST_ROOT "/tests/cases/" + name);
  REQUIRE_FALSE(text.empty());
  text = std::regex_replace(text, std::regex("@PDK_ROOT@"), pdk);
  text = std::regex_replace(text, std::regex("@PROJECT@"), NESA_TEST_ROOT);
  std::ofstream(folder / name) << text;
  return folder / name;
}

// .meas results of a batch run by name (a missing tool or a failed run fails the test)
inline std::map<std::string, double> run_deck(const std::filesystem::path& deck) {
  std::string command = fmt::format("ngspice -n -b '{}' 2>&1", deck.string());
  FILE* pipe = ::popen(command.c_str(), "r");
  REQUIRE(pipe);
  std::string output;
  char buffer[4096];
  while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
  int status = ::pclose(pipe);
  INFO(output);
  REQUIRE(status == 0);
  std::map<std::string, double> values;
  std::regex line(R"(^(\w+)\s+=\s+([-+0-9.eE]+))");
  std::istringstream lines(output);
  for (std::string text; std::getline(lines, text);) {
    std::smatch match;
    if (std::regex_search(text, match, line)) values[match[1]] = std::stod(match[2]);
  }
  return values;
}

}  // namespace plain
