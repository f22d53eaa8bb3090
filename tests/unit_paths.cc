#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "check/paths.h"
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
    "timed_path loads 16\n"
    "timed_path rise 41.259026\n"
    "timed_path fall 41.694942\n"
    "timed_path end\n";

const std::string spice_text =
    "Note: No compatibility mode selected!\n"
    "Circuit: * thrycap timed path tt_0p70v_25c cells\n"
    " Reference value :  1.07500e-11\n"
    "timed_path cells rise 3.84115E-11\n"
    "timed_path cells fall 3.92655E-11\n"
    "timed_path plain rise 4.18945E-11\n"
    "timed_path plain fall 4.17222E-11\n"
    "timed_path end\n"
    "ngspice-45 done\n"
    "unrecognized parameter (version) - ignored\n";

const std::string verilog_text = R"(module timed_path (in);
  input in;
  wire net;

  BUFx2_ASAP7_75t_R driver (.A(in), .Y(net));
  // loads
  DFFHQNx1_ASAP7_75t_R flop (.CLK(net), .D(1'b0), .QN());
  DHLx1_ASAP7_75t_R latch (.CLK(1'b1), .D(net), .Q());
endmodule
)";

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

TEST(StaOutput, ReadsEveryLine) {
  StaDelays delays = parse_sta_output(sta_text);
  EXPECT_EQ(delays.loads, 16);
  EXPECT_DOUBLE_EQ(delays.rise_ps, 41.259026);
  EXPECT_DOUBLE_EQ(delays.fall_ps, 41.694942);
}

TEST(StaOutput, GarbledDelayFails) {
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "41.259026", "41.25x")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "41.694942", "nan")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path rise 41.259026", "timed_path rise")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path rise", "timed_path rize")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "loads 16", "loads 1x")); }), "");
}

TEST(StaOutput, MissingLineFails) {
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path rise 41.259026\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path fall 41.694942\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path loads 16\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "timed_path end\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(""); }), "");
}

TEST(StaOutput, ForeignOrRepeatedLineFails) {
  EXPECT_NE(error_of([] { parse_sta_output("Warning: timed_path.v line 5, module BUFx2 not found.\n" + sta_text); }),
            "");
  EXPECT_NE(error_of([] { parse_sta_output(sta_text + "timed_path rise 40\n"); }), "");
  EXPECT_NE(error_of([] { parse_sta_output("timed_path rise 40\n" + sta_text); }), "");
}

TEST(StaOutput, NoLoadOrNoDelayFails) {
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "loads 16", "loads 0")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "41.694942", "0")); }), "");
  EXPECT_NE(error_of([] { parse_sta_output(replace(sta_text, "41.694942", "-41.694942")); }), "");
}

// ngspice output

TEST(SpiceOutput, ReadsDelaysInPicoseconds) {
  SpiceDelays delays = parse_spice_output(spice_text);
  EXPECT_NEAR(delays.cells_rise_ps, 38.4115, 1e-9);
  EXPECT_NEAR(delays.cells_fall_ps, 39.2655, 1e-9);
  EXPECT_NEAR(delays.plain_rise_ps, 41.8945, 1e-9);
  EXPECT_NEAR(delays.plain_fall_ps, 41.7222, 1e-9);
}

TEST(SpiceOutput, FailedMeasureFails) {
  // a failed meas leaves the echo without its value
  std::string failed = replace(spice_text, "timed_path cells fall 3.92655E-11", "timed_path cells fall");
  EXPECT_NE(error_of([&] { parse_spice_output(failed); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(spice_text + "Error: &cells_fall: no such variable.\n"); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "3.84115E-11", "3.84115E-1x")); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "cells rise", "cells rize")); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "3.92655E-11", "3.92655E-11 ps")); }), "");
}

TEST(SpiceOutput, MissingLineFails) {
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "timed_path cells rise 3.84115E-11\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "timed_path cells fall 3.92655E-11\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "timed_path plain fall 4.17222E-11\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_spice_output(replace(spice_text, "timed_path end\n", "")); }), "");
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
  ASSERT_EQ(netlist.instances.size(), 3u);
  EXPECT_EQ(netlist.nets, (std::vector<std::string>{"in", "net"}));
  const PathInstance &flop = netlist.instances[1];
  EXPECT_EQ(flop.cell, "DFFHQNx1_ASAP7_75t_R");
  ASSERT_NE(flop.net_of("QN"), nullptr);
  EXPECT_EQ(*flop.net_of("QN"), "");
  EXPECT_EQ(*flop.net_of("D"), "1'b0");
  EXPECT_EQ(flop.net_of("Q"), nullptr);
}

TEST(PathNetlist, CommittedCaseHasSixteenLoads) {
  PathNetlist netlist = read_path_netlist(read_text("tests/cases/timed_path.v"), "tests/cases/timed_path.v");
  int loads = 0;
  for (const auto &instance : netlist.instances)
    for (const auto &[pin, net] : instance.pins)
      if (net == "net" && instance.name != "driver") ++loads;
  EXPECT_EQ(loads, 16);
}

TEST(PathNetlist, GarbledOrIncompleteFails) {
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, ".D(1'b0),", ".D(1'b0)"), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, "endmodule\n", ""), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, ".Y(net)", ".Y(other)"), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, "latch (", "flop ("), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, ".Q()", ".Q(), .Q()"), "small.v"); }), "");
  EXPECT_NE(error_of([] { read_path_netlist(replace(verilog_text, "module timed_path", "module other"), "small.v"); }),
            "");
  EXPECT_NE(error_of([] { read_path_netlist("", "small.v"); }), "");
}
