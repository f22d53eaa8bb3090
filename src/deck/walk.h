#pragma once

#include <string>
#include <vector>

namespace thrycap {

// the inputs' levels before a window's first event, its earlier events and the measured one
struct Window {
  std::vector<bool> levels;          // one per input, in the recipe's order
  std::vector<std::string> earlier;  // pins toggled, oldest first
  std::string measured;
  std::string describe(const std::vector<std::string> &inputs) const;
};

// a walk of input toggles from every input low in which every window of `depth` earlier events and one
// measured event occurs exactly once after the first `depth` events, from every combination of levels
struct Walk {
  std::vector<std::string> events;  // pins toggled in order
  std::vector<Window> windows;      // windows[k] ends with events[depth + k]
  int depth = 0;
};
Walk history_walk(const std::vector<std::string> &inputs, int depth);

}  // namespace thrycap
