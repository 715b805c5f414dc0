// Liberty writing: cells from measurements, text, files
#pragma once

#include <string>
#include <vector>

#include "char/measurements.h"
#include "liberty/expression.h"
#include "liberty/reader.h"

namespace nesa {

// A whole library of one cell: the header's attributes and groups, one template per table shape, the cell
LibertyGroup cell_library(const LibertyGroup& header, const CellMeasurement& measurement, double area);

// Liberty text of a library group, preceded by the comment
std::string format_liberty(const LibertyGroup& library, const std::string& comment);

// First lines: generator and command; then the notes; then the measurement definitions with the
// thresholds and slew derate of the library header
std::string header_comment(const std::string& command, const std::vector<std::string>& notes,
                           const LibertyGroup& header);

// Template names by table shape
std::string delay_template_name(const Table& table);
std::string power_template_name(const Table& table, bool output);

// Write through a temporary file and a rename, creating the folder
void write_text_file(const std::string& path, const std::string& text);

}  // namespace nesa
