// diff: named, not built yet
#include <cstdio>

#include "cli/commands.h"

namespace nesa::cli {

namespace {

void add_not_built(CLI::App& app, const char* name, const char* description) {
  auto* command = app.add_subcommand(name, description);
  command->allow_extras();
  command->callback([name] {
    std::fprintf(stderr, "nesa %s: not built yet (it stands on signoff/pending)\n", name);
    throw Exit{exit_error};
  });
}

}  // namespace

void add_diff(CLI::App& app) {
  add_not_built(app, "diff", "Compare discovered arcs with a shipped Liberty, pin by pin (not built yet)");
}

}  // namespace nesa::cli
