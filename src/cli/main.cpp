// nesa front end
#include <cstdio>
#include <exception>

#include <CLI/CLI.hpp>

#include "cli/commands.h"

int main(int argc, char** argv) {
  CLI::App app{"nesa: Netlist-Enumerated Sensitisation and Arcs, a Liberty characteriser for sky130 cells"};
  app.require_subcommand(1);
  nesa::cli::add_discover(app);
  nesa::cli::add_sensitise(app);
  nesa::cli::add_measure(app);
  nesa::cli::add_lib(app);
  nesa::cli::add_merge(app);
  nesa::cli::add_diff(app);
  nesa::cli::add_verify(app);

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& error) {
    return app.exit(error);
  } catch (const nesa::cli::Exit& done) {
    return done.code;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "nesa: error: %s\n", error.what());
    return nesa::cli::exit_error;
  }
  return 0;
}
