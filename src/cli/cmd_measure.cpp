// nesa measure (placeholder until built)
#include "cli/commands.h"

namespace nesa::cli {

void add_measure(CLI::App& app) { app.add_subcommand("measure", "not built yet"); }

}  // namespace nesa::cli
