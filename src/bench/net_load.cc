#include "bench/net_load.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <regex>
#include <sstream>

#include "bench/timed_path.h"
#include "deck/deck.h"
#include "liberty/reader.h"
#include "util.h"

namespace thrycap {

namespace {

const std::string script_path = "tcl/report_net_check.tcl";

std::pair<double, double> range(const std::string &lower, const std::string &upper, const std::string &what) {
  double low = parse_number(lower, what + " lower");
  double high = parse_number(upper, what + " upper");
  if (!(low > 0) || high < low) throw Error(what + " " + lower + "-" + upper + " is not a capacitance range");
  return {low, high};
}

double share_pct(double reported, double expected) { return std::fabs(reported - expected) / expected * 100; }

}  // namespace

ReportedNet parse_report_net(const std::string &text) {
  static const std::regex total(R"(^Pin capacitance: (\S+)-(\S+)$)");
  static const std::regex load(R"(^(\S+/\S+) input \((\S+)\) (\S+)-(\S+)$)");
  ReportedNet net;
  bool totalled = false, in_loads = false, ended = false;

  std::istringstream in(text);
  std::string line;
  std::smatch match;
  while (std::getline(in, line)) {
    std::string clean = trim(line);
    if (clean.empty()) continue;
    if (ended) throw Error("OpenSTA printed after its last line: " + clean);
    if (starts_with(clean, "Warning") || is_complaint(clean)) throw Error("OpenSTA: " + clean);

    if (clean == "net_load end") {
      ended = true;
    } else if (std::regex_match(clean, match, total)) {
      if (totalled) throw Error("OpenSTA printed the pin capacitance twice");
      std::tie(net.lower, net.upper) = range(match[1], match[2], "pin capacitance");
      totalled = true;
    } else if (clean == "Load pins") {
      in_loads = true;
    } else if (in_loads && std::regex_match(clean, match, load)) {
      LoadFigure figure;
      figure.pin = match[1];
      figure.cell = match[2];
      std::tie(figure.lower, figure.upper) = range(match[3], match[4], figure.pin);
      net.loads.push_back(figure);
    } else if (in_loads) {
      throw Error("OpenSTA printed a load line that does not parse: " + clean);
    }
  }

  if (!ended) throw Error("OpenSTA printed no end line");
  if (!totalled) throw Error("OpenSTA printed no pin capacitance");
  if (net.loads.empty()) throw Error("OpenSTA printed no load pin");
  return net;
}

NetLoadResult compare_net_load(const ReportedNet &reported, const std::string &library_path) {
  LibertyGroup library = read_liberty(library_path);
  NetLoadResult result;
  result.reported = reported;

  // OpenSTA sums each edge apart, then takes the least sum of range minima and the greatest sum of maxima
  double rise_low = 0, fall_low = 0, rise_high = 0, fall_high = 0;
  for (const auto &load : reported.loads) {
    PinCapacitance pin = pin_capacitance(library, load.cell, load.pin.substr(load.pin.find('/') + 1));
    LoadFigure figure = load;
    figure.upper = pin.capacitance;
    figure.lower = std::min(pin.rise_min, pin.fall_min);
    result.expected.loads.push_back(figure);
    rise_low += pin.rise_min;
    fall_low += pin.fall_min;
    rise_high += pin.rise_max;
    fall_high += pin.fall_max;
  }
  result.expected.lower = std::min(rise_low, fall_low);
  result.expected.upper = std::max(rise_high, fall_high);

  // worst of every load and total
  auto consider = [&](double got, double want, const std::string &what) {
    double pct = share_pct(got, want);
    if (result.worst.empty() || pct > result.worst_pct) {
      result.worst_pct = pct;
      result.worst = what + ": OpenSTA " + format_number(got) + " fF, library " + format_number(want) + " fF";
    }
  };
  for (size_t k = 0; k < reported.loads.size(); ++k) {
    consider(reported.loads[k].upper, result.expected.loads[k].upper, reported.loads[k].pin + " upper");
    consider(reported.loads[k].lower, result.expected.loads[k].lower, reported.loads[k].pin + " lower");
  }
  consider(reported.upper, result.expected.upper, "net upper");
  consider(reported.lower, result.expected.lower, "net lower");
  return result;
}

NetLoadResult run_net_load(const Kit &kit, const std::string &library_path, const std::string &run_dir,
                           const std::string &verilog_path) {
  std::filesystem::create_directories(run_dir);
  std::string script = fill(read_text(script_path),
                            {{"KIT_LIBERTY", driver_liberty(kit, "tt")},
                             {"LIBERTY", std::filesystem::absolute(library_path).string()},
                             {"VERILOG", std::filesystem::absolute(verilog_path).string()}});
  write_text(run_dir + "/report_net_check.tcl", script);
  int status = 0;
  std::string text = run_tool(run_dir, "sta", "-no_init -no_splash -exit report_net_check.tcl", "report_net.log", status);
  if (status != 0) throw Error("OpenSTA failed (exit " + std::to_string(status) + ")");
  return compare_net_load(parse_report_net(text), library_path);
}

}  // namespace thrycap
