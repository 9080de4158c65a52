#include "characterise/pin_capacitance.h"

#include <cmath>
#include <memory>

#include "core/error.h"

namespace overdrive::characterise {

double threshold_time(const measure::Observations& run, const std::string& node, bool rising, const measure::Levels& levels) {
  double lower = 0, upper = 0;
  try {
    lower = measure::first_crossing(run, node, levels.slew_lower(rising), rising);
    upper = measure::first_crossing(run, node, levels.slew_upper(rising), rising);
  } catch (const Error& error) {
    fail("the pin never crossed both slew thresholds: " + std::string(error.what()));
  }
  double time = rising ? upper - lower : lower - upper;
  if (!(time > 0)) fail(node + " crossed its slew thresholds out of order");
  return time;
}

double capacitance_of(const measure::Observations& run, const std::string& node, bool rising, double current,
                      const measure::Levels& levels) {
  double lower = measure::first_crossing(run, node, levels.slew_lower(rising), rising);
  double upper = measure::first_crossing(run, node, levels.slew_upper(rising), rising);
  if (rising) return measure::ramp_capacitance(current, lower, upper, levels.slew_lower(true), levels.slew_upper(true));
  return measure::ramp_capacitance(current, upper, lower, levels.slew_lower(false), levels.slew_upper(false));
}

std::optional<double> next_current(const std::vector<double>& currents, const std::vector<double>& times, double slew,
                                   double slew_pct) {
  if (currents.empty() || currents.size() != times.size()) fail("a pin capacitance run needs as many times as currents");
  for (size_t k = 0; k < currents.size(); ++k)
    if (!(currents[k] > 0) || !(times[k] > 0) || !std::isfinite(currents[k]) || !std::isfinite(times[k]))
      fail("a pin capacitance run needs a positive current and time");
  if (!(slew > 0)) fail("a pin capacitance run needs a positive stated slew");
  double current = currents.back(), time = times.back();
  if (std::abs(time - slew) <= slew_pct / 100 * slew) return std::nullopt;
  double exponent = -1;
  if (currents.size() > 1) {
    double before = currents[currents.size() - 2], time_before = times[times.size() - 2];
    double slope = std::log(time / time_before) / std::log(current / before);
    if (std::isfinite(slope) && slope < -0.2 && slope > -5) exponent = slope;
  }
  return current * std::exp(std::log(slew / time) / exponent);
}

namespace {

struct Progress {
  std::vector<double> currents, times;
};

void run_pin(spice::Simulator& simulator, const std::string& deck, const DeckContext& context, const CapacitanceBench& bench,
             bool rising, const CapacitanceSetup& setup, std::shared_ptr<Progress> progress,
             std::function<void(const PinCapacitance&)> done, spice::Tally* tally) {
  double current = progress->currents.back();
  simulator.submit(
      deck, capacitance_point(context, bench, setup, current),
      [=, &simulator, &bench](const spice::Outcome& outcome) {
        measure::Levels levels{context.corner->vdd, context.header->thresholds};
        auto node = node_name(bench.pin);
        double pct = context.limits->cap_slew_pct;
        PinCapacitance result;
        result.current = current;
        result.runs = static_cast<int>(progress->currents.size());
        try {
          if (!outcome.ok) fail(outcome.error);
          result.time = threshold_time(outcome.observations, node, rising, levels);
          progress->times.push_back(result.time);
          auto next = next_current(progress->currents, progress->times, setup.slew, pct);
          if (!next) {
            result.farads = capacitance_of(outcome.observations, node, rising, current, levels);
          } else if (result.runs >= context.limits->cap_runs) {
            fail("the pin took " + picoseconds(result.time) + " between the slew thresholds at " +
                 format_number(current * 1e6, 4) + " uA, more than " + format_number(pct) + " percent from its aim of " +
                 picoseconds(setup.slew) + " after " + std::to_string(result.runs) + " runs");
          } else {
            progress->currents.push_back(*next);
            run_pin(simulator, deck, context, bench, rising, setup, progress, done, tally);
            return;
          }
        } catch (const Error& error) {
          result.error = error.what();
        }
        done(result);
      },
      tally);
}

}  // namespace

std::string submit_pin_capacitance(spice::Simulator& simulator, const DeckContext& context, const CapacitanceBench& bench,
                                   bool rising, const TimeAxis& axis, std::function<void(const PinCapacitance&)> done,
                                   spice::Tally* tally) {
  auto setup = capacitance_setup(context, bench, rising, axis);
  auto deck = capacitance_deck(context, bench, rising, setup, axis);
  auto progress = std::make_shared<Progress>();
  progress->currents.push_back(setup.current);
  run_pin(simulator, deck, context, bench, rising, setup, progress, std::move(done), tally);
  return deck;
}

}  // namespace overdrive::characterise
