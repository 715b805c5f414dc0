#include <csignal>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>

#include <catch2/catch_test_macros.hpp>
#include <fmt/format.h>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <sys/wait.h>
#include <unistd.h>

#include "char/measure.h"
#include "oai21_setup.h"
#include "spice/cache.h"

namespace fs = std::filesystem;

namespace {

}  // namespace

TEST_CASE("a netlist with one W changed misses the cache, an identical copy hits", "[cache]") {
  std::puts("cache: oai21_b copies in a temporary folder (R4)");
  fs::path folder = oai21::fresh_folder("cache_copy");
  std::string original = oai21::read_text(NESA_TEST_ROOT "/cells/oai21_b.spice");
  REQUIRE(original.find("XN3 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65") != std::string::npos);
  std::string widened = std::regex_replace(original, std::regex("(XN3 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=)0\\.65"), "${1}0.75");
  REQUIRE(widened != original);
  std::ofstream(folder / "same.spice") << original;
  std::ofstream(folder / "wide.spice") << widened;

  nesa::Cache cache((folder / "cache").string());
  auto base = oai21::setup("oai21_b", NESA_TEST_ROOT "/cells/oai21_b.spice");
  auto same = oai21::setup("oai21_b", (folder / "same.spice").string());
  auto wide = oai21::setup("oai21_b", (folder / "wide.spice").string());
  nesa::Runner base_runner(base, nesa::DeckKind::Arc, cache, (folder / "run").string());
  nesa::Runner same_runner(same, nesa::DeckKind::Arc, cache, (folder / "run").string());
  nesa::Runner wide_runner(wide, nesa::DeckKind::Arc, cache, (folder / "run").string());

  auto spec = oai21::b1_toggle(0b001, 2, 0.001);
  nesa::ToggleResult stored;
  stored.edges[0].delay_ns = 0.123;
  cache.store(base_runner.toggle_key(spec), stored);

  auto hit = cache.find(same_runner.toggle_key(spec));
  REQUIRE(hit);
  CHECK(hit->get<nesa::ToggleResult>().edges[0].delay_ns == 0.123);
  CHECK_FALSE(cache.find(wide_runner.toggle_key(spec)));

  // any run parameter, and another deck kind, change the key
  auto other = spec;
  other.load_pf = 0.0063474;
  CHECK(base_runner.toggle_key(other) != base_runner.toggle_key(spec));
  nesa::Runner capacitance(base, nesa::DeckKind::Capacitance, cache, (folder / "run").string());
  CHECK(capacitance.toggle_key(spec) != base_runner.toggle_key(spec));
  CHECK(base_runner.leakage_key(1) != base_runner.leakage_key(2));

  // a changed corner temperature changes the key
  auto hot = base;
  hot.corner.temp = 26;
  nesa::Runner hot_runner(hot, nesa::DeckKind::Arc, cache, (folder / "run").string());
  CHECK(hot_runner.toggle_key(spec) != base_runner.toggle_key(spec));
  fs::remove_all(folder);
}

TEST_CASE("model include closure follows nested includes and fails on a missing one", "[cache]") {
  std::puts("cache: include closure and file digests");
  fs::path folder = oai21::fresh_folder("cache_include");
  fs::create_directories(folder / "sub");
  std::ofstream(folder / "top.spice") << "* top\n.include \"sub/inner.spice\"\n.lib lib.spice tt\n";
  std::ofstream(folder / "sub" / "inner.spice") << "* inner\n.inc ../leaf.spice\n";
  std::ofstream(folder / "leaf.spice") << "* leaf\n";
  std::ofstream(folder / "lib.spice") << "* lib\n.lib tt\n.endl\n";
  auto files = nesa::include_closure((folder / "top.spice").string());
  CHECK(files.size() == 4);
  CHECK(files.front() == fs::weakly_canonical(folder / "top.spice").string());

  std::ofstream(folder / "broken.spice") << ".include nothere.spice\n";
  CHECK_THROWS_WITH(nesa::include_closure((folder / "broken.spice").string()), Catch::Matchers::ContainsSubstring("nothere.spice"));
  CHECK_THROWS(nesa::file_digest((folder / "missing.spice").string()));
  CHECK(nesa::sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  CHECK(nesa::KeyBuilder().add("a", "bc").digest() != nesa::KeyBuilder().add("ab", "c").digest());
  CHECK(nesa::ngspice_build_id().size() == 64);
  fs::remove_all(folder);
}

TEST_CASE("a partial temporary file is never read as an entry", "[cache]") {
  std::puts("cache: temporary files, garbled entries, a writer killed mid-run");
  fs::path folder = oai21::fresh_folder("cache_partial");
  nesa::Cache cache(folder.string());
  std::string key = nesa::sha256_hex("some run");
  fs::path entry = cache.entry_path(key);
  fs::create_directories(entry.parent_path());
  std::ofstream(entry.string() + ".tmp4242") << "{\"key\": \"" << key << "\", \"res";
  CHECK_FALSE(cache.find(key));

  // a garbled entry under the final name fails loudly instead of being taken as a result
  std::ofstream(entry) << "{\"key\": \"" << key << "\", \"res";
  CHECK_THROWS_WITH(cache.find(key), Catch::Matchers::ContainsSubstring("not JSON"));
  std::ofstream(entry) << nlohmann::json{{"key", "other"}, {"result", 1}}.dump();
  CHECK_THROWS(cache.find(key));
  fs::remove(entry);
  cache.store(key, nlohmann::json{{"delay", 1.5}});
  CHECK(cache.find(key)->at("delay") == 1.5);

  // a writer killed while it stores many large entries leaves only whole entries behind; it is killed
  // once it has stored three, by count rather than after a time, so a busy machine cannot starve it
  int stored[2];
  REQUIRE(::pipe(stored) == 0);
  pid_t child = ::fork();
  REQUIRE(child >= 0);
  if (child == 0) {
    ::close(stored[0]);
    nesa::Cache writer(folder.string());
    std::vector<double> bulk(200000, 1.0);
    for (int i = 0; i < 100000; ++i) {
      writer.store(nesa::sha256_hex(std::to_string(i)), bulk);
      if (i == 2 && ::write(stored[1], "3", 1) != 1) ::_exit(1);
    }
    ::_exit(0);
  }
  ::close(stored[1]);
  char mark = 0;
  REQUIRE(::read(stored[0], &mark, 1) == 1);
  ::close(stored[0]);
  ::kill(child, SIGKILL);
  int status = 0;
  ::waitpid(child, &status, 0);
  CHECK(WIFSIGNALED(status));
  int whole = 0, temporary = 0;
  for (const auto& file : fs::recursive_directory_iterator(folder)) {
    if (!file.is_regular_file()) continue;
    if (file.path().extension() == ".json") {
      std::ifstream in(file.path());
      CHECK_NOTHROW(nlohmann::json::parse(in));
      ++whole;
    } else {
      ++temporary;
    }
  }
  std::printf("cache: %d whole entries and %d temporary files after the kill\n", whole, temporary);
  CHECK(whole > 1);
  fs::remove_all(folder);
}
