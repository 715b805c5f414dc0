// One libngspice session
#pragma once

#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

namespace nesa {

// An ngspice error line, a failed command or an exit of the library
struct SpiceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// libngspice holds one simulator per process, so only one Session can be open at a time.
// Output goes to the log file given (none when empty).
class Session {
 public:
  explicit Session(const std::string& log_path = "");
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  // Load a deck by lines (title first, .end last), exactly one per session
  void load(const std::vector<std::string>& lines, const std::string& name);

  // Run a command. An analysis (tran, op) leaves its vectors readable only when it ends without error.
  void command(const std::string& line);

  // A vector of the last analysis (node name, or source#branch)
  std::vector<double> vector(const std::string& name) const;

  int loads() const { return loads_; }
  int analyses() const { return analyses_; }
  const std::string& deck() const { return deck_; }

  // Callback entry points (called by libngspice on this thread)
  void on_output(const std::string& line);
  void on_exit(int status, bool on_quit);

 private:
  void raise_errors(const std::string& what);

  std::FILE* log_ = nullptr;
  std::vector<std::string> errors_;
  std::vector<std::string> recent_;  // last lines, quoted in errors
  bool exited_ = false;
  bool readable_ = false;
  int loads_ = 0;
  int analyses_ = 0;
  std::string deck_;
};

// A line of libngspice output that marks a failure: anything on stderr but the notes of gmin or source
// stepping that converged, and error words on stdout
bool is_spice_error(const std::string& line);

// The settings every session makes before its deck is loaded
const std::vector<std::string>& session_settings();

}  // namespace nesa
