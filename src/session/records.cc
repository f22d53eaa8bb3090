#include "session/records.h"

#include <algorithm>
#include <cmath>
#include <map>

#include <nlohmann/json.hpp>

#include "figures.h"
#include "util.h"

namespace thrycap {

using nlohmann::json;

namespace {

const std::vector<std::pair<const char *, double Thresholds::*>> threshold_fields = {
    {"slew_lower_rise", &Thresholds::slew_lower_rise}, {"slew_upper_rise", &Thresholds::slew_upper_rise},
    {"slew_lower_fall", &Thresholds::slew_lower_fall}, {"slew_upper_fall", &Thresholds::slew_upper_fall},
    {"input_rise", &Thresholds::input_rise},           {"input_fall", &Thresholds::input_fall},
    {"output_rise", &Thresholds::output_rise},         {"output_fall", &Thresholds::output_fall}};

json thresholds_to_json(const Thresholds &thresholds) {
  json item = json::object();
  for (const auto &[key, field] : threshold_fields) item[key] = thresholds.*field;
  return item;
}

Thresholds thresholds_from_json(const json &item) {
  Thresholds thresholds;
  for (const auto &[key, field] : threshold_fields) thresholds.*field = item.at(key).get<double>();
  return thresholds;
}

std::string describe_thresholds(const Thresholds &thresholds) {
  return "slew " + format_number(thresholds.slew_lower_rise) + " to " + format_number(thresholds.slew_upper_rise) +
         " % rising, " + format_number(thresholds.slew_lower_fall) + " to " +
         format_number(thresholds.slew_upper_fall) + " % falling, input " + format_number(thresholds.input_rise) +
         " and " + format_number(thresholds.input_fall) + " %, output " + format_number(thresholds.output_rise) +
         " and " + format_number(thresholds.output_fall) + " %";
}

}  // namespace

std::string records_to_json(const std::vector<Record> &records) {
  json list = json::array();
  for (const auto &record : records) {
    json item = {{"cell", record.cell},
                 {"pin", record.pin},
                 {"edge", to_string(record.edge)},
                 {"case", to_string(record.kase)},
                 {"history", record.history},
                 {"state", to_string(record.state)},
                 {"idle_ps", record.idle_ps},
                 {"floating", record.floating},
                 {"process", record.point.process},
                 {"vdd", record.point.vdd},
                 {"temp", record.point.temp},
                 {"corner", record.point.name},
                 {"ok", record.ok},
                 {"facing_move", record.facing_move},
                 {"transients", record.transients},
                 {"message", record.message},
                 {"thresholds", thresholds_to_json(record.thresholds)}};
    if (record.ok) item["value_ff"] = record.value_ff;
    list.push_back(item);
  }
  return list.dump(1) + "\n";
}

std::vector<Record> records_from_json(const std::string &text, const std::string &source) {
  std::vector<Record> records;
  try {
    json list = json::parse(text);
    if (!list.is_array()) throw Error(source + ": not a list of records");
    for (const auto &item : list) {
      Record record;
      record.cell = item.at("cell").get<std::string>();
      record.pin = item.at("pin").get<std::string>();
      record.edge = edge_from(item.at("edge").get<std::string>());
      record.kase = case_from(item.at("case").get<std::string>());
      record.history = item.at("history").get<std::string>();
      record.state = state_from(item.at("state").get<std::string>());
      record.idle_ps = item.at("idle_ps").get<double>();
      record.floating = item.at("floating").get<std::map<std::string, double>>();
      record.point.process = item.at("process").get<std::string>();
      record.point.vdd = item.at("vdd").get<double>();
      record.point.temp = item.at("temp").get<double>();
      record.point.name = item.at("corner").get<std::string>();
      record.ok = item.at("ok").get<bool>();
      record.facing_move = item.at("facing_move").get<double>();
      record.transients = item.at("transients").get<int>();
      record.message = item.at("message").get<std::string>();
      record.thresholds = thresholds_from_json(item.at("thresholds"));
      if (record.ok) {
        record.value_ff = item.at("value_ff").get<double>();
        if (!std::isfinite(record.value_ff) || record.value_ff <= 0)
          throw Error(source + ": " + describe(record) + " has a value that is not a positive number");
      }
      records.push_back(record);
    }
  } catch (const json::exception &error) {
    throw Error(source + ": " + error.what());
  }
  return records;
}

std::vector<Record> read_records(const std::string &path) { return records_from_json(read_text(path), path); }

void write_records(const std::string &path, const std::vector<Record> &records) {
  write_text(path, records_to_json(records));
}

std::vector<Record> cell_records(const Recipe &recipe, const std::vector<Record> &records, const std::string &corner,
                                 const Thresholds &thresholds, const std::string &source) {
  // records at the corner
  std::vector<Record> found;
  for (const auto &record : records) {
    if (record.point.name != corner) continue;
    if (record.cell != recipe.name)
      throw Error(source + ": a record of " + record.cell + " among those of " + recipe.name);
    if (record.thresholds != thresholds)
      throw Error(source + ": " + describe(record) + " was measured at " + describe_thresholds(record.thresholds) +
                  ", the kit's header now gives " + describe_thresholds(thresholds));
    found.push_back(record);
  }

  // one record for each case
  for (const auto &kase : recipe.measured_cases()) {
    auto count = std::count_if(found.begin(), found.end(), [&](const Record &record) {
      return record.pin == kase.pin && record.edge == kase.edge && record.kase == kase.kase &&
             record.history == kase.history && record.state == kase.state;
    });
    std::string name = recipe.name + " " + kase.pin + " " + to_string(kase.edge) + " " + to_string(kase.kase) + " (" +
                       kase.history + ", " + to_string(kase.state) + ") at " + corner;
    if (count == 0) throw Error(source + ": " + name + " has no record");
    if (count > 1) throw Error(source + ": " + name + " has " + std::to_string(count) + " records");
  }
  if (found.size() != recipe.measured_cases().size())
    throw Error(source + ": " + recipe.name + " at " + corner + " has a record of a case that its recipe does not measure");
  return found;
}

std::string describe(const Record &record) {
  std::string where = record.point.name.empty()
                          ? record.point.process + " " + format_number(record.point.vdd) + " V " +
                                format_number(record.point.temp) + " C"
                          : record.point.name;
  std::string history = record.history.empty() ? "" : " (" + record.history + ", " + to_string(record.state) + ")";
  return record.cell + " " + record.pin + " " + to_string(record.edge) + " " + to_string(record.kase) + history +
         " at " + where;
}

std::vector<std::string> failures(const std::vector<Record> &records) {
  std::vector<std::string> lines;
  for (const auto &record : records)
    if (!record.ok) lines.push_back(describe(record) + ": " + record.message);
  return lines;
}

std::vector<PinCapacitance> pin_figures(const std::vector<Record> &records, const std::vector<std::string> &inputs) {
  std::vector<PinCapacitance> pins;
  for (const auto &pin : inputs) {
    std::map<Edge, std::pair<double, double>> ranges;
    for (Edge edge : {Edge::rise, Edge::fall}) {
      std::vector<double> values;
      for (const auto &record : records) {
        if (record.pin != pin || record.edge != edge) continue;
        if (!record.ok) throw Error(describe(record) + " failed: " + record.message);
        values.push_back(record.value_ff);
      }
      if (values.empty()) throw Error("no measured case of " + pin + " " + to_string(edge));
      auto [least, most] = std::minmax_element(values.begin(), values.end());
      ranges[edge] = {*least, *most};
    }
    pins.push_back(pin_from_ranges(pin, ranges[Edge::rise].first, ranges[Edge::rise].second,
                                   ranges[Edge::fall].first, ranges[Edge::fall].second));
  }
  return pins;
}

}  // namespace thrycap
