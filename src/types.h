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

// switching: the facing node moves with the pin; held: it is kept still;
// single: no state moves the facing node on this edge, so there is one case;
// swept: an edge of the history sweep, whose facing node is recorded and not judged
enum class Case { switching, held, single, swept };

// short: events 200 ps apart, as a clocked pin sees them; settled: after an idle before the edge
enum class State { short_spacing, settled };

const char *to_string(State state);
State state_from(const std::string &text);
const char *to_string(Edge edge);
const char *to_string(Case kase);
Edge edge_from(const std::string &text);
Case case_from(const std::string &text);

// one supply, temperature and model corner; a named corner (tt_0p70v_25c) has its name, and a sampled point none
struct Point {
  std::string process;  // tt, ff or ss
  double vdd = 0;
  double temp = 0;
  std::string name;
};

// slew and delay thresholds of a Liberty header, in percent of the supply
struct Thresholds {
  double slew_lower_rise = 0, slew_upper_rise = 0;
  double slew_lower_fall = 0, slew_upper_fall = 0;
  double input_rise = 0, input_fall = 0;
  double output_rise = 0, output_fall = 0;
  bool operator==(const Thresholds &other) const;
  bool operator!=(const Thresholds &other) const { return !(*this == other); }
};

// one measured capacitance of a pin, edge and case at one point
struct Record {
  std::string cell;  // brief name, e.g. DHLx1
  std::string pin;
  Edge edge = Edge::rise;
  Case kase = Case::switching;
  std::string history;  // the events before the edge, as the recipe names them
  State state = State::short_spacing;
  Point point;
  bool ok = false;
  double value_ff = 0;     // charge over swing, in fF
  double facing_move = 0;  // share of the supply that the facing node moved
  int transients = 0;      // transients that fed this value, retries included
  Thresholds thresholds;   // the slew thresholds that the charge was integrated between
  double idle_ps = 0;      // settled: the idle after which the case had come to rest
  std::map<std::string, double> floating;  // floating node -> volts just before the edge
  std::string message;     // why the point failed, with ngspice's own words
};

// the Liberty figures of one input pin, in fF
struct PinCapacitance {
  std::string pin;
  double rise_min = 0, rise_max = 0;
  double fall_min = 0, fall_max = 0;
  double capacitance() const { return rise_max > fall_max ? rise_max : fall_max; }
};

}  // namespace thrycap
