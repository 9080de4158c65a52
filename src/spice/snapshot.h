#pragma once

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "spice/simulator.h"

namespace overdrive::spice {

// The state that a bench deck's set-up sequence leaves, written into the deck as .ic so that every point simulates
// only its timed edges. The set-up runs once per deck as a cached run of its own and ends at 'start', where a
// whole-sequence run would begin the lead-in to its timed edges. A point is written in whole-sequence time and
// shifted to start there; its observations are shifted back, so a caller sees the times a whole run would give.
struct SnapshotPlan {
  std::string setup_deck;            // the sources through the set-up steps, then held
  Point setup;                       // runs to 'start'; observes the outputs over the settle window
  double start = 0;
  std::vector<std::string> outputs;  // must have settled within 'settle_bound' over the window
  double settle_bound = 0;           // volts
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

  // The text that identifies the deck before any run: the whole deck, or the set-up deck
  const std::string& text() const;
  bool from_snapshot() const { return snapshot_; }

 private:
  struct Held {
    Point point;
    Simulator::Done done;
    Tally* tally;
  };
  void setup_back(Simulator& simulator, const Outcome& outcome);
  void send(Simulator& simulator, const Point& point, Simulator::Done done, Tally* tally);

  bool snapshot_ = false;
  SnapshotPlan plan_;
  std::string deck_;  // the points' deck, once known
  enum class Stage { idle, running, ready, failed } stage_ = Stage::idle;
  std::string failure_;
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

// Why the snapshot can't be used, or empty: an output that moved more than 'bound' over the observed window
std::string unsettled(const measure::Observations& run, const std::vector<std::string>& outputs, double bound);
// .ic lines for every node of the state that no source holds
std::string state_lines(const std::map<std::string, double>& state, const std::vector<std::string>& driven);

}  // namespace overdrive::spice
