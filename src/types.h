#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace thrycap {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Edge { rise, fall };

enum class Case {
  switching,  // facing node moves with the pin
  held,       // facing node kept still
  single,     // no state moves the facing node on this edge
  swept,      // edge of the history sweep, facing node recorded but not judged
};

enum class State {
  short_spacing,  // events 200 ps apart, as a clocked pin sees them
  settled,        // after an idle before the edge
};

const char *to_string(State state);
State state_from(const std::string &text);
const char *to_string(Edge edge);
const char *to_string(Case kase);
Edge edge_from(const std::string &text);
Case case_from(const std::string &text);

// supply, temperature and model corner
struct Point {
  std::string process;  // tt, ff or ss
  double vdd = 0;
  double temp = 0;
  std::string name;  // tt_0p70v_25c, empty for a sampled point
};

// header thresholds in percent of supply
struct Thresholds {
  double slew_lower_rise = 0, slew_upper_rise = 0;
  double slew_lower_fall = 0, slew_upper_fall = 0;
  double input_rise = 0, input_fall = 0;
  double output_rise = 0, output_fall = 0;
  bool operator==(const Thresholds &other) const;
  bool operator!=(const Thresholds &other) const { return !(*this == other); }
};

// one measured capacitance
struct Record {
  std::string cell;  // short name (DHLx1)
  std::string pin;
  Edge edge = Edge::rise;
  Case kase = Case::switching;
  std::string history;  // events before the edge
  State state = State::short_spacing;
  Point point;
  bool ok = false;
  double value_ff = 0;     // charge over swing
  double facing_move = 0;  // facing node move, share of supply
  int transients = 0;      // retries included
  Thresholds thresholds;   // charge integration limits
  double idle_ps = 0;      // idle before a settled case
  std::map<std::string, double> floating;  // node volts just before the edge
  std::string message;     // failure in ngspice's words
};

// capacitance figures of one input pin, in fF
struct PinCapacitance {
  std::string pin;
  double capacitance = 0, rise = 0, fall = 0;
  double rise_min = 0, rise_max = 0;
  double fall_min = 0, fall_max = 0;
};

}  // namespace thrycap
