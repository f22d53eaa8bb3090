#pragma once

#include <functional>
#include <string>

#include "surrogate/surrogate.h"
#include "types.h"

namespace thrycap::testing {

// the message of the Error that the action throws, or empty if it throws none
inline std::string error_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const Error &error) {
    return error.what();
  }
  return "";
}

// the slew and delay thresholds of the kit's header
inline Thresholds header_thresholds() {
  Thresholds thresholds;
  thresholds.slew_lower_rise = thresholds.slew_lower_fall = 10;
  thresholds.slew_upper_rise = thresholds.slew_upper_fall = 90;
  thresholds.input_rise = thresholds.input_fall = 50;
  thresholds.output_rise = thresholds.output_fall = 50;
  return thresholds;
}

// a smooth quadratic response in the coded variables, times a scale for each case: 0.5 fF at the centre, slopes
// 0.03 (supply), -0.01 (temperature) and 0.04 (corner), curvature 0.005 x1^2 and 0.002 x1 x2
inline double quadratic_response(const Point &point, double scale) {
  Coded x = coded(point);
  return scale * (0.5 + 0.03 * x.supply - 0.01 * x.temperature + 0.04 * x.corner + 0.005 * x.supply * x.supply +
                  0.002 * x.supply * x.temperature);
}

}  // namespace thrycap::testing
