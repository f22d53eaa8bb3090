#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// level class of a floating stack node just before a measured edge
enum class Level { low, high };
const char *to_string(Level level);
Level level_from(const std::string &text);

// one input ramp of the stimulus; a step with a case is measured
struct Step {
  std::string pin;
  std::optional<Case> kase;
  std::string history;                   // names the events before the edge, unique per pin, edge and case
  std::optional<Edge> moves;             // switching: the way the facing node goes
  std::map<std::string, Level> levels;   // held or single: floating node -> level before the edge
  bool idle = false;                     // settled section: an idle comes before this step
};

struct SingleEdge {
  std::string pin;
  Edge edge = Edge::rise;
  std::string reason;
};

// a history that the cell cannot set up: a facing-node direction of a switching case, or a node level
struct Unreachable {
  std::string pin;
  Edge edge = Edge::rise;
  Case kase = Case::switching;
  std::optional<Edge> moves;
  std::string node;
  Level level = Level::low;
  std::string reason;
};

struct MeasuredCase {
  std::string pin;
  Edge edge = Edge::rise;
  Case kase = Case::switching;
  std::string history;
  State state = State::short_spacing;
};

struct Recipe {
  std::string name;    // brief name, e.g. DFFHQNx1
  std::string cell;    // netlist name, e.g. DFFHQNx1_ASAP7_75t_R
  std::string source;  // the file it was read from
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> clocks;
  double period_ps = 200;

  // Liberty sequential group: ff, latch or statetable, its two variables and its
  // attributes (clocked_on, next_state, enable, data_in, ...) as Liberty strings
  std::string group;
  std::vector<std::string> variables;
  std::map<std::string, std::string> group_attributes;
  std::map<std::string, std::string> functions;        // output pin -> function
  std::map<std::string, std::string> state_functions;  // output pin -> state_function, for a statetable
  std::vector<std::string> internal;                   // internal pins that name a state variable
  std::map<std::string, std::string> cell_attributes;  // such as clock_gating_integrated_cell
  std::map<std::string, std::map<std::string, std::string>> pin_attributes;  // such as clock_gate_enable_pin

  // node inside the cell that faces each pin on each edge, and the stack nodes of its stage that float
  std::map<std::string, std::map<Edge, std::string>> facing;
  std::map<std::string, std::map<Edge, std::vector<std::string>>> floating;
  std::map<std::string, std::string> rails;  // floating node -> vss or vdd
  std::vector<SingleEdge> single;
  std::vector<Unreachable> unreachable;
  std::vector<Step> steps;   // short section
  std::vector<Step> settle;  // settled cases, each after an idle, measured by the sweep alone
  double idle_step_ps = 0;   // largest step of the sweep's idles, 0 where the recipe gives none

  bool is_single(const std::string &pin, Edge edge) const;
  const std::string &facing_node(const std::string &pin, Edge edge) const;
  const std::vector<std::string> &floating_nodes(const std::string &pin, Edge edge) const;
  std::vector<MeasuredCase> measured_cases() const;  // the cases of a point: the short section, in order
  std::vector<MeasuredCase> settled_cases() const;   // the settle section, in order
};

Recipe read_recipe(const std::string &path);

// the edge of every step of a section, every input starting low
std::vector<Edge> step_edges(const std::vector<std::string> &inputs, const std::vector<Step> &steps);

}  // namespace thrycap
