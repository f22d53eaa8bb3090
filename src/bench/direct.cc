#include "bench/direct.h"

#include "figures.h"
#include "liberty/reader.h"
#include "library.h"
#include "netlist/prepare.h"
#include "project.h"
#include "session/records.h"
#include "session/session.h"
#include "session/sweep.h"
#include "session/sweep_report.h"
#include "util.h"

namespace thrycap {

namespace {

std::string required(const std::string &name) {
  std::string value = environment(name);
  if (value.empty()) throw Error(name + " is not set; the direct bench runs under signoff");
  return value;
}

}  // namespace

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

  // signoff header in place of the kit model file
  SessionPlan plan = cell_plan(kit, name, netlist, {point}, dir + "/thrycap");
  plan.header = header;
  plan.alone = true;

  // extreme windows of the committed sweep, read before any run
  std::string report_path = sweep_report_path(name);
  auto windows = extreme_windows(read_sweep_report(read_text(report_path), report_path), plan.recipe);

  // recipe cases, then those windows
  auto records = run_session(plan);
  SessionPlan sweep = windows_plan(plan, windows);
  sweep.run_dir = plan.run_dir + "/sweep";
  auto swept = run_session(sweep);
  records.insert(records.end(), swept.begin(), swept.end());
  auto failed = failures(records);
  if (!failed.empty()) {
    for (const auto &line : failed) err << "direct run failed: " << line << "\n";
    return 1;
  }
  auto direct = pin_figures(records, plan.recipe.inputs);

  LibertyGroup written = read_liberty(corner_library_path(point.name));
  std::vector<WrittenValue> values;
  for (const auto &figure : direct) {
    auto pin_values = written_values(name, pin_capacitance(written, plan.recipe.cell, figure.pin), figure);
    values.insert(values.end(), pin_values.begin(), pin_values.end());
  }

  for (const auto &value : values)
    out << name << " " << value.pin << " " << value.attribute << ": written " << format_number(value.written)
        << " fF, direct " << format_number(value.direct) << " fF, ratio " << format_number(value.ratio(), 4) << "\n";
  out << "worst_ratio = " << format_number(worst(values).ratio(), 6) << "\n";
  return 0;
}

}  // namespace thrycap
