#include "bench/path_loads.h"

#include <algorithm>
#include <set>

#include "types.h"
#include "util.h"

namespace thrycap {

namespace {

const std::string driver_prefix = "driver_";

}  // namespace

std::vector<TimedNet> timed_nets(const PathNetlist &netlist, const std::string &input,
                                 const std::map<std::string, std::vector<std::string>> &pins,
                                 const std::string &source) {
  // drivers
  std::vector<TimedNet> nets;
  std::set<std::string> driven;
  for (const auto &instance : netlist.instances) {
    if (!starts_with(instance.name, driver_prefix)) continue;
    const std::string *in = instance.net_of("A");
    const std::string *out = instance.net_of("Y");
    if (!in || *in != input || !out || out->empty() || *out == input)
      throw Error(source + ": " + instance.name + " must take A from " + input + " and drive Y onto a net");
    if (!driven.insert(*out).second) throw Error(source + ": net " + *out + " has two drivers");
    TimedNet net;
    net.net = *out;
    net.driver = instance.name;
    nets.push_back(net);
  }
  if (nets.empty()) throw Error(source + " has no instance named " + driver_prefix + "*");

  // loads of each net, all of one cell
  std::map<std::string, std::string> net_of_cell;
  for (auto &net : nets) {
    for (const auto &instance : netlist.instances) {
      if (starts_with(instance.name, driver_prefix)) continue;
      for (const auto &[pin, pin_net] : instance.pins) {
        if (pin_net != net.net) continue;
        if (!net.cell.empty() && net.cell != instance.cell)
          throw Error(source + ": net " + net.net + " holds pins of " + net.cell + " and " + instance.cell);
        net.cell = instance.cell;
        net.loads.push_back({&instance, pin});
      }
    }
    if (net.loads.empty()) throw Error(source + " puts no load on " + net.net);
    if (!pins.count(net.cell)) throw Error(source + ": " + net.cell + " on " + net.net + " is not a library cell");
    if (!net_of_cell.insert({net.cell, net.net}).second)
      throw Error(source + ": " + net.cell + " loads both " + net_of_cell.at(net.cell) + " and " + net.net);
  }

  // every pin of every library cell
  std::string missing;
  for (const auto &[cell, cell_pins] : pins) {
    auto found = net_of_cell.find(cell);
    if (found == net_of_cell.end()) {
      missing += (missing.empty() ? "" : ", ") + cell + " (no net)";
      continue;
    }
    const TimedNet &net = *std::find_if(nets.begin(), nets.end(), [&](const TimedNet &each) {
      return each.net == found->second;
    });
    for (const auto &pin : cell_pins) {
      bool loaded = std::any_of(net.loads.begin(), net.loads.end(),
                                [&](const auto &load) { return load.second == pin; });
      if (!loaded) missing += (missing.empty() ? "" : ", ") + cell + " pin " + pin + " on " + net.net;
    }
  }
  if (!missing.empty()) throw Error(source + " leaves library input pins off the timed nets: " + missing);
  return nets;
}

std::pair<double, double> pin_load(const LibertyGroup &library, const std::string &cell, const std::string &pin) {
  PinCapacitance figures = pin_capacitance(library, cell, pin);
  for (auto [name, value] : {std::make_pair("rise_capacitance", figures.rise),
                             std::make_pair("fall_capacitance", figures.fall)})
    if (!(value > 0))
      throw Error(library.source + ": " + name + " of pin " + pin + " of cell " + cell + " is " + format_number(value) +
                  ", not above zero");
  return {figures.rise, figures.fall};
}

}  // namespace thrycap
