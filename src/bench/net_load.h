#pragma once

#include <string>
#include <vector>

#include "kit.h"

namespace thrycap {

// what report_net -digits 6 prints for the net: its pin capacitance and each load's, lower and upper
struct LoadFigure {
  std::string pin;   // instance/pin
  std::string cell;
  double lower = 0, upper = 0;
};
struct ReportedNet {
  double lower = 0, upper = 0;
  std::vector<LoadFigure> loads;
};
ReportedNet parse_report_net(const std::string &text);

// the same figures from the library: a load's upper is the pin's capacitance and its lower the least of its range
// values; the net's lower is the least of the rise and the fall sums of range minima, and its upper the greater of
// their sums of maxima, so a net whose pins have their least values on different edges is not the sum of its loads
struct NetLoadResult {
  ReportedNet reported, expected;
  double worst_pct = 0;  // largest difference, as a share of the library's figure, in percent
  std::string worst;
};
constexpr double net_load_limit_pct = 0.1;
NetLoadResult compare_net_load(const ReportedNet &reported, const std::string &library_path);

// OpenSTA on a netlist of one net (tests/cases/net_load.v: ten pins of the four library cells) with the kit's
// driver and the given library
NetLoadResult run_net_load(const Kit &kit, const std::string &library_path, const std::string &run_dir,
                           const std::string &verilog_path = "tests/cases/net_load.v");

}  // namespace thrycap
