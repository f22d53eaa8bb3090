#pragma once

#include <string>
#include <utility>
#include <vector>

namespace thrycap {

// open pins have empty nets
struct PathInstance {
  std::string cell, name;
  std::vector<std::pair<std::string, std::string>> pins;  // pin, net or 1'b0 or 1'b1
  const std::string *net_of(const std::string &pin) const;
};

struct PathNetlist {
  std::vector<std::string> inputs;
  std::vector<std::string> nets;  // ports and wires
  std::vector<PathInstance> instances;
};
PathNetlist read_path_netlist(const std::string &text, const std::string &source);

}  // namespace thrycap
