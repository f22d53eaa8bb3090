#pragma once

#include <string>
#include <vector>

namespace thrycap {

struct Window {
  std::vector<bool> levels;          // before the first event
  std::vector<std::string> earlier;  // pins toggled, oldest first
  std::string measured;
  std::string describe(const std::vector<std::string> &inputs) const;
};

// toggles from every input low in which each window of depth earlier events and one measured event, from each
// combination of levels, occurs exactly once after the first depth events
struct Walk {
  std::vector<std::string> events;  // pins toggled in order
  std::vector<Window> windows;      // windows[k] ends with events[depth + k]
  int depth = 0;
};
Walk history_walk(const std::vector<std::string> &inputs, int depth);

}  // namespace thrycap
