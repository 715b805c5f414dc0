// Line and token helpers for SPICE text
#include "netlist/spice_text.h"

#include <cctype>

namespace nesa {

std::string to_lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool equal_nocase(const std::string& a, const std::string& b) {
  if (a.size() != b.size()) return false;
  for (std::size_t i = 0; i < a.size(); ++i)
    if (std::tolower(static_cast<unsigned char>(a[i])) != std::tolower(static_cast<unsigned char>(b[i])))
      return false;
  return true;
}

bool starts_with_nocase(const std::string& text, const std::string& prefix) {
  return text.size() >= prefix.size() && equal_nocase(text.substr(0, prefix.size()), prefix);
}

std::string strip_line_comment(const std::string& line) {
  for (std::size_t i = 0; i < line.size(); ++i) {
    if (line[i] == ';') return line.substr(0, i);
    bool token_start = i == 0 || std::isspace(static_cast<unsigned char>(line[i - 1]));
    if (line[i] == '$' && token_start) return line.substr(0, i);
  }
  return line;
}

std::vector<std::string> split_tokens(const std::string& text) {
  // join "key = value" first
  std::string joined;
  joined.reserve(text.size());
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text[i] == '=') {
      while (!joined.empty() && std::isspace(static_cast<unsigned char>(joined.back()))) joined.pop_back();
      joined += '=';
      while (i + 1 < text.size() && std::isspace(static_cast<unsigned char>(text[i + 1]))) ++i;
    } else {
      joined += text[i];
    }
  }

  std::vector<std::string> tokens;
  std::string token;
  for (char c : joined) {
    if (std::isspace(static_cast<unsigned char>(c))) {
      if (!token.empty()) tokens.push_back(token);
      token.clear();
    } else {
      token += c;
    }
  }
  if (!token.empty()) tokens.push_back(token);
  return tokens;
}

}  // namespace nesa
