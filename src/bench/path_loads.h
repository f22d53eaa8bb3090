#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "bench/path_netlist.h"

namespace thrycap {

// a net driven from the input by its own driver and loaded by the pins of one library cell
struct TimedNet {
  std::string net, driver, cell;
  std::vector<std::pair<const PathInstance *, std::string>> loads;  // instance, pin
};

// every instance named driver_* takes A from the input and drives Y onto a timed net; every input
// pin of every library cell (cell to pins) must be a load on that cell's one net, which holds no other cell
std::vector<TimedNet> timed_nets(const PathNetlist &netlist, const std::string &input,
                                 const std::map<std::string, std::vector<std::string>> &pins,
                                 const std::string &source);

}  // namespace thrycap
