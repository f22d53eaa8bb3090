#pragma once

#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// ASAP7 kit and platform files
struct Kit {
  std::string flavour;  // R, L or SL
  std::string netlist;
  std::string lef;
  std::string osdi;
  std::string model(const std::string &process) const;
  std::string liberty(const std::string &process) const;  // SEQ library of the flavour
};

Kit asap7_kit(const std::string &flavour = "R");

// sampling space
constexpr double lowest_supply = 0.55, highest_supply = 0.85;  // V
constexpr double lowest_temperature = -40, highest_temperature = 125;  // C

void validate_point(const Point &point);

// 25, -40 or m40
double parse_temperature(const std::string &text, const std::string &what);

// e.g. tt_0p70v_25c or ss_0p60v_m40c
Point corner_from_name(const std::string &name);

// kit corners, measured directly
std::vector<Point> kit_corners();
bool is_kit_corner(const std::string &name);
// corners the models predict
std::vector<Point> predicted_corners();

}  // namespace thrycap
