#include "deck/walk.h"

#include <map>
#include <vector>

#include "types.h"

namespace thrycap {

std::string Window::describe(const std::vector<std::string> &inputs) const {
  std::string text;
  for (size_t i = 0; i < inputs.size(); ++i) text += (i ? " " : "") + inputs[i] + "=" + (levels[i] ? "1" : "0");
  std::vector<bool> now = levels;
  auto event = [&](const std::string &pin) {
    size_t i = 0;
    while (i < inputs.size() && inputs[i] != pin) ++i;
    now[i] = !now[i];
    return pin + (now[i] ? " rise" : " fall");
  };
  text += ";";
  for (size_t k = 0; k < earlier.size(); ++k) text += (k ? ", " : " ") + event(earlier[k]);
  text += "; " + event(measured);
  return text;
}

// the walk is Hierholzer's Euler circuit of a graph whose nodes are a window's levels and earlier events and whose
// edges are its measured events. Every node has as many edges in as out, which lets the circuit take each edge once.
Walk history_walk(const std::vector<std::string> &inputs, int depth) {
  if (inputs.empty() || inputs.size() > 8) throw Error("a history walk needs one to eight inputs");
  if (depth < 1) throw Error("a history walk needs at least one earlier event");
  const int pins = static_cast<int>(inputs.size());

  // node: levels in the low bits, then 4-bit pins, oldest lowest
  auto pin_of = [&](long node, int k) { return static_cast<int>((node >> (pins + 4 * k)) & 15); };
  auto next_of = [&](long node, int measured) {
    long levels = (node & ((1L << pins) - 1)) ^ (1L << pin_of(node, 0));
    long events = node >> (pins + 4);
    events |= static_cast<long>(measured) << (4 * (depth - 1));
    return levels | (events << pins);
  };

  // Euler circuit
  std::map<long, int> used;  // edges taken, in pin order
  std::vector<long> stack = {0};
  std::vector<std::pair<long, int>> route;  // (node, measured pin), in reverse
  std::vector<int> arriving = {-1};
  while (!stack.empty()) {
    long node = stack.back();
    int &taken = used[node];
    if (taken < pins) {
      int measured = taken++;
      stack.push_back(next_of(node, measured));
      arriving.push_back(measured);
    } else {
      stack.pop_back();
      int measured = arriving.back();
      arriving.pop_back();
      if (measured >= 0) route.push_back({stack.back(), measured});
    }
  }

  // events and windows
  Walk walk;
  walk.depth = depth;
  for (int k = 0; k < depth; ++k) walk.events.push_back(inputs[0]);
  for (auto step = route.rbegin(); step != route.rend(); ++step) {
    auto [node, measured] = *step;
    Window window;
    for (int i = 0; i < pins; ++i) window.levels.push_back((node >> i) & 1);
    for (int k = 0; k < depth; ++k) window.earlier.push_back(inputs[pin_of(node, k)]);
    window.measured = inputs[measured];
    walk.windows.push_back(window);
    walk.events.push_back(inputs[measured]);
  }
  return walk;
}

}  // namespace thrycap
