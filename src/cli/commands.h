// Subcommands of the nesa front end
#pragma once

#include <CLI/CLI.hpp>

namespace nesa::cli {

// Exit codes: 0 done, 1 a check found a mismatch or miss, 2 an error
constexpr int exit_mismatch = 1;
constexpr int exit_error = 2;

// Thrown by a command callback to end with a code other than 0
struct Exit {
  int code;
};

void add_discover(CLI::App& app);
void add_sensitise(CLI::App& app);
void add_measure(CLI::App& app);
void add_lib(CLI::App& app);
void add_merge(CLI::App& app);
void add_diff(CLI::App& app);
void add_verify(CLI::App& app);

}  // namespace nesa::cli
