// The command line and paths of a run, as written into its results
#pragma once

#include <string>

namespace nesa {

// The command line as given, with the program named nesa
std::string command_line();

// Path relative to the working folder, so written commands are the same on every machine
std::string relative(const std::string& path);

}  // namespace nesa
