// Size bins of the sky130 device models
#include "netlist/model_bins.h"

#include <cmath>
#include <fstream>
#include <map>
#include <memory>
#include <mutex>

#include "char/corner.h"
#include "netlist/netlist.h"
#include "netlist/spice_text.h"

namespace nesa {

namespace {

struct ModelFile {
  std::map<std::string, std::string> family_model;   // subckt -> model of its first M card, lower case
  std::map<std::string, std::vector<SizeBin>> bins;  // base model -> its binned cards
};

enum class CardKind { Other, Mos, Model };

void add_model_card(ModelFile& file, const std::string& text, const std::string& path, int line) {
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
  if (found == 4) file.bins[base].push_back(bin);
}

ModelFile read_model_file(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw NetlistError("cannot read the model file " + path);

  ModelFile file;
  std::string subckt;
  CardKind kind = CardKind::Other;
  std::string card;
  int card_line = 0;

  auto finish = [&] {
    if (kind == CardKind::Mos && !subckt.empty()) {
      std::vector<std::string> tokens = split_tokens(card);
      if (tokens.size() >= 6) file.family_model.emplace(subckt, to_lower(tokens[5]));
    }
    if (kind == CardKind::Model) add_model_card(file, card, path, card_line);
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
    } else if (keyword[0] == 'm') {
      kind = CardKind::Mos;
      card = text;
      card_line = line_number;
    }
  }
  finish();
  return file;
}

bool in_range(double value, double low, double high) {
  // the simulator's own bin rule, bounds included within 1 nm
  const double slack = 1e-9;
  return std::fabs(value - low) < slack || std::fabs(value - high) < slack || (low < value && value < high);
}

}  // namespace

std::string model_bin_file() { return kit_root() + "/libs.tech/combined/continuous/models_fet.spice"; }

const ModelFamily& model_family(const std::string& name) {
  static std::mutex lock;
  static std::map<std::string, ModelFamily> families;
  static std::unique_ptr<ModelFile> file;
  static std::string path;

  std::lock_guard<std::mutex> guard(lock);
  std::string key = to_lower(name);
  auto known = families.find(key);
  if (known != families.end()) return known->second;

  // read the kit's model file on first use
  if (!file) {
    try {
      path = model_bin_file();
    } catch (const std::exception& error) {
      throw NetlistError(std::string("cannot find the device models: ") + error.what());
    }
    file = std::make_unique<ModelFile>(read_model_file(path));
  }

  auto model = file->family_model.find(key);
  if (model == file->family_model.end())
    throw NetlistError("device model " + name + " is not defined in " + path);
  auto bins = file->bins.find(model->second);
  if (bins == file->bins.end() || bins->second.empty())
    throw NetlistError("device model " + name + " (" + model->second + ") has no size bins in " + path);

  ModelFamily family{name, model->second, bins->second};
  return families.emplace(key, family).first->second;
}

bool fits_bin(const SizeBin& bin, double w_um, double l_um) {
  return in_range(l_um * 1e-6, bin.l_min, bin.l_max) && in_range(w_um * 1e-6, bin.w_min, bin.w_max);
}

}  // namespace nesa
