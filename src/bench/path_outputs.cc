#include "bench/path_outputs.h"

#include <regex>
#include <set>
#include <sstream>

#include "types.h"
#include "util.h"

namespace thrycap {

namespace {

const std::string design = "timed_path";

double positive_delay(const std::string &text, const std::string &what) {
  double value = parse_number(text, what);
  if (!(value > 0)) throw Error(what + " is not a positive delay (" + text + ")");
  return value;
}

}  // namespace

std::map<std::string, StaDelays> parse_sta_output(const std::string &text) {
  static const std::regex loads(R"(^timed_path (\w+) loads (\d+)$)");
  static const std::regex delay(R"(^timed_path (\w+) (rise|fall) (\S+)$)");
  std::map<std::string, StaDelays> nets;
  std::set<std::string> seen;
  bool ended = false;

  std::istringstream in(text);
  std::string line;
  std::smatch match;
  while (std::getline(in, line)) {
    std::string clean = trim(line);
    if (clean.empty()) continue;
    if (ended) throw Error("OpenSTA printed after its last line: " + clean);

    std::string key;
    if (clean == "timed_path end") {
      key = "end";
      ended = true;
    } else if (std::regex_match(clean, match, loads)) {
      key = match[1].str() + " loads";
      nets[match[1]].loads = std::stoi(match[2]);
    } else if (std::regex_match(clean, match, delay)) {
      key = match[1].str() + " " + match[2].str();
      double value = positive_delay(match[3], "OpenSTA " + key + " delay");
      StaDelays &net = nets[match[1]];
      (match[2] == "rise" ? net.rise_ps : net.fall_ps) = value;
    } else {
      throw Error("OpenSTA printed a line that is not the timed path's: " + clean);
    }
    if (!seen.insert(key).second) throw Error("OpenSTA printed the " + key + " line twice");
  }

  // every line present
  if (!ended) throw Error("OpenSTA printed no end line");
  if (nets.empty()) throw Error("OpenSTA printed no timed net");
  for (const auto &[net, delays] : nets) {
    for (const char *part : {"loads", "rise", "fall"})
      if (!seen.count(net + " " + part)) throw Error("OpenSTA printed no " + std::string(part) + " line for " + net);
    if (delays.loads < 1) throw Error("OpenSTA found no load on " + net);
  }
  return nets;
}

std::map<std::string, SpiceDelays> parse_spice_output(const std::string &text) {
  static const std::regex delay(R"(^timed_path (cells|plain) (\w+) (rise|fall) (\S+)$)");
  std::map<std::string, SpiceDelays> nets;
  std::set<std::string> seen;
  bool ended = false;

  std::istringstream in(text);
  std::string line;
  std::smatch match;
  while (std::getline(in, line)) {
    std::string clean = trim(line);
    if (is_complaint(clean)) throw Error("ngspice: " + clean);
    if (!starts_with(clean, design + " ") && clean != design) continue;
    if (ended) throw Error("ngspice printed after the timed path's last line: " + clean);

    std::string key;
    if (clean == design + " end") {
      key = "end";
      ended = true;
    } else if (std::regex_match(clean, match, delay)) {
      key = match[1].str() + " " + match[2].str() + " " + match[3].str();
      double value = positive_delay(match[4], "ngspice " + key + " delay") * 1e12;
      if (value >= path_edge_spacing_ps)
        throw Error("ngspice " + key + " delay " + format_number(value) + " ps does not fit between the edges");
      SpiceDelays &net = nets[match[2]];
      bool cells = match[1] == "cells", rise = match[3] == "rise";
      (cells ? (rise ? net.cells_rise_ps : net.cells_fall_ps) : (rise ? net.plain_rise_ps : net.plain_fall_ps)) =
          value;
    } else {
      throw Error("ngspice printed a timed path line that does not parse: " + clean);
    }
    if (!seen.insert(key).second) throw Error("ngspice printed the " + key + " line twice");
  }

  // every line present
  if (!ended) throw Error("ngspice printed no end line");
  if (nets.empty()) throw Error("ngspice printed no timed net");
  for (const auto &entry : nets)
    for (const char *part : {"cells %s rise", "cells %s fall", "plain %s rise", "plain %s fall"}) {
      std::string key = part;
      key.replace(key.find("%s"), 2, entry.first);
      if (!seen.count(key)) throw Error("ngspice printed no " + key + " line");
    }
  return nets;
}

}  // namespace thrycap
