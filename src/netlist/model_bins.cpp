// Size bins of the sky130 device models
#include "netlist/model_bins.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <mutex>
#include <set>

#include "pdk/corner.h"
#include "netlist/netlist.h"
#include "netlist/spice_text.h"

namespace nesa {

namespace {

struct Family {
  std::string model;  // model of the first M card of its .subckt, lower case
  std::string file;
};

struct ModelFiles {
  std::vector<std::string> pending;                  // files still to read, the next one last
  std::set<std::string> read;
  std::map<std::string, Family> families;            // .subckt name -> its model
  std::map<std::string, std::vector<SizeBin>> bins;  // base model -> its binned cards
};

enum class CardKind { Other, Mos, Model };

void add_model_card(ModelFiles& files, const std::string& text, const std::string& path, int line) {
  std::vector<std::string> tokens = split_tokens(text);
  if (tokens.size() < 2) return;

  // split nshort_model.40 into base and bin number
  std::string name = to_lower(tokens[1]);
  std::size_t dot = name.rfind('.');
  if (dot == std::string::npos) return;
  std::string base = name.substr(0, dot);

  SizeBin bin;
  bin.model = name;
  int found = 0;
  for (const std::string& token : tokens) {
    std::size_t equals = token.find('=');
    if (equals == std::string::npos) continue;
    std::string key = to_lower(token.substr(0, equals));
    double* target = key == "lmin" ? &bin.l_min
                     : key == "lmax" ? &bin.l_max
                     : key == "wmin" ? &bin.w_min
                     : key == "wmax" ? &bin.w_max
                                     : nullptr;
    if (!target) continue;
    try {
      *target = parse_spice_number(token.substr(equals + 1));
    } catch (const NetlistError& error) {
      throw NetlistError(path + ":" + std::to_string(line) + ": " + key + " of " + name + ": " + error.what());
    }
    ++found;
  }

  // cards without all four bounds are not binned, as in the simulator
  if (found == 4) files.bins[base].push_back(bin);
}

// Read one model file into files; its .include lines are returned, resolved against its folder
std::vector<std::string> read_model_file(const std::string& path, ModelFiles& files) {
  std::ifstream in(path);
  if (!in) throw NetlistError("cannot read the model file " + path);

  std::vector<std::string> includes;
  std::string subckt;
  CardKind kind = CardKind::Other;
  std::string card;
  int card_line = 0;

  auto finish = [&] {
    if (kind == CardKind::Mos && !subckt.empty()) {
      std::vector<std::string> tokens = split_tokens(card);
      if (tokens.size() >= 6) files.families.emplace(subckt, Family{to_lower(tokens[5]), path});
    }
    if (kind == CardKind::Model) add_model_card(files, card, path, card_line);
    kind = CardKind::Other;
    card.clear();
  };

  std::string line;
  int line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    std::string text = strip_line_comment(line);
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos || text[first] == '*') continue;

    // gather continuation lines of the cards read here
    if (text[first] == '+') {
      if (kind != CardKind::Other) card += " " + text.substr(first + 1);
      continue;
    }
    finish();

    std::vector<std::string> head = split_tokens(text);
    std::string keyword = to_lower(head[0]);
    if (keyword == ".subckt" && head.size() >= 2) {
      subckt = to_lower(head[1]);
    } else if (keyword == ".ends") {
      subckt.clear();
    } else if (keyword == ".model") {
      kind = CardKind::Model;
      card = text;
      card_line = line_number;
    } else if ((keyword == ".include" || keyword == ".inc") && head.size() >= 2) {
      std::string target = head[1];
      if (target.size() >= 2 && (target.front() == '"' || target.front() == '\''))
        target = target.substr(1, target.size() - 2);
      std::filesystem::path resolved = std::filesystem::path(path).parent_path() / target;
      includes.push_back(std::filesystem::path(target).is_absolute() ? target : resolved.lexically_normal().string());
    } else if (keyword[0] == 'm') {
      kind = CardKind::Mos;
      card = text;
      card_line = line_number;
    }
  }
  finish();
  return includes;
}

// The include lines of the tt section, as the decks load them
std::vector<std::string> section_files() {
  std::vector<std::string> files;
  try {
    for (const std::string& line : model_lines(corner_by_name("tt"))) {
      std::vector<std::string> tokens = split_tokens(line);
      if (tokens.size() >= 2 && to_lower(tokens[0]) == ".include") files.push_back(tokens[1]);
    }
  } catch (const std::exception& error) {
    throw NetlistError(std::string("cannot find the device models: ") + error.what());
  }
  if (files.empty()) throw NetlistError("cannot find the device models: the tt section of the kit includes no file");
  return files;
}

bool in_range(double value, double low, double high) {
  // the simulator's own bin rule, bounds included within 1 nm
  const double slack = 1e-9;
  return std::fabs(value - low) < slack || std::fabs(value - high) < slack || (low < value && value < high);
}

}  // namespace

const ModelFamily& model_family(const std::string& name) {
  static std::mutex lock;
  static std::map<std::string, ModelFamily> known;
  static std::unique_ptr<ModelFiles> files;

  std::lock_guard<std::mutex> guard(lock);
  std::string key = to_lower(name);
  auto found = known.find(key);
  if (found != known.end()) return found->second;

  // read the section's files in include order until one defines the family
  if (!files) {
    files = std::make_unique<ModelFiles>();
    std::vector<std::string> section = section_files();
    files->pending.assign(section.rbegin(), section.rend());
  }
  while (!files->families.count(key) && !files->pending.empty()) {
    std::string path = files->pending.back();
    if (files->read.count(path)) {
      files->pending.pop_back();
      continue;
    }

    // a file that cannot be read stays pending, so every later lookup fails on it too
    std::vector<std::string> includes = read_model_file(path, *files);
    files->pending.pop_back();
    files->read.insert(path);
    files->pending.insert(files->pending.end(), includes.rbegin(), includes.rend());
  }

  auto family = files->families.find(key);
  if (family == files->families.end())
    throw NetlistError("device model " + name + " is defined in none of the " + std::to_string(files->read.size()) +
                       " model files that the tt section of sky130.lib.spice includes");
  const Family& defined = family->second;
  auto bins = files->bins.find(defined.model);
  if (bins == files->bins.end() || bins->second.empty())
    throw NetlistError("device model " + name + " (" + defined.model + ") has no size bins in " + defined.file);

  ModelFamily result{name, defined.model, defined.file, bins->second};
  return known.emplace(key, result).first->second;
}

bool fits_bin(const SizeBin& bin, double w_um, double l_um) {
  return in_range(l_um * 1e-6, bin.l_min, bin.l_max) && in_range(w_um * 1e-6, bin.w_min, bin.w_max);
}

}  // namespace nesa
