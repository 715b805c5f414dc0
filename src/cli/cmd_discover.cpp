// nesa discover (placeholder until built)
#include "cli/commands.h"

namespace nesa::cli {

void add_discover(CLI::App& app) { app.add_subcommand("discover", "not built yet"); }

void add_sensitise(CLI::App& app) { app.add_subcommand("sensitise", "not built yet"); }

}  // namespace nesa::cli
