// Result cache
#include "spice/cache.h"

#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include <dlfcn.h>
#include <fmt/format.h>
#include <ngspice/sharedspice.h>
#include <openssl/evp.h>
#include <unistd.h>

namespace nesa {

namespace fs = std::filesystem;

std::string sha256_hex(const std::string& data) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr) != 1)
    throw std::runtime_error("SHA-256 failed");
  std::string hex;
  for (unsigned int i = 0; i < length; ++i) hex += fmt::format("{:02x}", digest[i]);
  return hex;
}

std::string file_digest(const std::string& path) {
  static std::map<std::string, std::string> known;
  std::string canonical = fs::weakly_canonical(path).string();
  auto found = known.find(canonical);
  if (found != known.end()) return found->second;
  std::ifstream in(canonical, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path + " to hash it");
  std::ostringstream content;
  content << in.rdbuf();
  return known[canonical] = sha256_hex(content.str());
}

std::vector<std::string> include_closure(const std::string& path) {
  std::vector<std::string> files;
  std::set<std::string> seen;
  std::vector<std::string> pending{fs::weakly_canonical(path).string()};
  while (!pending.empty()) {
    std::string file = pending.back();
    pending.pop_back();
    if (!seen.insert(file).second) continue;
    std::ifstream in(file);
    if (!in) throw std::runtime_error("cannot read " + file + (files.empty() ? "" : ", included from " + files.front()));
    files.push_back(file);

    // follow .include, .inc and .lib cards relative to the including file
    std::vector<std::string> found;
    for (std::string line; std::getline(in, line);) {
      std::istringstream words(line);
      std::string card, name;
      words >> card;
      for (char& c : card) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
      if (card != ".include" && card != ".inc" && card != ".lib") continue;
      if (!(words >> name)) continue;
      if (name.size() >= 2 && (name.front() == '"' || name.front() == '\'')) name = name.substr(1, name.size() - 2);
      std::string rest;
      // skip section headers (.lib NAME)
      if (card == ".lib" && !(words >> rest)) continue;
      fs::path target = fs::path(name).is_absolute() ? fs::path(name) : fs::path(file).parent_path() / name;
      found.push_back(fs::weakly_canonical(target).string());
    }
    for (auto it = found.rbegin(); it != found.rend(); ++it) pending.push_back(*it);
  }
  return files;
}

std::string ngspice_build_id() {
  static std::string id;
  if (!id.empty()) return id;
  Dl_info info{};
  if (!dladdr(reinterpret_cast<void*>(&ngSpice_Init), &info) || !info.dli_fname)
    throw std::runtime_error("cannot locate the loaded libngspice");
  return id = file_digest(info.dli_fname);
}

KeyBuilder& KeyBuilder::add(const std::string& label, const std::string& value) {
  text_ += fmt::format("{}:{}:{}:{}\n", label.size(), label, value.size(), value);
  return *this;
}

KeyBuilder& KeyBuilder::add(const std::string& label, double value) { return add(label, fmt::format("{:.17g}", value)); }

std::string Cache::entry_path(const std::string& key) const {
  if (key.size() < 8) throw std::runtime_error("cache key '" + key + "' is too short");
  return (fs::path(dir_) / key.substr(0, 2) / (key + ".json")).string();
}

std::optional<nlohmann::json> Cache::find(const std::string& key) const {
  std::string path = entry_path(key);
  std::ifstream in(path);
  if (!in) return std::nullopt;
  nlohmann::json entry;
  try {
    entry = nlohmann::json::parse(in);
  } catch (const std::exception& error) {
    throw std::runtime_error(fmt::format("cache entry {} is not JSON ({}); remove it", path, error.what()));
  }
  if (!entry.is_object() || entry.value("key", "") != key || !entry.contains("result"))
    throw std::runtime_error(fmt::format("cache entry {} does not hold the result of its key; remove it", path));
  return entry.at("result");
}

void Cache::store(const std::string& key, const nlohmann::json& value) const {
  fs::path target = entry_path(key);
  fs::create_directories(target.parent_path());
  std::string temporary = target.string() + fmt::format(".tmp{}", ::getpid());
  {
    std::ofstream out(temporary);
    if (!out) throw std::runtime_error("cannot write " + temporary);
    out << nlohmann::json{{"key", key}, {"result", value}}.dump() << '\n';
    out.flush();
    if (!out) throw std::runtime_error("cannot write " + temporary);
  }
  fs::rename(temporary, target);
}

}  // namespace nesa
