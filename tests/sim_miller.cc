#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

#include "sim_support.h"
#include "test_support.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

constexpr double miller_tolerance_ff = 0.02;

bool miller_parts_agree(double session_ff, double testbench_ff) {
  return std::abs(session_ff - testbench_ff) <= miller_tolerance_ff;
}

// the named values of a testbench's output, each printed once
std::map<std::string, double> printed_values(const std::string &text, const std::vector<std::string> &names,
                                             const std::string &source) {
  std::map<std::string, double> values;
  static const std::regex line(R"(^(\w+) = (.*)$)");
  std::istringstream in(text);
  std::string row;
  std::smatch match;
  while (std::getline(in, row)) {
    if (!std::regex_search(row, match, line)) continue;
    std::string name = match[1];
    if (std::find(names.begin(), names.end(), name) == names.end()) continue;
    if (values.count(name)) throw Error(source + " printed " + name + " twice");
    values[name] = parse_number(match[2], source + ": " + name);
  }
  for (const auto &name : names)
    if (!values.count(name)) throw Error(source + " did not print " + name);
  return values;
}

// runs tests/cases/DECK.sp in a folder of its own
std::map<std::string, double> hand_testbench(const Kit &kit, const std::string &deck_name,
                                             const std::map<std::string, std::string> &fields,
                                             const std::vector<std::string> &names) {
  std::string dir = run_folder(deck_name);
  write_text(dir + "/" + deck_name + ".sp", fill(read_text("tests/cases/" + deck_name + ".sp"), fields));
  write_text(dir + "/.spiceinit", "set num_threads=1\nosdi " + kit.osdi + "\n");
  std::string command = "cd '" + dir + "' && ngspice -b " + deck_name + ".sp > " + deck_name + ".out 2>&1";
  if (std::system(command.c_str()) != 0) throw Error("the Miller testbench " + deck_name + " did not run; see " + dir);
  return printed_values(read_text(dir + "/" + deck_name + ".out"), names, dir + "/" + deck_name + ".out");
}

// the largest case of a pin and edge over its histories; a failed record is never passed over
const Record &largest_case(const std::vector<Record> &records, const std::string &pin, Edge edge, Case kase) {
  const Record *most = nullptr;
  for (const auto &record : records) {
    if (record.pin != pin || record.edge != edge || record.kase != kase) continue;
    if (!record.ok) throw Error(describe(record) + ": " + record.message);
    if (!most || record.value_ff > most->value_ff) most = &record;
  }
  if (!most) throw Error("no " + pin + " " + to_string(edge) + " " + to_string(kase) + " case");
  return *most;
}

Record made(const std::string &history, Case kase, double value_ff, bool ok = true) {
  Record record;
  record.cell = "SDFHx1";
  record.pin = "SE";
  record.edge = Edge::rise;
  record.kase = kase;
  record.history = history;
  record.ok = ok;
  record.value_ff = value_ff;
  record.message = ok ? "" : "timestep too small";
  return record;
}

}  // namespace

// the Miller part that the report gives for DHLx1 D against a second simulation
TEST(MillerPart, DHLx1DataAgainstHandWrittenTestbench) {
  Kit kit = asap7_kit();
  auto plan = cell_session(kit, "DHLx1", {corner_from_name("tt_0p70v_25c")}, run_folder("miller_session"));
  auto cases = by_case(run_session(plan));
  auto reference = hand_testbench(kit, "dhlx1_miller", {{"MODEL", kit.model("tt")}, {"NETLIST", plan.netlist}},
                                  {"miller_rise", "miller_fall", "open_move", "shut_move"});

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

// SDFHx1 SE rise, whose switching and held cases lie furthest apart of SE and SI at TT. The testbench sets up
// the largest case of each, so the difference is the Miller part that the library writes.
TEST(MillerPart, SDFHx1ScanEnableAgainstHandWrittenTestbench) {
  Kit kit = asap7_kit();
  auto plan = cell_session(kit, "SDFHx1", {corner_from_name("tt_0p70v_25c")}, run_folder("miller_session_sdfhx1"));
  auto records = run_session(plan);
  auto reference = hand_testbench(kit, "sdfhx1_miller",
                                  {{"MODEL", kit.model("tt")},
                                   {"NETLIST", plan.netlist},
                                   {"SLEW_LOWER_RISE", format_number(plan.thresholds.slew_lower_rise)},
                                   {"SLEW_UPPER_RISE", format_number(plan.thresholds.slew_upper_rise)}},
                                  {"held", "switching", "miller_rise", "held_move", "switching_fall"});

  ASSERT_GT(reference.at("switching_fall"), 0.9);
  ASSERT_LT(reference.at("held_move"), 0.1);
  const Record &switching = largest_case(records, "SE", Edge::rise, Case::switching);
  const Record &held = largest_case(records, "SE", Edge::rise, Case::held);
  ASSERT_EQ(switching.history, "transparent, D low and SI high");
  ASSERT_EQ(held.history, "SI pulse while D low selected");

  double session = switching.value_ff - held.value_ff;
  RecordProperty("session_ff", format_number(switching.value_ff) + " less " + format_number(held.value_ff));
  RecordProperty("testbench_ff", format_number(reference.at("switching")) + " less " +
                                     format_number(reference.at("held")));
  EXPECT_TRUE(miller_parts_agree(session, reference.at("miller_rise")))
      << "Miller part of SDFHx1 SE rise: session " << switching.value_ff << " less " << held.value_ff << " is "
      << session << " fF, testbench " << reference.at("switching") << " less " << reference.at("held") << " is "
      << reference.at("miller_rise") << " fF";
}

// the checks of the testbench comparison
TEST(MillerTestbench, ToleranceJustWithinAndPast) {
  EXPECT_TRUE(miller_parts_agree(0.0500, 0.0699));
  EXPECT_TRUE(miller_parts_agree(0.0699, 0.0500));
  EXPECT_FALSE(miller_parts_agree(0.0500, 0.0701));
  EXPECT_FALSE(miller_parts_agree(0.0701, 0.0500));
  EXPECT_FALSE(miller_parts_agree(0.05, std::nan("")));
}

TEST(MillerTestbench, LargestCaseInEitherOrder) {
  std::vector<Record> records = {made("first", Case::held, 0.90), made("second", Case::held, 0.92),
                                 made("switching", Case::switching, 0.97)};
  EXPECT_EQ(largest_case(records, "SE", Edge::rise, Case::held).history, "second");
  std::swap(records[0], records[1]);
  EXPECT_EQ(largest_case(records, "SE", Edge::rise, Case::held).history, "second");
  EXPECT_EQ(largest_case(records, "SE", Edge::rise, Case::switching).history, "switching");
}

TEST(MillerTestbench, FailedOrMissingCaseFails) {
  std::vector<Record> records = {made("first", Case::held, 0.90), made("second", Case::held, 0, false)};
  std::string message = error_of([&] { largest_case(records, "SE", Edge::rise, Case::held); });
  EXPECT_NE(message.find("timestep too small"), std::string::npos) << message;
  message = error_of([&] { largest_case(records, "SE", Edge::rise, Case::switching); });
  EXPECT_NE(message.find("no SE rise switching case"), std::string::npos) << message;
}

TEST(MillerTestbench, MissingOrGarbledValueFails) {
  std::vector<std::string> names = {"held", "switching"};
  auto values = printed_values("held = 9.2e-01\nnode_held_before=  7e-01\nswitching = 9.7e-01\n", names, "run.out");
  EXPECT_DOUBLE_EQ(values.at("switching"), 0.97);

  std::string message = error_of([&] { printed_values("held = 9.2e-01\n", names, "run.out"); });
  EXPECT_NE(message.find("run.out did not print switching"), std::string::npos) << message;
  message = error_of([&] { printed_values("held = 9.2e-01\nswitching = nan\n", names, "run.out"); });
  EXPECT_NE(message.find("run.out: switching: 'nan' is not a number"), std::string::npos) << message;
  message = error_of([&] { printed_values("held = 9.2e-01\nheld = 9.3e-01\nswitching = 1\n", names, "run.out"); });
  EXPECT_NE(message.find("run.out printed held twice"), std::string::npos) << message;
}
