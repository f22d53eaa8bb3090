#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// floating node level
enum class Level { low, high };
const char *to_string(Level level);
Level level_from(const std::string &text);

// measured when kase is set
struct Step {
  std::string pin;
  std::optional<Case> kase;
  std::string history;                   // unique per pin, edge and case
  std::optional<Edge> moves;             // switching cases only
  std::map<std::string, Level> levels;   // held or single cases only
  bool idle = false;                     // idle before this step
};

struct SingleEdge {
  std::string pin;
  Edge edge = Edge::rise;
  std::string reason;
};

// history the cell cannot reach
struct Unreachable {
  std::string pin;
  Edge edge = Edge::rise;
  Case kase = Case::switching;
  std::optional<Edge> moves;
  std::string node;
  Level level = Level::low;
  std::string reason;
};

// input levels in which no edge is measured, neither into them nor out of them; the walk still passes through
struct NotMeasured {
  std::map<std::string, Level> levels;  // input -> level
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
  std::string source;  // recipe file
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> clocks;
  double period_ps = 200;

  // Liberty sequential group
  std::string group;
  std::vector<std::string> variables;
  std::map<std::string, std::string> group_attributes;
  std::map<std::string, std::string> functions;        // output pin -> function
  std::map<std::string, std::string> state_functions;  // output pin -> state_function
  std::vector<std::string> internal;                   // state variables as internal pins
  std::map<std::string, std::string> cell_attributes;  // such as clock_gating_integrated_cell
  std::map<std::string, std::map<std::string, std::string>> pin_attributes;  // such as clock_gate_enable_pin

  // facing and floating nodes
  std::map<std::string, std::map<Edge, std::string>> facing;
  std::map<std::string, std::map<Edge, std::vector<std::string>>> floating;
  std::map<std::string, std::string> rails;  // floating node -> vss or vdd
  std::vector<SingleEdge> single;
  std::vector<Unreachable> unreachable;
  std::vector<NotMeasured> not_measured;
  std::vector<Step> steps;   // short section
  std::vector<Step> settle;  // settle section, sweep only
  double idle_step_ps = 0;   // 0 when not given
  int walk_piece_windows = 0;  // windows of the history walk in one sweep deck; 0 when not given

  bool is_single(const std::string &pin, Edge edge) const;
  const std::string &facing_node(const std::string &pin, Edge edge) const;
  const std::vector<std::string> &floating_nodes(const std::string &pin, Edge edge) const;
  // the entry of not_measured that the levels before an edge of the input, or those after it, match; null if none.
  // before holds the inputs' levels in the order of inputs, true for high
  const NotMeasured *excluded(const std::vector<bool> &before, const std::string &pin) const;
  std::vector<MeasuredCase> measured_cases() const;  // short section, in order
  std::vector<MeasuredCase> settled_cases() const;   // settle section, in order
};

Recipe read_recipe(const std::string &path);

// every input starts low
std::vector<Edge> step_edges(const std::vector<std::string> &inputs, const std::vector<Step> &steps);

}  // namespace thrycap
