#include "characterise/buffer_check.h"

#include <algorithm>
#include <cmath>

#include "core/error.h"
#include "core/text.h"
#include "measure/timing.h"

namespace overdrive::characterise {

namespace {

const char* driver_input = "driver_in";
const char* driver_waveform = "@v_driver[pwl]";
const char* capacitor_value = "@c_pin[capacitance]";

const CapacitanceBench& bench_of(const CellDescription& cell, const std::string& pin) {
  if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end()) {
    std::string inputs;
    for (auto& input : cell.inputs) inputs += (inputs.empty() ? "" : ", ") + input;
    fail(cell.name + " has no input pin " + pin + " (its inputs are " + inputs + ")");
  }
  for (auto& bench : cell.capacitance)
    if (bench.pin == pin) return bench;
  fail(cell.name + " has no capacitance bench for " + pin);
}

// Both decks share the driver's timing, so a capacitor sees exactly the ramp the pin saw
struct DriverBench {
  const DeckContext* context = nullptr;
  const TimeAxis* axis = nullptr;
  std::string pin;
  bool rising = true;
  double start = 0;  // the driver's input ramp starts here, after the cell's set-up steps
  double max_step = 0;
  std::map<std::string, Waveform> sides;
};

Waveform driver_wave(const DriverBench& bench, double ramp) {
  double vdd = bench.context->corner->vdd;
  double from = bench.rising ? 0 : vdd, to = bench.rising ? vdd : 0;
  return {0, from, bench.start, from, bench.start + ramp, to};
}

double full_ramp(const DriverBench& bench, double input_slew) {
  auto& header = *bench.context->header;
  return measure::full_ramp(input_slew, header.thresholds, bench.rising, header.slew_derate);
}

std::string driver_deck(const DriverBench& bench, const std::string& load, double first_slew) {
  auto deck = spice::DeckTemplate::read(bench.context->decks / "buffer_load.sp");
  auto fields = common_fields(*bench.context);
  fields.erase("cell");
  fields.erase("ports");
  fields["pin"] = bench.pin;
  std::string ramp;
  for (double value : driver_wave(bench, full_ramp(bench, first_slew)))
    ramp += (ramp.empty() ? "" : " ") + spice::spice_number(value);
  fields["ramp"] = ramp;
  fields["load"] = load;
  return deck.fill(fields);
}

std::string pin_deck(const DriverBench& bench, double first_slew) {
  auto& context = *bench.context;
  auto& cell = *context.cell;
  CellDescription others = cell;
  others.inputs.erase(std::find(others.inputs.begin(), others.inputs.end(), bench.pin));
  std::string ports;
  for (auto& port : context.ports) ports += " " + port;
  std::string load = source_lines(others, bench.sides);
  load += "xdut" + ports + " " + cell.name + "\n";
  load += loads_of(cell, spice::spice_number(context.header->delay_loads().front()));
  return driver_deck(bench, load, first_slew);
}

std::string capacitor_deck(const DriverBench& bench, double first_slew, double farads) {
  return driver_deck(bench, "c_pin " + bench.pin + " 0 " + spice::spice_number(farads) + "\n", first_slew);
}

spice::Point driver_point(const DriverBench& bench, double input_slew) {
  auto& context = *bench.context;
  double ramp = full_ramp(bench, input_slew);
  spice::Point point;
  point.alters[driver_waveform] = driver_wave(bench, ramp);
  point.stop = bench.start + ramp + context.limits->settle_units * bench.axis->unit;
  point.max_step = bench.max_step;
  point.step = point.max_step / 10;
  point.observe.window_start = bench.start;
  point.observe.nodes = {driver_input, node_name(bench.pin)};
  point.observe.levels = measure::Levels{context.corner->vdd, context.header->thresholds}.all();
  return point;
}

struct DriverEdge {
  double delay = 0;
  double slew = 0;
};

DriverEdge driver_edge(const spice::Outcome& outcome, const DriverBench& bench, const std::string& what) {
  if (!outcome.ok) fail(what + ": " + outcome.error);
  auto& run = outcome.observations;
  measure::Levels levels{bench.context->corner->vdd, bench.context->header->thresholds};
  auto node = node_name(bench.pin);
  bool rising = bench.rising;
  try {
    double input = measure::first_crossing(run, driver_input, levels.input(rising), rising);
    double output = measure::last_crossing(run, node, levels.output(rising), rising);
    double lower = measure::last_crossing(run, node, levels.slew_lower(rising), rising);
    double upper = measure::last_crossing(run, node, levels.slew_upper(rising), rising);
    return {output - input, std::abs(upper - lower)};
  } catch (const Error& error) {
    fail(what + ": " + error.what());
  }
}

// One search run: the buffer into the real pin at one input slew
struct RampTrial {
  double input_slew = 0;
  DriverEdge edge;
  double miss = 0;  // seconds of pin slew past the stated one
};

}  // namespace

double delay_difference_pct(double delay, double pin_delay) {
  if (!(pin_delay > 0) || !std::isfinite(pin_delay) || !std::isfinite(delay))
    fail("the buffer check needs a positive delay into the real pin, not " + picoseconds(pin_delay));
  return 100 * (delay - pin_delay) / pin_delay;
}

bool BufferCheck::pass() const {
  if (capacitors.empty()) return false;
  for (auto& capacitor : capacitors)
    if (!capacitor.pass) return false;
  return true;
}

BufferCheck check_buffer(spice::Simulator& simulator, const DeckContext& context, const TimeAxis& axis,
                         const std::string& pin, bool rising, double stated_slew, const std::vector<double>& capacitors,
                         const BufferLimits& limits) {
  auto& cell = *context.cell;
  auto& capacitance = bench_of(cell, pin);
  std::string where = cell.name + " " + pin + (rising ? " rise" : " fall") + " at " + context.corner->name;
  if (!(stated_slew > 0)) fail(where + ": the stated slew must be positive");
  if (capacitors.empty()) fail(where + ": no capacitor to compare with the pin");
  for (double farads : capacitors)
    if (!(farads > 0)) fail(where + ": a capacitor of " + femtofarads(farads) + " is not positive");
  if (limits.runs < 2) fail(where + ": the input ramp search needs at least its two bracket ends");

  // cell set-up, timed as in the capacitance bench
  auto& sequence = rising ? capacitance.rise : capacitance.fall;
  DriverBench bench;
  bench.context = &context;
  bench.axis = &axis;
  bench.pin = pin;
  bench.rising = rising;
  BenchTiming timing;
  timing.settle = context.limits->settle_units * axis.unit + axis.quick;
  bench.start = timing.settle * static_cast<double>(sequence.steps.size() + 1);
  bench.sides = setup_waveforms(cell, sequence, sequence.steps.size(), timing, axis, context.corner->vdd);
  bench.sides.erase(pin);
  if (levels_after(sequence).at(pin) != (rising ? 0 : 1))
    fail(where + ": the capacitance bench leaves " + pin + (rising ? " high" : " low") + " before its edge");
  // A hundredth of the usual bench step (2 ps at tt) samples a 40 ps edge finely, and halving it moved no delay
  // difference by more than 0.01 %
  bench.max_step = axis.unit * context.limits->step_units / 100;

  // input ramp search
  auto grid = context.header->delay_slews();
  double tolerance = stated_slew * limits.slew_pct / 100;
  auto deck = pin_deck(bench, grid.front());
  BufferCheck check;
  check.cell = cell.name;
  check.pin = pin;
  check.rising = rising;
  check.stated_slew = stated_slew;
  auto trial = [&](double input_slew) {
    ++check.runs;
    spice::Batch batch{deck, {driver_point(bench, input_slew)}};
    RampTrial result;
    result.input_slew = input_slew;
    result.edge = driver_edge(simulator.run(batch).front(), bench, where + " at input slew " + picoseconds(input_slew));
    result.miss = result.edge.slew - stated_slew;
    return result;
  };
  auto reach = [&](const RampTrial& end, const std::string& which) {
    return "the stated slew of " + picoseconds(stated_slew) + " is out of reach of sg13g2_buf_1, which gives the pin " +
           picoseconds(end.edge.slew) + " at the " + which + " input slew of the kit's delay grid (" +
           picoseconds(end.input_slew) + ")";
  };

  RampTrial low = trial(grid.front());
  RampTrial found = low;
  if (low.miss > tolerance) fail(where + ": " + reach(low, "fastest"));
  if (std::abs(low.miss) > tolerance) {
    RampTrial high = trial(grid.back());
    found = high;
    if (high.miss < -tolerance) fail(where + ": " + reach(high, "slowest"));

    // Illinois false position on the input slew, which halves the miss at an end that stays put twice
    double low_weight = 1, high_weight = 1;
    int last_moved = 0;  // -1 low end, 1 high end
    while (std::abs(found.miss) > tolerance) {
      if (check.runs >= limits.runs)
        fail(where + ": the input ramp search ended after " + std::to_string(check.runs) + " runs with the pin at " +
             picoseconds(found.edge.slew) + ", not within " + format_number(limits.slew_pct) + " % of the stated " +
             picoseconds(stated_slew));
      double low_miss = low.miss * low_weight, high_miss = high.miss * high_weight;
      found = trial((low.input_slew * high_miss - high.input_slew * low_miss) / (high_miss - low_miss));
      if (found.miss < 0) {
        low = found;
        low_weight = 1;
        if (last_moved < 0) high_weight /= 2;
        last_moved = -1;
      } else {
        high = found;
        high_weight = 1;
        if (last_moved > 0) low_weight /= 2;
        last_moved = 1;
      }
    }
  }
  check.input_slew = found.input_slew;
  check.input_ramp = full_ramp(bench, found.input_slew);
  check.pin_delay = found.edge.delay;
  check.pin_slew = found.edge.slew;

  // the same ramp into each capacitor
  spice::Batch batch{capacitor_deck(bench, found.input_slew, capacitors.front()), {}};
  for (double farads : capacitors) {
    auto point = driver_point(bench, found.input_slew);
    point.alters[capacitor_value].assign(1, farads);
    batch.points.push_back(point);
  }
  auto outcomes = simulator.run(batch);
  for (size_t k = 0; k < capacitors.size(); ++k) {
    auto edge = driver_edge(outcomes[k], bench, where + " into " + femtofarads(capacitors[k]));
    CapacitorDelay result;
    result.farads = capacitors[k];
    result.delay = edge.delay;
    result.slew = edge.slew;
    result.difference_pct = delay_difference_pct(edge.delay, check.pin_delay);
    result.pass = std::abs(result.difference_pct) <= limits.delay_pct;
    check.capacitors.push_back(result);
  }
  return check;
}

}  // namespace overdrive::characterise
