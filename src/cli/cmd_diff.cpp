// nesa diff
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "cli/commands.h"
#include "liberty/diff.h"

namespace nesa::cli {

namespace {

struct DiffOptions {
  std::string left, right;
  std::vector<std::string> cells;
  bool discovered = false;
};

const char* diff_rules =
    "Each input is a Liberty file or a folder, whose *.lib files are read, subfolders included.\n"
    "With --discovered the first input is a SPICE netlist, and each cell is discovered as nesa discover\n"
    "does and compared as nesa lib would write it.\n"
    "\n"
    "Cells that both inputs hold are compared, or only the cells named by --cell. Compared per pin:\n"
    "  direction, function and three_state (equal by truth table);\n"
    "  per related_pin, the set of timing_type;\n"
    "  per related_pin and timing_type, the set of timing_sense over all its timing groups, whatever\n"
    "  their when;\n"
    "  where both inputs write a timing group with the same when (by truth table), the set of\n"
    "  timing_sense under that when. A when that one input writes alone is not compared.\n"
    "A timing group without timing_type is combinational.\n"
    "\n"
    "Each mismatch is one line on standard output: cell, pin, attribute, the first input's value, '/',\n"
    "the second input's value. Exit status 0 when equal, 1 on any mismatch, 2 on an input that cannot be\n"
    "read, a named cell that an input lacks, or inputs that share no cell.";

}  // namespace

void add_diff(CLI::App& app) {
  auto options = std::make_shared<DiffOptions>();
  auto* command = app.add_subcommand("diff", "Compare pins, function, three_state and timing arcs with another Liberty");
  command->add_option("left", options->left, "Liberty file or folder (a SPICE netlist with --discovered)")->required();
  command->add_option("right", options->right, "Liberty file or folder, for example the kit's shipped Liberty")->required();
  command->add_option("--cell", options->cells, "Compare only this cell (repeatable)")->allow_extra_args(false);
  command->add_flag("--discovered", options->discovered, "Discover the cells of the netlist given first");
  command->footer(diff_rules);

  command->callback([options] {
    DiffReport report = options->discovered ? diff_discovered(options->left, options->cells, options->right)
                                            : diff_liberty(options->left, options->right, options->cells);
    for (const std::string& line : report.mismatches) std::puts(line.c_str());
    std::fflush(stdout);
    std::fprintf(stderr, "nesa diff: %zu cell%s compared, %zu mismatch%s\n", report.cells, report.cells == 1 ? "" : "s",
                 report.mismatches.size(), report.mismatches.size() == 1 ? "" : "es");
    if (!report.mismatches.empty()) throw Exit{exit_mismatch};
  });
}

}  // namespace nesa::cli
