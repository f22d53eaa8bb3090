#pragma once

#include <string>
#include <vector>

#include "kit.h"

namespace thrycap {

// with an earlier checkout, its own program's cost of the same point beside this one's
std::string capacitance_report(const Kit &kit, const std::vector<std::string> &names, const std::string &earlier = "");

}  // namespace thrycap
