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

// tt_0p70v_25c -> process tt, 0.70 V, 25 C; m40c is -40 C
Corner corner_from_name(const std::string &name);
Point point_of(const Corner &corner);

// the corners that the kit's Liberty ships, measured directly
std::vector<Corner> kit_corners();

}  // namespace thrycap
