#pragma once

#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "spice/simulator.h"

namespace overdrive::spice {

// The state that a bench deck's set-up sequence leaves, written into the deck as .ic so that every point simulates
// only its timed edges. The set-up runs once per deck as a cached run of its own and ends at 'start', where a
// whole-sequence run would begin the lead-in to its timed edges. A point is written in whole-sequence time and
// shifted to start there; its observations are shifted back, so a caller sees the times a whole run would give.
class SnapshotDeck;

struct SnapshotPlan {
  std::string setup_deck;            // the sources through the set-up steps, then held
  // A set-up that starts from another deck's snapshot: its deck given that snapshot's .ic lines. 'setup_deck' then
  // identifies it before the base has run.
  SnapshotDeck* base = nullptr;
  std::function<std::string(const std::string& state)> setup_from;
  Point setup;                       // runs to 'start'; observes the outputs over the settle window
  double start = 0;
  std::vector<std::string> outputs;  // must have settled within 'settle_bound' over the window
  double settle_bound = 0;           // volts
  bool every_node = false;           // every node of the state must have settled too (the set-up asks for its swing)
  std::vector<std::string> driven;   // nodes that sources hold, which get no .ic
  std::function<std::string(const std::string& state)> deck;  // the points' deck, given the .ic lines
};

class SnapshotDeck {
 public:
  // Points of this deck run their whole sequence
  static std::unique_ptr<SnapshotDeck> whole(std::string deck);
  static std::unique_ptr<SnapshotDeck> snapshot(SnapshotPlan plan);

  // A point in whole-sequence time. Its outcome comes back once the snapshot has, or with the snapshot's error.
  void submit(Simulator& simulator, const Point& point, Simulator::Done done, Tally* tally = nullptr);

  // Runs the set-up where it has not run, and calls back once the snapshot is taken or has failed
  void prepare(Simulator& simulator, std::function<void()> ready, Tally* tally = nullptr);

  // The text that identifies the deck before any run: the whole deck, or the set-up deck
  const std::string& text() const;
  bool from_snapshot() const { return snapshot_; }
  bool ready() const { return stage_ == Stage::ready; }
  bool failed() const { return stage_ == Stage::failed; }
  const std::string& failure() const { return failure_; }
  // Every node voltage of the snapshot once taken; empty for a deck whose points run whole
  const std::map<std::string, double>& state() const { return state_; }

 private:
  struct Held {
    Point point;
    Simulator::Done done;
    Tally* tally;
    std::function<void()> ready;  // a prepare, which runs no point
  };
  void start_setup(Simulator& simulator, Tally* tally);
  void setup_back(Simulator& simulator, const Outcome& outcome);
  void send(Simulator& simulator, const Point& point, Simulator::Done done, Tally* tally);

  bool snapshot_ = false;
  SnapshotPlan plan_;
  std::string deck_;  // the points' deck, once known
  enum class Stage { idle, running, ready, failed } stage_ = Stage::idle;
  std::string failure_;
  std::map<std::string, double> state_;
  std::vector<Held> held_;
};

// One point of the deck, submitted and drained; only where nothing else is owed
Outcome run_point(Simulator& simulator, SnapshotDeck& deck, const Point& point);

// A whole-sequence point moved to begin at 'start': every waveform starts at its level there, and the stop time and
// window move with it
Point shifted_point(const Point& point, double start);
std::vector<double> shifted_waveform(const std::vector<double>& pwl, double start);
// The waveform up to 'start', which a PWL source then holds
std::vector<double> waveform_until(const std::vector<double>& pwl, double start);
void shift_back(measure::Observations& observations, double start);

// Why the snapshot can't be used, or empty: an output that moved more than 'bound' over the observed window, or with
// 'every_node', any node of the state that did or that has no swing recorded
std::string unsettled(const measure::Observations& run, const std::vector<std::string>& outputs, double bound,
                      bool every_node = false);
// The largest difference between two snapshots' node voltages, over the nodes of either; a node that one of them lacks
// counts as infinitely far
double state_distance(const std::map<std::string, double>& first, const std::map<std::string, double>& second);
// Of several snapshots in turn, the index of the earlier kept one that each repeats (within 'same' volts at every
// node), or nothing where it is kept itself. A deck without a snapshot (null) is always kept and never repeated.
std::vector<std::optional<size_t>> repeats(const std::vector<const std::map<std::string, double>*>& states, double same);
// .ic lines for every node of the state that no source holds
std::string state_lines(const std::map<std::string, double>& state, const std::vector<std::string>& driven);

}  // namespace overdrive::spice
