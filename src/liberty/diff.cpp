// Pin and arc comparison of two Liberty inputs
#include "liberty/diff.h"

#include <algorithm>
#include <filesystem>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "liberty/expression.h"
#include "netlist/netlist.h"

namespace nesa {

namespace {

namespace fs = std::filesystem;

std::string simple_value(const LibertyGroup& group, const std::string& name, const std::string& where) {
  const LibertyAttribute* attribute = group.attribute(name);
  if (!attribute) return {};
  if (attribute->complex || attribute->values.size() != 1)
    throw std::runtime_error(fmt::format("{}:{}: {} is not a simple attribute", where, attribute->line, name));
  return attribute->values.front();
}

// Parse an expression attribute so a garbled one fails where it was read
std::string checked_expression(const LibertyGroup& group, const std::string& name, const std::string& origin) {
  std::string text = simple_value(group, name, origin);
  if (text.empty()) return text;
  try {
    parse_expression(text);
  } catch (const std::exception& error) {
    throw std::runtime_error(fmt::format("{}:{}: {}: {}", origin, group.attribute(name)->line, name, error.what()));
  }
  return text;
}

std::string or_none(const std::string& text) { return text.empty() ? "none" : text; }

std::string quoted_or_none(const std::string& text) { return text.empty() ? "none" : "\"" + text + "\""; }

std::string joined(const std::set<std::string>& items) {
  if (items.empty()) return "none";
  std::string text;
  for (const std::string& item : items) text += (text.empty() ? "" : " ") + or_none(item);
  return text;
}

bool same_expression(const std::string& a, const std::string& b, const std::string& where) {
  if (a.empty() || b.empty()) return a.empty() && b.empty();
  try {
    return equivalent_expressions(a, b);
  } catch (const std::exception& error) {
    throw std::runtime_error(where + ": " + error.what());
  }
}

const DiffPin* find_pin(const DiffCell& cell, const std::string& name) {
  for (const DiffPin& pin : cell.pins)
    if (pin.name == name) return &pin;
  return nullptr;
}

// Timing sense sets under each distinct when of one (pin, related_pin, timing_type)
std::vector<std::pair<std::string, std::set<std::string>>> senses_by_when(const std::vector<const DiffArc*>& arcs,
                                                                          const std::string& where) {
  std::vector<std::pair<std::string, std::set<std::string>>> found;
  for (const DiffArc* arc : arcs) {
    if (arc->when.empty()) continue;
    auto same = std::find_if(found.begin(), found.end(),
                             [&](const auto& entry) { return same_expression(entry.first, arc->when, where); });
    if (same != found.end())
      same->second.insert(arc->timing_sense);
    else
      found.push_back({arc->when, {arc->timing_sense}});
  }
  return found;
}

void compare_timing(const std::string& cell, const DiffPin& left, const DiffPin& right,
                    std::vector<std::string>& lines) {
  std::vector<std::string> related;
  for (const DiffPin* pin : {&left, &right})
    for (const DiffArc& arc : pin->arcs)
      if (std::find(related.begin(), related.end(), arc.related_pin) == related.end()) related.push_back(arc.related_pin);

  for (const std::string& from : related) {
    std::string arc_name = fmt::format("{} {} timing {}->{}", cell, left.name, from, left.name);

    // compare the timing types of the pin pair
    std::set<std::string> left_types, right_types;
    for (const DiffArc& arc : left.arcs)
      if (arc.related_pin == from) left_types.insert(arc.timing_type);
    for (const DiffArc& arc : right.arcs)
      if (arc.related_pin == from) right_types.insert(arc.timing_type);
    if (left_types != right_types)
      lines.push_back(fmt::format("{}: timing_type {} / {}", arc_name, joined(left_types), joined(right_types)));

    for (const std::string& type : left_types) {
      if (!right_types.count(type)) continue;
      std::string where = arc_name + " " + type;

      // compare the senses over every group
      std::vector<const DiffArc*> left_arcs, right_arcs;
      std::set<std::string> left_senses, right_senses;
      for (const DiffArc& arc : left.arcs)
        if (arc.related_pin == from && arc.timing_type == type) {
          left_arcs.push_back(&arc);
          left_senses.insert(arc.timing_sense);
        }
      for (const DiffArc& arc : right.arcs)
        if (arc.related_pin == from && arc.timing_type == type) {
          right_arcs.push_back(&arc);
          right_senses.insert(arc.timing_sense);
        }
      if (left_senses != right_senses)
        lines.push_back(fmt::format("{}: timing_sense {} / {}", where, joined(left_senses), joined(right_senses)));

      // compare the senses under each when that both sides write
      auto right_whens = senses_by_when(right_arcs, where);
      for (const auto& [when, senses] : senses_by_when(left_arcs, where))
        for (const auto& [other_when, other_senses] : right_whens)
          if (same_expression(when, other_when, where + " when") && senses != other_senses)
            lines.push_back(fmt::format("{} when \"{}\": timing_sense {} / {}", where, when, joined(senses),
                                        joined(other_senses)));
    }
  }
}

// Every file an input names: the file itself, or each *.lib under the folder in path order
std::vector<std::string> liberty_files(const std::string& input) {
  std::error_code error;
  auto status = fs::status(input, error);
  if (error || !fs::exists(status)) throw std::runtime_error(input + ": no such file or folder");
  if (!fs::is_directory(status)) return {input};

  std::vector<std::string> files;
  for (const auto& entry : fs::recursive_directory_iterator(input))
    if (entry.is_regular_file() && entry.path().extension() == ".lib") files.push_back(entry.path().string());
  std::sort(files.begin(), files.end());
  if (files.empty()) throw std::runtime_error(input + ": no Liberty file (*.lib) in the folder");
  return files;
}

// The file that holds each cell of an input
std::map<std::string, std::string> index_cells(const std::string& input) {
  std::map<std::string, std::string> file_of;
  for (const std::string& file : liberty_files(input))
    for (const std::string& cell : liberty_cell_names(file)) {
      auto [at, added] = file_of.emplace(cell, file);
      if (!added) throw std::runtime_error(fmt::format("{}: cell {} is in both {} and {}", input, cell, at->second, file));
    }
  return file_of;
}

std::map<std::string, DiffCell> read_cells(const std::map<std::string, std::string>& file_of,
                                           const std::vector<std::string>& names) {
  std::map<std::string, std::set<std::string>> wanted;
  for (const std::string& name : names) wanted[file_of.at(name)].insert(name);

  std::map<std::string, DiffCell> cells;
  for (const auto& [file, cell_names] : wanted) {
    LibertyGroup library = read_liberty_cells(file, cell_names);
    for (const std::string& name : cell_names) {
      const LibertyGroup* cell = library.child("cell", name);
      if (!cell) throw std::runtime_error(fmt::format("{}: no cell {}", file, name));
      cells.emplace(name, liberty_diff_cell(*cell, file));
    }
  }
  return cells;
}

// The named cells, each checked on both sides, or every cell both sides hold
std::vector<std::string> cells_to_compare(const std::vector<std::string>& named,
                                          const std::map<std::string, std::string>& left,
                                          const std::map<std::string, std::string>& right,
                                          const std::string& left_input, const std::string& right_input) {
  std::set<std::string> chosen;
  for (const std::string& name : named) {
    if (!left.count(name)) throw std::runtime_error(fmt::format("cell {} is not in {} (the first input)", name, left_input));
    if (!right.count(name)) throw std::runtime_error(fmt::format("cell {} is not in {} (the second input)", name, right_input));
    chosen.insert(name);
  }
  if (named.empty())
    for (const auto& entry : left)
      if (right.count(entry.first)) chosen.insert(entry.first);
  if (chosen.empty()) throw std::runtime_error(fmt::format("{} and {} share no cell", left_input, right_input));
  return {chosen.begin(), chosen.end()};
}

}  // namespace

DiffCell liberty_diff_cell(const LibertyGroup& cell, const std::string& origin) {
  DiffCell result;
  result.name = cell.args.empty() ? "" : cell.args.front();
  result.origin = origin;
  for (const LibertyGroup* group : cell.children("pin")) {
    if (group->args.empty()) throw std::runtime_error(fmt::format("{}:{}: pin without a name", origin, group->line));
    DiffPin pin;
    pin.direction = simple_value(*group, "direction", origin);
    pin.function = checked_expression(*group, "function", origin);
    pin.three_state = checked_expression(*group, "three_state", origin);

    for (const LibertyGroup* timing : group->children("timing")) {
      std::string related = simple_value(*timing, "related_pin", origin);
      std::istringstream names(related);
      std::vector<std::string> pins{std::istream_iterator<std::string>(names), std::istream_iterator<std::string>()};
      if (pins.empty())
        throw std::runtime_error(fmt::format("{}:{}: timing group without related_pin", origin, timing->line));
      DiffArc arc;
      arc.timing_type = simple_value(*timing, "timing_type", origin);
      if (arc.timing_type.empty()) arc.timing_type = "combinational";
      arc.timing_sense = simple_value(*timing, "timing_sense", origin);
      arc.when = checked_expression(*timing, "when", origin);
      for (const std::string& name : pins) {
        arc.related_pin = name;
        pin.arcs.push_back(arc);
      }
    }

    // add a pin per name, since one group may name several
    for (const std::string& name : group->args) {
      if (find_pin(result, name))
        throw std::runtime_error(fmt::format("{}:{}: cell {} has pin {} twice", origin, group->line, result.name, name));
      pin.name = name;
      result.pins.push_back(pin);
    }
  }
  return result;
}

DiffCell discovered_diff_cell(const CellLogic& logic, const std::vector<Arc>& arcs, const std::string& origin) {
  DiffCell result;
  result.name = logic.cell;
  result.origin = origin;
  for (const std::string& input : logic.inputs) result.pins.push_back({input, "input", "", "", {}});
  for (const OutputLogic& out : logic.outs) {
    DiffPin pin{out.name, "output", out.function, out.three_state, {}};
    for (const Arc& arc : arcs) {
      if (arc.output != out.name) continue;
      DiffArc written{arc.related_pin, liberty_name(arc.type), liberty_name(arc.sense), ""};
      pin.arcs.push_back(written);
      if (arc.classes.size() < 2) continue;
      for (const WhenClass& when_class : arc.classes) {
        written.when = when_class.when;
        pin.arcs.push_back(written);
      }
    }
    result.pins.push_back(pin);
  }
  return result;
}

std::vector<std::string> compare_cells(const DiffCell& left, const DiffCell& right) {
  std::vector<std::string> lines;
  const std::string& cell = left.name;

  std::vector<std::string> names;
  for (const DiffCell* side : {&left, &right})
    for (const DiffPin& pin : side->pins)
      if (std::find(names.begin(), names.end(), pin.name) == names.end()) names.push_back(pin.name);

  for (const std::string& name : names) {
    const DiffPin* left_pin = find_pin(left, name);
    const DiffPin* right_pin = find_pin(right, name);
    if (!left_pin || !right_pin) {
      lines.push_back(fmt::format("{} {}: direction {} / {}", cell, name,
                                  left_pin ? or_none(left_pin->direction) : "no pin",
                                  right_pin ? or_none(right_pin->direction) : "no pin"));
      continue;
    }

    if (left_pin->direction != right_pin->direction)
      lines.push_back(fmt::format("{} {}: direction {} / {}", cell, name, or_none(left_pin->direction),
                                  or_none(right_pin->direction)));
    std::string where = fmt::format("{} {}", cell, name);
    if (!same_expression(left_pin->function, right_pin->function, where + " function"))
      lines.push_back(fmt::format("{}: function {} / {}", where, quoted_or_none(left_pin->function),
                                  quoted_or_none(right_pin->function)));
    if (!same_expression(left_pin->three_state, right_pin->three_state, where + " three_state"))
      lines.push_back(fmt::format("{}: three_state {} / {}", where, quoted_or_none(left_pin->three_state),
                                  quoted_or_none(right_pin->three_state)));
    compare_timing(cell, *left_pin, *right_pin, lines);
  }
  return lines;
}

DiffReport diff_liberty(const std::string& left, const std::string& right, const std::vector<std::string>& cells) {
  auto left_files = index_cells(left);
  auto right_files = index_cells(right);
  auto names = cells_to_compare(cells, left_files, right_files, left, right);
  auto left_cells = read_cells(left_files, names);
  auto right_cells = read_cells(right_files, names);

  DiffReport report;
  for (const std::string& name : names) {
    auto lines = compare_cells(left_cells.at(name), right_cells.at(name));
    report.mismatches.insert(report.mismatches.end(), lines.begin(), lines.end());
    ++report.cells;
  }
  return report;
}

DiffReport diff_discovered(const std::string& netlist, const std::vector<std::string>& cells,
                           const std::string& liberty) {
  auto liberty_files_of = index_cells(liberty);

  // read the named cells, or the netlist's one .subckt
  std::vector<Subckt> subckts;
  std::set<std::string> named;
  if (cells.empty()) subckts.push_back(read_subckt(netlist));
  for (const std::string& name : cells)
    if (named.insert(name).second) subckts.push_back(read_subckt(netlist, name));

  std::vector<std::string> names;
  for (const Subckt& subckt : subckts) {
    if (liberty_files_of.count(subckt.name)) {
      names.push_back(subckt.name);
      continue;
    }
    if (cells.empty()) throw std::runtime_error(fmt::format("{} and {} share no cell", netlist, liberty));
    throw std::runtime_error(fmt::format("cell {} is not in {} (the Liberty input)", subckt.name, liberty));
  }
  auto liberty_cells = read_cells(liberty_files_of, names);

  DiffReport report;
  for (const Subckt& subckt : subckts) {
    CellLogic logic = discover_logic(subckt);
    DiffCell found = discovered_diff_cell(logic, find_arcs(subckt, logic), netlist);
    auto lines = compare_cells(found, liberty_cells.at(subckt.name));
    report.mismatches.insert(report.mismatches.end(), lines.begin(), lines.end());
    ++report.cells;
  }
  return report;
}

}  // namespace nesa
