#pragma once

#include <string>

namespace thrycap {

// width times height of a MACRO's SIZE, in square microns
double lef_area(const std::string &lef_path, const std::string &cell);

}  // namespace thrycap
