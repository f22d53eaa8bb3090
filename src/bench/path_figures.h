#pragma once

#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// error of a timed delay against ngspice, as a share of the larger of 5 % and 2 ps,
// the bar that signoff sets for a Liberty delay
constexpr double path_share = 0.05;
constexpr double path_floor_ps = 2;
double delay_ratio(double sta_ps, double spice_ps);

// error of a timed delay as a share of the ngspice delay, in percent; the gate holds the
// worst edge of the path to the limit at every signoff corner
constexpr double timed_path_limit_pct = 10;
double error_pct(double sta_ps, double spice_ps);
bool within_timed_path_limit(double percent);

// one edge of one timed net at its loads
struct PathEdge {
  std::string cell, net;
  Edge edge = Edge::rise;
  double sta_ps = 0;    // OpenSTA: the kit's driver table into the written pin capacitance
  double spice_ps = 0;  // ngspice: the driver into the cells' own pins
  double load_ff = 0;   // written rise or fall capacitance, summed over the loads
  double plain_ps = 0;  // ngspice: the driver into a capacitor of load_ff
  double ratio() const { return delay_ratio(sta_ps, spice_ps); }
  double table_ratio() const { return delay_ratio(sta_ps, plain_ps); }
  double error_pct() const { return thrycap::error_pct(sta_ps, spice_ps); }
};

const PathEdge &worst_edge(const std::vector<PathEdge> &edges,
                           double (PathEdge::*figure)() const = &PathEdge::ratio);

}  // namespace thrycap
