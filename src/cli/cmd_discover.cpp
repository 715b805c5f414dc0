// nesa discover and nesa sensitise
#include <algorithm>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "arcs/arcs.h"
#include "arcs/stacks.h"
#include "cli/commands.h"
#include "logic/cell_logic.h"
#include "netlist/netlist.h"

namespace nesa::cli {

namespace {

struct CellOptions {
  std::string netlist;
  std::string cell;
  std::vector<std::string> power, ground;
  bool allow_weak = false;
};

struct Discovered {
  Subckt subckt;
  CellLogic logic;
  std::vector<Arc> arcs;
};

void add_cell_options(CLI::App* command, CellOptions& options) {
  command->add_option("netlist", options.netlist, "SPICE file with the cell's .subckt")->required();
  command->add_option("--cell", options.cell, "The .subckt to read when the file holds several");
  // one port per flag, so a following netlist path is not taken as a second port
  command->add_option("--power", options.power, "Power port (repeatable; replaces VPWR/VDD)")->allow_extra_args(false);
  command->add_option("--ground", options.ground, "Ground port (repeatable; replaces VGND/VSS)")->allow_extra_args(false);
  command->add_flag("--allow-weak", options.allow_weak, "Accept outputs and gate nets driven through pass devices");
}

Discovered discover(const CellOptions& options) {
  Discovered result;
  result.subckt = read_subckt(options.netlist, options.cell);
  DiscoverOptions discover_options{options.power, options.ground, options.allow_weak};
  result.logic = discover_logic(result.subckt, discover_options);
  result.arcs = find_arcs(result.subckt, result.logic);
  return result;
}

// Print rows with columns padded to their widest entry
void print_table(const std::vector<std::vector<std::string>>& rows, const std::string& indent = "") {
  std::vector<std::size_t> widths;
  for (const auto& row : rows)
    for (std::size_t c = 0; c < row.size(); ++c) {
      if (widths.size() <= c) widths.push_back(0);
      widths[c] = std::max(widths[c], row[c].size());
    }
  for (const auto& row : rows) {
    std::string line = indent;
    for (std::size_t c = 0; c < row.size(); ++c) line += c + 1 == row.size() ? row[c] : fmt::format("{:<{}}  ", row[c], widths[c]);
    while (!line.empty() && line.back() == ' ') line.pop_back();
    std::puts(line.c_str());
  }
}

std::string joined(const std::vector<std::string>& items, const std::string& separator = " ") {
  std::string text;
  for (const std::string& item : items) text += (text.empty() ? "" : separator) + item;
  return text;
}

std::string or_dash(const std::string& text) { return text.empty() ? "-" : text; }

int shortest(const std::vector<Stack>& stacks) { return stacks.empty() ? 0 : stacks.front().depth(); }

std::string depth_text(const std::vector<Stack>& stacks) {
  return stacks.empty() ? "-" : std::to_string(shortest(stacks));
}

void print_text(const CellOptions& options, const Discovered& found) {
  const CellLogic& logic = found.logic;
  auto supplies = [](const std::vector<std::string>& rails, const std::vector<std::string>& wells) {
    return joined(rails) + (wells.empty() ? "" : ", well " + joined(wells));
  };
  print_table({{"cell", logic.cell + " (" + options.netlist + ")"},
               {"inputs", joined(logic.inputs)},
               {"outputs", joined(logic.outputs)},
               {"power", supplies(logic.power, logic.power_wells)},
               {"ground", supplies(logic.ground, logic.ground_wells)}});

  std::puts("");
  std::vector<std::vector<std::string>> pins{{"output", "function", "three_state"}};
  for (const OutputLogic& out : logic.outs) pins.push_back({out.name, out.function, or_dash(out.three_state)});
  print_table(pins);

  for (const Arc& arc : found.arcs) {
    auto [least, greatest] = depth_range(arc);
    std::puts("");
    std::printf("arc %s <- %s  %s  %s  %zu state%s, %zu class%s, depth %d to %d\n", arc.output.c_str(),
                arc.related_pin.c_str(), liberty_name(arc.type), liberty_name(arc.sense), arc.states.size(),
                arc.states.size() == 1 ? "" : "s", arc.classes.size(), arc.classes.size() == 1 ? "" : "es", least,
                greatest);
    std::vector<std::vector<std::string>> rows{{"class", "when", "state", "rise", "fall"}};
    for (std::size_t c = 0; c < arc.classes.size(); ++c)
      for (int s : arc.classes[c].states) {
        const ArcState& state = arc.states[s];
        rows.push_back({std::to_string(c + 1), or_dash(arc.classes[c].when), or_dash(state.minterm),
                        depth_text(state.rise_stacks), depth_text(state.fall_stacks)});
      }
    print_table(rows, "  ");
  }
}

nlohmann::ordered_json stacks_json(const std::vector<Stack>& stacks) {
  nlohmann::ordered_json list = nlohmann::ordered_json::array();
  for (const Stack& stack : stacks) list.push_back({{"devices", stack.devices}, {"depth", stack.depth()}});
  return list;
}

void print_json(const CellOptions& options, const Discovered& found) {
  const CellLogic& logic = found.logic;
  nlohmann::ordered_json root;
  root["cell"] = logic.cell;
  root["netlist"] = options.netlist;
  root["pins"] = {{"inputs", logic.inputs},
                  {"outputs", logic.outputs},
                  {"power", logic.power},
                  {"ground", logic.ground},
                  {"power_wells", logic.power_wells},
                  {"ground_wells", logic.ground_wells}};

  root["outputs"] = nlohmann::ordered_json::array();
  for (const OutputLogic& out : logic.outs)
    root["outputs"].push_back({{"name", out.name}, {"function", out.function}, {"three_state", out.three_state}});

  root["arcs"] = nlohmann::ordered_json::array();
  for (const Arc& arc : found.arcs) {
    auto [least, greatest] = depth_range(arc);
    nlohmann::ordered_json entry;
    entry["output"] = arc.output;
    entry["related_pin"] = arc.related_pin;
    entry["timing_type"] = liberty_name(arc.type);
    entry["timing_sense"] = liberty_name(arc.sense);
    entry["min_depth"] = least;
    entry["max_depth"] = greatest;
    entry["classes"] = nlohmann::ordered_json::array();
    for (const WhenClass& when : arc.classes) {
      std::vector<std::string> minterms;
      for (int s : when.states) minterms.push_back(arc.states[s].minterm);
      entry["classes"].push_back({{"when", when.when}, {"minterms", minterms}, {"signature", when.signature}});
    }
    entry["states"] = nlohmann::ordered_json::array();
    for (const ArcState& state : arc.states) {
      nlohmann::ordered_json row;
      row["minterm"] = state.minterm;
      row["vector"] = state.vector;
      row["class"] = state.when_class;
      row["rise_depth"] = state.rise_stacks.empty() ? nlohmann::ordered_json() : nlohmann::ordered_json(shortest(state.rise_stacks));
      row["fall_depth"] = state.fall_stacks.empty() ? nlohmann::ordered_json() : nlohmann::ordered_json(shortest(state.fall_stacks));
      row["rise_stacks"] = stacks_json(state.rise_stacks);
      row["fall_stacks"] = stacks_json(state.fall_stacks);
      entry["states"].push_back(row);
    }
    root["arcs"].push_back(entry);
  }
  std::puts(root.dump(2).c_str());
}

}  // namespace

void add_discover(CLI::App& app) {
  auto options = std::make_shared<CellOptions>();
  auto json = std::make_shared<bool>(false);
  auto* command = app.add_subcommand("discover", "Find pins, function, three_state and timing arcs of a cell");
  add_cell_options(command, *options);
  command->add_flag("--json", *json, "Print one JSON object instead of the text report");
  command->callback([options, json] {
    Discovered found = discover(*options);
    if (*json)
      print_json(*options, found);
    else
      print_text(*options, found);
  });
}

void add_sensitise(CLI::App& app) {
  auto options = std::make_shared<CellOptions>();
  auto pair = std::make_shared<std::string>();
  auto* command = app.add_subcommand("sensitise", "List every sensitising state of the arcs from one input to one output");
  add_cell_options(command, *options);
  command->add_option("--arc", *pair, "Related pin and output, as A:Y")->required();
  command->callback([options, pair] {
    std::size_t colon = pair->find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == pair->size())
      throw std::runtime_error("--arc " + *pair + ": give the related pin and the output as A:Y");
    std::string related = pair->substr(0, colon), output = pair->substr(colon + 1);

    Discovered found = discover(*options);
    const CellLogic& logic = found.logic;
    if (logic.input_index(related) < 0)
      throw std::runtime_error(related + " is not an input of " + logic.cell + " (inputs: " + joined(logic.inputs) + ")");
    if (std::find(logic.outputs.begin(), logic.outputs.end(), output) == logic.outputs.end())
      throw std::runtime_error(output + " is not an output of " + logic.cell + " (outputs: " + joined(logic.outputs) + ")");

    // one row per state and output edge, then one per further stack
    std::vector<std::vector<std::string>> rows{
        {"state", related, output, "timing_type", "timing_sense", "when", "depth", "stack"}};
    for (const Arc& arc : found.arcs) {
      if (arc.related_pin != related || arc.output != output) continue;
      for (const ArcState& state : arc.states)
        for (bool rise : {true, false}) {
          const std::vector<Stack>& stacks = rise ? state.rise_stacks : state.fall_stacks;
          if (stacks.empty()) continue;
          std::string out_edge = arc.type == TimingType::ThreeStateDisable ? (rise ? "0->Z" : "1->Z")
                                 : arc.type == TimingType::ThreeStateEnable ? (rise ? "Z->1" : "Z->0")
                                                                            : (rise ? "rise" : "fall");
          for (std::size_t k = 0; k < stacks.size(); ++k) {
            std::string depth = std::to_string(stacks[k].depth()), devices = joined(stacks[k].devices);
            if (k > 0) {
              rows.push_back({"", "", "", "", "", "", depth, devices});
              continue;
            }
            rows.push_back({or_dash(state.minterm), arc.input_rises_for(rise) ? "rise" : "fall", out_edge,
                            liberty_name(arc.type), liberty_name(arc.sense),
                            or_dash(arc.classes[state.when_class].when), depth, devices});
          }
        }
    }
    if (rows.size() == 1) {
      std::printf("%s: %s never changes %s, so there is no arc\n", logic.cell.c_str(), related.c_str(), output.c_str());
      return;
    }
    print_table(rows);
  });
}

}  // namespace nesa::cli
