#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "bench/path_netlist.h"
#include "liberty/reader.h"

namespace thrycap {

// a net driven from the input by its own driver and loaded by the pins of one library cell
struct TimedNet {
  std::string net, driver, cell;
  std::vector<std::pair<const PathInstance *, std::string>> loads;  // instance, pin
};

// every driver_* instance takes A from the input and drives a timed net from Y, and every input pin of a
// library cell (cell to pins) must load that cell's one net, which holds no other cell
std::vector<TimedNet> timed_nets(const PathNetlist &netlist, const std::string &input,
                                 const std::map<std::string, std::vector<std::string>> &pins,
                                 const std::string &source);

// written rise and fall capacitance of one load pin, each above zero
std::pair<double, double> pin_load(const LibertyGroup &library, const std::string &cell, const std::string &pin);

}  // namespace thrycap
