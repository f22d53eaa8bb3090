#include "session/records.h"

#include <algorithm>
#include <cmath>
#include <map>

#include <nlohmann/json.hpp>

#include "util.h"

namespace thrycap {

using nlohmann::json;

std::string records_to_json(const std::vector<Record> &records) {
  json list = json::array();
  for (const auto &record : records) {
    json item = {{"cell", record.cell},
                 {"pin", record.pin},
                 {"edge", to_string(record.edge)},
                 {"case", to_string(record.kase)},
                 {"process", record.point.process},
                 {"vdd", record.point.vdd},
                 {"temp", record.point.temp},
                 {"corner", record.point.name},
                 {"ok", record.ok},
                 {"facing_move", record.facing_move},
                 {"transients", record.transients},
                 {"message", record.message}};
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
      record.point.process = item.at("process").get<std::string>();
      record.point.vdd = item.at("vdd").get<double>();
      record.point.temp = item.at("temp").get<double>();
      record.point.name = item.at("corner").get<std::string>();
      record.ok = item.at("ok").get<bool>();
      record.facing_move = item.at("facing_move").get<double>();
      record.transients = item.at("transients").get<int>();
      record.message = item.at("message").get<std::string>();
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

std::vector<Record> records_at(const std::vector<Record> &records, const std::string &corner) {
  std::vector<Record> found;
  std::copy_if(records.begin(), records.end(), std::back_inserter(found),
               [&](const Record &record) { return record.point.name == corner; });
  if (found.empty()) throw Error("no record at corner " + corner);
  return found;
}

std::string describe(const Record &record) {
  std::string where = record.point.name.empty()
                          ? record.point.process + " " + format_number(record.point.vdd) + " V " +
                                format_number(record.point.temp) + " C"
                          : record.point.name;
  return record.cell + " " + record.pin + " " + to_string(record.edge) + " " + to_string(record.kase) + " at " + where;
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
    PinCapacitance figure;
    figure.pin = pin;
    for (Edge edge : {Edge::rise, Edge::fall}) {
      std::vector<double> values;
      for (const auto &record : records) {
        if (record.pin != pin || record.edge != edge) continue;
        if (!record.ok) throw Error(describe(record) + " failed: " + record.message);
        values.push_back(record.value_ff);
      }
      if (values.empty()) throw Error("no measured case of " + pin + " " + to_string(edge));
      auto [least, most] = std::minmax_element(values.begin(), values.end());
      (edge == Edge::rise ? figure.rise_min : figure.fall_min) = *least;
      (edge == Edge::rise ? figure.rise_max : figure.fall_max) = *most;
    }
    pins.push_back(figure);
  }
  return pins;
}

}  // namespace thrycap
