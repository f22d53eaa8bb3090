#pragma once

#include <string>

namespace thrycap {

// SIZE area, square microns
double lef_area(const std::string &lef_path, const std::string &cell);

}  // namespace thrycap
