#include "spice/session.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <condition_variable>
#include <limits>
#include <memory>
#include <mutex>
#include <sstream>

#include <ngspice/sharedspice.h>

#include "core/error.h"
#include "core/text.h"
#include "spice/deck.h"

namespace overdrive::spice {

namespace {

// Callback state; one Session a process
struct State {
  std::mutex mutex;
  std::condition_variable changed;
  std::vector<std::string> text;
  bool error_seen = false;
  std::string error_text;
  std::atomic<bool> exited{false};
  bool idle = true;
  bool over_limit = false;
  long max_points = 0;
  std::unique_ptr<measure::Recorder> recorder;
  std::vector<int> node_index;
  std::vector<int> supply_index;
  std::vector<std::pair<int, std::string>> state_index;  // every node voltage, for a snapshot
  std::vector<double> state_values;
  std::vector<double> state_lowest, state_highest;  // from the window start on
  bool mapped = false;
  std::string map_error;
  std::string status;
};

State* state = nullptr;

bool marks_failure(const std::string& line) {
  auto text = line;
  for (const char* prefix : {"stderr ", "stdout "})
    if (text.rfind(prefix, 0) == 0) text = text.substr(7);
  auto low = lower(text);
  return low.rfind("error", 0) == 0 || low.find("timestep too small") != std::string::npos ||
         low.find("simulation(s) aborted") != std::string::npos || low.find("cannot recover") != std::string::npos;
}

int on_char(char* line, int, void*) {
  std::lock_guard<std::mutex> lock(state->mutex);
  std::string text = line ? line : "";
  state->text.push_back(text);
  if (marks_failure(text)) {
    state->error_seen = true;
    if (!state->error_text.empty()) state->error_text += "\n";
    state->error_text += text;
  }
  return 0;
}

int on_stat(char* text, int, void*) {
  std::lock_guard<std::mutex> lock(state->mutex);
  state->status = text ? text : "";
  return 0;
}

int on_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
  std::lock_guard<std::mutex> lock(state->mutex);
  state->exited = true;
  state->error_seen = true;
  state->error_text += (state->error_text.empty() ? "" : "\n") + std::string("ngspice asked to exit with status ") +
                       std::to_string(status);
  state->changed.notify_all();
  return 0;
}

int on_init(pvecinfoall info, int, void*) {
  std::lock_guard<std::mutex> lock(state->mutex);
  if (!state->recorder) return 0;
  auto& request = state->recorder->request();
  state->node_index.assign(request.nodes.size(), -1);
  state->supply_index.assign(request.supplies.size(), -1);
  for (int k = 0; k < info->veccount; ++k) {
    auto name = lower(info->vecs[k]->vecname);
    for (size_t n = 0; n < request.nodes.size(); ++n)
      if (name == lower(request.nodes[n]) || name == "v(" + lower(request.nodes[n]) + ")") state->node_index[n] = k;
    for (size_t s = 0; s < request.supplies.size(); ++s)
      if (name == lower(request.supplies[s]) + "#branch" || name == "i(" + lower(request.supplies[s]) + ")")
        state->supply_index[s] = k;
  }
  state->state_index.clear();
  if (request.state)
    for (int k = 0; k < info->veccount; ++k) {
      auto name = lower(info->vecs[k]->vecname);
      // device-internal nodes and branch currents carry a '#'; ngspice makes the internal nodes itself, after the
      // deck is read, so no .ic can name them
      if (name == "time" || name.find('#') != std::string::npos || name.rfind("i(", 0) == 0) continue;
      if (name.rfind("v(", 0) == 0 && name.back() == ')') name = name.substr(2, name.size() - 3);
      state->state_index.emplace_back(k, name);
    }
  state->state_values.assign(state->state_index.size(), 0.0);
  state->state_lowest.assign(state->state_index.size(), std::numeric_limits<double>::infinity());
  state->state_highest.assign(state->state_index.size(), -std::numeric_limits<double>::infinity());
  state->mapped = true;
  state->map_error.clear();
  for (size_t n = 0; n < request.nodes.size(); ++n)
    if (state->node_index[n] < 0) state->map_error += " " + request.nodes[n];
  for (size_t s = 0; s < request.supplies.size(); ++s)
    if (state->supply_index[s] < 0) state->map_error += " i(" + request.supplies[s] + ")";
  return 0;
}

int on_data(pvecvaluesall values, int, int, void*) {
  std::lock_guard<std::mutex> lock(state->mutex);
  if (!state->recorder || !state->mapped || !state->map_error.empty() || state->over_limit) return 0;
  int time_index = -1;
  for (int k = 0; k < values->veccount; ++k)
    if (values->vecsa[k]->is_scale) time_index = k;
  if (time_index < 0) return 0;
  std::vector<double> nodes, currents;
  for (int index : state->node_index) nodes.push_back(values->vecsa[index]->creal);
  for (int index : state->supply_index) currents.push_back(values->vecsa[index]->creal);
  state->recorder->add(values->vecsa[time_index]->creal, nodes, currents);
  double time = values->vecsa[time_index]->creal;
  bool swing = state->recorder->request().state_swing && time >= state->recorder->request().window_start;
  for (size_t k = 0; k < state->state_index.size(); ++k) {
    double value = values->vecsa[state->state_index[k].first]->creal;
    state->state_values[k] = value;
    if (!swing) continue;
    state->state_lowest[k] = std::min(state->state_lowest[k], value);
    state->state_highest[k] = std::max(state->state_highest[k], value);
  }
  if (state->recorder->points() > state->max_points) {
    state->over_limit = true;
    state->changed.notify_all();
  }
  return 0;
}

int on_thread(NG_BOOL not_running, int, void*) {
  std::lock_guard<std::mutex> lock(state->mutex);
  state->idle = not_running;
  state->changed.notify_all();
  return 0;
}

}  // namespace

std::string run_failure(const RunEnd& end) {
  if (!end.mapped) return "ngspice ran no transient: " + end.error_text;
  if (!end.missing_vectors.empty()) return "ngspice has no vector for" + end.missing_vectors;
  if (end.over_limit)
    return "transient passed " + std::to_string(end.max_points) + " accepted time points before " +
           format_number(end.stop) + " s";
  if (end.error_seen) return end.error_text.empty() ? "ngspice reported an error" : end.error_text;
  // ngspice 45 drops its --ready-- when the last progress report of a run repeats the percentage it sent before
  // (seen at a 4 ps maximum step, ending on 'tran: 99.4%'), so a transient's own progress report is accepted too
  // and the stop time decides below
  if (end.status.find("--ready--") == std::string::npos && end.status.rfind("tran", 0) != 0)
    return "ngspice did not report the transient; its last status was '" + end.status + "'";
  if (end.end_time < end.stop * (1 - 1e-9))
    return "transient ended at " + format_number(end.end_time) + " s, short of " + format_number(end.stop) + " s";
  return "";
}

Session::Session() {
  if (state) fail("a process holds one ngspice session only");
  state = new State;
  if (ngSpice_Init(on_char, on_stat, on_exit, on_data, on_init, on_thread, nullptr) != 0) fail("ngSpice_Init failed");
  // ngspice starts more than one OpenMP thread for device evaluation unless told, whatever OMP_NUM_THREADS says
  command("set num_threads=1");
  auto text = command("version");
  std::stringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    auto at = line.find("ngspice-");
    if (at != std::string::npos) {
      auto end = line.find_first_of(" :", at);
      version_ = line.substr(at, end == std::string::npos ? std::string::npos : end - at);
      break;
    }
  }
  if (version_.empty()) fail("ngspice printed no version");
}

Session::~Session() = default;

bool Session::broken() const { return state->exited; }

std::string Session::command(const std::string& line) {
  {
    std::lock_guard<std::mutex> lock(state->mutex);
    state->text.clear();
  }
  std::vector<char> buffer(line.begin(), line.end());
  buffer.push_back('\0');
  int status = ngSpice_Command(buffer.data());
  std::lock_guard<std::mutex> lock(state->mutex);
  std::string joined;
  for (auto& text : state->text) joined += text + "\n";
  if (status != 0) fail("ngspice command '" + line + "' failed:\n" + joined);
  return joined;
}

void Session::load(const std::string& deck) {
  if (broken()) fail("ngspice session has exited");
  {
    std::lock_guard<std::mutex> lock(state->mutex);
    state->error_seen = false;
    state->error_text.clear();
  }
  // Remove the last circuit first: ngspice keeps the old one current when a new deck fails to parse
  command("remcirc");
  {
    std::lock_guard<std::mutex> lock(state->mutex);
    state->error_seen = false;
    state->error_text.clear();
  }
  auto lines = split_lines(deck);
  std::vector<std::vector<char>> storage;
  std::vector<char*> pointers;
  for (auto& line : lines) {
    storage.emplace_back(line.begin(), line.end());
    storage.back().push_back('\0');
  }
  for (auto& item : storage) pointers.push_back(item.data());
  pointers.push_back(nullptr);
  int status = ngSpice_Circ(pointers.data());
  std::lock_guard<std::mutex> lock(state->mutex);
  if (status != 0 || state->error_seen || state->exited) {
    auto text = state->error_text.empty() ? std::string("ngSpice_Circ returned ") + std::to_string(status) : state->error_text;
    fail("ngspice rejected the deck: " + text);
  }
}

void Session::alter(const std::map<std::string, double>& parameters,
                    const std::map<std::string, std::vector<double>>& devices) {
  {
    std::lock_guard<std::mutex> lock(state->mutex);
    state->error_seen = false;
    state->error_text.clear();
  }
  if (!parameters.empty()) {
    for (auto& [name, value] : parameters) command("alterparam " + name + "=" + spice_number(value));
    command("reset");
  }
  for (auto& [name, values] : devices) {
    if (values.empty()) fail("alter of " + name + " has no value");
    std::string line = "alter " + name + " =";
    if (values.size() == 1) {
      line += " " + spice_number(values[0]);
    } else {
      line += " [";
      for (double value : values) line += " " + spice_number(value);
      line += " ]";
    }
    command(line);
  }
  std::lock_guard<std::mutex> lock(state->mutex);
  if (state->error_seen) fail("ngspice failed to apply parameters: " + state->error_text);
}

RunResult Session::transient(const TransientRequest& request) {
  RunResult result;
  if (broken()) {
    result.error = "ngspice session has exited";
    return result;
  }
  if (!(request.stop > 0 && request.step > 0 && request.max_step > 0 && request.max_points > 0))
    fail("transient needs a positive step, stop, maximum step and point limit");
  command("destroy all");
  command("delete all");
  std::string saves = request.observe.state ? "save all" : "save";
  for (auto& node : request.observe.nodes) saves += " v(" + node + ")";
  for (auto& supply : request.observe.supplies) saves += " i(" + supply + ")";
  command(saves);
  {
    std::lock_guard<std::mutex> lock(state->mutex);
    state->recorder = std::make_unique<measure::Recorder>(request.observe);
    state->mapped = false;
    state->map_error.clear();
    state->over_limit = false;
    state->max_points = request.max_points;
    state->error_seen = false;
    state->error_text.clear();
    state->idle = false;
    state->status.clear();
  }
  char line[160];
  std::snprintf(line, sizeof line, "bg_tran %.9g %.12g 0 %.9g", request.step, request.stop, request.max_step);
  command(line);
  bool halted = false;
  {
    std::unique_lock<std::mutex> lock(state->mutex);
    state->changed.wait(lock, [] { return state->idle || state->over_limit || state->exited; });
    halted = state->over_limit && !state->idle;
  }
  if (halted) command("bg_halt");
  {
    std::unique_lock<std::mutex> lock(state->mutex);
    state->changed.wait(lock, [] { return state->idle || state->exited; });
  }

  std::lock_guard<std::mutex> lock(state->mutex);
  auto recorder = std::move(state->recorder);
  RunEnd end;
  end.mapped = state->mapped;
  end.missing_vectors = state->map_error;
  end.over_limit = state->over_limit;
  end.error_seen = state->error_seen;
  end.error_text = state->error_text;
  end.status = state->status;
  end.stop = request.stop;
  end.max_points = request.max_points;

  // Read the observations only when every other check passes, because finish() throws on a run with no point
  end.end_time = request.stop;
  if (run_failure(end).empty()) {
    result.observations = recorder->finish();
    end.end_time = result.observations.end_time;
    for (size_t k = 0; k < state->state_index.size(); ++k)
      result.observations.state[state->state_index[k].second] = state->state_values[k];
    // a node that no time point of the window reached has no swing, which the snapshot refuses
    if (request.observe.state_swing)
      for (size_t k = 0; k < state->state_index.size(); ++k)
        if (state->state_highest[k] >= state->state_lowest[k])
          result.observations.state_swing[state->state_index[k].second] = state->state_highest[k] - state->state_lowest[k];
  }
  result.error = run_failure(end);
  result.ok = result.error.empty();
  return result;
}

}  // namespace overdrive::spice
