#include "check/path_loads.h"

#include <set>
#include <sstream>
#include <utility>

#include <toml++/toml.hpp>

#include "types.h"

namespace thrycap {

std::vector<std::string> library_cells(const std::string &text, const std::string &source) {
  toml::table table;
  try {
    table = toml::parse(text, source);
  } catch (const toml::parse_error &error) {
    std::ostringstream message;
    message << source << ":" << error.source().begin.line << ": " << error.description();
    throw Error(message.str());
  }

  const toml::array *list = table["library"]["cells"].as_array();
  if (!list) throw Error(source + ": [library] cells is missing or not a list");
  std::vector<std::string> cells;
  std::set<std::string> seen;
  for (const auto &item : *list) {
    auto cell = item.value<std::string>();
    if (!cell || cell->empty()) throw Error(source + ": [library] cells holds an entry that is not a cell name");
    if (!seen.insert(*cell).second) throw Error(source + ": [library] cells names " + *cell + " twice");
    cells.push_back(*cell);
  }
  if (cells.empty()) throw Error(source + ": [library] cells names no cell");
  return cells;
}

void require_every_pin(const PathNetlist &netlist, const std::string &net,
                       const std::map<std::string, std::vector<std::string>> &pins, const std::string &source) {
  std::set<std::pair<std::string, std::string>> loads;
  for (const auto &instance : netlist.instances)
    for (const auto &[pin, pin_net] : instance.pins)
      if (pin_net == net) loads.insert({instance.cell, pin});

  std::string missing;
  for (const auto &[cell, cell_pins] : pins)
    for (const auto &pin : cell_pins)
      if (!loads.count({cell, pin})) missing += (missing.empty() ? "" : ", ") + cell + " pin " + pin;
  if (!missing.empty())
    throw Error(source + " leaves library input pins off " + net + ": " + missing);
}

}  // namespace thrycap
