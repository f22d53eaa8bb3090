#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// one input ramp of the stimulus; a step with a case is measured
struct Step {
  std::string pin;
  std::optional<Case> kase;
};

struct SingleEdge {
  std::string pin;
  Edge edge = Edge::rise;
  std::string reason;
};

struct MeasuredCase {
  std::string pin;
  Edge edge = Edge::rise;
  Case kase = Case::switching;
};

struct Recipe {
  std::string name;  // brief name, e.g. DFFHQNx1
  std::string cell;  // netlist name, e.g. DFFHQNx1_ASAP7_75t_R
  std::string source;  // the file it was read from
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> clocks;
  double period_ps = 200;

  // Liberty state group: ff, latch or statetable, its two variables and its
  // attributes (clocked_on, next_state, enable, data_in, ...) as Liberty strings
  std::string group;
  std::vector<std::string> variables;
  std::map<std::string, std::string> group_attributes;
  std::map<std::string, std::string> functions;  // output pin -> function

  // node inside the cell that faces each pin on each edge
  std::map<std::string, std::map<Edge, std::string>> facing;
  std::vector<SingleEdge> single;
  std::vector<Step> steps;

  bool is_single(const std::string &pin, Edge edge) const;
  const std::string &facing_node(const std::string &pin, Edge edge) const;
  std::vector<MeasuredCase> measured_cases() const;  // in the order of the steps
};

Recipe read_recipe(const std::string &path);

}  // namespace thrycap
