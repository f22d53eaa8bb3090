#include "bench/path_netlist.h"

#include <algorithm>
#include <regex>
#include <set>
#include <sstream>

#include "types.h"
#include "util.h"

namespace thrycap {

namespace {

const std::string design = "timed_path";

}  // namespace

const std::string *PathInstance::net_of(const std::string &pin) const {
  for (const auto &entry : pins)
    if (entry.first == pin) return &entry.second;
  return nullptr;
}

PathNetlist read_path_netlist(const std::string &text, const std::string &source) {
  static const std::regex module(R"(^module\s+(\w+)\s*\(([\w\s,]*)\)\s*;$)");
  static const std::regex declaration(R"(^(input|wire)\s+([\w\s,]+);$)");
  static const std::regex instance(R"(^(\w+)\s+(\w+)\s*\((.*)\)\s*;$)");
  static const std::regex connection(R"(^\.(\w+)\s*\(\s*([\w']*)\s*\)$)");
  static const std::regex constant(R"(^1'b[01]$)");

  PathNetlist netlist;
  std::vector<std::string> ports;
  std::set<std::string> names;
  bool opened = false, closed = false;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  std::smatch match;

  while (std::getline(in, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    auto comment = line.find("//");
    std::string clean = trim(comment == std::string::npos ? line : line.substr(0, comment));
    if (clean.empty()) continue;
    if (closed) throw Error(where + ": text after endmodule");

    // module line
    if (!opened) {
      if (!std::regex_match(clean, match, module) || match[1] != design)
        throw Error(where + ": expected 'module " + design + " (...);'");
      std::string list = match[2];
      std::replace(list.begin(), list.end(), ',', ' ');
      ports = split(list);
      opened = true;
      continue;
    }
    if (clean == "endmodule") {
      closed = true;
      continue;
    }

    // input and wire declarations
    if (std::regex_match(clean, match, declaration)) {
      std::string list = match[2];
      std::replace(list.begin(), list.end(), ',', ' ');
      for (const auto &net : split(list)) {
        netlist.nets.push_back(net);
        if (match[1] == "input") netlist.inputs.push_back(net);
      }
      continue;
    }

    // cell instance
    if (!std::regex_match(clean, match, instance)) throw Error(where + ": line does not parse: " + clean);

    PathInstance cell;
    cell.cell = match[1];
    cell.name = match[2];
    if (!names.insert(cell.name).second) throw Error(where + ": instance " + cell.name + " is given twice");
    std::string list = match[3];
    std::stringstream parts(list);
    std::string part;
    while (std::getline(parts, part, ',')) {
      std::smatch pin;
      std::string piece = trim(part);
      if (!std::regex_match(piece, pin, connection)) throw Error(where + ": connection does not parse: " + piece);
      if (cell.net_of(pin[1])) throw Error(where + ": pin " + pin[1].str() + " is connected twice");
      cell.pins.push_back({pin[1], pin[2]});
    }
    netlist.instances.push_back(cell);
  }

  // ports and nets
  if (!opened || !closed) throw Error(source + ": no whole module " + design);
  std::vector<std::string> sorted_ports = ports, sorted_inputs = netlist.inputs;
  std::sort(sorted_ports.begin(), sorted_ports.end());
  std::sort(sorted_inputs.begin(), sorted_inputs.end());
  if (sorted_ports != sorted_inputs) throw Error(source + ": the ports of " + design + " are not its inputs");
  for (const auto &cell : netlist.instances)
    for (const auto &[pin, net] : cell.pins)
      if (!net.empty() && !std::regex_match(net, constant) &&
          std::find(netlist.nets.begin(), netlist.nets.end(), net) == netlist.nets.end())
        throw Error(source + ": " + cell.name + "." + pin + " is on undeclared net " + net);
  return netlist;
}

}  // namespace thrycap
