#include "pdk/corner.h"

#include <cstdlib>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <stdexcept>

namespace nesa {

std::string kit_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  std::filesystem::path kit = std::filesystem::path(root) / "sky130A";
  if (!std::filesystem::is_directory(kit))
    throw std::runtime_error("no sky130A kit under PDK_ROOT (" + kit.string() + ")");
  return kit.string();
}

Corner corner_by_name(const std::string& name) {
  // ss and ff follow once their decks and limits are in place
  if (name == "tt") {
    Corner corner{"tt", "tt", 1.8, 25.0, "", ""};
    corner.kit_liberty = kit_root() + "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    corner.kit_lef = kit_root() + "/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
    return corner;
  }
  throw std::runtime_error("corner '" + name + "' is not characterised yet (known: tt)");
}

std::vector<std::string> model_lines(const Corner& corner) {
  std::string dir = kit_root() + "/libs.tech/combined/";
  std::ifstream in(dir + "sky130.lib.spice");
  if (!in) throw std::runtime_error("cannot read " + dir + "sky130.lib.spice");

  // copy the section's .param and .include lines
  std::vector<std::string> lines;
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::string lower = line;
    for (char& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (!inside) {
      inside = lower == ".lib " + corner.process;
      continue;
    }
    if (lower.rfind(".endl", 0) == 0) return lines;
    if (lower.rfind(".param", 0) == 0) lines.push_back(line);
    if (lower.rfind(".include", 0) == 0) {
      std::string file = line.substr(8);
      file.erase(0, file.find_first_not_of(" \t\"'"));
      file.erase(file.find_last_not_of(" \t\"'") + 1);
      lines.push_back(".include " + dir + file);
    }
  }
  throw std::runtime_error("no section '.lib " + corner.process + "' in " + dir + "sky130.lib.spice");
}

}  // namespace nesa
