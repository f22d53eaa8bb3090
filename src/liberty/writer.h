#pragma once

#include <string>
#include <vector>

#include "deck/recipe.h"
#include "types.h"

namespace thrycap {

struct LibraryCell {
  const Recipe *recipe = nullptr;
  double area = 0;  // square microns
  std::vector<PinCapacitance> pins;
};

// every cell group opens with "  cell (NAME) {" and closes with "  }" on lines of
// their own, and the library closes with "}" on the last line, so cell files
// written separately can be merged line by line
std::string write_library(const std::string &name, const Corner &corner,
                          const Thresholds &thresholds, const std::vector<LibraryCell> &cells);

}  // namespace thrycap
