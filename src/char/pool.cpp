// Worker processes that keep their deck loaded between units
#include "char/pool.h"

#include <poll.h>
#include <sys/wait.h>
#include <unistd.h>

#include <csignal>
#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstring>
#include <stdexcept>

#include <fmt/format.h>

namespace nesa {

namespace {

double monotonic_seconds() {
  return std::chrono::duration<double>(std::chrono::steady_clock::now().time_since_epoch()).count();
}

void write_all(int fd, const std::string& text) {
  std::size_t done = 0;
  while (done < text.size()) {
    ssize_t written = ::write(fd, text.data() + done, text.size() - done);
    if (written < 0 && errno == EINTR) continue;
    if (written <= 0) throw std::runtime_error(fmt::format("pipe write failed: {}", std::strerror(errno)));
    done += static_cast<std::size_t>(written);
  }
}

std::string describe_status(int status) {
  if (WIFEXITED(status)) return fmt::format("exited with {}", WEXITSTATUS(status));
  if (WIFSIGNALED(status)) return fmt::format("was killed by signal {}", WTERMSIG(status));
  return fmt::format("ended with status {}", status);
}

}  // namespace

std::size_t pick_unit(const std::vector<Candidate>& ready, const std::optional<Held>& held) {
  if (ready.empty()) throw std::runtime_error("no ready unit to pick");
  auto tier = [&](const Candidate& c) {
    if (!held || c.cell != held->cell) return 2;
    return c.kind == held->kind ? 0 : 1;
  };
  std::size_t best = 0;
  for (std::size_t i = 1; i < ready.size(); ++i) {
    const Candidate& a = ready[i];
    const Candidate& b = ready[best];
    if (tier(a) != tier(b)) {
      if (tier(a) < tier(b)) best = i;
      continue;
    }
    if (a.size != b.size) {
      if (a.size > b.size) best = i;
      continue;
    }
    if (a.order < b.order) best = i;
  }
  return best;
}

WorkerPool::WorkerPool(int jobs, Serve serve) : serve_(std::move(serve)) {
  if (jobs < 1) throw std::runtime_error("--jobs must be at least 1");
  // a worker that died must not take the parent with it on the next write
  ::signal(SIGPIPE, SIG_IGN);
  started_ = monotonic_seconds();
  int wake[2];
  if (::pipe(wake) != 0) throw std::runtime_error("pipe failed");
  wake_read_ = wake[0];
  wake_write_ = wake[1];

  // fork every worker before the dealer thread exists
  for (int slot = 0; slot < jobs; ++slot) {
    int request[2], reply[2];
    if (::pipe(request) != 0 || ::pipe(reply) != 0) throw std::runtime_error("pipe failed");
    std::fflush(stdout);
    std::fflush(stderr);
    pid_t pid = ::fork();
    if (pid < 0) throw std::runtime_error("fork failed");
    if (pid == 0) {
      for (const auto& other : workers_) {
        ::close(other.request_fd);
        ::close(other.reply_fd);
      }
      ::close(wake_read_);
      ::close(wake_write_);
      ::close(request[1]);
      ::close(reply[0]);
      serve_requests(slot, request[0], reply[1]);
      std::fflush(stdout);
      std::fflush(stderr);
      ::_exit(0);
    }
    ::close(request[0]);
    ::close(reply[1]);
    Worker worker;
    worker.pid = pid;
    worker.request_fd = request[1];
    worker.reply_fd = reply[0];
    workers_.push_back(std::move(worker));
  }
  dealer_ = std::thread([this] { deal(); });
}

WorkerPool::~WorkerPool() {
  if (dealer_.joinable()) {
    try {
      finish();
    } catch (const std::exception& error) {
      std::fprintf(stderr, "nesa: closing the workers: %s\n", error.what());
    }
  }
}

double WorkerPool::now() const { return monotonic_seconds() - started_; }

void WorkerPool::serve_requests(int slot, int request_fd, int reply_fd) {
  std::FILE* in = ::fdopen(request_fd, "r");
  if (!in) ::_exit(3);
  char* line = nullptr;
  std::size_t capacity = 0;
  while (::getline(&line, &capacity, in) > 0) {
    nlohmann::json reply;
    try {
      auto request = nlohmann::json::parse(line);
      reply["order"] = request.at("order");
      Unit unit;
      unit.cell = request.at("cell").get<std::size_t>();
      unit.kind = deck_kind_named(request.at("kind").get<std::string>());
      unit.size = request.at("size").get<long>();
      unit.label = request.at("label").get<std::string>();
      unit.task = request.at("task");
      reply["result"] = serve_(slot, unit);
      reply["ok"] = true;
    } catch (const std::exception& error) {
      reply["ok"] = false;
      reply["error"] = error.what();
    }
    std::fflush(stdout);
    std::fflush(stderr);
    try {
      write_all(reply_fd, reply.dump() + "\n");
    } catch (const std::exception&) {
      ::_exit(4);
    }
  }
  std::free(line);
}

void WorkerPool::deal() {
  try {
    deal_units();
  } catch (const std::exception& error) {
    std::lock_guard<std::mutex> lock(mutex_);
    if (failure_.empty()) failure_ = std::string("the dealer failed: ") + error.what();
    changed_.notify_all();
  }
}

void WorkerPool::deal_units() {
  std::unique_lock<std::mutex> lock(mutex_);
  while (true) {
    // hand ready units to idle workers
    for (std::size_t w = 0; w < workers_.size() && failure_.empty(); ++w) {
      Worker& worker = workers_[w];
      if (!worker.alive || worker.busy) continue;
      std::vector<Candidate> ready;
      std::vector<std::size_t> orders;
      for (const auto& [order, item] : pending_)
        if (item->slot < 0 && !item->done) {
          ready.push_back({item->unit.cell, item->unit.kind, item->unit.size, order});
          orders.push_back(order);
        }
      if (ready.empty()) break;
      auto& item = pending_.at(orders[pick_unit(ready, worker.held)]);
      nlohmann::json request{{"order", item->order},
                             {"cell", item->unit.cell},
                             {"kind", deck_kind_name(item->unit.kind)},
                             {"size", item->unit.size},
                             {"label", item->unit.label},
                             {"task", item->unit.task}};
      item->slot = static_cast<int>(w);
      item->dealt = now();
      worker.busy = true;
      worker.unit = item->order;
      try {
        write_all(worker.request_fd, request.dump() + "\n");
      } catch (const std::exception& error) {
        item->done = item->failed = true;
        item->error = fmt::format("cannot reach worker w{}: {}", w, error.what());
        failure_ = fmt::format("{}: {}", item->unit.label, item->error);
        worker.busy = false;
      }
    }

    bool busy = false;
    for (const auto& worker : workers_) busy = busy || worker.busy;
    if (stopping_ && !busy) break;

    // wait for a reply or a new unit
    std::vector<pollfd> fds{{wake_read_, POLLIN, 0}};
    std::vector<std::size_t> polled;
    for (std::size_t w = 0; w < workers_.size(); ++w)
      if (workers_[w].alive) {
        fds.push_back({workers_[w].reply_fd, POLLIN, 0});
        polled.push_back(w);
      }
    lock.unlock();
    int ready = ::poll(fds.data(), fds.size(), -1);
    lock.lock();
    if (ready < 0 && errno != EINTR) {
      failure_ = "poll failed";
      changed_.notify_all();
      break;
    }
    if (fds[0].revents) {
      char bytes[64];
      (void)::read(wake_read_, bytes, sizeof bytes);
    }

    // read replies; a closed pipe is a dead worker
    for (std::size_t i = 0; i < polled.size(); ++i) {
      if (!fds[i + 1].revents) continue;
      Worker& worker = workers_[polled[i]];
      char bytes[65536];
      ssize_t count = ::read(worker.reply_fd, bytes, sizeof bytes);
      if (count < 0 && errno == EINTR) continue;
      if (count <= 0) {
        int status = 0;
        ::waitpid(worker.pid, &status, 0);
        worker.alive = false;
        std::string reason = fmt::format("worker w{} {}", polled[i], describe_status(status));
        if (worker.busy) {
          auto& item = pending_.at(worker.unit);
          item->done = item->failed = true;
          item->error = reason;
          if (failure_.empty()) failure_ = fmt::format("{}: {}", item->unit.label, reason);
        } else if (!stopping_ && failure_.empty()) {
          failure_ = reason;
        }
        worker.busy = false;
        continue;
      }
      worker.buffer.append(bytes, static_cast<std::size_t>(count));
      for (auto end = worker.buffer.find('\n'); end != std::string::npos; end = worker.buffer.find('\n')) {
        std::string line = worker.buffer.substr(0, end);
        worker.buffer.erase(0, end + 1);
        auto& item = pending_.at(worker.unit);
        try {
          auto reply = nlohmann::json::parse(line);
          if (reply.at("order").get<std::size_t>() != item->order) throw std::runtime_error("a reply to another unit");
          if (reply.at("ok").get<bool>()) {
            item->result = std::move(reply.at("result"));
          } else {
            item->failed = true;
            item->error = reply.at("error").get<std::string>();
          }
        } catch (const std::exception& error) {
          item->failed = true;
          item->error = fmt::format("unreadable reply from worker w{}: {}", polled[i], error.what());
        }
        item->done = true;
        worker.busy = false;
        worker.held = Held{item->unit.cell, item->unit.kind};
        if (item->failed) {
          if (failure_.empty()) failure_ = fmt::format("{} (worker w{}): {}", item->unit.label, polled[i], item->error);
        } else {
          UnitRecord record{item->unit.cell, item->unit.kind, item->unit.label, item->slot, item->dealt, now(), {}};
          if (item->result.is_object() && item->result.contains("stats")) record.result = item->result.at("stats");
          records_.push_back(std::move(record));
          std::printf("nesa: %s done by worker w%d\n", item->unit.label.c_str(), item->slot);
          std::fflush(stdout);
        }
      }
    }
    changed_.notify_all();
  }
  changed_.notify_all();
}

std::vector<nlohmann::json> WorkerPool::run(const std::vector<Unit>& units) {
  std::vector<std::shared_ptr<Pending>> mine;
  {
    std::lock_guard<std::mutex> lock(mutex_);
    if (!failure_.empty()) throw std::runtime_error("the workers stopped after a failure: " + failure_);
    if (stopping_) throw std::runtime_error("the workers are closed");
    for (const auto& unit : units) {
      auto item = std::make_shared<Pending>();
      item->unit = unit;
      item->order = next_order_++;
      pending_[item->order] = item;
      mine.push_back(item);
    }
  }
  char byte = 1;
  (void)::write(wake_write_, &byte, 1);

  std::unique_lock<std::mutex> lock(mutex_);
  changed_.wait(lock, [&] {
    if (!failure_.empty()) return true;
    for (const auto& item : mine)
      if (!item->done) return false;
    return true;
  });
  std::string errors;
  int not_started = 0;
  for (const auto& item : mine) {
    if (item->failed) errors += fmt::format("\n  {}: {}", item->unit.label, item->error);
    if (!item->done && item->slot < 0) ++not_started;
    if (item->done || item->slot < 0) pending_.erase(item->order);
  }
  if (!errors.empty()) throw std::runtime_error("units failed:" + errors);
  if (!failure_.empty())
    throw std::runtime_error(fmt::format("{} units were not started, as the workers stopped after a failure: {}",
                                         not_started, failure_));
  std::vector<nlohmann::json> results;
  for (const auto& item : mine) results.push_back(std::move(item->result));
  return results;
}

std::vector<UnitRecord> WorkerPool::finish() {
  {
    std::lock_guard<std::mutex> lock(mutex_);
    stopping_ = true;
  }
  char byte = 1;
  (void)::write(wake_write_, &byte, 1);
  if (dealer_.joinable()) dealer_.join();

  // closed requests end the workers
  std::string errors;
  for (auto& worker : workers_) {
    for (int* fd : {&worker.request_fd, &worker.reply_fd})
      if (*fd >= 0) ::close(*fd);
    worker.request_fd = worker.reply_fd = -1;
  }
  for (std::size_t w = 0; w < workers_.size(); ++w) {
    Worker& worker = workers_[w];
    if (!worker.alive) continue;
    int status = 0;
    ::waitpid(worker.pid, &status, 0);
    worker.alive = false;
    if (!(WIFEXITED(status) && WEXITSTATUS(status) == 0)) errors += fmt::format("\n  worker w{} {}", w, describe_status(status));
  }
  ::close(wake_read_);
  ::close(wake_write_);
  wake_read_ = wake_write_ = -1;
  if (!errors.empty()) throw std::runtime_error("workers ended badly:" + errors);
  return records_;
}

}  // namespace nesa
