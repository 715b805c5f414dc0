// nesa lib and nesa merge
#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "pdk/corner.h"
#include "char/invocation.h"
#include "char/measurements.h"
#include "cli/commands.h"
#include "liberty/area.h"
#include "liberty/header.h"
#include "liberty/merge.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;

namespace nesa::cli {

namespace {

std::vector<fs::path> files_with(const fs::path& folder, const std::string& extension) {
  if (!fs::is_directory(folder)) throw std::runtime_error("no folder " + folder.string());
  std::vector<fs::path> files;
  for (const auto& entry : fs::directory_iterator(folder))
    if (entry.is_regular_file() && entry.path().extension() == extension) files.push_back(entry.path());
  std::sort(files.begin(), files.end());
  if (files.empty()) throw std::runtime_error(fmt::format("no {} files in {}", extension, folder.string()));
  return files;
}

struct LibOptions {
  std::string corner;
  std::string out;
  std::string meas = "build/meas";
  std::string cells = "cells/cells.toml";
  std::vector<std::string> leave_out;
  std::string left_out;
};

void run_lib(const LibOptions& options) {
  const std::string& corner_name = options.corner;
  const std::string& out = options.out;
  const std::string& meas = options.meas;
  const std::string& cells_path = options.cells;
  Corner corner = corner_by_name(corner_name);
  std::string command = fmt::format("nesa lib --corner {} --out {} --meas {} --cells {}", corner_name, relative(out),
                                    relative(meas), relative(cells_path));
  for (const auto& cell : options.leave_out) command += " --leave-out " + cell;
  if (!options.left_out.empty()) command += " --left-out " + relative(options.left_out);
  if (!options.leave_out.empty() && options.left_out.empty())
    throw std::runtime_error("--leave-out needs --left-out, the folder for the cells left out of the library");
  if (!options.left_out.empty() && fs::weakly_canonical(options.left_out) == fs::weakly_canonical(out))
    throw std::runtime_error(fmt::format("--left-out {} is the library folder --out", options.left_out));

  LibertyGroup header = kit_header(corner);
  auto inputs = files_with(fs::path(meas) / corner_name, ".json");
  std::printf("nesa lib: %zu measurement files in %s, header from %s\n", inputs.size(),
              relative((fs::path(meas) / corner_name).string()).c_str(), fs::path(corner.kit_liberty).filename().c_str());

  // refuse a cell to leave out that has no measurement
  for (const auto& cell : options.leave_out)
    if (std::none_of(inputs.begin(), inputs.end(), [&](const fs::path& input) { return input.stem() == cell; }))
      throw std::runtime_error(fmt::format("--leave-out {}: no measurement {}/{}.json", cell,
                                           relative((fs::path(meas) / corner_name).string()), cell));

  std::vector<std::string> written;
  for (const auto& input : inputs) {
    CellMeasurement measurement = read_measurement(input.string());
    if (measurement.cell != input.stem().string())
      throw std::runtime_error(fmt::format("{}: holds cell {}", input.string(), measurement.cell));
    if (measurement.corner != corner_name)
      throw std::runtime_error(fmt::format("{}: measured at corner {}, not {}", input.string(), measurement.corner, corner_name));

    double area = cell_area(measurement.cell, cells_path, corner);
    LibertyGroup library = cell_library(header, measurement, area);
    std::string comment = header_comment(
        command, {fmt::format("Cell {} at corner {}, from {} ({} ngspice runs, definitions version {}).", measurement.cell,
                              corner_name, relative(input.string()), measurement.runs, measurement.definitions_version)},
        header);
    std::string file = measurement.cell + ".lib";
    bool left = std::find(options.leave_out.begin(), options.leave_out.end(), measurement.cell) != options.leave_out.end();
    std::string target = (fs::path(left ? options.left_out : out) / file).string();
    write_text_file(target, format_liberty(library, comment));

    // drop a left-out cell's older file from the library folder, where merge and signoff would read it
    if (left && fs::remove(fs::path(out) / file))
      std::printf("  removed %s, left out of the library\n", relative((fs::path(out) / file).string()).c_str());
    if (!left) written.push_back(file);

    std::size_t groups = 0;
    for (const auto& arc : measurement.arcs) groups += arc.classes.size() > 1 ? arc.classes.size() + 1 : 1;
    std::printf("  %-28s %2zu arcs %3zu timing groups -> %s%s\n", measurement.cell.c_str(), measurement.arcs.size(), groups,
                relative(target).c_str(), left ? " (left out of the library)" : "");
  }

  // name older libraries that nesa merge would also take
  for (const auto& entry : fs::is_directory(out) ? fs::directory_iterator(out) : fs::directory_iterator())
    if (entry.path().extension() == ".lib" &&
        std::find(written.begin(), written.end(), entry.path().filename().string()) == written.end())
      std::printf("  note: %s was not written by this run and stays in %s\n", entry.path().filename().c_str(),
                  relative(out).c_str());
}

void run_merge(const std::string& corner_name, const std::string& in, const std::string& out) {
  corner_by_name(corner_name);
  std::string command = fmt::format("nesa merge --corner {} --in {} --out {}", corner_name, relative(in), relative(out));

  // refuse an output among the per-cell files
  fs::path target = fs::weakly_canonical(out);
  fs::path folder = fs::weakly_canonical(in);
  if (target.parent_path() == folder)
    throw std::runtime_error(fmt::format("--out {} lies in --in {}, where it would be read as a cell library", out, in));

  std::vector<LibraryFile> files;
  for (const auto& input : files_with(in, ".lib")) files.push_back({relative(input.string()), read_liberty(input.string())});
  LibertyGroup merged = merge_libraries(files, library_name(corner_name));

  std::size_t cells = 0, templates = 0;
  for (const auto& group : merged.groups) {
    cells += group.type == "cell";
    templates += is_template(group);
  }
  std::string comment = header_comment(
      command, {fmt::format("Library {}, merged from the {} per-cell libraries in {}.", library_name(corner_name), files.size(),
                            relative(in))},
      merged);
  write_text_file(out, format_liberty(merged, comment));
  std::printf("nesa merge: %zu cells, %zu templates -> %s\n", cells, templates, relative(out).c_str());
}

}  // namespace

void add_lib(CLI::App& app) {
  auto* command = app.add_subcommand("lib", "Write one Liberty library per measured cell");
  auto options = std::make_shared<LibOptions>();
  command->add_option("--corner", options->corner, "corner, e.g. tt")->required();
  command->add_option("--out", options->out, "folder for CELL.lib, e.g. build/lib/tt")->required();
  command->add_option("--meas", options->meas, "folder holding CORNER/CELL.json")->capture_default_str();
  command->add_option("--cells", options->cells, "own cells with their area")->capture_default_str();
  command->add_option("--leave-out", options->leave_out, "write this cell into --left-out, not --out (repeatable)")
      ->allow_extra_args(false);
  command->add_option("--left-out", options->left_out, "folder for the cells left out of the library");
  command->callback([=] { run_lib(*options); });
}

void add_merge(CLI::App& app) {
  auto* command = app.add_subcommand("merge", "Merge the per-cell libraries of a corner into one");
  auto corner = std::make_shared<std::string>();
  auto in = std::make_shared<std::string>();
  auto out = std::make_shared<std::string>();
  command->add_option("--corner", *corner, "corner, e.g. tt")->required();
  command->add_option("--in", *in, "folder of per-cell libraries (default build/lib/CORNER)");
  command->add_option("--out", *out, "merged library (default build/lib/nesa__CORNER.lib)");
  command->callback([=] {
    std::string folder = in->empty() ? "build/lib/" + *corner : *in;
    std::string target = out->empty() ? "build/lib/" + library_name(*corner) + ".lib" : *out;
    run_merge(*corner, folder, target);
  });
}

}  // namespace nesa::cli
