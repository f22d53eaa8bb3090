#pragma once

#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "kit.h"
#include "types.h"

namespace thrycap {

// error of a timed delay against ngspice, as a share of the larger of 5 % and 2 ps,
// the bar that signoff sets for a Liberty delay
constexpr double path_share = 0.05;
constexpr double path_floor_ps = 2;
double delay_ratio(double sta_ps, double spice_ps);

// one edge at the loads of the timed net
struct PathEdge {
  Edge edge = Edge::rise;
  double sta_ps = 0;    // OpenSTA: the kit's driver table into the written pin capacitance
  double spice_ps = 0;  // ngspice: the driver into the cells' own pins
  double load_ff = 0;   // written rise or fall capacitance, summed over the loads
  double plain_ps = 0;  // ngspice: the driver into a capacitor of load_ff
  double ratio() const { return delay_ratio(sta_ps, spice_ps); }
  double table_ratio() const { return delay_ratio(sta_ps, plain_ps); }
};

const PathEdge &worst_edge(const std::vector<PathEdge> &edges,
                           double (PathEdge::*figure)() const = &PathEdge::ratio);

// what tcl/timed_path.tcl prints
struct StaDelays {
  int loads = 0;
  double rise_ps = 0, fall_ps = 0;
};
StaDelays parse_sta_output(const std::string &text);

// what the timed path session prints, converted to ps
struct SpiceDelays {
  double cells_rise_ps = 0, cells_fall_ps = 0;
  double plain_rise_ps = 0, plain_fall_ps = 0;
};
SpiceDelays parse_spice_output(const std::string &text);

// one cell of the timed path netlist; an open pin has an empty net
struct PathInstance {
  std::string cell, name;
  std::vector<std::pair<std::string, std::string>> pins;  // pin, net or 1'b0 or 1'b1
  const std::string *net_of(const std::string &pin) const;
};

struct PathNetlist {
  std::vector<std::string> nets;  // ports and wires
  std::vector<PathInstance> instances;
};
PathNetlist read_path_netlist(const std::string &text, const std::string &source);

// OpenSTA and ngspice on the timed path at one corner, both edges; the header, where given,
// brings models, temperature and vdd in place of the kit's model file
std::vector<PathEdge> run_timed_path(const Kit &kit, const Corner &corner, const std::string &run_dir,
                                     const std::string &header = "");

// the corner is the argument, or else SIGNOFF_CORNER
int run_paths(const Kit &kit, const std::string &corner_name, std::ostream &out, std::ostream &err);

}  // namespace thrycap
