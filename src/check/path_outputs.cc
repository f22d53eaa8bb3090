#include "check/path_outputs.h"

#include <map>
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

StaDelays parse_sta_output(const std::string &text) {
  static const std::regex loads(R"(^timed_path loads (\d+)$)");
  static const std::regex delay(R"(^timed_path (rise|fall) (\S+)$)");
  StaDelays delays;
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
    if (std::regex_match(clean, match, loads)) {
      key = "loads";
      delays.loads = std::stoi(match[1]);
    } else if (std::regex_match(clean, match, delay)) {
      key = match[1];
      double value = positive_delay(match[2], "OpenSTA " + key + " delay");
      (key == "rise" ? delays.rise_ps : delays.fall_ps) = value;
    } else if (clean == "timed_path end") {
      key = "end";
      ended = true;
    } else {
      throw Error("OpenSTA printed a line that is not the timed path's: " + clean);
    }
    if (!seen.insert(key).second) throw Error("OpenSTA printed the " + key + " line twice");
  }

  for (const char *key : {"loads", "rise", "fall", "end"})
    if (!seen.count(key)) throw Error(std::string("OpenSTA printed no ") + key + " line");
  if (delays.loads < 1) throw Error("OpenSTA found no load on the timed net");
  return delays;
}

SpiceDelays parse_spice_output(const std::string &text) {
  static const std::regex delay(R"(^timed_path (cells|plain) (rise|fall) (\S+)$)");
  SpiceDelays delays;
  std::map<std::string, double *> slots = {{"cells rise", &delays.cells_rise_ps},
                                           {"cells fall", &delays.cells_fall_ps},
                                           {"plain rise", &delays.plain_rise_ps},
                                           {"plain fall", &delays.plain_fall_ps}};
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
      key = match[1].str() + " " + match[2].str();
      double value = positive_delay(match[3], "ngspice " + key + " delay") * 1e12;
      if (value >= path_edge_spacing_ps)
        throw Error("ngspice " + key + " delay " + format_number(value) + " ps does not fit between the edges");
      *slots.at(key) = value;
    } else {
      throw Error("ngspice printed a timed path line that does not parse: " + clean);
    }
    if (!seen.insert(key).second) throw Error("ngspice printed the " + key + " line twice");
  }

  for (const char *key : {"cells rise", "cells fall", "plain rise", "plain fall", "end"})
    if (!seen.count(key)) throw Error(std::string("ngspice printed no ") + key + " line");
  return delays;
}

}  // namespace thrycap
