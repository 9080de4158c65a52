#include "spice/pool.h"

#include <algorithm>
#include <cerrno>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <deque>
#include <fstream>
#include <map>
#include <string_view>

#include <fcntl.h>
#include <poll.h>
#include <sys/wait.h>
#include <unistd.h>

#include "core/error.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace overdrive::spice {

namespace {

void write_all(int fd, const std::string& text) {
  size_t done = 0;
  while (done < text.size()) {
    ssize_t count = ::write(fd, text.data() + done, text.size() - done);
    if (count < 0) {
      if (errno == EINTR) continue;
      fail(std::string("pipe write failed: ") + std::strerror(errno));
    }
    done += static_cast<size_t>(count);
  }
}

bool read_line_blocking(int fd, std::string& buffer, std::string& line) {
  while (true) {
    auto end = buffer.find('\n');
    if (end != std::string::npos) {
      line = buffer.substr(0, end);
      buffer.erase(0, end + 1);
      return true;
    }
    char chunk[65536];
    ssize_t count = ::read(fd, chunk, sizeof chunk);
    if (count < 0 && errno == EINTR) continue;
    if (count <= 0) return false;
    buffer.append(chunk, static_cast<size_t>(count));
  }
}

[[noreturn]] void worker_main(int input, int output, const fs::path& folder, const Kit& kit, long loads_before_restart) {
  int status = 0;
  try {
    fs::create_directories(folder);
    fs::copy_file(kit.spiceinit, folder / ".spiceinit", fs::copy_options::overwrite_existing);
    if (::chdir(folder.c_str()) != 0) fail("cannot enter run folder " + folder.string());
    ::setenv("PDK", kit.name.c_str(), 1);
    ::setenv("OMP_NUM_THREADS", "1", 1);
    ::setenv("HOME", folder.c_str(), 1);
    int log = ::open("ngspice.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (log >= 0) {
      ::dup2(log, 1);
      ::dup2(log, 2);
      ::close(log);
    }
    Session session;
    write_all(output, nlohmann::json{{"hello", session.version()}}.dump() + "\n");
    std::string buffer, line, loaded;
    long loads = 0;
    while (read_line_blocking(input, buffer, line)) {
      auto job = nlohmann::json::parse(line);
      auto reply = run_job(job, session, loaded);
      loads += reply.value("loads", 0L);
      bool spent = loads >= loads_before_restart;
      if (spent) reply["spent"] = true;
      write_all(output, reply.dump() + "\n");
      // ngspice can't be used after it asked to exit, so this worker ends and the pool starts another, as it does
      // once the worker has loaded its share of decks
      if (session.broken() || spent) break;
    }
  } catch (const std::exception& error) {
    try {
      write_all(output, nlohmann::json{{"fatal", error.what()}}.dump() + "\n");
    } catch (...) {
    }
    status = 3;
  }
  ::_exit(status);
}

// CPU of this worker process so far, ngspice's background thread included
double process_cpu() {
  timespec now{};
  ::clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now);
  return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

}  // namespace

nlohmann::json run_job(const nlohmann::json& job, Session& session, std::string& loaded_deck) {
  double cpu_start = process_cpu();
  nlohmann::json results = nlohmann::json::array();
  const auto& points = job.at("points");
  std::string deck = job.at("deck").get<std::string>();
  std::string load_error;
  long loads = 0;
  if (deck != loaded_deck) {
    ++loads;
    try {
      loaded_deck.clear();
      // the run folder keeps the deck last loaded, so a failed run can be repeated in the ngspice program
      std::ofstream("deck.sp") << deck;
      session.load(deck);
      loaded_deck = deck;
    } catch (const Error& error) {
      load_error = error.what();
    }
  }
  for (auto& point : points) {
    nlohmann::json outcome;
    if (!load_error.empty()) {
      outcome = {{"ok", false}, {"error", load_error}};
    } else {
      try {
        std::map<std::string, std::vector<double>> alters;
        if (point.contains("alters")) alters = point.at("alters").get<std::map<std::string, std::vector<double>>>();
        session.alter(point.at("params").get<std::map<std::string, double>>(), alters);
        TransientRequest request;
        auto& tran = point.at("tran");
        request.step = tran.at("step").get<double>();
        request.stop = tran.at("stop").get<double>();
        request.max_step = tran.at("max_step").get<double>();
        request.max_points = point.at("max_points").get<long>();
        request.observe = measure::request_from_json(point.at("observe"));
        auto run = session.transient(request);
        if (run.ok)
          outcome = {{"ok", true}, {"observations", measure::to_json(run.observations)}};
        else
          outcome = {{"ok", false}, {"error", run.error}};
      } catch (const std::exception& error) {
        outcome = {{"ok", false}, {"error", error.what()}};
        loaded_deck.clear();
      }
    }
    results.push_back(outcome);
    if (session.broken()) loaded_deck.clear();
  }
  // the job's CPU, a deck load included, goes with its first point
  if (!results.empty()) results[0]["cpu"] = process_cpu() - cpu_start;
  return {{"id", job.at("id")}, {"results", results}, {"broken", session.broken()}, {"loads", loads}};
}

Pool::Pool(int workers, fs::path run_root, Kit kit, long loads_before_restart)
    : run_root_(std::move(run_root)), kit_(std::move(kit)), loads_before_restart_(loads_before_restart) {
  if (workers < 1) fail("--jobs must be at least 1");
  if (loads_before_restart < 1) fail("internal: a worker must be allowed at least one deck load");
  std::signal(SIGPIPE, SIG_IGN);
  workers_.resize(static_cast<size_t>(workers));
  for (size_t slot = 0; slot < workers_.size(); ++slot) start(slot);
}

Pool::~Pool() {
  for (size_t slot = 0; slot < workers_.size(); ++slot) stop(slot);
}

void Pool::start(size_t slot) {
  int down[2], up[2];
  if (::pipe(down) != 0 || ::pipe(up) != 0) fail("cannot make worker pipes");
  char name[16];
  std::snprintf(name, sizeof name, "w%02zu", slot);
  auto folder = run_root_ / name;
  std::fflush(nullptr);
  int pid = ::fork();
  if (pid < 0) fail("cannot fork a worker");
  if (pid == 0) {
    ::close(down[1]);
    ::close(up[0]);
    for (auto& other : workers_) {
      if (other.to_worker >= 0) ::close(other.to_worker);
      if (other.from_worker >= 0) ::close(other.from_worker);
    }
    worker_main(down[0], up[1], folder, kit_, loads_before_restart_);
  }
  ::close(down[0]);
  ::close(up[1]);
  auto& worker = workers_[slot];
  worker = Worker{};
  worker.pid = pid;
  worker.to_worker = down[1];
  worker.from_worker = up[0];
  std::string line;
  if (!read_line(worker, line)) fail("worker " + std::string(name) + " ended before it started ngspice; see " + (folder / "ngspice.log").string());
  auto hello = nlohmann::json::parse(line);
  if (hello.contains("fatal")) fail("worker " + std::string(name) + " could not start: " + hello["fatal"].get<std::string>());
  auto version = hello.at("hello").get<std::string>();
  if (!version_.empty() && version != version_) fail("workers report different ngspice versions");
  version_ = version;
}

void Pool::stop(size_t slot) {
  auto& worker = workers_[slot];
  if (worker.to_worker >= 0) ::close(worker.to_worker);
  if (worker.from_worker >= 0) ::close(worker.from_worker);
  if (worker.pid > 0) {
    int status = 0;
    ::waitpid(worker.pid, &status, 0);
  }
  worker = Worker{};
}

bool Pool::read_line(Worker& worker, std::string& line) {
  return read_line_blocking(worker.from_worker, worker.buffer, line);
}

long Pool::submit(nlohmann::json job) {
  if (!job.contains("deck") || !job.contains("points") || job.at("points").empty()) fail("internal: a job without its deck or points");
  long id = next_id_++;
  auto known = deck_ids_.emplace(job.at("deck").get<std::string>(), static_cast<long>(deck_ids_.size()));
  long deck = known.first->second;
  if (known.second) waiting_per_deck_.push_back(0);
  ++waiting_per_deck_[static_cast<size_t>(deck)];
  waiting_.push_back({id, deck, std::move(job)});
  ++owed_;
  dispatch();
  return id;
}

// A worker keeps its deck where a job of it waits. Otherwise it takes the deck with the most jobs waiting, the oldest
// such job first, so that a load serves as many runs as it can. Workers that keep their deck choose first, so that a
// switching worker does not take the job that a worker holding its deck is free for.
void Pool::dispatch() {
  auto send = [&](Worker& worker, std::deque<Waiting>::iterator next) {
    auto entry = std::move(*next);
    waiting_.erase(next);
    --waiting_per_deck_[static_cast<size_t>(entry.deck)];
    entry.job["id"] = entry.id;
    worker.job = entry.id;
    worker.points = entry.job.at("points").size();
    worker.deck = entry.deck;
    write_all(worker.to_worker, entry.job.dump() + "\n");
  };
  for (auto& worker : workers_) {
    if (worker.job >= 0 || waiting_.empty()) continue;
    auto next = std::find_if(waiting_.begin(), waiting_.end(), [&](const Waiting& entry) { return entry.deck == worker.deck; });
    if (next != waiting_.end()) send(worker, next);
  }
  for (auto& worker : workers_) {
    if (worker.job >= 0 || waiting_.empty()) continue;
    auto most = std::max_element(waiting_per_deck_.begin(), waiting_per_deck_.end()) - waiting_per_deck_.begin();
    send(worker, std::find_if(waiting_.begin(), waiting_.end(), [&](const Waiting& entry) { return entry.deck == most; }));
  }
}

std::pair<long, nlohmann::json> Pool::next() {
  if (owed_ == 0) fail("internal: a reply was asked for with no job owed");
  auto failed_reply = [](long id, size_t points, const std::string& text) {
    nlohmann::json results = nlohmann::json::array();
    for (size_t p = 0; p < points; ++p) results.push_back({{"ok", false}, {"error", text}});
    return nlohmann::json{{"id", id}, {"results", results}};
  };

  while (returned_.empty()) {
    dispatch();
    std::vector<pollfd> watched;
    std::vector<size_t> slots;
    for (size_t slot = 0; slot < workers_.size(); ++slot) {
      if (workers_[slot].job < 0) continue;
      watched.push_back({workers_[slot].from_worker, POLLIN, 0});
      slots.push_back(slot);
    }
    if (watched.empty()) fail("internal: worker pool owes replies but no worker is busy");
    if (::poll(watched.data(), watched.size(), -1) < 0) {
      if (errno == EINTR) continue;
      fail("poll on workers failed");
    }
    for (size_t w = 0; w < watched.size(); ++w) {
      if (!(watched[w].revents & (POLLIN | POLLHUP | POLLERR))) continue;
      size_t slot = slots[w];
      auto& worker = workers_[slot];
      long id = worker.job;
      std::string line;
      if (read_line(worker, line)) {
        auto reply = nlohmann::json::parse(line);
        bool spent = reply.value("spent", false);
        bool restart = reply.contains("fatal") || reply.value("broken", false) || spent;
        if (reply.contains("fatal")) reply = failed_reply(id, worker.points, "worker failed: " + reply["fatal"].get<std::string>());
        loads_ += reply.value("loads", 0L);
        restarts_ += spent;
        returned_.push_back({id, reply});
        worker.job = -1;
        // a worker whose ngspice exited, or that has loaded its share of decks, ends after replying
        if (restart) {
          stop(slot);
          start(slot);
        }
      } else {
        returned_.push_back({id, failed_reply(id, worker.points, "worker w" + std::to_string(slot) + " ended while running a job")});
        stop(slot);
        start(slot);
      }
    }
  }
  // The worker that replied stays free until the caller has seen the reply, because the caller's next job is
  // often of the same deck; submit() or the next call gives it work.
  auto reply = std::move(returned_.front());
  returned_.pop_front();
  --owed_;
  return reply;
}

std::vector<nlohmann::json> Pool::run(const std::vector<nlohmann::json>& jobs) {
  if (owed_ != 0) fail("internal: a batch was run while other jobs are owed");
  std::vector<nlohmann::json> replies(jobs.size());
  std::map<long, size_t> order;
  for (size_t k = 0; k < jobs.size(); ++k) order[submit(jobs[k])] = k;
  for (size_t k = 0; k < jobs.size(); ++k) {
    auto [id, reply] = next();
    replies[order.at(id)] = reply;
  }
  return replies;
}

}  // namespace overdrive::spice
