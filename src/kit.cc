#include "kit.h"

#include <algorithm>

#include <cctype>
#include <filesystem>
#include <regex>

#include "util.h"

namespace thrycap {

namespace {

std::string root_of(const std::string &variable) {
  std::string value = environment(variable);
  if (value.empty()) throw Error(variable + " is not set");
  return value;
}

std::string existing(const std::string &path) {
  if (!std::filesystem::exists(path)) throw Error("kit file " + path + " does not exist");
  return path;
}

std::string upper_process(const std::string &process) {
  if (process == "tt") return "TT";
  if (process == "ff") return "FF";
  if (process == "ss") return "SS";
  throw Error("unknown process '" + process + "'");
}

std::string library_flavour(const std::string &flavour) {
  if (flavour == "R") return "RVT";
  if (flavour == "L") return "LVT";
  if (flavour == "SL") return "SLVT";
  throw Error("unknown flavour '" + flavour + "'");
}

}  // namespace

Kit asap7_kit(const std::string &flavour) {
  std::string pdk = root_of("PDK_ROOT") + "/asap7";
  std::string platform = root_of("FLOW_HOME") + "/platforms/asap7";
  library_flavour(flavour);

  Kit kit;
  kit.flavour = flavour;
  kit.netlist = existing(pdk + "/netlist/asap7sc7p5t_28_" + flavour + ".sp");
  kit.lef = existing(platform + "/lef/asap7sc7p5t_28_" + flavour + "_1x_220121a.lef");
  kit.osdi = existing(pdk + "/models/osdi/bsimcmg.osdi");
  return kit;
}

std::string Kit::model(const std::string &process) const {
  return existing(root_of("PDK_ROOT") + "/asap7/models/ngspice/7nm_" + upper_process(process) + ".pm");
}

std::string Kit::liberty(const std::string &process) const {
  return existing(root_of("FLOW_HOME") + "/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_" + library_flavour(flavour) +
                  "_" + upper_process(process) + "_nldm_220123.lib");
}

void validate_point(const Point &point) {
  std::string name = point.name.empty() ? point.process + ":" + format_number(point.vdd) + ":" +
                                              format_number(point.temp)
                                        : point.name;
  upper_process(point.process);
  if (!(point.vdd >= lowest_supply && point.vdd <= highest_supply))
    throw Error("point " + name + ": supply " + format_number(point.vdd) + " V is outside " +
                format_number(lowest_supply) + " to " + format_number(highest_supply) + " V");
  if (!(point.temp >= lowest_temperature && point.temp <= highest_temperature))
    throw Error("point " + name + ": temperature " + format_number(point.temp) + " C is outside " +
                format_number(lowest_temperature) + " to " + format_number(highest_temperature) + " C");
}

double parse_temperature(const std::string &text, const std::string &what) {
  if (starts_with(text, "m") && text.size() > 1 && std::isdigit(static_cast<unsigned char>(text[1])))
    return -parse_number(text.substr(1), what);
  return parse_number(text, what);
}

Point corner_from_name(const std::string &name) {
  static const std::regex pattern(R"(^(tt|ff|ss)_(\d+)p(\d+)v_(m?\d+)(?:p(\d+))?c$)");
  std::smatch match;
  if (!std::regex_match(name, match, pattern)) throw Error("corner name '" + name + "' is not of the form tt_0p70v_25c");

  Point corner;
  corner.name = name;
  corner.process = match[1];
  corner.vdd = parse_number(match[2].str() + "." + match[3].str(), "supply of " + name);
  corner.temp = parse_temperature(match[4].str() + (match[5].matched ? "." + match[5].str() : ""), "temperature of " + name);
  validate_point(corner);
  return corner;
}

std::vector<Point> kit_corners() {
  return {corner_from_name("tt_0p70v_25c"), corner_from_name("ff_0p77v_0c"), corner_from_name("ss_0p63v_100c")};
}

bool is_kit_corner(const std::string &name) {
  auto corners = kit_corners();
  return std::any_of(corners.begin(), corners.end(), [&](const Point &corner) { return corner.name == name; });
}

std::vector<Point> predicted_corners() {
  std::vector<Point> corners;
  for (const char *name : {"ss_0p55v_125c", "ss_0p60v_m40c", "tt_0p60v_85c", "tt_0p80v_25c", "ff_0p85v_m40c", "ff_0p85v_125c"})
    corners.push_back(corner_from_name(name));
  return corners;
}

}  // namespace thrycap
