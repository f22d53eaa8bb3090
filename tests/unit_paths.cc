#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "bench/path_figures.h"
#include "bench/path_loads.h"
#include "bench/path_netlist.h"
#include "bench/path_outputs.h"
#include "liberty/reader.h"
#include "project.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

std::string replace(std::string text, const std::string &from, const std::string &to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("test text lacks " + from);
  return text.replace(at, from.size(), to);
}

const std::string sta_text =
    "timed_path net_dffhqnx1 loads 8\n"
    "timed_path net_dffhqnx1 rise 41.259026\n"
    "timed_path net_dffhqnx1 fall 41.694942\n"
    "timed_path net_dhlx1 loads 8\n"
    "timed_path net_dhlx1 rise 40.5\n"
    "timed_path net_dhlx1 fall 39.75\n"
    "timed_path end\n";

const std::string spice_text =
    "Note: No compatibility mode selected!\n"
    "Circuit: * thrycap timed path tt_0p70v_25c cells\n"
    " Reference value :  1.07500e-11\n"
    "timed_path cells net_dffhqnx1 rise 3.84115E-11\n"
    "timed_path cells net_dffhqnx1 fall 3.92655E-11\n"
    "timed_path cells net_dhlx1 rise 3.7E-11\n"
    "timed_path cells net_dhlx1 fall 3.6E-11\n"
    "timed_path plain net_dffhqnx1 rise 4.18945E-11\n"
    "timed_path plain net_dhlx1 rise 4.0E-11\n"
    "timed_path plain net_dffhqnx1 fall 4.17222E-11\n"
    "timed_path plain net_dhlx1 fall 3.9E-11\n"
    "timed_path end\n"
    "ngspice-45 done\n"
    "unrecognized parameter (version) - ignored\n";

const std::string verilog_text = R"(module timed_path (in);
  input in;
  wire net_flop, net_latch;

  BUFx2_ASAP7_75t_R driver_flop (.A(in), .Y(net_flop));
  BUFx2_ASAP7_75t_R driver_latch (.A(in), .Y(net_latch));
  // loads
  DFFHQNx1_ASAP7_75t_R flop_clk (.CLK(net_flop), .D(1'b0), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d (.CLK(1'b0), .D(net_flop), .QN());
  DHLx1_ASAP7_75t_R latch_clk (.CLK(net_latch), .D(1'b0), .Q());
  DHLx1_ASAP7_75t_R latch_d (.CLK(1'b1), .D(net_latch), .Q());
endmodule
)";

const std::string committed_path = "tests/cases/timed_path.v";

// the netlist less every line that names the instance
std::string without(const std::string &text, const std::string &instance) {
  std::istringstream in(text);
  std::string kept, line;
  while (std::getline(in, line))
    if (line.find(" " + instance) == std::string::npos) kept += line + "\n";
  return kept;
}

// the input pins of every library cell, as its recipe lists them
std::map<std::string, std::vector<std::string>> library_pins() {
  std::map<std::string, std::vector<std::string>> pins;
  for (const auto &name : library_cells()) {
    Recipe recipe = load_recipe(name);
    pins[recipe.cell] = recipe.inputs;
  }
  return pins;
}

const std::map<std::string, std::vector<std::string>> small_pins = {{"DFFHQNx1_ASAP7_75t_R", {"CLK", "D"}},
                                                                     {"DHLx1_ASAP7_75t_R", {"CLK", "D"}}};

PathEdge edge_of(Edge edge, double sta_ps, double spice_ps, double plain_ps) {
  PathEdge result;
  result.edge = edge;
  result.sta_ps = sta_ps;
  result.spice_ps = spice_ps;
  result.plain_ps = plain_ps;
  return result;
}

}  // namespace

// OpenSTA output

TEST(StaOutput, ReadsEveryNet) {
  auto nets = parse_sta_output(sta_text);
  ASSERT_EQ(nets.size(), 2u);
  EXPECT_EQ(nets.at("net_dffhqnx1").loads, 8);
  EXPECT_DOUBLE_EQ(nets.at("net_dffhqnx1").rise_ps, 41.259026);
  EXPECT_DOUBLE_EQ(nets.at("net_dffhqnx1").fall_ps, 41.694942);
  EXPECT_DOUBLE_EQ(nets.at("net_dhlx1").rise_ps, 40.5);
  EXPECT_DOUBLE_EQ(nets.at("net_dhlx1").fall_ps, 39.75);
}

TEST(StaOutput, GarbledDelayFails) {
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "41.259026", "41.25x")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "41.694942", "nan")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "rise 41.259026", "rise")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "net_dffhqnx1 rise", "net_dffhqnx1 rize")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "loads 8", "loads 1x")); }), "");
}

TEST(StaOutput, MissingLineFails) {
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path net_dffhqnx1 rise 41.259026\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path net_dhlx1 fall 39.75\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path net_dhlx1 loads 8\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path end\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output("timed_path end\n"); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(""); }), "");
}

TEST(StaOutput, ForeignOrRepeatedLineFails) {
  EXPECT_NE(error_of([] { parse_sta_output("Warning: timed_path.v line 5, module BUFx2 not found.\n" + sta_text); }),
            "");
  EXPECT_NE(error_of([] { parse_sta_output(sta_text + "timed_path net_dhlx1 rise 40\n"); }), "");
  EXPECT_NE(error_of([] { parse_sta_output("timed_path net_dhlx1 rise 40\n" + sta_text); }), "");
}

TEST(StaOutput, NoLoadOrNoDelayFails) {
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "net_dhlx1 loads 8", "net_dhlx1 loads 0")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "41.694942", "0")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "41.694942", "-41.694942")); }), "");
}

// ngspice output

TEST(SpiceOutput, ReadsDelaysInPicoseconds) {
  auto nets = parse_spice_output(spice_text);
  ASSERT_EQ(nets.size(), 2u);
  const SpiceDelays &flop = nets.at("net_dffhqnx1");
  EXPECT_NEAR(flop.cells_rise_ps, 38.4115, 1e-9);
  EXPECT_NEAR(flop.cells_fall_ps, 39.2655, 1e-9);
  EXPECT_NEAR(flop.plain_rise_ps, 41.8945, 1e-9);
  EXPECT_NEAR(flop.plain_fall_ps, 41.7222, 1e-9);
  EXPECT_NEAR(nets.at("net_dhlx1").cells_fall_ps, 36, 1e-9);
  EXPECT_NEAR(nets.at("net_dhlx1").plain_rise_ps, 40, 1e-9);
}

TEST(SpiceOutput, FailedMeasureFails) {
  // a failed meas leaves the echo without its value
  std::string failed = replace(spice_text, "net_dffhqnx1 fall 3.92655E-11", "net_dffhqnx1 fall");
  EXPECT_NE(error_of([&] { parse_spice_output(failed); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(spice_text + "Error: &cells_net_dhlx1_fall: no such variable.\n"); }),
            "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "3.84115E-11", "3.84115E-1x")); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "cells net_dhlx1 rise", "cells net_dhlx1 rize")); }),
            "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "3.92655E-11", "3.92655E-11 ps")); }), "");
}

TEST(SpiceOutput, MissingLineFails) {
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "timed_path cells net_dffhqnx1 rise 3.84115E-11\n", ""));
            }),
            "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "timed_path cells net_dhlx1 fall 3.6E-11\n", "")); }),
            "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "timed_path plain net_dhlx1 fall 3.9E-11\n", "")); }),
            "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "timed_path end\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_spice_output("timed_path end\n"); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(""); }), "");
}

TEST(SpiceOutput, DelayOutsideTheEdgesFails) {
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "3.84115E-11", "2.1E-10")); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "3.84115E-11", "-3.84115E-11")); }), "");
}

// share of the limit

TEST(DelayRatio, FivePercentRegime) {
  EXPECT_LT(delay_ratio(104.99, 100), 1);
  EXPECT_GT(delay_ratio(105.01, 100), 1);
  EXPECT_LT(delay_ratio(95.01, 100), 1);
  EXPECT_GT(delay_ratio(94.99, 100), 1);
  EXPECT_NEAR(delay_ratio(102.5, 100), 0.5, 1e-12);
}

TEST(DelayRatio, TwoPicosecondRegime) {
  EXPECT_LT(delay_ratio(21.99, 20), 1);
  EXPECT_GT(delay_ratio(22.01, 20), 1);
  EXPECT_LT(delay_ratio(18.01, 20), 1);
  EXPECT_GT(delay_ratio(17.99, 20), 1);
  EXPECT_NEAR(delay_ratio(21, 20), 0.5, 1e-12);
}

TEST(DelayRatio, BadDelayFails) {
  EXPECT_NE(error_of([] { delay_ratio(0, 20); }), "");
  EXPECT_NE(error_of([] { delay_ratio(20, -1); }), "");
  EXPECT_NE(error_of([] { delay_ratio(20, std::nan("")); }), "");
}

// error against the ngspice delay

TEST(ErrorPercent, JustPastTheLimitOnBothSides) {
  EXPECT_NEAR(error_pct(110.01, 100), 10.01, 1e-9);
  EXPECT_FALSE(within_timed_path_limit(error_pct(110.01, 100)));
  EXPECT_TRUE(within_timed_path_limit(error_pct(109.99, 100)));
  EXPECT_FALSE(within_timed_path_limit(error_pct(89.99, 100)));
  EXPECT_TRUE(within_timed_path_limit(error_pct(90.01, 100)));
  EXPECT_FALSE(within_timed_path_limit(10.01));
  EXPECT_TRUE(within_timed_path_limit(9.99));
}

TEST(ErrorPercent, TypicalRiseByHand) {
  // (41.26 - 38.41) / 38.41 = 2.85 / 38.41
  EXPECT_NEAR(error_pct(41.26, 38.41), 7.41994272, 1e-6);
  EXPECT_NEAR(error_pct(38.41, 41.26), 6.90741638, 1e-6);
}

TEST(ErrorPercent, BadDelayOrFigureFails) {
  EXPECT_NE(error_of([] { error_pct(0, 38.41); }), "");
  EXPECT_NE(error_of([] { error_pct(41.26, 0); }), "");
  EXPECT_NE(error_of([] { error_pct(41.26, -38.41); }), "");
  EXPECT_NE(error_of([] { error_pct(std::nan(""), 38.41); }), "");
  EXPECT_NE(error_of([] { within_timed_path_limit(std::nan("")); }), "");
  EXPECT_NE(error_of([] { within_timed_path_limit(-1); }), "");
}

// worst edge

TEST(WorstEdge, TakesTheLargerShareInEitherOrder) {
  PathEdge small = edge_of(Edge::rise, 20.5, 20, 20);
  PathEdge large = edge_of(Edge::fall, 23, 20, 20);
  EXPECT_EQ(worst_edge({small, large}).edge, Edge::fall);
  EXPECT_EQ(worst_edge({large, small}).edge, Edge::fall);
  EXPECT_NEAR(worst_edge({small, large}).ratio(), 1.5, 1e-12);
}

TEST(WorstEdge, TableShareIsItsOwnFigure) {
  PathEdge rise = edge_of(Edge::rise, 41, 38, 41.5);
  PathEdge fall = edge_of(Edge::fall, 41, 40, 43);
  EXPECT_EQ(worst_edge({rise, fall}, &PathEdge::table_ratio).edge, Edge::fall);
  EXPECT_EQ(worst_edge({fall, rise}, &PathEdge::table_ratio).edge, Edge::fall);
  EXPECT_EQ(worst_edge({rise, fall}).edge, Edge::rise);
  EXPECT_EQ(worst_edge({fall, rise}).edge, Edge::rise);
}

TEST(WorstEdge, LargerErrorInEitherOrder) {
  PathEdge rise = edge_of(Edge::rise, 41.26, 38.41, 41.89);
  PathEdge fall = edge_of(Edge::fall, 41.69, 39.27, 41.72);
  EXPECT_EQ(worst_edge({rise, fall}, &PathEdge::error_pct).edge, Edge::rise);
  EXPECT_EQ(worst_edge({fall, rise}, &PathEdge::error_pct).edge, Edge::rise);
  EXPECT_NEAR(worst_edge({fall, rise}, &PathEdge::error_pct).error_pct(), 7.41994272, 1e-6);
}

TEST(WorstEdge, ErrorAndRatioPickTheirOwnEdge) {
  // under 40 ps the 2 ps floor sets the ratio, so a larger percentage can be the smaller ratio
  PathEdge rise = edge_of(Edge::rise, 21.5, 20, 20);
  PathEdge fall = edge_of(Edge::fall, 104, 100, 100);
  EXPECT_EQ(worst_edge({rise, fall}, &PathEdge::error_pct).edge, Edge::rise);
  EXPECT_EQ(worst_edge({fall, rise}, &PathEdge::error_pct).edge, Edge::rise);
  EXPECT_EQ(worst_edge({rise, fall}).edge, Edge::fall);
  EXPECT_EQ(worst_edge({fall, rise}).edge, Edge::fall);
}

TEST(WorstEdge, NoEdgeFails) { EXPECT_NE(error_of([] { worst_edge({}); }), ""); }

// netlist of the path

TEST(PathNetlist, ReadsInstancesAndOpenPins) {
  PathNetlist netlist = read_path_netlist(verilog_text, "small.v");
  ASSERT_EQ(netlist.instances.size(), 6u);
  EXPECT_EQ(netlist.nets, (std::vector<std::string>{"in", "net_flop", "net_latch"}));
  EXPECT_EQ(netlist.inputs, (std::vector<std::string>{"in"}));
  const PathInstance &flop = netlist.instances[2];
  EXPECT_EQ(flop.cell, "DFFHQNx1_ASAP7_75t_R");
  ASSERT_NE(flop.net_of("QN"), nullptr);
  EXPECT_EQ(*flop.net_of("QN"), "");
  EXPECT_EQ(*flop.net_of("D"), "1'b0");
  EXPECT_EQ(flop.net_of("Q"), nullptr);
}

TEST(PathNetlist, CommittedCaseHasFourLoadsOfEveryPin) {
  PathNetlist netlist = read_path_netlist(read_text(committed_path), committed_path);
  auto pins = library_pins();
  auto nets = timed_nets(netlist, "in", pins, committed_path);
  ASSERT_EQ(nets.size(), pins.size());
  for (const auto &net : nets) {
    std::map<std::string, int> count;
    for (const auto &load : net.loads) ++count[load.second];
    for (const auto &pin : pins.at(net.cell)) EXPECT_EQ(count[pin], 4) << net.cell << " " << pin;
    EXPECT_EQ(net.loads.size(), 4 * pins.at(net.cell).size()) << net.cell;
  }
}

TEST(PathNetlist, GarbledOrIncompleteFails) {
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, ".D(1'b0),", ".D(1'b0)"), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, "endmodule\n", ""), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, ".Y(net_flop)", ".Y(other)"), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, "latch_d (", "flop_d ("), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, ".Q()", ".Q(), .Q()"), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, "module timed_path", "module other"), "small.v"); }),
            "");
  EXPECT_NE(error_of([] { read_path_netlist("", "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, "(in);", "(in, data);"), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, "input in;", "input in, data;"), "small.v"); }), "");
}

// library cells and their pins on the net

TEST(PathLoads, CommittedNetlistCoversTheCommittedLibrary) {
  LibertyGroup library = read_liberty("liberty/thrycap_tt_0p70v_25c.lib");
  std::map<std::string, std::vector<std::string>> pins;
  for (const auto &name : library_cells()) {
    std::string cell = load_recipe(name).cell;
    for (const auto &entry : pin_capacitances(library, cell)) pins[cell].push_back(entry.first);
  }
  ASSERT_EQ(pins, library_pins());
  PathNetlist netlist = read_path_netlist(read_text(committed_path), committed_path);
  EXPECT_EQ(error_of([&] { timed_nets(netlist, "in", pins, "timed_path.v"); }), "");
}

TEST(PathLoads, WrittenLoadAboveZero) {
  const std::string path = "tests/cases/unit/reader.lib";
  const std::string cell = "DHLx1_ASAP7_75t_R";
  std::string text = read_text(path);
  auto load = pin_load(parse_liberty(text, path), cell, "CLK");
  EXPECT_DOUBLE_EQ(load.first, 0.52);
  EXPECT_DOUBLE_EQ(load.second, 0.47);

  auto with = [&](const std::string &from, const std::string &to) { return parse_liberty(replace(text, from, to), path); };
  EXPECT_DOUBLE_EQ(pin_load(with("rise_capacitance : 0.52;", "rise_capacitance : 0.000001;"), cell, "CLK").first,
                   0.000001);
  EXPECT_EQ(error_of([&] { pin_load(with("rise_capacitance : 0.52;", "rise_capacitance : 0;"), cell, "CLK"); }),
            path + ": rise_capacitance of pin CLK of cell " + cell + " is 0, not above zero");
  EXPECT_EQ(error_of([&] { pin_load(with("fall_capacitance : 0.47;", "fall_capacitance : 0;"), cell, "CLK"); }),
            path + ": fall_capacitance of pin CLK of cell " + cell + " is 0, not above zero");
  EXPECT_NE(error_of([&] { pin_load(parse_liberty(text, path), cell, "nokit"); }).find("has no pin nokit"),
            std::string::npos);
}

TEST(PathLoads, OneNetForEachCell) {
  PathNetlist netlist = read_path_netlist(verilog_text, "small.v");
  auto nets = timed_nets(netlist, "in", small_pins, "small.v");
  ASSERT_EQ(nets.size(), 2u);
  EXPECT_EQ(nets[0].net, "net_flop");
  EXPECT_EQ(nets[0].driver, "driver_flop");
  EXPECT_EQ(nets[0].cell, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(nets[0].loads.size(), 2u);
  EXPECT_EQ(nets[1].cell, "DHLx1_ASAP7_75t_R");
}

TEST(PathLoads, MissingPinFailsNamingCellAndPin) {
  PathNetlist netlist = read_path_netlist(without(read_text(committed_path), "latch_clk"), "timed_path.v");
  std::string message = error_of([&] { timed_nets(netlist, "in", library_pins(), "timed_path.v"); });
  EXPECT_NE(message.find("DHLx1_ASAP7_75t_R pin CLK"), std::string::npos) << message;
  EXPECT_EQ(message.find("DHLx1_ASAP7_75t_R pin D"), std::string::npos) << message;
  EXPECT_EQ(message.find("DFFHQNx1"), std::string::npos) << message;
}

TEST(PathLoads, PinTiedOffIsNotALoad) {
  std::string text = read_text(committed_path);
  for (const char *instance : {"flop_d1", "flop_d2", "flop_d3"}) text = without(text, instance);
  PathNetlist netlist = read_path_netlist(
      replace(text, "flop_d0 (.CLK(1'b0), .D(net_dffhqnx1)", "flop_d0 (.CLK(net_dffhqnx1), .D(1'b0)"), "timed_path.v");
  std::string message = error_of([&] { timed_nets(netlist, "in", library_pins(), "timed_path.v"); });
  EXPECT_NE(message.find("DFFHQNx1_ASAP7_75t_R pin D"), std::string::npos) << message;
}

TEST(PathLoads, CellMissingFromTheNetlistFails) {
  PathNetlist netlist =
      read_path_netlist(without(without(read_text(committed_path), "driver_sdfhx1"), "scan_"), "timed_path.v");
  std::string message = error_of([&] { timed_nets(netlist, "in", library_pins(), "timed_path.v"); });
  EXPECT_NE(message.find("SDFHx1_ASAP7_75t_R (no net)"), std::string::npos) << message;
}

TEST(PathLoads, NetOfTwoCellsFails) {
  std::string text = replace(verilog_text, "latch_d (.CLK(1'b1), .D(net_latch)", "latch_d (.CLK(1'b1), .D(net_flop)");
  std::string message = error_of([&] { timed_nets(read_path_netlist(text, "small.v"), "in", small_pins, "small.v"); });
  EXPECT_NE(message.find("net_flop holds pins of DFFHQNx1_ASAP7_75t_R and DHLx1_ASAP7_75t_R"), std::string::npos)
      << message;
}

TEST(PathLoads, CellOnTwoNetsOrOffTheLibraryFails) {
  std::string twice = replace(verilog_text, "latch_clk (.CLK(net_latch), .D(1'b0), .Q())",
                              "latch_clk (.CLK(net_latch), .D(1'b0), .Q());\n  DFFHQNx1_ASAP7_75t_R flop_e (.CLK(1'b0), "
                              ".D(net_extra), .QN())");
  twice = replace(twice, "wire net_flop, net_latch;", "wire net_flop, net_latch, net_extra;");
  twice = replace(twice, "  // loads", "  BUFx2_ASAP7_75t_R driver_extra (.A(in), .Y(net_extra));\n  // loads");
  std::string message = error_of([&] { timed_nets(read_path_netlist(twice, "small.v"), "in", small_pins, "small.v"); });
  EXPECT_NE(message.find("DFFHQNx1_ASAP7_75t_R loads both net_flop and net_extra"), std::string::npos) << message;

  std::map<std::string, std::vector<std::string>> flop_only = {{"DFFHQNx1_ASAP7_75t_R", {"CLK", "D"}}};
  message = error_of([&] { timed_nets(read_path_netlist(verilog_text, "small.v"), "in", flop_only, "small.v"); });
  EXPECT_NE(message.find("DHLx1_ASAP7_75t_R on net_latch is not a library cell"), std::string::npos) << message;
}

TEST(PathLoads, DriverOffTheInputOrSharedFails) {
  std::string text = replace(verilog_text, "driver_latch (.A(in)", "driver_latch (.A(net_flop)");
  EXPECT_NE(error_of([&] { timed_nets(read_path_netlist(text, "small.v"), "in", small_pins, "small.v"); }), "");
  text = replace(verilog_text, ".Y(net_latch)", ".Y(net_flop)");
  std::string message = error_of([&] { timed_nets(read_path_netlist(text, "small.v"), "in", small_pins, "small.v"); });
  EXPECT_NE(message.find("net_flop has two drivers"), std::string::npos) << message;
  text = replace(replace(verilog_text, "driver_flop", "buffer_flop"), "driver_latch", "buffer_latch");
  EXPECT_NE(error_of([&] { timed_nets(read_path_netlist(text, "small.v"), "in", small_pins, "small.v"); }), "");
}
