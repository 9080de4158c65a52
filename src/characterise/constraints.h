#pragma once

#include <functional>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "characterise/constraint_table.h"
#include "characterise/stimulus.h"
#include "liberty/parser.h"
#include "liberty/table.h"
#include "spice/simulator.h"

namespace overdrive::characterise {

// One constraint or pulse-width table of one cell
struct ConstraintResult {
  std::string pin;
  std::string related_pin;
  std::string timing_type;  // min_pulse_width for pulses
  std::string when;
  bool rising = true;       // the constrained pin rising, or a high pulse: Liberty's rise_constraint
  measure::Rule rule = measure::Rule::flop_setup;
  std::optional<liberty::Table> table;  // Liberty values, seconds; empty when left out
  std::string failure;                  // why the table could not be built
  std::vector<std::string> misses;      // gate points that missed the band
  double worst_miss = 0;
  ConstraintStats stats;
  long runs = 0;                           // every run of the table, each history's runs and references counted
  std::vector<std::string> histories;      // every history of the bench
  std::vector<std::string> repeated;       // those whose state repeats an earlier one's, so were not run
  std::vector<std::string> near;           // those a band or less below the table at some grid point
  bool kept = false;      // taken from a committed library after a verdict pair at each of its index points
  bool reproved = false;  // searched again at a committed index and gated at its gate points
  bool absent = false;    // kept or re-proved, but the committed library lacks it, so it was left out before

  std::string kind() const;  // setup, hold, recovery, removal, non_seq_setup, non_seq_hold or pulse width
  std::string name() const;  // such as setup_rising SCE to CLK when D*!SCD, rise_constraint
  std::string selector() const;  // the --constraints entry that names it, such as setup_rising/rise
};

// type/rise or type/fall, as --constraints names one table of a type; a pulse's high width is its rise
std::string constraint_selector(const std::string& timing_type, bool rising);

struct ConstraintCell {
  const CellDescription* cell = nullptr;
  const DeckContext* context = nullptr;
  const TimeAxis* axis = nullptr;
  std::vector<std::string> only;           // timing types to characterise; empty for all
  bool keep_all = false;                   // none: every table is kept
  const liberty::Group* kept = nullptr;    // the cell in a committed library, which gives every other table
  bool reprove = false;                    // the chosen tables are re-proved from that library, not built afresh
  std::vector<ConstraintResult> results;
  std::vector<std::string> decks;
};

// Every constraint and pulse-width table of the cells, built, re-proved or kept. The constructor asks for the first
// runs of every table; each table asks for its next runs as its own come back, while the simulator is drained, and
// finish() writes the results once it is.
struct TableWork;

class ConstraintRuns {
 public:
  ConstraintRuns(spice::Simulator& simulator, std::vector<ConstraintCell>& cells, spice::Tally* tally = nullptr);
  ConstraintRuns(const ConstraintRuns&) = delete;
  ConstraintRuns& operator=(const ConstraintRuns&) = delete;
  ~ConstraintRuns();
  void finish();

 private:
  struct Table;
  using Then = std::function<void(bool pass)>;
  using Failed = std::function<void(const std::string& error)>;
  void start(Table& table);
  void send(Table& table, const Trial& trial);
  void chain(Table& table, const Trial& trial, const std::vector<size_t>& order, size_t at);
  void run_history(Table& table, size_t history, const Trial& trial, Then then, Failed failed);
  void check_near(Table& table);
  void near_back(Table& table);
  void progress();

  spice::Simulator& simulator_;
  spice::Tally* tally_;
  std::vector<std::unique_ptr<Table>> tables_;
  long next_report_ = 500;
};


// One constraint or pulse table of one cell, named for a search or a verdict outside any grid
struct TableChoice {
  TableChoice(const ConstraintArc* arc, const PulseArc* pulse, bool rising, std::optional<size_t> history = std::nullopt)
      : arc(arc), pulse(pulse), rising(rising), history(history) {}
  const ConstraintArc* arc = nullptr;
  const PulseArc* pulse = nullptr;
  bool rising = true;  // constrained pin rising, or a high pulse
  std::optional<size_t> history;  // one history of the bench alone, or every one that does not repeat another
};

// A full search at one point with a reference run per history, cold or warm from a guess; a margin passes where every
// history passes. Throws where a run fails or the search does.
struct PointSearch {
  double margin = 0;
  long runs = 0;  // margins tried
  std::vector<std::string> histories;  // those run, in turn
  std::vector<std::vector<measure::Reference>> references;  // per history run, one per watched output
};
PointSearch search_point(spice::Simulator& simulator, const ConstraintCell& cell, const TableChoice& choice,
                         const Coordinate& point, std::optional<double> guess = std::nullopt);

// The verdict at a margin, judged against the reference delays from search_point: the first history that fails, or a
// pass. Rules with no pushout take no references.
measure::Verdict verdict_at(spice::Simulator& simulator, const ConstraintCell& cell, const TableChoice& choice,
                            const Coordinate& point, double margin,
                            const std::vector<std::vector<measure::Reference>>& references);

// Per constraint kind: tables, searches, runs, probe and gate points, misses and the worst error
std::string gate_report(const std::vector<ConstraintCell>& cells, const std::string& corner);

}  // namespace overdrive::characterise
