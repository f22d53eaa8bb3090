#pragma once

#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// Liberty delay bar
constexpr double path_share = 0.05;
constexpr double path_floor_ps = 2;
double delay_ratio(double sta_ps, double spice_ps);

// worst edge, every signoff corner
constexpr double timed_path_limit_pct = 10;
double error_pct(double sta_ps, double spice_ps);
bool within_timed_path_limit(double percent);

struct PathEdge {
  std::string cell, net;
  Edge edge = Edge::rise;
  double sta_ps = 0;    // OpenSTA, written pin capacitance
  double spice_ps = 0;  // ngspice, the cells' own pins
  double load_ff = 0;   // written capacitance over the loads
  double plain_ps = 0;  // ngspice, a capacitor of load_ff
  double ratio() const { return delay_ratio(sta_ps, spice_ps); }
  double table_ratio() const { return delay_ratio(sta_ps, plain_ps); }
  double error_pct() const { return thrycap::error_pct(sta_ps, spice_ps); }
};

const PathEdge &worst_edge(const std::vector<PathEdge> &edges,
                           double (PathEdge::*figure)() const = &PathEdge::ratio);

}  // namespace thrycap
