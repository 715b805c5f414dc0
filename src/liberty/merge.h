// One library from per-cell libraries
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"

namespace nesa {

struct LibraryFile {
  std::string origin;  // path, for messages
  LibertyGroup library;
};

// The header once (every file must carry the same one), the union of templates by name, cells in name
// order. A different header, a template name with two contents, a cell twice or a file of another
// library name throws.
LibertyGroup merge_libraries(const std::vector<LibraryFile>& files, const std::string& library_name);

bool is_template(const LibertyGroup& group);

}  // namespace nesa
