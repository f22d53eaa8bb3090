#pragma once

#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// files of the ASAP7 kit and of the flow's platform, where they lie on this machine
struct Kit {
  std::string flavour;  // R, L or SL
  std::string netlist;
  std::string lef;
  std::string osdi;
  std::string model(const std::string &process) const;
  std::string liberty(const std::string &process) const;  // the kit's SEQ library of the flavour
};

Kit asap7_kit(const std::string &flavour = "R");

// the sampling space of the specification, which every simulated point must lie in
constexpr double lowest_supply = 0.55, highest_supply = 0.85;  // V
constexpr double lowest_temperature = -40, highest_temperature = 125;  // C

// a point outside the sampling space or of an unknown process is an Error naming it
void validate_point(const Point &point);

// 25, -40 or m40
double parse_temperature(const std::string &text, const std::string &what);

// tt_0p70v_25c -> process tt, 0.70 V, 25 C; m40c is -40 C
Point corner_from_name(const std::string &name);

// the corners that the kit's Liberty ships, measured directly
std::vector<Point> kit_corners();
bool is_kit_corner(const std::string &name);
// the corners that the kit lacks, which the response models predict
std::vector<Point> predicted_corners();

}  // namespace thrycap
