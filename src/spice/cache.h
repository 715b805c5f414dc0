// Run results stored by a key over everything that decides them
#pragma once

#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace nesa {

std::string sha256_hex(const std::string& data);

// SHA-256 of a file's content, computed once per process and path
std::string file_digest(const std::string& path);

// The files a SPICE file pulls in through .include, .inc and .lib, itself first. A missing file throws.
std::vector<std::string> include_closure(const std::string& path);

// Digest of the libngspice file this process has loaded, once per process
std::string ngspice_build_id();

// Key material: labelled fields, each length-prefixed so no two field lists give one text
class KeyBuilder {
 public:
  KeyBuilder& add(const std::string& label, const std::string& value);
  KeyBuilder& add(const std::string& label, double value);
  std::string digest() const { return sha256_hex(text_); }
  const std::string& text() const { return text_; }

 private:
  std::string text_;
};

// Entries live in DIR/ab/abcd....json. Each is written to a temporary file in the same folder
// and renamed, so a worker killed mid-write leaves at most a temporary file, which find never reads.
class Cache {
 public:
  explicit Cache(std::string dir) : dir_(std::move(dir)) {}

  std::optional<nlohmann::json> find(const std::string& key) const;
  void store(const std::string& key, const nlohmann::json& value) const;
  std::string entry_path(const std::string& key) const;

 private:
  std::string dir_;
};

}  // namespace nesa
