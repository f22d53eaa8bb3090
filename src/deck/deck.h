#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "deck/recipe.h"
#include "types.h"

namespace thrycap {

// 10 to 90 % time of every input ramp: the geometric middle of the kit's
// transition index (5 to 320 ps), so the single figure sits where the tables do
constexpr double input_transition_ps = 40;

struct OptionSet {
  std::string name;
  std::string method;
  double reltol = 0;
  double chgtol = 0;
  int ramp_segments = 0;  // knots inside each ramp, so the step there is at most ramp / segments
  double max_step_ps = 0; // largest step of the transient, which sets the cost of an idle
  bool klu = true;        // KLU as the matrix solver
  std::string options() const;
};

OptionSet first_options();
OptionSet retry_options();

// one measured ramp and what the session samples around it
struct Measure {
  int index = 0;
  std::string pin;
  Edge edge = Edge::rise;
  Case kase = Case::switching;
  std::string history;
  State state = State::short_spacing;
  double idle_ps = 0;                    // settled: the idle before the edge
  std::optional<Edge> moves;             // switching: the way the facing node must go
  std::map<std::string, Level> floating_levels;  // held or single: node -> level just before the ramp
  std::map<std::string, std::string> rails;      // node -> vss or vdd, for the nodes above and below
  std::string facing;
  double start_ps = 0;           // ramp begins
  double from_ps = 0, to_ps = 0;  // threshold crossings, in time order
  double swing_share = 0;         // v(to) - v(from) as a share of the supply
  double before_ps = 0;           // levels and facing node sampled here
  double after_ps = 0;            // facing node settled here
  std::map<std::string, double> levels;  // net -> intended level as a share of the supply
};

struct Timeline {
  double supply_ramp_ps = 50;
  double first_step_ps = 200;
  double stop_ps = 0;
  std::map<std::string, std::vector<std::pair<double, double>>> waves;  // pin -> (ps, share of vdd)
  std::vector<Measure> measures;
};

// the short section, measured; with an idle, the short section unmeasured, to set the cell's state, and then
// the settle section with that idle before each of its steps marked idle, measured as settled
Timeline make_timeline(const Recipe &recipe, const Thresholds &thresholds, double transition_ps,
                       int ramp_segments, double idle_ps = 0);

struct CircuitDeck {
  std::string corner;  // label in the title line
  std::vector<std::string> includes;  // lines such as .include and .param
  std::vector<std::string> ports;     // the cell's .subckt ports
};

std::string circuit_deck(const std::string &template_dir, const Recipe &recipe, const Timeline &timeline,
                         const OptionSet &options, const CircuitDeck &circuit);

// names of the values that one measure prints
struct MeasureNames {
  std::string charge, before, after;
  std::map<std::string, std::string> levels;    // net -> name
  std::map<std::string, std::string> floating;  // floating node -> name, before the ramp
};
MeasureNames names_of(const Measure &measure);

// process, supply and temperature as the point block echoes them
std::string point_label(const Point &point);

// alone: the circuit already carries the point's supply and temperature
std::string point_block(const std::string &template_dir, const Timeline &timeline, const OptionSet &options,
                        const Point &point, int index, bool alone);

std::string session_deck(const std::string &template_dir, const std::string &name, const std::string &osdi,
                         const std::string &body);

std::string fill(std::string text, const std::map<std::string, std::string> &values);

}  // namespace thrycap
