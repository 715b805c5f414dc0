// The command line and paths of a run
#include "char/invocation.h"

#include <filesystem>
#include <fstream>

namespace fs = std::filesystem;

namespace nesa {

std::string command_line() {
  std::ifstream in("/proc/self/cmdline", std::ios::binary);
  std::string text = "nesa";
  bool first = true;
  for (std::string word; std::getline(in, word, '\0');) {
    if (!first) text += " " + word;
    first = false;
  }
  return text;
}

std::string relative(const std::string& path) {
  fs::path given(path);
  if (given.is_relative()) return given.lexically_normal().generic_string();
  return given.lexically_relative(fs::current_path()).generic_string();
}

}  // namespace nesa
