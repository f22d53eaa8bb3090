#include <gtest/gtest.h>

#include "test_support.h"

#include "bench/net_load.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

const std::string report =
    "Net n\n"
    " Pin capacitance: 1.300758-1.538887\n"
    " Wire capacitance: 0.000000\n"
    " Total capacitance: 1.300758-1.538887\n"
    " Number of drivers: 1\n"
    " Number of loads: 3\n"
    " Number of pins: 4\n"
    "\n"
    "Driver pins\n"
    " driver/Y output (BUFx2_ASAP7_75t_R)\n"
    "\n"
    "Load pins\n"
    " flop_d/D input (DFFHQNx1_ASAP7_75t_R) 0.438139-0.551914\n"
    " latch_d/D input (DHLx1_ASAP7_75t_R) 0.427230-0.524916\n"
    " low_clk/CLK input (DLLx1_ASAP7_75t_R) 0.435389-0.462057\n"
    "net_load end\n";

std::string replace(std::string text, const std::string &from, const std::string &to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("test text lacks " + from);
  return text.replace(at, from.size(), to);
}

}  // namespace

TEST(ReportNet, ReadsTheNetAndEachLoad) {
  ReportedNet net = parse_report_net(report);
  EXPECT_DOUBLE_EQ(net.lower, 1.300758);
  EXPECT_DOUBLE_EQ(net.upper, 1.538887);
  ASSERT_EQ(net.loads.size(), 3u);
  EXPECT_EQ(net.loads[1].pin, "latch_d/D");
  EXPECT_EQ(net.loads[1].cell, "DHLx1_ASAP7_75t_R");
  EXPECT_DOUBLE_EQ(net.loads[2].lower, 0.435389);
}

TEST(ReportNet, GarbledOrMissingOrWarnedFails) {
  EXPECT_NE(error_of([] { parse_report_net(replace(report, "1.300758-1.538887\n Wire", "1.30x-1.538887\n Wire")); }),
            "");
  EXPECT_NE(error_of([] { parse_report_net(replace(report, " Pin capacitance: 1.300758-1.538887\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_report_net(replace(report, "net_load end\n", "")); }), "");
  EXPECT_NE(error_of([] { parse_report_net(replace(report, "0.427230-0.524916", "0.427230")); }), "");
  EXPECT_NE(error_of([] { parse_report_net(replace(report, "0.427230-0.524916", "0.524916-0.427230")); }), "");
  EXPECT_NE(error_of([] { parse_report_net("Warning: net_load.lib line 12, unknown attribute.\n" + report); }), "");
  EXPECT_NE(error_of([] { parse_report_net(""); }), "");
  EXPECT_NE(error_of([] { parse_report_net(report + "Net m\n"); }), "");
}

TEST(NetLoadCompare, JustPastTheLimitOnBothSides) {
  // the committed sample's DHLx1 D: capacitance 0.518779, lowest range value 0.42723
  ReportedNet net;
  net.loads.push_back({"latch_d/D", "DHLx1_ASAP7_75t_R", 0.42723, 0.518779 * 1.00099});
  net.lower = 0.42723;
  net.upper = 0.518779 * 1.00099;
  EXPECT_LE(compare_net_load(net, "liberty/thrycap_tt_0p70v_25c.lib").worst_pct, net_load_limit_pct);
  net.loads[0].upper = net.upper = 0.518779 * 1.00101;
  auto above = compare_net_load(net, "liberty/thrycap_tt_0p70v_25c.lib");
  EXPECT_GT(above.worst_pct, net_load_limit_pct);
  net.loads[0].upper = net.upper = 0.518779 * 0.99899;
  EXPECT_GT(compare_net_load(net, "liberty/thrycap_tt_0p70v_25c.lib").worst_pct, net_load_limit_pct);
  net.loads[0].upper = net.upper = 0.518779;
  net.loads[0].lower = net.lower = 0.42723 * 0.99899;
  auto low = compare_net_load(net, "liberty/thrycap_tt_0p70v_25c.lib");
  EXPECT_GT(low.worst_pct, net_load_limit_pct);
  EXPECT_NE(low.worst.find("lower"), std::string::npos) << low.worst;
}

TEST(NetLoadCompare, WorstFigureInEitherOrder) {
  ReportedNet net;
  net.loads.push_back({"latch_d/D", "DHLx1_ASAP7_75t_R", 0.42723, 0.518779 * 1.002});
  net.loads.push_back({"flop_d/D", "DFFHQNx1_ASAP7_75t_R", 0.438139, 0.545568 * 1.001});
  net.lower = 0.42723 + 0.438139;
  net.upper = net.loads[0].upper + net.loads[1].upper;
  auto first = compare_net_load(net, "liberty/thrycap_tt_0p70v_25c.lib");
  std::swap(net.loads[0], net.loads[1]);
  auto second = compare_net_load(net, "liberty/thrycap_tt_0p70v_25c.lib");
  EXPECT_NE(first.worst.find("latch_d/D upper"), std::string::npos) << first.worst;
  EXPECT_NE(second.worst.find("latch_d/D upper"), std::string::npos) << second.worst;
  EXPECT_NEAR(first.worst_pct, 0.2, 1e-6);
}

TEST(NetLoadCompare, PinTheLibraryLacksFails) {
  ReportedNet net;
  net.loads.push_back({"gate/CLK", "ICGx1_ASAP7_75t_R", 1.4, 2.2});
  EXPECT_NE(error_of([&] { compare_net_load(net, "liberty/thrycap_tt_0p70v_25c.lib"); }), "");
}

// the predicted sample's DFFHQNx1 D is least on the rise (0.462642, fall 0.463575) and CLK on the fall (0.452542,
// rise 0.473573): OpenSTA's net lower is the fall sum 0.463575 + 0.452542 = 0.916117, not the sum of the loads'
// least values 0.915184; the upper is the rise sum 0.578916 + 0.481543 = 1.060459. Both orders of the loads.
TEST(NetLoadCompare, NetFiguresAreSumsOfOneEdge) {
  ReportedNet net;
  net.loads.push_back({"flop_d1/D", "DFFHQNx1_ASAP7_75t_R", 0.462642, 0.578916});
  net.loads.push_back({"flop_clk1/CLK", "DFFHQNx1_ASAP7_75t_R", 0.452542, 0.481543});
  net.lower = 0.916117;
  net.upper = 1.060459;
  for (int order = 0; order < 2; ++order) {
    auto result = compare_net_load(net, "liberty/thrycap_tt_0p80v_25c.lib");
    EXPECT_NEAR(result.expected.lower, 0.916117, 1e-9);
    EXPECT_NEAR(result.expected.upper, 1.060459, 1e-9);
    EXPECT_LE(result.worst_pct, 1e-6) << result.worst;
    std::swap(net.loads[0], net.loads[1]);
  }
  // the sum of the loads' least values is 0.10 % below and misses
  net.lower = 0.915184;
  auto summed = compare_net_load(net, "liberty/thrycap_tt_0p80v_25c.lib");
  EXPECT_GT(summed.worst_pct, net_load_limit_pct);
  EXPECT_NE(summed.worst.find("net lower"), std::string::npos) << summed.worst;
}
