#include "paths/sta_report.h"

#include <cmath>
#include <sstream>

#include <nlohmann/json.hpp>

#include "core/error.h"

namespace overdrive::paths {

namespace {

const nlohmann::json& sta_field(const nlohmann::json& object, const std::string& key, const std::string& where) {
  if (!object.is_object() || !object.contains(key)) fail(where + ": OpenSTA's report has no " + key);
  return object.at(key);
}

double sta_seconds(const nlohmann::json& object, const std::string& key, const std::string& where) {
  auto& value = sta_field(object, key, where);
  if (!value.is_number() || !std::isfinite(value.get<double>())) fail(where + ": " + key + " is not a number");
  return value.get<double>();
}

std::string sta_text(const nlohmann::json& object, const std::string& key, const std::string& where) {
  auto& value = sta_field(object, key, where);
  if (!value.is_string()) fail(where + ": " + key + " is not a string");
  return value.get<std::string>();
}

// JSON writes times as %.3e
bool four_digits_agree(double coarse, double exact) { return std::abs(coarse - exact) <= 5.01e-4 * std::abs(exact) + 1e-18; }

}  // namespace

StaArrival parse_sta_check(const std::string& text, const std::string& source, const std::string& end, bool rising,
                           const std::string& clock, double period) {
  auto where = source + " (" + end + ", " + (rising ? "rise" : "fall") + ")";
  nlohmann::json report;
  try {
    report = nlohmann::json::parse(text);
  } catch (const nlohmann::json::exception&) {
    auto first = text.substr(0, text.find('\n'));
    fail(where + ": OpenSTA reported no path in JSON; it wrote '" + first + "'");
  }
  auto& checks = sta_field(report, "checks", where);
  if (!checks.is_array() || checks.size() != 1)
    fail(where + ": expected one path, found " + std::to_string(checks.is_array() ? checks.size() : 0));
  auto& check = checks[0];

  StaArrival result;
  result.end = end;
  result.rising = rising;
  if (sta_text(check, "endpoint", where) != end)
    fail(where + ": the report ends at " + sta_text(check, "endpoint", where) + ", not at " + end);
  if (sta_text(check, "path_type", where) != "max") fail(where + ": the report is not of the latest arrival");
  result.startpoint = sta_text(check, "startpoint", where);
  if (sta_text(check, "source_clock", where) != clock)
    fail(where + ": the path is launched by " + sta_text(check, "source_clock", where) + ", not by clock " + clock);
  auto edge = sta_text(check, "source_clock_edge", where);
  if (edge != "rise" && edge != "fall") fail(where + ": unknown launching edge '" + edge + "'");
  result.launch_rising = edge == "rise";

  auto& clock_path = sta_field(check, "source_clock_path", where);
  if (!clock_path.is_array() || clock_path.empty()) fail(where + ": the launching clock path is empty");
  if (sta_text(clock_path.front(), "pin", where) != clock)
    fail(where + ": the launching clock path starts at " + sta_text(clock_path.front(), "pin", where) + ", not at port " + clock);
  double launch = sta_seconds(clock_path.front(), "arrival", where);
  result.launch = result.launch_rising ? 0 : period / 2;
  if (!four_digits_agree(launch, result.launch))
    fail(where + ": the launching " + edge + " edge is at " + format_number(launch) + " s, not at " +
         format_number(result.launch) + " s");

  result.arrival = sta_seconds(check, "data_arrival_time", where);
  auto& data_path = sta_field(check, "source_path", where);
  if (!data_path.is_array() || data_path.empty()) fail(where + ": the data path is empty");
  auto& last = data_path.back();
  if (sta_text(last, "pin", where) != end) fail(where + ": the data path ends at " + sta_text(last, "pin", where));
  if (std::abs(sta_seconds(last, "arrival", where) - result.arrival) > 1e-15)
    fail(where + ": the data path's last arrival differs from the data arrival time");
  result.slew = sta_seconds(last, "slew", where);
  if (!(result.arrival > result.launch)) fail(where + ": the data arrives no later than its launching edge");
  return result;
}

std::map<std::pair<size_t, bool>, std::pair<double, double>> parse_arrivals(const std::string& text, const std::string& source,
                                                                             size_t ends, double time_unit) {
  std::map<std::pair<size_t, bool>, std::pair<double, double>> values;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    auto where = source + ":" + std::to_string(number);
    std::istringstream words(line);
    std::string index_text, edge, arrival_text, slew_text, extra;
    if (!(words >> index_text >> edge >> arrival_text >> slew_text) || (words >> extra))
      fail(where + ": expected 'INDEX rise|fall ARRIVAL SLEW', found '" + line + "'");
    size_t used = 0, index = 0;
    double arrival = 0, slew = 0;
    try {
      index = std::stoul(index_text, &used);
      if (used != index_text.size()) throw std::invalid_argument(index_text);
      arrival = std::stod(arrival_text, &used);
      if (used != arrival_text.size()) throw std::invalid_argument(arrival_text);
      slew = std::stod(slew_text, &used);
      if (used != slew_text.size()) throw std::invalid_argument(slew_text);
    } catch (const std::exception&) {
      fail(where + ": a number does not parse in '" + line + "'");
    }
    if (edge != "rise" && edge != "fall") fail(where + ": unknown edge '" + edge + "'");
    if (index >= ends) fail(where + ": end " + index_text + " is past the " + std::to_string(ends) + " ends");
    if (!std::isfinite(arrival) || !std::isfinite(slew) || !(slew > 0)) fail(where + ": arrival or slew is not a finite time");
    if (!values.emplace(std::make_pair(index, edge == "rise"), std::make_pair(arrival * time_unit, slew * time_unit)).second)
      fail(where + ": end " + index_text + " " + edge + " is given twice");
  }
  for (size_t index = 0; index < ends; ++index)
    for (bool rising : {true, false})
      if (!values.count({index, rising}))
        fail(source + ": no arrival for end " + std::to_string(index) + " " + (rising ? "rise" : "fall"));
  return values;
}

void take_precise(StaArrival& arrival, double precise_arrival, double precise_slew, const std::string& source) {
  auto where = source + " (" + arrival.end + ", " + (arrival.rising ? "rise" : "fall") + ")";
  if (!four_digits_agree(arrival.arrival, precise_arrival))
    fail(where + ": the driver's arrival " + format_number(precise_arrival) + " s differs from the path's " +
         format_number(arrival.arrival) + " s");
  if (!four_digits_agree(arrival.slew, precise_slew))
    fail(where + ": the driver's slew " + format_number(precise_slew) + " s differs from the path's " +
         format_number(arrival.slew) + " s");
  arrival.arrival = precise_arrival;
  arrival.slew = precise_slew;
}

std::vector<StaReleaseCheck> parse_release_checks(const std::string& text, const std::string& source) {
  std::vector<StaReleaseCheck> checks;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    if (line.rfind("release_check:", 0) != 0) continue;
    auto where = source + ":" + std::to_string(number);
    std::istringstream words(line);
    std::string label, related_edge, constrained_edge, annotation, value_text, extra;
    StaReleaseCheck check;
    if (!(words >> label >> check.related >> related_edge >> check.constrained >> constrained_edge >> check.kind >> annotation >>
          value_text) ||
        (words >> extra))
      fail(where + ": expected 'release_check: FROM rise|fall TO rise|fall setup|hold annotated|unannotated SECONDS', found '" +
           line + "'");
    for (auto* edge : {&related_edge, &constrained_edge})
      if (*edge != "rise" && *edge != "fall") fail(where + ": unknown edge '" + *edge + "'");
    if (check.kind != "setup" && check.kind != "hold") fail(where + ": unknown check '" + check.kind + "'");
    if (annotation != "annotated" && annotation != "unannotated") fail(where + ": unknown annotation '" + annotation + "'");
    size_t used = 0;
    try {
      check.value = std::stod(value_text, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (used == 0 || used != value_text.size() || !std::isfinite(check.value))
      fail(where + ": value '" + value_text + "' is not a number");
    check.related_rising = related_edge == "rise";
    check.constrained_rising = constrained_edge == "rise";
    check.annotated = annotation == "annotated";
    checks.push_back(check);
  }
  return checks;
}

}  // namespace overdrive::paths
