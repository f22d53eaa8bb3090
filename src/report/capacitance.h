#pragma once

#include <string>
#include <vector>

#include "kit.h"

namespace thrycap {

// swept: the cells whose sweep cost is given, from the times that make sweep recorded; with earlier, that
// checkout's cost of the same point and of the same whole walks goes beside this one's
std::string capacitance_report(const Kit &kit, const std::vector<std::string> &names,
                               const std::vector<std::string> &swept, const std::string &earlier = "");

}  // namespace thrycap
