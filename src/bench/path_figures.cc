#include "bench/path_figures.h"

#include <algorithm>
#include <cmath>

#include "util.h"

namespace thrycap {

namespace {

void require_delays(double sta_ps, double spice_ps) {
  if (!std::isfinite(sta_ps) || sta_ps <= 0)
    throw Error("timed delay " + format_number(sta_ps) + " ps is not positive");
  if (!std::isfinite(spice_ps) || spice_ps <= 0)
    throw Error("ngspice delay " + format_number(spice_ps) + " ps is not positive");
}

}  // namespace

double delay_ratio(double sta_ps, double spice_ps) {
  require_delays(sta_ps, spice_ps);
  return std::fabs(sta_ps - spice_ps) / std::max(path_share * spice_ps, path_floor_ps);
}

double error_pct(double sta_ps, double spice_ps) {
  require_delays(sta_ps, spice_ps);
  return std::fabs(sta_ps - spice_ps) / spice_ps * 100;
}

bool within_timed_path_limit(double percent) {
  if (!std::isfinite(percent) || percent < 0)
    throw Error("timed path error " + format_number(percent) + " % is not a figure");
  return percent <= timed_path_limit_pct;
}

const PathEdge &worst_edge(const std::vector<PathEdge> &edges, double (PathEdge::*figure)() const) {
  if (edges.empty()) throw Error("no timed edge to compare");
  const PathEdge *found = &edges.front();
  for (const auto &edge : edges)
    if ((edge.*figure)() > (found->*figure)()) found = &edge;
  return *found;
}

}  // namespace thrycap
