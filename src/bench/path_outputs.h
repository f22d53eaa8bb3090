#pragma once

#include <map>
#include <string>

namespace thrycap {

// the input's edges are this far apart, so no delay of the path can be longer
constexpr double path_edge_spacing_ps = 200;

// from tcl/timed_path.tcl
struct StaDelays {
  int loads = 0;
  double rise_ps = 0, fall_ps = 0;
};
std::map<std::string, StaDelays> parse_sta_output(const std::string &text);

// from the timed path session
struct SpiceDelays {
  double cells_rise_ps = 0, cells_fall_ps = 0;
  double plain_rise_ps = 0, plain_fall_ps = 0;
};
std::map<std::string, SpiceDelays> parse_spice_output(const std::string &text);

}  // namespace thrycap
