#pragma once

#include <set>
#include <string>
#include <vector>

namespace thrycap {

// the cell and its PM_ parasitic subcircuits for BSIM-CMG through OSDI, with devices renamed to N..., W= dropped
// and $ notes removed
std::string prepare_netlist(const std::string &kit_text, const std::string &cell);

// ports in .subckt order
std::vector<std::string> subckt_ports(const std::string &netlist_text, const std::string &cell);

// lower case, as in v(xdut.NET)
std::set<std::string> subckt_nets(const std::string &netlist_text, const std::string &cell);

}  // namespace thrycap
