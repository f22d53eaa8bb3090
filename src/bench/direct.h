#pragma once

#include <ostream>
#include <string>

#include "kit.h"

namespace thrycap {

// fresh run on the signoff header and netlist against the written library
int run_direct(const Kit &kit, const std::string &name, std::ostream &out, std::ostream &err);

}  // namespace thrycap
