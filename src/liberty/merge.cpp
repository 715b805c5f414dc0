// Library merge
#include "liberty/merge.h"

#include <algorithm>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

namespace nesa {

bool is_template(const LibertyGroup& group) {
  return group.type == "lu_table_template" || group.type == "power_lut_template";
}

namespace {

// The library group without its templates and cells
LibertyGroup header_of(const LibertyGroup& library) {
  LibertyGroup header = library;
  header.groups.clear();
  for (const auto& group : library.groups)
    if (group.type != "cell" && !is_template(group)) header.groups.push_back(group);
  return header;
}

std::string first_difference(const LibertyGroup& a, const LibertyGroup& b) {
  for (std::size_t i = 0; i < std::max(a.attributes.size(), b.attributes.size()); ++i) {
    if (i >= a.attributes.size() || i >= b.attributes.size() || !same_content(a.attributes[i], b.attributes[i])) {
      const auto& named = i < a.attributes.size() ? a.attributes[i] : b.attributes[i];
      return "attribute " + named.name;
    }
  }
  for (std::size_t i = 0; i < std::max(a.groups.size(), b.groups.size()); ++i)
    if (i >= a.groups.size() || i >= b.groups.size() || !same_content(a.groups[i], b.groups[i])) {
      const auto& named = i < a.groups.size() ? a.groups[i] : b.groups[i];
      return "group " + named.type;
    }
  return "library name";
}

}  // namespace

LibertyGroup merge_libraries(const std::vector<LibraryFile>& files, const std::string& library_name) {
  if (files.empty()) throw std::runtime_error("no libraries to merge");

  LibertyGroup merged;
  std::map<std::string, std::pair<LibertyGroup, std::string>> templates;
  std::map<std::string, std::pair<LibertyGroup, std::string>> cells;
  for (const auto& file : files) {
    const LibertyGroup& library = file.library;
    if (library.type != "library" || library.args.size() != 1 || library.args[0] != library_name)
      throw std::runtime_error(fmt::format("{}: library is {}, expected {}", file.origin,
                                           library.args.empty() ? "unnamed" : library.args[0], library_name));

    // take the header once
    LibertyGroup header = header_of(library);
    if (&file == &files.front())
      merged = header;
    else if (!same_content(header, merged))
      throw std::runtime_error(fmt::format("{}: header differs from {} in its {}", file.origin, files.front().origin,
                                           first_difference(header, merged)));

    // collect templates and cells by name
    std::size_t cell_count = 0;
    for (const auto& group : library.groups) {
      if (group.args.size() != 1 && (is_template(group) || group.type == "cell"))
        throw std::runtime_error(fmt::format("{}:{}: {} without one name", file.origin, group.line, group.type));
      if (is_template(group)) {
        auto [found, added] = templates.emplace(group.args[0], std::pair{group, file.origin});
        if (!added && !same_content(found->second.first, group))
          throw std::runtime_error(fmt::format("template {} differs between {} and {}", group.args[0],
                                               found->second.second, file.origin));
      } else if (group.type == "cell") {
        ++cell_count;
        auto [found, added] = cells.emplace(group.args[0], std::pair{group, file.origin});
        if (!added)
          throw std::runtime_error(fmt::format("cell {} is in both {} and {}", group.args[0], found->second.second, file.origin));
      }
    }
    if (cell_count == 0) throw std::runtime_error(file.origin + ": no cell");
  }

  for (auto& [name, entry] : templates) merged.groups.push_back(std::move(entry.first));
  for (auto& [name, entry] : cells) merged.groups.push_back(std::move(entry.first));
  return merged;
}

}  // namespace nesa
