#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "types.h"

namespace thrycap {

// quoted values are stored without their quotes
struct LibertyGroup {
  std::string type;
  std::vector<std::string> args;
  std::vector<std::pair<std::string, std::string>> simple;
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;
  std::vector<LibertyGroup> groups;
  int line = 0;

  // source lines for messages
  std::string source;
  std::vector<int> simple_lines;
  std::vector<int> complex_lines;

  const std::string *attribute(const std::string &name) const;
  const std::vector<std::string> *complex_attribute(const std::string &name) const;
  std::vector<const LibertyGroup *> children(const std::string &type) const;
  const LibertyGroup *child(const std::string &type, const std::string &arg) const;

  // file:line of an attribute, or of the group if it is absent
  std::string where(const std::string &name = "") const;
};

LibertyGroup parse_liberty(const std::string &text, const std::string &source);
LibertyGroup read_liberty(const std::string &path);

Thresholds read_thresholds(const LibertyGroup &library);

// an input pin must give capacitance, rise_capacitance, fall_capacitance and both ranges, as this tool and
// the kit write them, none negative and each range as two figures or one string "low, high" with low <= high
std::map<std::string, PinCapacitance> pin_capacitances(const LibertyGroup &library,
                                                       const std::string &cell);
PinCapacitance pin_capacitance(const LibertyGroup &library, const std::string &cell,
                               const std::string &pin);

}  // namespace thrycap
