// libngspice session
#include "spice/session.h"

#include <algorithm>
#include <cctype>
#include <cstring>

#include <fmt/format.h>
#include <ngspice/sharedspice.h>
#include <pwd.h>
#include <unistd.h>

namespace nesa {

namespace {

Session* active = nullptr;
bool initialised = false;

int send_char(char* text, int, void*) {
  if (active && text) active->on_output(text);
  return 0;
}

int send_stat(char*, int, void*) { return 0; }

int controlled_exit(int status, NG_BOOL, NG_BOOL on_quit, int, void*) {
  if (active) active->on_exit(status, on_quit);
  return 0;
}

int thread_running(NG_BOOL, int, void*) { return 0; }

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

}  // namespace

// A clean load and run write nothing to stderr but stepping notes, so every other stderr line counts
bool is_spice_error(const std::string& line) {
  std::string text = lower(line);

  // gmin and source stepping that converge are notes; a failed step says so and stays an error
  if (text.rfind("stderr note: ", 0) == 0 && text.find("stepping") != std::string::npos &&
      (text.find("starting ") != std::string::npos || text.find("stepping completed") != std::string::npos) &&
      text.find("fail") == std::string::npos)
    return false;
  if (line.rfind("stderr", 0) == 0) return true;
  for (const char* mark : {"error", "timestep too small", "interrupted", "aborted", "singular matrix",
                           "iteration limit", "stepping failed", "no such vector", "unknown subckt",
                           "could not find", "unable to find", "cannot open", "can't find"})
    if (text.find(mark) != std::string::npos) return true;
  return false;
}

namespace {

bool is_analysis(const std::string& line) {
  std::string word = lower(line.substr(0, line.find(' ')));
  return word == "tran" || word == "op" || word == "dc" || word == "ac" || word == "run";
}

// libngspice 45 reads .spiceinit from the working directory, else from the passwd home, and
// crashes when ngSpice_nospiceinit is called before ngSpice_Init. A user's file could change the
// figures, so a session refuses to start beside one.
void refuse_spiceinit() {
  std::vector<std::string> places{".spiceinit"};
  if (const passwd* user = ::getpwuid(::getuid()); user && user->pw_dir)
    places.push_back(std::string(user->pw_dir) + "/.spiceinit");
  for (const auto& place : places)
    if (::access(place.c_str(), F_OK) == 0)
      throw SpiceError(fmt::format("{} would be read by libngspice and can change the figures; move it away", place));
}

}  // namespace

const std::vector<std::string>& session_settings() {
  // ngbehavior=hsa is the kit's own spinit setting, so nf and W are read as the kit means them
  static const std::vector<std::string> settings{"set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"};
  return settings;
}

Session::Session(const std::string& log_path) {
  if (active) throw SpiceError("a libngspice session is already open in this process");
  if (!log_path.empty()) {
    log_ = std::fopen(log_path.c_str(), "w");
    if (!log_) throw SpiceError("cannot write session log " + log_path);
  }
  active = this;

  if (!initialised) {
    refuse_spiceinit();
    if (ngSpice_Init(send_char, send_stat, controlled_exit, nullptr, nullptr, thread_running, nullptr) != 0) {
      active = nullptr;
      throw SpiceError("ngSpice_Init failed");
    }
    initialised = true;
  }
  for (const auto& setting : session_settings()) command(setting);
}

Session::~Session() {
  if (active == this) {
    if (!exited_ && loads_ > 0) {
      ngSpice_Command(const_cast<char*>("destroy all"));
      ngSpice_Command(const_cast<char*>("remcirc"));
    }
    active = nullptr;
  }
  if (log_) std::fclose(log_);
}

void Session::on_output(const std::string& line) {
  if (log_) std::fprintf(log_, "%s\n", line.c_str());
  recent_.push_back(line);
  if (recent_.size() > 12) recent_.erase(recent_.begin());
  if (is_spice_error(line)) errors_.push_back(line);
}

void Session::on_exit(int status, bool on_quit) {
  exited_ = true;
  errors_.push_back(fmt::format("libngspice exited with status {}{}", status, on_quit ? " on quit" : ""));
}

void Session::raise_errors(const std::string& what) {
  if (errors_.empty()) return;
  std::string message = fmt::format("ngspice failed on {} ({}):", what, deck_.empty() ? "no deck" : deck_);
  for (const auto& error : errors_) message += "\n  " + error;
  errors_.clear();
  throw SpiceError(message);
}

void Session::load(const std::vector<std::string>& lines, const std::string& name) {
  if (exited_) throw SpiceError("libngspice has exited; cannot load " + name);
  if (loads_ > 0) throw SpiceError(fmt::format("session already holds {}; cannot load {}", deck_, name));
  if (lines.empty() || lower(lines.back()) != ".end") throw SpiceError("deck " + name + " does not end with .end");
  deck_ = name;

  std::vector<std::string> copy = lines;
  std::vector<char*> pointers;
  for (auto& line : copy) pointers.push_back(line.data());
  pointers.push_back(nullptr);
  errors_.clear();
  int status = ngSpice_Circ(pointers.data());
  ++loads_;
  if (status != 0) errors_.push_back(fmt::format("ngSpice_Circ returned {}", status));
  raise_errors("load");
}

void Session::command(const std::string& line) {
  if (exited_) throw SpiceError("libngspice has exited; cannot run '" + line + "'");
  bool analysis = is_analysis(line);
  if (analysis) readable_ = false;
  if (lower(line).rfind("destroy", 0) == 0) readable_ = false;
  errors_.clear();
  std::string copy = line;
  int status = ngSpice_Command(copy.data());
  if (status != 0) errors_.push_back(fmt::format("command returned {}", status));
  raise_errors("'" + line + "'");
  if (analysis) {
    ++analyses_;
    readable_ = true;
  }
}

std::vector<double> Session::vector(const std::string& name) const {
  if (!readable_) throw SpiceError(fmt::format("no finished analysis to read {} from ({})", name, deck_));
  std::string copy = name;
  pvector_info info = ngGet_Vec_Info(copy.data());
  if (!info || !info->v_realdata || info->v_length <= 0)
    throw SpiceError(fmt::format("no vector {} in the last analysis of {}", name, deck_));
  return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
}

}  // namespace nesa
