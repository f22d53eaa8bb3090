#include <gtest/gtest.h>

#include <cstdlib>
#include <regex>
#include <sstream>

#include "sim_support.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

std::map<std::string, double> hand_testbench(const Kit &kit, const std::string &netlist) {
  std::string dir = run_folder("miller_testbench");
  std::string deck = fill(read_text("tests/cases/dhlx1_miller.sp"), {{"MODEL", kit.model("tt")}, {"NETLIST", netlist}});
  write_text(dir + "/dhlx1_miller.sp", deck);
  write_text(dir + "/.spiceinit", "set num_threads=1\nosdi " + kit.osdi + "\n");
  std::string command = "cd '" + dir + "' && ngspice -b dhlx1_miller.sp > dhlx1_miller.out 2>&1";
  if (std::system(command.c_str()) != 0) throw Error("the Miller testbench did not run; see " + dir);

  std::map<std::string, double> values;
  static const std::regex line(R"(^(miller_rise|miller_fall|open_move|shut_move) = (\S+))");
  std::istringstream in(read_text(dir + "/dhlx1_miller.out"));
  std::string text;
  std::smatch match;
  while (std::getline(in, text))
    if (std::regex_search(text, match, line)) values[match[1]] = parse_number(match[2], match[1]);
  if (values.size() != 4) throw Error("the Miller testbench printed " + std::to_string(values.size()) + " of 4 values");
  return values;
}

}  // namespace

// the Miller part that the report gives for DHLx1 D against a second simulation
TEST(MillerPart, DHLx1DataAgainstHandWrittenTestbench) {
  Kit kit = asap7_kit();
  auto plan = cell_session(kit, "DHLx1", {corner_from_name("tt_0p70v_25c")}, run_folder("miller_session"));
  auto cases = by_case(run_session(plan));
  auto reference = hand_testbench(kit, plan.netlist);

  ASSERT_GT(reference.at("open_move"), 0.9);
  ASSERT_LT(reference.at("shut_move"), 0.1);
  // the histories that the testbench sets up: D toggles while the latch is open, then rises after it closed
  // on D low and falls after a rise while closed
  for (Edge edge : {Edge::rise, Edge::fall}) {
    std::string label_text = "tt_0.7_25";
    bool rise = edge == Edge::rise;
    const Record &switching = cases.at({label_text, "D", edge, Case::switching,
                                        rise ? "transparent on D low" : "transparent on D high", State::short_spacing});
    const Record &held = cases.at({label_text, "D", edge, Case::held,
                                   rise ? "closed on D low" : "D rise while closed", State::short_spacing});
    ASSERT_TRUE(switching.ok) << "Miller part of DHLx1 D: " << describe(switching) << ": " << switching.message;
    ASSERT_TRUE(held.ok) << "Miller part of DHLx1 D: " << describe(held) << ": " << held.message;
    double reported = switching.value_ff - held.value_ff;
    double expected = reference.at(edge == Edge::rise ? "miller_rise" : "miller_fall");
    EXPECT_NEAR(reported, expected, 0.02) << "Miller part of DHLx1 D " << to_string(edge);
  }
}
