#include "netlist/prepare.h"

#include <cmath>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "types.h"
#include "util.h"

namespace thrycap {

namespace {

std::string subckt_name(const std::string &line) {
  auto words = split(line);
  return words.size() > 1 ? words[1] : "";
}

std::string strip_notes(const std::string &line) {
  static const std::regex note(R"(\s*\$\S*)");
  return std::regex_replace(line, note, "");
}

std::string prepare_device(const std::string &line) {
  static const std::regex width(R"(\s[Ww]=\S+)");
  return "N" + std::regex_replace(line, width, "");
}

// 1 milliohm
const char *floor_text = "0.001";

}  // namespace

double parse_spice_number(const std::string &text, const std::string &what) {
  static const std::regex form(R"(([+-]?(?:\d+\.?\d*|\.\d+))(?:e([+-]?\d{1,4}))?(meg|[tgkmunpf])?)");
  static const std::map<std::string, int> scale = {{"t", 12}, {"g", 9},   {"meg", 6}, {"k", 3}, {"", 0},
                                                   {"m", -3}, {"u", -6}, {"n", -9},   {"p", -12}, {"f", -15}};
  std::string clean = lower(trim(text));
  std::smatch parts;
  if (!std::regex_match(clean, parts, form)) throw Error(what + ": '" + trim(text) + "' is not a SPICE number");

  // the suffix joins the exponent, so 1000u is exactly 1e-3
  long exponent = parts[2].matched ? std::stol(parts[2].str()) : 0;
  exponent += scale.at(parts[3].str());
  double value = std::strtod((parts[1].str() + "e" + std::to_string(exponent)).c_str(), nullptr);
  if (!std::isfinite(value)) throw Error(what + ": '" + trim(text) + "' is out of range");
  return value;
}

std::string floor_resistors(const std::string &netlist_text, int *raised) {
  static const std::regex element(R"((\S+\s+\S+\s+\S+\s+)(\S+)([\s\S]*))");
  const double floor = std::strtod(floor_text, nullptr);
  std::istringstream in(netlist_text);
  std::ostringstream out;
  int count = 0;
  std::string line;

  while (std::getline(in, line)) {
    std::smatch parts;
    if (!line.empty() && (line[0] == 'R' || line[0] == 'r')) {
      if (!std::regex_match(line, parts, element)) throw Error("resistor without a value: " + line);
      if (parse_spice_number(parts[2].str(), "resistor value in '" + line + "'") < floor) {
        line = parts[1].str() + floor_text + parts[3].str();
        ++count;
      }
    }
    out << line << "\n";
  }

  if (raised) *raised = count;
  return out.str();
}

std::string prepare_netlist(const std::string &kit_text, const std::string &cell, int *raised) {
  std::istringstream in(kit_text);
  std::ostringstream out;
  const std::string parasitic_prefix = "PM_" + cell + "%";
  bool inside = false;
  bool found = false;
  bool device = false;  // + lines continue a MOSFET
  std::string line;

  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::string low = lower(line);

    if (starts_with(low, ".subckt ")) {
      std::string name = subckt_name(line);
      inside = name == cell || starts_with(name, parasitic_prefix);
      if (name == cell) found = true;
    }
    if (!inside) continue;

    if (starts_with(line, "+")) {
      std::string rest = trim(strip_notes(line.substr(1)));
      if (device) rest = std::regex_replace(rest, std::regex(R"((^|\s)[Ww]=\S+)"), "");
      if (!trim(rest).empty()) out << "+ " << trim(rest) << "\n";
    } else {
      device = !line.empty() && (line[0] == 'M' || line[0] == 'm');
      std::string clean = strip_notes(line);
      if (device) clean = prepare_device(clean);
      out << clean << "\n";
    }

    if (starts_with(low, ".ends")) inside = false;
  }

  if (!found) throw Error("cell " + cell + " is not in the kit netlist");
  return floor_resistors(out.str(), raised);
}

std::vector<std::string> subckt_ports(const std::string &netlist_text, const std::string &cell) {
  std::istringstream in(netlist_text);
  std::string line;
  while (std::getline(in, line)) {
    if (!starts_with(lower(line), ".subckt ")) continue;
    auto words = split(line);
    if (words.size() < 2 || words[1] != cell) continue;

    // ports, continued on + lines
    std::vector<std::string> ports(words.begin() + 2, words.end());
    while (std::getline(in, line) && starts_with(line, "+"))
      for (auto &word : split(line.substr(1))) ports.push_back(word);
    return ports;
  }
  throw Error("cell " + cell + " has no .subckt line");
}

std::set<std::string> subckt_nets(const std::string &netlist_text, const std::string &cell) {
  std::set<std::string> nets;
  for (const auto &port : subckt_ports(netlist_text, cell)) nets.insert(lower(port));

  // elements of the cell alone
  std::vector<std::string> elements;
  std::istringstream in(netlist_text);
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::string low = lower(trim(line));
    if (starts_with(low, ".subckt ")) {
      auto words = split(line);
      inside = words.size() > 1 && words[1] == cell;
      continue;
    }
    if (!inside) continue;
    if (starts_with(low, ".ends")) break;
    if (starts_with(low, "+") && !elements.empty()) elements.back() += " " + low.substr(1);
    else if (!low.empty() && low[0] != '*') elements.push_back(low);
  }

  // nodes of each element
  for (const auto &element : elements) {
    auto words = split(element);
    size_t nodes = 0;
    switch (words.front()[0]) {
      case 'n': case 'm': nodes = 4; break;
      case 'r': case 'c': case 'l': nodes = 2; break;
      case 'x': nodes = words.size() - 2; break;
      default: continue;
    }
    for (size_t k = 1; k <= nodes && k < words.size(); ++k) nets.insert(words[k]);
  }
  return nets;
}

}  // namespace thrycap
