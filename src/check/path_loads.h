#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/path_netlist.h"

namespace thrycap {

// the cells of the library, as [library] cells of the signoff configuration lists them
std::vector<std::string> library_cells(const std::string &text, const std::string &source);

// every input pin of every library cell (cell to pins) must be a load on the net
void require_every_pin(const PathNetlist &netlist, const std::string &net,
                       const std::map<std::string, std::vector<std::string>> &pins, const std::string &source);

}  // namespace thrycap
