#include "liberty/writer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <regex>
#include <set>
#include <sstream>

#include "util.h"

namespace thrycap {

namespace {

std::string number(double value) { return format_number(value, 6); }

bool is_identifier(const std::string &text) {
  if (text.empty()) return false;
  return std::all_of(text.begin(), text.end(), [](unsigned char c) {
    return std::isalnum(c) || c == '_' || c == '.' || c == '-' || c == '[' || c == ']';
  });
}

void check_name(const std::string &text, const std::string &what) {
  if (!is_identifier(text)) throw Error(what + " '" + text + "' is not a Liberty name");
}

void check_string(const std::string &text, const std::string &what) {
  if (text.find('"') != std::string::npos || text.find('\\') != std::string::npos)
    throw Error(what + " '" + text + "' cannot be written as a Liberty string");
}

void check_threshold(double value, const std::string &name) {
  if (!std::isfinite(value) || value < 0 || value > 100)
    throw Error("threshold " + name + " is " + number(value) + ", outside 0 to 100 percent");
}

void check_figure(double value, const std::string &where, const std::string &name) {
  if (!std::isfinite(value) || value <= 0)
    throw Error(where + ": " + name + " is " + number(value) + ", not a positive capacitance");
}

const PinCapacitance &pin_figures(const LibraryCell &cell, const std::string &pin) {
  const PinCapacitance *found = nullptr;
  for (const auto &figures : cell.pins) {
    if (figures.pin != pin) continue;
    if (found) throw Error("cell " + cell.recipe->cell + " pin " + pin + ": figures given twice");
    found = &figures;
  }
  if (!found) throw Error("cell " + cell.recipe->cell + " pin " + pin + ": no capacitance figures");

  std::string where = "cell " + cell.recipe->cell + " pin " + pin;
  check_figure(found->rise_min, where, "rise_min");
  check_figure(found->rise_max, where, "rise_max");
  check_figure(found->fall_min, where, "fall_min");
  check_figure(found->fall_max, where, "fall_max");
  check_figure(found->capacitance, where, "capacitance");
  check_figure(found->rise, where, "rise_capacitance");
  check_figure(found->fall, where, "fall_capacitance");
  if (found->rise_min > found->rise_max)
    throw Error(where + ": rise_min " + number(found->rise_min) + " is above rise_max " +
                number(found->rise_max));
  if (found->fall_min > found->fall_max)
    throw Error(where + ": fall_min " + number(found->fall_min) + " is above fall_max " +
                number(found->fall_max));
  return *found;
}

void check_cell(const LibraryCell &cell) {
  if (!cell.recipe) throw Error("library cell without a recipe");
  const Recipe &recipe = *cell.recipe;
  check_name(recipe.cell, "cell name");
  std::string where = "cell " + recipe.cell;

  if (!std::isfinite(cell.area) || cell.area <= 0)
    throw Error(where + ": area " + number(cell.area) + " is not positive");
  if (recipe.inputs.empty()) throw Error(where + ": no input pins");
  if (recipe.outputs.empty()) throw Error(where + ": no output pins");

  std::set<std::string> seen;
  for (const auto &pin : recipe.inputs) {
    check_name(pin, where + " input pin");
    if (!seen.insert(pin).second) throw Error(where + " pin " + pin + ": listed twice");
  }
  for (const auto &pin : recipe.outputs) {
    check_name(pin, where + " output pin");
    if (!seen.insert(pin).second) throw Error(where + " pin " + pin + ": listed twice");
    auto function = recipe.functions.find(pin);
    auto state_function = recipe.state_functions.find(pin);
    bool has_function = function != recipe.functions.end() && !trim(function->second).empty();
    bool has_state_function = state_function != recipe.state_functions.end() && !trim(state_function->second).empty();
    if (has_function == has_state_function)
      throw Error(where + " pin " + pin + ": needs exactly one of function and state_function");
    check_string(has_function ? function->second : state_function->second, where + " pin " + pin + " function");
  }
  for (const auto &clock : recipe.clocks)
    if (std::find(recipe.inputs.begin(), recipe.inputs.end(), clock) == recipe.inputs.end())
      throw Error(where + " pin " + clock + ": clock is not an input");
  for (const auto &figures : cell.pins)
    if (std::find(recipe.inputs.begin(), recipe.inputs.end(), figures.pin) == recipe.inputs.end())
      throw Error(where + " pin " + figures.pin + ": figures given for a pin that is not an input");

  if (recipe.group != "ff" && recipe.group != "latch" && recipe.group != "statetable")
    throw Error(where + ": sequential group '" + recipe.group + "' is not ff, latch or statetable");
  if (recipe.variables.size() != 2)
    throw Error(where + ": " + recipe.group + " needs two variables, has " +
                std::to_string(recipe.variables.size()));
  for (const auto &variable : recipe.variables) check_string(variable, where + " variable");
  if (recipe.group != "statetable")
    for (const auto &variable : recipe.variables) check_name(variable, where + " variable");
  for (const auto &[key, value] : recipe.group_attributes) {
    check_name(key, where + " " + recipe.group + " attribute");
    check_string(value, where + " " + recipe.group + " attribute " + key);
  }
}

// quoted unless a bare word
std::string attribute_value(const std::string &value) {
  static const std::regex bare(R"(^[A-Za-z0-9_.]+$)");
  return std::regex_match(value, bare) ? value : "\"" + value + "\"";
}

void write_pin_attributes(std::ostringstream &out, const Recipe &recipe, const std::string &pin) {
  auto found = recipe.pin_attributes.find(pin);
  if (found == recipe.pin_attributes.end()) return;
  for (const auto &[key, value] : found->second) out << "      " << key << " : " << attribute_value(value) << ";\n";
}

void write_pg_pins(std::ostringstream &out) {
  out << "    pg_pin (VDD) {\n"
      << "      pg_type : primary_power;\n"
      << "      voltage_name : \"VDD\";\n"
      << "    }\n"
      << "    pg_pin (VSS) {\n"
      << "      pg_type : primary_ground;\n"
      << "      voltage_name : \"VSS\";\n"
      << "    }\n";
}

void write_sequential_group(std::ostringstream &out, const Recipe &recipe) {
  // statetable takes its node lists as strings, ff and latch take bare names
  const std::string quote = recipe.group == "statetable" ? "\"" : "";
  out << "    " << recipe.group << " (" << quote << recipe.variables[0] << quote << ","
      << quote << recipe.variables[1] << quote << ") {\n";
  for (const auto &[key, value] : recipe.group_attributes)
    out << "      " << key << " : \"" << value << "\";\n";
  out << "    }\n";
}

void write_cell(std::ostringstream &out, const LibraryCell &cell) {
  const Recipe &recipe = *cell.recipe;

  out << "  cell (" << recipe.cell << ") {\n";
  out << "    area : " << number(cell.area) << ";\n";
  for (const auto &[key, value] : recipe.cell_attributes) out << "    " << key << " : " << attribute_value(value) << ";\n";
  write_pg_pins(out);
  write_sequential_group(out, recipe);

  // internal, output and input pins
  for (const auto &pin : recipe.internal)
    out << "    pin (" << pin << ") {\n"
        << "      direction : internal;\n"
        << "      internal_node : \"" << pin << "\";\n"
        << "    }\n";

  for (const auto &pin : recipe.outputs) {
    bool state = recipe.state_functions.count(pin) > 0;
    out << "    pin (" << pin << ") {\n"
        << "      direction : output;\n";
    write_pin_attributes(out, recipe, pin);
    out << "      " << (state ? "state_function" : "function") << " : \""
        << (state ? recipe.state_functions.at(pin) : recipe.functions.at(pin)) << "\";\n"
        << "      related_power_pin : VDD;\n"
        << "      related_ground_pin : VSS;\n"
        << "    }\n";
  }

  for (const auto &pin : recipe.inputs) {
    const PinCapacitance &figures = pin_figures(cell, pin);
    bool clock = std::find(recipe.clocks.begin(), recipe.clocks.end(), pin) != recipe.clocks.end();
    out << "    pin (" << pin << ") {\n"
        << "      direction : input;\n";
    if (clock) out << "      clock : true;\n";
    write_pin_attributes(out, recipe, pin);
    out << "      related_power_pin : VDD;\n"
        << "      related_ground_pin : VSS;\n"
        << "      capacitance : " << number(figures.capacitance) << ";\n"
        << "      rise_capacitance : " << number(figures.rise) << ";\n"
        << "      fall_capacitance : " << number(figures.fall) << ";\n"
        << "      rise_capacitance_range (" << number(figures.rise_min) << ", "
        << number(figures.rise_max) << ");\n"
        << "      fall_capacitance_range (" << number(figures.fall_min) << ", "
        << number(figures.fall_max) << ");\n"
        << "    }\n";
  }

  out << "  }\n";
}

}  // namespace

std::string write_library(const std::string &name, const Point &corner,
                          const Thresholds &thresholds, const std::vector<LibraryCell> &cells, const std::string &origin) {
  // library, corner and thresholds
  check_name(name, "library name");
  check_name(corner.name, "corner name");
  if (!std::isfinite(corner.vdd) || corner.vdd <= 0)
    throw Error("corner " + corner.name + ": supply " + number(corner.vdd) + " is not positive");
  if (!std::isfinite(corner.temp))
    throw Error("corner " + corner.name + ": temperature is not a number");

  const std::pair<const char *, double> threshold_lines[] = {
      {"input_threshold_pct_fall", thresholds.input_fall},
      {"input_threshold_pct_rise", thresholds.input_rise},
      {"output_threshold_pct_fall", thresholds.output_fall},
      {"output_threshold_pct_rise", thresholds.output_rise},
      {"slew_lower_threshold_pct_fall", thresholds.slew_lower_fall},
      {"slew_lower_threshold_pct_rise", thresholds.slew_lower_rise},
      {"slew_upper_threshold_pct_fall", thresholds.slew_upper_fall},
      {"slew_upper_threshold_pct_rise", thresholds.slew_upper_rise},
  };
  for (const auto &[key, value] : threshold_lines) check_threshold(value, key);
  if (thresholds.slew_lower_rise >= thresholds.slew_upper_rise)
    throw Error("threshold slew_lower_threshold_pct_rise is not below the upper one");
  if (thresholds.slew_lower_fall >= thresholds.slew_upper_fall)
    throw Error("threshold slew_lower_threshold_pct_fall is not below the upper one");

  // cells, each once
  std::set<std::string> names;
  for (const auto &cell : cells) {
    check_cell(cell);
    if (!names.insert(cell.recipe->cell).second)
      throw Error("cell " + cell.recipe->cell + " is given twice");
  }

  std::ostringstream out;
  out << "/* generated by thrycap" << (origin.empty() ? "" : ", " + origin) << " */\n";
  out << "library (" << name << ") {\n";

  // units
  out << "  delay_model : table_lookup;\n"
      << "  capacitive_load_unit (1,ff);\n"
      << "  current_unit : \"1mA\";\n"
      << "  leakage_power_unit : \"1pW\";\n"
      << "  pulling_resistance_unit : \"1kohm\";\n"
      << "  time_unit : \"1ps\";\n"
      << "  voltage_unit : \"1V\";\n";

  // supplies and thresholds
  out << "  voltage_map (VDD, " << number(corner.vdd) << ");\n"
      << "  voltage_map (VSS, 0);\n";
  for (const auto &[key, value] : threshold_lines)
    out << "  " << key << " : " << number(value) << ";\n";

  // nominal corner
  out << "  nom_process : 1;\n"
      << "  nom_temperature : " << number(corner.temp) << ";\n"
      << "  nom_voltage : " << number(corner.vdd) << ";\n"
      << "  operating_conditions (" << corner.name << ") {\n"
      << "    process : 1;\n"
      << "    temperature : " << number(corner.temp) << ";\n"
      << "    voltage : " << number(corner.vdd) << ";\n"
      << "  }\n"
      << "  default_operating_conditions : " << corner.name << ";\n";

  for (const auto &cell : cells) write_cell(out, cell);

  out << "}\n";
  return out.str();
}

}  // namespace thrycap
