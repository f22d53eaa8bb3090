#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "deck/recipe.h"
#include "types.h"

namespace thrycap {

// the geometric middle of the kit's transition index (5 to 320 ps), so that the one figure sits where the kit's
// tables do
constexpr double input_transition_ps = 40;

struct OptionSet {
  std::string name;
  std::string method;
  double reltol = 0;
  double chgtol = 0;
  int ramp_segments = 0;  // knots inside each ramp
  double max_step_ps = 0; // largest transient step
  bool klu = true;        // KLU matrix solver
  std::string options() const;
};

OptionSet first_options();
OptionSet retry_options();

struct Measure {
  int index = 0;
  std::string pin;
  Edge edge = Edge::rise;
  Case kase = Case::switching;
  std::string history;
  State state = State::short_spacing;
  double idle_ps = 0;                    // settled cases only
  std::optional<Edge> moves;             // facing node direction, switching only
  std::map<std::string, Level> floating_levels;  // node -> level, held or single
  std::map<std::string, std::string> rails;      // node -> vss or vdd
  std::string facing;
  double start_ps = 0;           // ramp begins
  double from_ps = 0, to_ps = 0;  // threshold crossings, in time order
  double from_share = 0, to_share = 0;  // the pin's level at the two crossings, as a share of the supply
  double swing_share = 0;         // input swing, share of the supply
  double before_ps = 0;           // sample time before the ramp
  double after_ps = 0;            // facing node settled here
  std::map<std::string, double> levels;  // net -> intended share of vdd
};

struct Timeline {
  double supply_ramp_ps = 50;
  double first_step_ps = 200;
  double stop_ps = 0;
  std::map<std::string, std::vector<std::pair<double, double>>> waves;  // pin -> (ps, share of vdd)
  std::vector<Measure> measures;
};

// with an idle, the short section only sets the cell's state and the settle section is measured, with the idle
// before each step marked idle
Timeline make_timeline(const Recipe &recipe, const Thresholds &thresholds, double transition_ps,
                       int ramp_segments, double idle_ps = 0);

struct CircuitDeck {
  std::string corner;  // label in the title line
  std::vector<std::string> includes;  // .include and .param lines
  std::vector<std::string> ports;     // .subckt ports
};

std::string circuit_deck(const std::string &template_dir, const Recipe &recipe, const Timeline &timeline,
                         const OptionSet &options, const CircuitDeck &circuit);

struct MeasureNames {
  std::string charge, before, after;
  std::map<std::string, std::string> levels;    // net -> name
  std::map<std::string, std::string> floating;  // floating node -> name
};
MeasureNames names_of(const Measure &measure);

// process, supply and temperature
std::string point_label(const Point &point);

// alone: the circuit already sets supply and temperature; statements: ngspice's own meas statements too, which
// give the same figures as the raw file, to hold one against the other
std::string point_block(const std::string &template_dir, const Timeline &timeline, const OptionSet &options,
                        const Point &point, int index, bool alone, bool statements = false);

// the raw file of a point block, in the session's folder, and the vectors it holds: each measured pin's level and
// source current, every held net, each facing and floating node, and the block's number as a vector of its own
std::string raw_file_name(int index);
std::vector<std::string> raw_vectors(const Timeline &timeline);
std::string pin_vector(const std::string &pin);
std::string current_vector(const std::string &pin);
std::string node_vector(const std::string &node);
constexpr const char *point_vector = "thrycap_point";

std::string session_deck(const std::string &template_dir, const std::string &name, const std::string &osdi,
                         const std::string &body);

std::string fill(std::string text, const std::map<std::string, std::string> &values);

}  // namespace thrycap
