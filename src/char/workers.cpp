// Forked workers
#include "char/workers.h"

#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

namespace fs = std::filesystem;

namespace nesa {

namespace {

std::string describe_status(int status) {
  if (WIFEXITED(status)) return fmt::format("exited with {}", WEXITSTATUS(status));
  if (WIFSIGNALED(status)) return fmt::format("was killed by signal {}", WTERMSIG(status));
  return fmt::format("ended with status {}", status);
}

}  // namespace

WorkerRun run_workers(std::size_t count, int jobs, const std::function<int(std::size_t unit, int slot)>& work,
                      const std::function<std::string(std::size_t unit)>& name) {
  if (jobs < 1) throw std::runtime_error("--jobs must be at least 1");
  WorkerRun run;
  std::map<pid_t, std::pair<std::size_t, int>> running;  // pid -> unit, slot
  std::vector<int> free_slots;
  for (int slot = jobs - 1; slot >= 0; --slot) free_slots.push_back(slot);
  std::size_t next = 0;
  while (!running.empty() || (run.failures.empty() && next < count)) {
    while (run.failures.empty() && next < count && !free_slots.empty()) {
      int slot = free_slots.back();
      free_slots.pop_back();
      std::fflush(stdout);
      std::fflush(stderr);
      pid_t pid = ::fork();
      if (pid < 0) throw std::runtime_error("fork failed");
      if (pid == 0) {
        int code = work(next, slot);
        std::fflush(stdout);
        std::fflush(stderr);
        ::_exit(code);
      }
      running[pid] = {next, slot};
      ++next;
    }
    int status = 0;
    pid_t pid = ::waitpid(-1, &status, 0);
    if (pid < 0) throw std::runtime_error("waitpid failed with workers still counted");
    auto found = running.find(pid);
    if (found == running.end()) continue;
    auto [unit, slot] = found->second;
    running.erase(found);
    free_slots.push_back(slot);
    if (WIFEXITED(status) && WEXITSTATUS(status) == 0) {
      run.finished.push_back({unit, slot});
      std::printf("nesa: %s done by worker w%d\n", name(unit).c_str(), slot);
    } else {
      run.failures.push_back(fmt::format("unit {} (worker w{}) {}", name(unit), slot, describe_status(status)));
    }
    std::fflush(stdout);
  }
  run.not_started = count - next;
  return run;
}

void throw_on_failures(const WorkerRun& run, const std::string& what) {
  if (run.failures.empty()) return;
  std::string message = what + " failed:";
  for (const auto& failure : run.failures) message += "\n  " + failure;
  if (run.not_started > 0) message += fmt::format("\n  {} units were not started", run.not_started);
  throw std::runtime_error(message);
}

std::string command_line() {
  std::ifstream in("/proc/self/cmdline", std::ios::binary);
  std::string text = "nesa";
  bool first = true;
  for (std::string word; std::getline(in, word, '\0');) {
    if (!first) text += " " + word;
    first = false;
  }
  return text;
}

std::string relative(const std::string& path) {
  fs::path given(path);
  if (given.is_relative()) return given.lexically_normal().generic_string();
  return given.lexically_relative(fs::current_path()).generic_string();
}

}  // namespace nesa
