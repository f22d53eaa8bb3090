#pragma once

#include <string>
#include <vector>

#include "figures.h"
#include "kit.h"

namespace thrycap {

// the seven figures of each input pin at one predicted corner: the Liberty value that the quadratic Latin
// hypercube model gives (as "written") beside a direct session at that corner
std::vector<WrittenValue> corner_values(const Kit &kit, const std::string &cell, const Point &corner,
                                        const std::vector<Record> &training, const std::vector<Record> &direct);

// the seven figures of each input pin as the written library of a predicted corner gives them, beside the direct
// session at that corner; a library without the cell is an error
std::vector<WrittenValue> written_corner_values(const Kit &kit, const std::string &cell, const Point &corner,
                                                const std::string &library_path, const std::vector<Record> &direct);

// reports/corners.md: every cell's predicted and direct values at every predicted corner, with the error
std::string corners_report(const Kit &kit, const std::vector<std::string> &cells);

}  // namespace thrycap
