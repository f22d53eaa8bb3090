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

}  // namespace thrycap::testing
