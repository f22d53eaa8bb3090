#include "bench/timed_path.h"

#include <algorithm>
#include <filesystem>
#include <map>
#include <sstream>

#include "deck/deck.h"
#include "liberty/reader.h"
#include "netlist/prepare.h"
#include "project.h"
#include "util.h"

namespace thrycap {

namespace {

const std::string verilog_path = "tests/cases/timed_path.v";
const std::string script_path = "tcl/timed_path.tcl";
const std::string template_dir = "decks";
const std::string design = "timed_path";
const std::string input_port = "in";
const std::string data_port = "data";

// the first rise and fall set every flop and latch, the second pair is measured
constexpr double supply_ramp_ps = 50;
constexpr int edge_count = 4;
constexpr double max_step_ps = 0.5;

// data rises once, after the net's first fall has settled at every corner (by 525 ps at ss)
// and over 100 ps before its measured rise, so the latches it feeds open on a new value
constexpr double data_edge_ps = 540;

std::string ps(double value) { return format_number(value, 10) + "p"; }

std::string last_lines(const std::string &text, size_t count) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line))
    if (!trim(line).empty()) lines.push_back(trim(line));
  std::string joined;
  for (size_t i = lines.size() > count ? lines.size() - count : 0; i < lines.size(); ++i)
    joined += (joined.empty() ? "" : " | ") + lines[i];
  return joined;
}

// the written library must be the corner it is timed at
LibertyGroup corner_library(const Point &corner, const std::string &path) {
  LibertyGroup library = read_liberty(path);
  const std::string *voltage = library.attribute("nom_voltage");
  const std::string *temperature = library.attribute("nom_temperature");
  if (!voltage || !temperature || parse_number(*voltage, path + " nom_voltage") != corner.vdd ||
      parse_number(*temperature, path + " nom_temperature") != corner.temp)
    throw Error(path + " is not at " + corner.name);
  return library;
}

std::string spice_net(const PathInstance &instance, const std::string &pin, const std::string &net) {
  if (net == "1'b0") return "vss";
  if (net == "1'b1") return "vdd";
  if (net.empty()) return lower(instance.name + "_" + pin);
  return lower(net);
}

std::string spice_instance(const PathInstance &instance, const std::vector<std::string> &ports) {
  std::ostringstream line;
  line << "x" << lower(instance.name);
  for (const auto &port : ports) {
    if (lower(port) == "vss" || lower(port) == "vdd") {
      line << " " << lower(port);
      continue;
    }
    const std::string *net = instance.net_of(port);
    if (!net) throw Error(verilog_path + ": " + instance.name + " leaves out pin " + port + " of " + instance.cell);
    line << " " << spice_net(instance, port, *net);
  }
  for (const auto &[pin, net] : instance.pins)
    if (std::find(ports.begin(), ports.end(), pin) == ports.end())
      throw Error(verilog_path + ": " + instance.cell + " has no pin " + pin + " (instance " + instance.name + ")");
  line << " " << instance.cell;
  return line.str();
}

double ramp_ps(const Thresholds &thresholds, Edge edge) {
  double swing = edge == Edge::rise ? thresholds.slew_upper_rise - thresholds.slew_lower_rise
                                    : thresholds.slew_upper_fall - thresholds.slew_lower_fall;
  return input_transition_ps / (swing / 100);
}

std::string input_wave(const Thresholds &thresholds, double vdd) {
  std::ostringstream points;
  points << "0 0";
  double level = 0;
  for (int k = 1; k <= edge_count; ++k) {
    Edge edge = k % 2 == 1 ? Edge::rise : Edge::fall;
    double start = k * path_edge_spacing_ps;
    double next = edge == Edge::rise ? vdd : 0;
    points << " " << ps(start) << " " << format_number(level, 10) << " " << ps(start + ramp_ps(thresholds, edge))
           << " " << format_number(next, 10);
    level = next;
  }
  return points.str();
}

std::string data_wave(const Thresholds &thresholds, double vdd) {
  return "0 0 " + ps(data_edge_ps) + " 0 " + ps(data_edge_ps + ramp_ps(thresholds, Edge::rise)) + " " +
         format_number(vdd, 10);
}

std::string sources(const PathNetlist &netlist, const Thresholds &thresholds, double vdd) {
  if (std::find(netlist.inputs.begin(), netlist.inputs.end(), input_port) == netlist.inputs.end())
    throw Error(verilog_path + " has no input " + input_port);
  std::string lines;
  for (const auto &port : netlist.inputs) {
    if (port == input_port)
      lines += "v" + port + " " + port + " 0 pwl(" + input_wave(thresholds, vdd) + ")\n";
    else if (port == data_port)
      lines += "v" + port + " " + port + " 0 pwl(" + data_wave(thresholds, vdd) + ")\n";
    else
      throw Error(verilog_path + ": the testbench has no source for input " + port);
  }
  return trim(lines);
}

// the drivers must be buffers, because with an inverter no crossing fits and the run fails
std::string measure(const std::string &label, const std::string &timed_net, Edge edge,
                    const Thresholds &thresholds, double vdd) {
  std::string net = lower(timed_net);
  std::string name = label + "_" + net + "_" + to_string(edge);
  bool rise = edge == Edge::rise;
  double start = (rise ? edge_count - 1 : edge_count) * path_edge_spacing_ps;
  double trig = vdd * (rise ? thresholds.input_rise : thresholds.input_fall) / 100;
  double targ = vdd * (rise ? thresholds.output_rise : thresholds.output_fall) / 100;
  std::string crossing = std::string(to_string(edge)) + "=1 td=" + ps(start - 1);
  return "meas tran " + name + " trig v(" + input_port + ") val=" + format_number(trig, 10) + " " + crossing +
         " targ v(" + net + ") val=" + format_number(targ, 10) + " " + crossing + "\n" + "echo " + design +
         " " + label + " " + net + " " + to_string(edge) + " $&" + name + "\n";
}

}  // namespace

std::string driver_liberty(const Kit &kit, const std::string &process) {
  static const std::map<std::string, std::string> flavours = {{"R", "RVT"}, {"L", "LVT"}, {"SL", "SLVT"}};
  static const std::map<std::string, std::string> processes = {{"tt", "TT"}, {"ff", "FF"}, {"ss", "SS"}};
  auto flavour = flavours.find(kit.flavour);
  auto upper = processes.find(process);
  if (flavour == flavours.end() || upper == processes.end())
    throw Error("no kit INVBUF library for flavour " + kit.flavour + " and process " + process);
  std::string home = environment("FLOW_HOME");
  if (home.empty()) throw Error("FLOW_HOME is not set");

  // OpenSTA reads the gzipped file as it lies
  std::string path = home + "/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_" + flavour->second + "_" +
                     upper->second + "_nldm_220122.lib.gz";
  if (!std::filesystem::exists(path)) throw Error("kit file " + path + " does not exist");
  return path;
}

std::vector<PathEdge> run_timed_path(const Kit &kit, const Point &corner, const std::string &run_dir,
                                     const std::string &header, const std::string &library_file) {
  std::filesystem::create_directories(run_dir);
  std::string verilog = std::filesystem::absolute(verilog_path).string();
  PathNetlist netlist = read_path_netlist(read_text(verilog), verilog_path);
  std::string library_path =
      std::filesystem::absolute(library_file.empty() ? corner_library_path(corner.name) : library_file).string();
  LibertyGroup library = corner_library(corner, library_path);

  // one net per library cell
  std::map<std::string, std::vector<std::string>> library_pins;
  for (const auto &name : library_cells()) {
    std::string cell = load_recipe(name).cell;
    for (const auto &entry : pin_capacitances(library, cell)) library_pins[cell].push_back(entry.first);
  }
  std::vector<TimedNet> nets = timed_nets(netlist, input_port, library_pins, verilog_path);

  // OpenSTA
  std::string net_list;
  for (const auto &net : nets) net_list += (net_list.empty() ? "" : " ") + net.driver + " " + net.net;
  std::string script = fill(read_text(script_path), {{"KIT_LIBERTY", driver_liberty(kit, corner.process)},
                                                     {"LIBERTY", library_path},
                                                     {"VERILOG", verilog},
                                                     {"NETS", net_list},
                                                     {"TRANSITION", format_number(input_transition_ps, 10)}});
  write_text(run_dir + "/timed_path.tcl", script);
  int status = 0;
  std::string sta_text =
      run_tool(run_dir, "sta", "-no_init -no_splash -exit timed_path.tcl", "timed_path_sta.log", status);
  if (status != 0) throw Error("OpenSTA failed (exit " + std::to_string(status) + "): " + last_lines(sta_text, 3));
  auto sta = parse_sta_output(sta_text);
  if (sta.size() != nets.size()) throw Error("OpenSTA timed " + std::to_string(sta.size()) + " nets of " +
                                             std::to_string(nets.size()));
  for (const auto &net : nets) {
    auto found = sta.find(net.net);
    if (found == sta.end()) throw Error("OpenSTA did not time " + net.net);
    if (found->second.loads != static_cast<int>(net.loads.size()))
      throw Error("OpenSTA sees " + std::to_string(found->second.loads) + " loads on " + net.net +
                  ", the netlist " + std::to_string(net.loads.size()));
  }

  // written load of each net and edge
  std::map<std::string, std::pair<double, double>> written;
  for (const auto &net : nets)
    for (const auto &[instance, pin] : net.loads) {
      auto [rise, fall] = pin_load(library, instance->cell, pin);
      written[net.net].first += rise;
      written[net.net].second += fall;
    }

  // transistor netlist of every cell on the path
  std::string kit_text = read_text(kit.netlist);
  std::string cells_text;
  std::map<std::string, std::vector<std::string>> ports;
  for (const auto &instance : netlist.instances)
    if (!ports.count(instance.cell)) {
      std::string text = prepare_netlist(kit_text, instance.cell);
      ports[instance.cell] = subckt_ports(text, instance.cell);
      cells_text += text;
    }
  std::string cells_path = std::filesystem::absolute(run_dir + "/timed_path_netlist.sp").string();
  write_text(cells_path, cells_text);

  // ngspice instances
  Thresholds thresholds = kit_thresholds(kit);
  std::string driver_lines, load_lines;
  std::map<std::string, std::string> driver_of;
  for (const auto &instance : netlist.instances) {
    std::string line = spice_instance(instance, ports.at(instance.cell)) + "\n";
    if (starts_with(instance.name, "driver_")) {
      driver_lines += line;
      driver_of[instance.name] = line;
    } else {
      load_lines += line;
    }
  }

  std::string setup = header.empty() ? ".param vdd=" + format_number(corner.vdd, 10) + "\n.include " +
                                           kit.model(corner.process) + "\n.temp " + format_number(corner.temp, 10)
                                     : ".include " + std::filesystem::absolute(header).string();
  // every net into its cells, then each driver alone into its written load
  struct Transient {
    std::string file, label, instances, measures;
  };
  std::vector<Transient> transients = {{"timed_path_cells", "cells", driver_lines + load_lines, ""}};
  for (const auto &net : nets)
    transients[0].measures += measure("cells", net.net, Edge::rise, thresholds, corner.vdd) +
                              measure("cells", net.net, Edge::fall, thresholds, corner.vdd);
  for (const auto &net : nets)
    for (Edge edge : {Edge::rise, Edge::fall}) {
      double load = edge == Edge::rise ? written[net.net].first : written[net.net].second;
      transients.push_back({"timed_path_" + lower(net.net) + "_" + to_string(edge), "plain " + net.net + " " + to_string(edge),
                            driver_of.at(net.driver) + "cload " + lower(net.net) + " 0 " + format_number(load, 10) + "f\n",
                            measure("plain", net.net, edge, thresholds, corner.vdd)});
    }

  auto run_transient = [&](const Transient &run, const OptionSet &options, std::string &trouble) {
    std::string name = run.file + "_" + options.name;
    write_text(run_dir + "/" + name + ".sp",
               fill(read_text(template_dir + "/timed_path.sp"),
                    {{"CORNER", corner.name},
                     {"LOAD", run.label},
                     {"SETUP", setup},
                     {"NETLIST", cells_path},
                     {"OPTIONS", options.options()},
                     {"INSTANCES", trim(run.instances)},
                     {"SUPPLY_RAMP", ps(supply_ramp_ps)},
                     {"SOURCES", sources(netlist, thresholds, corner.vdd)}}));
    std::string body = "source " + name + ".sp\ntran 1p " + ps((edge_count + 1) * path_edge_spacing_ps) + " 0 " +
                       ps(max_step_ps) + " uic\n" + run.measures;
    write_text(run_dir + "/" + name + "_session.sp", session_deck(template_dir, design, kit.osdi, body));
    std::string text = run_tool(run_dir, "ngspice", "-b " + name + "_session.sp", name + "_session.out", status);
    trouble = status != 0 ? "exit " + std::to_string(status) + ": " + last_lines(text, 3) : "";
    std::istringstream in(text);
    std::string line;
    while (trouble.empty() && std::getline(in, line))
      if (is_complaint(trim(line))) trouble = trim(line);
    return text;
  };

  std::string spice_text;
  for (const auto &run : transients) {
    std::string trouble, again;
    std::string text = run_transient(run, first_options(), trouble);
    if (!trouble.empty()) text = run_transient(run, retry_options(), again);
    if (!again.empty())
      throw Error("ngspice failed twice on the " + run.label + " transient; first run: " + trouble + "; retry: " + again);
    spice_text += text;
  }
  spice_text += design + " end\n";
  auto spice = parse_spice_output(spice_text);
  if (spice.size() != nets.size()) throw Error("ngspice timed " + std::to_string(spice.size()) + " nets of " +
                                               std::to_string(nets.size()));

  std::vector<PathEdge> edges;
  for (const auto &net : nets) {
    auto found = spice.find(lower(net.net));
    if (found == spice.end()) throw Error("ngspice did not time " + net.net);
    const StaDelays &timed = sta.at(net.net);
    const SpiceDelays &simulated = found->second;
    edges.push_back({net.cell, net.net, Edge::rise, timed.rise_ps, simulated.cells_rise_ps, written[net.net].first,
                     simulated.plain_rise_ps});
    edges.push_back({net.cell, net.net, Edge::fall, timed.fall_ps, simulated.cells_fall_ps, written[net.net].second,
                     simulated.plain_fall_ps});
  }
  return edges;
}

int run_paths(const Kit &kit, const std::string &corner_name, std::ostream &out, std::ostream &) {
  std::string signoff_corner = environment("SIGNOFF_CORNER");
  std::string name = corner_name.empty() ? signoff_corner : corner_name;
  if (name.empty()) throw Error("no corner: name one or set SIGNOFF_CORNER");
  if (!signoff_corner.empty() && signoff_corner != name)
    throw Error("corner " + name + " is not SIGNOFF_CORNER " + signoff_corner);
  Point corner = corner_from_name(name);

  // signoff corner must match its name
  std::string process = environment("SIGNOFF_PROCESS");
  std::string vdd = environment("SIGNOFF_VDD");
  std::string temp = environment("SIGNOFF_TEMP");
  if ((!process.empty() && process != corner.process) ||
      (!vdd.empty() && parse_number(vdd, "SIGNOFF_VDD") != corner.vdd) ||
      (!temp.empty() && parse_number(temp, "SIGNOFF_TEMP") != corner.temp))
    throw Error("signoff's process, supply or temperature is not that of " + name);

  std::string signoff_dir = environment("SIGNOFF_DIR");
  std::string run_dir = signoff_dir.empty() ? "build/paths/" + name : signoff_dir + "/thrycap";
  auto edges = run_timed_path(kit, corner, run_dir, environment("SIGNOFF_HEADER"));

  out << "timed path at " << name << ", " << input_transition_ps << " ps input transition\n";
  for (const auto &edge : edges)
    out << edge.cell << " " << to_string(edge.edge) << ": OpenSTA " << format_number(edge.sta_ps) << " ps, ngspice "
        << format_number(edge.spice_ps) << " ps, error " << format_number(edge.error_pct(), 4) << " %, ratio "
        << format_number(edge.ratio(), 4) << "; written load " << format_number(edge.load_ff)
        << " fF, ngspice into it " << format_number(edge.plain_ps) << " ps, table ratio "
        << format_number(edge.table_ratio(), 4) << "\n";
  out << "table_worst_ratio = " << format_number(worst_edge(edges, &PathEdge::table_ratio).table_ratio(), 6) << "\n";
  out << "worst_ratio = " << format_number(worst_edge(edges).ratio(), 6) << "\n";

  // gate and goal
  double worst_pct = worst_edge(edges, &PathEdge::error_pct).error_pct();
  out << "worst_error_pct = " << format_number(worst_pct, 6) << "\n";
  out << "gate of " << format_number(timed_path_limit_pct) << " % on the worst error: "
      << (within_timed_path_limit(worst_pct) ? "met" : "missed") << "\n";
  out << "goal of " << format_number(path_share * 100) << " % or " << format_number(path_floor_ps)
      << " ps: " << (worst_edge(edges).ratio() <= 1 ? "met" : "missed") << "\n";
  return 0;
}

}  // namespace thrycap
