#pragma once

#include <string>
#include <vector>

#include "kit.h"

namespace thrycap {

// with earlier, that checkout's cost of the same point goes beside this one's
std::string capacitance_report(const Kit &kit, const std::vector<std::string> &names, const std::string &earlier = "");

}  // namespace thrycap
