// Line and token helpers for SPICE text
#pragma once

#include <string>
#include <vector>

namespace nesa {

std::string to_lower(std::string text);
bool equal_nocase(const std::string& a, const std::string& b);
bool starts_with_nocase(const std::string& text, const std::string& prefix);

// Cut a '$' or ';' end-of-line comment; a '$' counts only at the start of a token
std::string strip_line_comment(const std::string& line);

// Split on blanks, with "key = value" joined into one "key=value" token
std::vector<std::string> split_tokens(const std::string& text);

}  // namespace nesa
