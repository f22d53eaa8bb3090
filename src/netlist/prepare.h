#pragma once

#include <set>
#include <string>
#include <vector>

namespace thrycap {

// the cell and its PM_ parasitic subcircuits for BSIM-CMG through OSDI, with devices renamed to N..., W= dropped,
// $ notes removed and the resistor floor applied; raised, when given, counts the resistors that the floor raised
std::string prepare_netlist(const std::string &kit_text, const std::string &cell, int *raised = nullptr);

// every resistor below 1 milliohm raised to exactly 1 milliohm. ngspice has no minimum resistance, and the kit's
// 1e-5 ohm joins inside floating nets force it into tiny steps, down to a timestep too small on SDFHx1.
std::string floor_resistors(const std::string &netlist_text, int *raised = nullptr);

// a value with an optional exponent and SPICE scale suffix (t g meg k m u n p f), case-insensitive
double parse_spice_number(const std::string &text, const std::string &what);

// ports in .subckt order
std::vector<std::string> subckt_ports(const std::string &netlist_text, const std::string &cell);

// lower case, as in v(xdut.NET)
std::set<std::string> subckt_nets(const std::string &netlist_text, const std::string &cell);

}  // namespace thrycap
