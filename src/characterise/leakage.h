#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/cell.h"

namespace overdrive::characterise {

// One stored state of a cell: the input levels it is held at, the levels its outputs must show, and a sequence
// that writes it from reset through clock or enable edges
struct StoredState {
  std::map<std::string, int> inputs;
  std::map<std::string, int> outputs;
  int stored = 0;  // the first state variable
  Sequence sequence;
  std::string when;  // every input and output, as Liberty's leakage_power when
  bool clear_and_preset = false;  // both asserted, so the outputs are clear_preset_var's levels
};

// Every state that the inputs allow: each input combination, with both stored values where the inputs leave the
// value free (no clear or preset asserted, latch closed)
std::vector<StoredState> stored_states(const CellDescription& cell);

// The stored value after the inputs move from 'before' to 'after', by the cell's state group
int stored_after(const CellDescription& cell, const std::map<std::string, int>& before,
                 const std::map<std::string, int>& after, int stored);

// The stored states with 'pin' low in which the pin's rise, and then its fall, leave the stored value and so
// every output where it was. These are the states of the pin's own internal power.
std::vector<StoredState> passive_states(const CellDescription& cell, const std::string& pin);

// The sequence of an input's own edge in a passive state: the state written, then the pin rising as the timed edge,
// or rising as one more set-up step and then falling
Sequence own_edge(const StoredState& state, const std::string& pin, bool rising);

// Every history of a constraint or pulse bench's sequence: as written; held until it settles, where the sequence
// has steps; and for each input whose pulse leaves the stored value where it was by the state group, the settled
// state followed by a pulse of it one settle time long, and the input held at its other level until the state
// settles there, then returned. The start must fix the stored value.
std::vector<History> state_histories(const CellDescription& cell, const Sequence& sequence, const std::string& where);

// A when that names every pin of 'levels' in the order given, such as "!CLK & D & RESET_B & Q & !Q_N"
std::string when_of(const std::vector<std::string>& order, const std::map<std::string, int>& levels);

}  // namespace overdrive::characterise
