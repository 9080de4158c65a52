#include "characterise/leakage.h"

#include <algorithm>

#include "core/error.h"

namespace overdrive::characterise {

namespace {

// The one input that a group attribute such as clear "!RESET_B" reads, and the level that asserts it
struct Control {
  std::string pin;
  int active = 1;
  bool present = false;
};

std::map<std::string, int> all_low(const CellDescription& cell) {
  std::map<std::string, int> levels;
  for (auto& pin : cell.inputs) levels[pin] = 0;
  for (auto& variable : cell.group.variables) levels[variable] = 0;
  return levels;
}

Control control_of(const CellDescription& cell, const std::string& attribute) {
  Control control;
  auto found = cell.group.attributes.find(attribute);
  if (found == cell.group.attributes.end()) return control;
  auto where = cell.source + " group." + attribute;
  for (auto& pin : cell.inputs) {
    auto levels = all_low(cell);
    levels[pin] = 0;
    bool low = evaluate(found->second, levels, where);
    levels[pin] = 1;
    bool high = evaluate(found->second, levels, where);
    if (low == high) continue;
    if (control.present)
      fail(where + ": \"" + found->second + "\" reads more than one input, so its stored states can't be written");
    control = {pin, high ? 1 : 0, true};
  }
  if (!control.present) fail(where + ": \"" + found->second + "\" reads no input");
  return control;
}

void add_step(Sequence& sequence, std::map<std::string, int>& now, const std::map<std::string, int>& wanted) {
  Step step;
  for (auto& [pin, level] : wanted)
    if (now.at(pin) != level) step.levels[pin] = level;
  if (step.levels.empty()) return;
  for (auto& [pin, level] : step.levels) now[pin] = level;
  sequence.steps.push_back(step);
}

std::map<std::string, int> with_stored(const CellDescription& cell, std::map<std::string, int> levels, int stored) {
  levels[cell.group.variables.at(0)] = stored;
  if (cell.group.variables.size() > 1) levels[cell.group.variables.at(1)] = !stored;
  return levels;
}

std::map<std::string, int> output_levels(const CellDescription& cell, const std::map<std::string, int>& inputs, int stored) {
  auto levels = with_stored(cell, inputs, stored);
  std::map<std::string, int> outputs;
  for (auto& output : cell.outputs)
    outputs[output] = evaluate(cell.pin(output).logic(), levels, cell.source + " pin." + output + " logic");
  return outputs;
}

std::vector<StoredState> statetable_states(const CellDescription& cell);

}  // namespace

int stored_after(const CellDescription& cell, const std::map<std::string, int>& before,
                 const std::map<std::string, int>& after, int stored) {
  auto& attributes = cell.group.attributes;
  auto where = cell.source + " group";
  auto asserted = [&](const char* name, const std::map<std::string, int>& levels) {
    return attributes.count(name) && evaluate(attributes.at(name), with_stored(cell, levels, stored), where + "." + name);
  };
  if (cell.group.kind == "statetable") return statetable_next(cell.group, after, stored, where);
  bool clear = asserted("clear", after), preset = asserted("preset", after);
  if (clear && preset) return attributes.at("clear_preset_var1") == "H";
  if (clear) return 0;
  if (preset) return 1;
  if (cell.group.kind == "ff") {
    bool edge = !asserted("clocked_on", before) && asserted("clocked_on", after);
    if (edge) return evaluate(attributes.at("next_state"), with_stored(cell, before, stored), where + ".next_state");
    return stored;
  }
  if (asserted("enable", after)) return after.at(attributes.at("data_in"));
  return stored;
}

std::vector<StoredState> passive_states(const CellDescription& cell, const std::string& pin) {
  if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
    fail(cell.source + ": " + pin + " is no input");
  std::vector<StoredState> passive;
  for (auto& state : stored_states(cell)) {
    if (state.inputs.at(pin) != 0) continue;
    int stored = state.stored;
    auto high = state.inputs;
    high[pin] = 1;
    int after_rise = stored_after(cell, state.inputs, high, stored);
    int after_fall = stored_after(cell, high, state.inputs, after_rise);
    // a clock gate's clock moves GCLK without touching the stored value
    bool outputs_held = output_levels(cell, high, after_rise) == state.outputs;
    if (after_rise == stored && after_fall == stored && outputs_held) passive.push_back(state);
  }
  return passive;
}

std::vector<History> state_histories(const CellDescription& cell, const Sequence& sequence, const std::string& where) {
  auto levels = sequence.start;
  int stored = stored_after(cell, levels, levels, 0);
  if (stored_after(cell, levels, levels, 1) != stored)
    fail(where + ": the start leaves the stored value free, so the histories of the bench can't be checked; start with a "
         "clear or preset asserted or the latch open");
  for (auto& step : sequence.steps) {
    auto after = levels;
    for (auto& [pin, level] : step.levels) after[pin] = level;
    stored = stored_after(cell, levels, after, stored);
    levels = after;
  }

  std::vector<History> histories = {{"as written", sequence, std::nullopt}};
  bool written = !sequence.steps.empty();
  if (written) histories.push_back({"settled", sequence, sequence.steps.size()});
  for (auto& pin : cell.inputs) {
    auto moved = levels;
    moved[pin] = !levels.at(pin);
    int during = stored_after(cell, levels, moved, stored);
    if (stored_after(cell, moved, levels, during) != stored) continue;
    auto pulsed = sequence;
    pulsed.steps.push_back(Step{{{pin, moved.at(pin)}}});
    pulsed.steps.push_back(Step{{{pin, levels.at(pin)}}});
    // a sequence with no steps starts from the operating point, which is settled already
    histories.push_back({"settled, then " + pin + " pulsed", pulsed, written ? std::optional<size_t>(sequence.steps.size()) : std::nullopt});
    histories.push_back({pin + " held at its other level, then returned", pulsed, sequence.steps.size() + 1});
  }
  return histories;
}

Sequence own_edge(const StoredState& state, const std::string& pin, bool rising) {
  auto sequence = state.sequence;
  sequence.steps.push_back(Step{{{pin, 1}}});
  if (!rising) sequence.steps.push_back(Step{{{pin, 0}}});
  return sequence;
}

std::string when_of(const std::vector<std::string>& order, const std::map<std::string, int>& levels) {
  std::string text;
  for (auto& name : order) {
    auto found = levels.find(name);
    if (found == levels.end()) continue;
    text += (text.empty() ? "" : " & ") + std::string(found->second ? "" : "!") + name;
  }
  return text;
}

std::vector<StoredState> stored_states(const CellDescription& cell) {
  if (cell.group.kind == "statetable") return statetable_states(cell);
  bool flop = cell.group.kind == "ff";
  auto clock = control_of(cell, flop ? "clocked_on" : "enable");
  auto clear = control_of(cell, "clear");
  auto preset = control_of(cell, "preset");
  if (!clock.present) fail(cell.source + ": the state group names no " + (flop ? "clocked_on" : "enable"));
  if (flop && !clear.present && !preset.present)
    fail(cell.source + ": a flop without clear or preset has no known start to write its stored states from");
  std::string data_in;
  if (!flop) {
    data_in = cell.group.attributes.count("data_in") ? cell.group.attributes.at("data_in") : "";
    if (std::find(cell.inputs.begin(), cell.inputs.end(), data_in) == cell.inputs.end())
      fail(cell.source + ": the latch's data_in \"" + data_in + "\" is no input");
  }
  std::vector<std::string> data;
  for (auto& pin : cell.inputs)
    if (pin != clock.pin && pin != clear.pin && pin != preset.pin) data.push_back(pin);
  std::vector<std::string> order = cell.inputs;
  order.insert(order.end(), cell.outputs.begin(), cell.outputs.end());

  std::vector<StoredState> states;
  size_t count = size_t{1} << cell.inputs.size();
  for (size_t code = 0; code < count; ++code) {
    std::map<std::string, int> final_levels;
    for (size_t k = 0; k < cell.inputs.size(); ++k)
      final_levels[cell.inputs[k]] = static_cast<int>((code >> (cell.inputs.size() - 1 - k)) & 1);
    bool cleared = clear.present && final_levels.at(clear.pin) == clear.active;
    bool preset_on = preset.present && final_levels.at(preset.pin) == preset.active;
    bool transparent = !flop && final_levels.at(clock.pin) == clock.active;
    std::vector<int> values;
    if (cleared && preset_on)
      values = {cell.group.attributes.at("clear_preset_var1") == "H"};
    else if (cleared)
      values = {0};
    else if (preset_on)
      values = {1};
    else if (transparent)
      values = {final_levels.at(data_in)};
    else
      values = {0, 1};

    for (int stored : values) {
      StoredState state;
      state.inputs = final_levels;
      state.stored = stored;
      state.outputs = output_levels(cell, final_levels, stored);
      state.clear_and_preset = cleared && preset_on;

      // Start asserted into a known value with the clock or enable inactive. A latch without clear or preset
      // starts open on the other level instead, so the data edge below writes the value.
      auto now = all_low(cell);
      for (auto& variable : cell.group.variables) now.erase(variable);
      now[clock.pin] = !clock.active;
      if (clear.present) {
        now[clear.pin] = clear.active;
        if (preset.present) now[preset.pin] = !preset.active;
      } else if (preset.present) {
        now[preset.pin] = preset.active;
      } else {
        now[clock.pin] = clock.active;
        now[data_in] = !stored;
      }
      state.sequence.start = now;

      // release it, then write the value through a clock edge or the open latch
      std::map<std::string, int> released;
      if (clear.present) released[clear.pin] = !clear.active;
      if (preset.present) released[preset.pin] = !preset.active;
      add_step(state.sequence, now, released);
      if (flop) {
        std::map<std::string, int> chosen;
        bool found = false;
        for (size_t pick = 0; pick <= (size_t{1} << data.size()) && !found; ++pick) {
          auto levels = with_stored(cell, now, 0);
          chosen.clear();
          for (size_t k = 0; k < data.size(); ++k)
            chosen[data[k]] = pick == 0 ? final_levels.at(data[k]) : static_cast<int>(((pick - 1) >> k) & 1);
          for (auto& [pin, level] : chosen) levels[pin] = level;
          found = evaluate(cell.group.attributes.at("next_state"), levels, cell.source + " group.next_state") == (stored != 0);
        }
        if (!found) fail(cell.source + ": no data levels make next_state " + std::to_string(stored));
        add_step(state.sequence, now, chosen);
        add_step(state.sequence, now, {{clock.pin, clock.active}});
      } else {
        add_step(state.sequence, now, {{data_in, stored}});
        add_step(state.sequence, now, {{clock.pin, clock.active}});
      }
      add_step(state.sequence, now, {{clock.pin, final_levels.at(clock.pin)}});

      // then every other input to its level, the asynchronous ones last
      std::map<std::string, int> rest;
      for (auto& pin : data) rest[pin] = final_levels.at(pin);
      add_step(state.sequence, now, rest);
      std::map<std::string, int> asynchronous;
      if (clear.present) asynchronous[clear.pin] = final_levels.at(clear.pin);
      if (preset.present) asynchronous[preset.pin] = final_levels.at(preset.pin);
      add_step(state.sequence, now, asynchronous);

      auto levels = final_levels;
      for (auto& [output, level] : state.outputs) levels[output] = level;
      state.when = when_of(order, levels);
      states.push_back(state);
    }
  }
  return states;
}

namespace {

// Every input combination of a statetable cell, with both values of the internal node where the table holds it.
// Each state is written from input levels that force its value, then reached one pin at a time along the
// shortest path that keeps the value.
std::vector<StoredState> statetable_states(const CellDescription& cell) {
  auto& group = cell.group;
  auto where = cell.source + " group";
  std::vector<std::string> order = cell.inputs;
  order.insert(order.end(), cell.outputs.begin(), cell.outputs.end());
  size_t count = size_t{1} << cell.inputs.size();
  auto levels_of = [&](size_t code) {
    std::map<std::string, int> levels;
    for (size_t k = 0; k < cell.inputs.size(); ++k)
      levels[cell.inputs[k]] = static_cast<int>((code >> (cell.inputs.size() - 1 - k)) & 1);
    return levels;
  };
  auto forced = [&](size_t code, int value) {
    auto levels = levels_of(code);
    return statetable_next(group, levels, 0, where) == value && statetable_next(group, levels, 1, where) == value;
  };

  std::vector<StoredState> states;
  for (size_t code = 0; code < count; ++code) {
    auto final_levels = levels_of(code);
    int low = statetable_next(group, final_levels, 0, where), high = statetable_next(group, final_levels, 1, where);
    std::vector<int> values;
    if (low == 0 && high == 1)
      values = {0, 1};
    else if (low == high)
      values = {low};
    else
      fail(where + ": the statetable inverts its state at " + when_of(cell.inputs, final_levels) + ", which has no stored state");

    for (int stored : values) {
      // shortest single-pin path from a forcing code to this one, the value held at every step
      std::map<size_t, size_t> parent;
      std::vector<size_t> queue;
      for (size_t start = 0; start < count; ++start)
        if (forced(start, stored)) {
          parent[start] = start;
          queue.push_back(start);
        }
      for (size_t head = 0; head < queue.size() && !parent.count(code); ++head)
        for (size_t k = 0; k < cell.inputs.size(); ++k) {
          size_t next = queue[head] ^ (size_t{1} << k);
          if (parent.count(next) || statetable_next(group, levels_of(next), stored, where) != stored) continue;
          parent[next] = queue[head];
          queue.push_back(next);
        }
      if (!parent.count(code))
        fail(where + ": no input path writes " + std::to_string(stored) + " and reaches " + when_of(cell.inputs, final_levels));
      std::vector<size_t> path = {code};
      while (parent.at(path.back()) != path.back()) path.push_back(parent.at(path.back()));
      std::reverse(path.begin(), path.end());

      StoredState state;
      state.inputs = final_levels;
      state.stored = stored;
      state.outputs = output_levels(cell, final_levels, stored);
      auto now = levels_of(path.front());
      state.sequence.start = now;
      for (size_t k = 1; k < path.size(); ++k) add_step(state.sequence, now, levels_of(path[k]));
      auto levels = final_levels;
      for (auto& [output, level] : state.outputs) levels[output] = level;
      state.when = when_of(order, levels);
      states.push_back(state);
    }
  }
  return states;
}

}  // namespace

}  // namespace overdrive::characterise
