#include "bench/direct.h"

#include <algorithm>

#include "figures.h"
#include "liberty/reader.h"
#include "netlist/prepare.h"
#include "project.h"
#include "session/records.h"
#include "session/session.h"
#include "session/sweep.h"
#include "util.h"

namespace thrycap {

namespace {

std::string required(const std::string &name) {
  std::string value = environment(name);
  if (value.empty()) throw Error(name + " is not set; the direct bench runs under signoff");
  return value;
}

double attribute_number(const LibertyGroup &pin, const std::string &name, const std::string &where) {
  const std::string *text = pin.attribute(name);
  if (!text) throw Error(where + " has no " + name);
  return parse_number(*text, where + " " + name);
}

std::pair<double, double> range_of(const LibertyGroup &pin, const std::string &name, const std::string &where) {
  const auto *values = pin.complex_attribute(name);
  if (!values || values->size() != 2) throw Error(where + " has no two-value " + name);
  return {parse_number((*values)[0], where + " " + name), parse_number((*values)[1], where + " " + name)};
}

}  // namespace

WrittenPin written_pin(const LibertyGroup &cell, const std::string &pin, const std::string &where) {
  const LibertyGroup *group = cell.child("pin", pin);
  if (!group) throw Error(where + " has no pin " + pin);
  std::string at = where + " pin " + pin;
  WrittenPin written;
  written.pin = pin;
  written.capacitance = attribute_number(*group, "capacitance", at);
  written.rise = attribute_number(*group, "rise_capacitance", at);
  written.fall = attribute_number(*group, "fall_capacitance", at);
  std::tie(written.rise_low, written.rise_high) = range_of(*group, "rise_capacitance_range", at);
  std::tie(written.fall_low, written.fall_high) = range_of(*group, "fall_capacitance_range", at);
  return written;
}

int run_direct(const Kit &kit, const std::string &name, std::ostream &out, std::ostream &err) {
  Point point;
  point.name = required("SIGNOFF_CORNER");
  point.process = required("SIGNOFF_PROCESS");
  point.vdd = parse_number(required("SIGNOFF_VDD"), "SIGNOFF_VDD");
  point.temp = parse_number(required("SIGNOFF_TEMP"), "SIGNOFF_TEMP");
  std::string header = required("SIGNOFF_HEADER");
  std::string dir = required("SIGNOFF_DIR");

  // signoff's netlist with the resistor floor and no other change
  std::string netlist = dir + "/thrycap_netlist.sp";
  write_text(netlist, floor_resistors(read_text(required("SIGNOFF_NETLIST"))));

  // signoff's header brings model, temperature and vdd in place of the kit's model file
  SessionPlan plan = cell_plan(kit, name, netlist, {point}, dir + "/thrycap");
  plan.header = header;
  plan.alone = true;

  // the cases of the recipe and every window of the history sweep, each in a run folder of its own
  auto records = run_session(plan);
  SessionPlan sweep = sweep_plan(plan);
  sweep.run_dir = plan.run_dir + "/sweep";
  auto swept = run_session(sweep);
  records.insert(records.end(), swept.begin(), swept.end());
  auto failed = failures(records);
  if (!failed.empty()) {
    for (const auto &line : failed) err << "direct run failed: " << line << "\n";
    return 1;
  }
  auto direct = pin_figures(records, plan.recipe.inputs);

  std::string library = corner_library_path(point.name);
  LibertyGroup written = read_liberty(library);
  const LibertyGroup *cell = written.child("cell", plan.recipe.cell);
  if (!cell) throw Error(library + " lacks " + plan.recipe.cell);

  std::vector<WrittenValue> values;
  for (const auto &figure : direct) {
    auto pin_values = written_values(name, written_pin(*cell, figure.pin, library + " " + plan.recipe.cell), figure);
    values.insert(values.end(), pin_values.begin(), pin_values.end());
  }

  for (const auto &value : values)
    out << name << " " << value.pin << " " << value.attribute << ": written " << format_number(value.written)
        << " fF, direct " << format_number(value.direct) << " fF, ratio " << format_number(value.ratio(), 4) << "\n";
  out << "worst_ratio = " << format_number(worst(values).ratio(), 6) << "\n";
  return 0;
}

}  // namespace thrycap
