#include "check/path_figures.h"

#include <algorithm>
#include <cmath>

#include "util.h"

namespace thrycap {

double delay_ratio(double sta_ps, double spice_ps) {
  if (!std::isfinite(sta_ps) || sta_ps <= 0)
    throw Error("timed delay " + format_number(sta_ps) + " ps is not positive");
  if (!std::isfinite(spice_ps) || spice_ps <= 0)
    throw Error("ngspice delay " + format_number(spice_ps) + " ps is not positive");
  return std::fabs(sta_ps - spice_ps) / std::max(path_share * spice_ps, path_floor_ps);
}

const PathEdge &worst_edge(const std::vector<PathEdge> &edges, double (PathEdge::*figure)() const) {
  if (edges.empty()) throw Error("no timed edge to compare");
  const PathEdge *found = &edges.front();
  for (const auto &edge : edges)
    if ((edge.*figure)() > (found->*figure)()) found = &edge;
  return *found;
}

}  // namespace thrycap
