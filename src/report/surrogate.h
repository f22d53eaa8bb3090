#pragma once

#include <string>
#include <vector>

namespace thrycap {

// reports/surrogate.md from the training and held-out records under build/study/CELL/
std::string surrogate_report(const std::vector<std::string> &cells);

}  // namespace thrycap
