// nesa lib (placeholder until built)
#include "cli/commands.h"

namespace nesa::cli {

void add_lib(CLI::App& app) { app.add_subcommand("lib", "not built yet"); }

void add_merge(CLI::App& app) { app.add_subcommand("merge", "not built yet"); }

}  // namespace nesa::cli
