#pragma once

#include <functional>
#include <string>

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

}  // namespace thrycap::testing
