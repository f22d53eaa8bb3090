#pragma once

#include <ostream>
#include <string>

#include "kit.h"

namespace thrycap {

// signoff's direct bench: one fresh run at the signoff corner on signoff's own header and
// netlist, every pin, edge and case, against the written library of that corner
int run_direct(const Kit &kit, const std::string &name, std::ostream &out, std::ostream &err);

}  // namespace thrycap
