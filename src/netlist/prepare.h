#pragma once

#include <set>
#include <string>
#include <vector>

namespace thrycap {

// the cell's subcircuit with all of its PM_ parasitic subcircuits, made ready
// for ngspice's OSDI BSIM-CMG: devices renamed to N..., W= dropped, $ notes removed
std::string prepare_netlist(const std::string &kit_text, const std::string &cell);

// port names of a subcircuit as its .subckt line gives them
std::vector<std::string> subckt_ports(const std::string &netlist_text, const std::string &cell);

// nets of the cell's own subcircuit in lower case, as v(xdut.NET) can name them
std::set<std::string> subckt_nets(const std::string &netlist_text, const std::string &cell);

}  // namespace thrycap
