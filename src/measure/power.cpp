#include "measure/power.h"

#include <cmath>

#include "core/error.h"

namespace overdrive::measure {

double internal_energy(double charge, double vdd, double window, double leakage_power, double charged_load) {
  if (!std::isfinite(charge) || !(vdd > 0) || !(window > 0) || !(leakage_power >= 0) || !(charged_load >= 0))
    fail("energy needs a finite charge, a positive VDD and window, and a leakage and load that are not negative");
  return charge * vdd - leakage_power * window - charged_load * vdd * vdd;
}

double charged_load(const Observations& run, const std::map<std::string, double>& loads, double vdd) {
  double total = 0;
  for (auto& [output, load] : loads) {
    if (!(load >= 0) || !std::isfinite(load)) fail("the load of " + output + " is not a capacitance: " + format_number(load, 4));
    auto& node = run.node(output);
    if (node.start_value < vdd / 2 && node.final_value > vdd / 2) total += load;
  }
  return total;
}

void check_held(const Observations& run, const std::map<std::string, int>& levels, const Levels& bounds) {
  for (auto& [output, level] : levels) {
    auto& node = run.node(output);
    bool held = level ? node.minimum >= bounds.glitch_high() : node.maximum <= bounds.glitch_low();
    if (!held)
      fail(output + " should hold " + (level ? "high" : "low") + " but went from " + format_number(node.minimum, 4) +
           " V to " + format_number(node.maximum, 4) + " V in the window, so the state was not the one written");
  }
}

double delivered_energy(const Observations& run, const std::map<std::string, double>& volts) {
  double energy = 0;
  for (auto& [source, level] : volts) {
    auto found = run.charge.find(source);
    if (found == run.charge.end()) fail("run did not record the charge of " + source);
    energy += found->second * level;
  }
  return energy;
}

double settled_leakage(const LeakageWindows& windows, double settled_pct) {
  if (!(windows.window > 0)) fail("leakage needs a positive window");
  double first = windows.first_energy / windows.window, second = windows.second_energy / windows.window;
  if (!std::isfinite(first) || !std::isfinite(second)) fail("leakage power is not finite");
  if (!(second > 0)) fail("the sources delivered no power in the leakage window (" + format_number(second, 4) + " W)");
  if (std::abs(first - second) > settled_pct / 100 * second)
    fail("the leakage had not settled: " + format_number(first * 1e12, 4) + " pW then " + format_number(second * 1e12, 4) +
         " pW over two windows of " + format_number(windows.window * 1e9, 4) + " ns");
  return second;
}

}  // namespace overdrive::measure
