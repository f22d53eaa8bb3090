#include <gtest/gtest.h>

#include "sim_support.h"

#include "bench/net_load.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

const std::string sample = "liberty/thrycap_tt_0p70v_25c.lib";
// a predicted corner, whose only cell is DFFHQNx1, on a net of six of its pins
const std::string predicted = "liberty/thrycap_tt_0p80v_25c.lib";
const std::string predicted_net = "tests/cases/net_load_predicted.v";

// a sample with one attribute line of one pin replaced
std::string with_line(const std::string &cell, const std::string &pin, const std::string &from, const std::string &to,
                      const std::string &library = sample) {
  std::string text = read_text(library);
  size_t at = text.find(from, text.find("pin (" + pin + ")", text.find("cell (" + cell + ")")));
  if (at == std::string::npos) throw Error(library + " lacks " + from + " in " + cell + " " + pin);
  return text.replace(at, from.size(), to);
}

}  // namespace

// the fourteen loads of the net, as OpenSTA reads the committed sample, against its own figures
TEST(NetLoad, SampleAgreesPinByPin) {
  auto result = run_net_load(asap7_kit(), sample, run_folder("net_load"));
  EXPECT_EQ(result.reported.loads.size(), 14u);
  EXPECT_LE(result.worst_pct, net_load_limit_pct) << result.worst;
  EXPECT_NEAR(result.reported.upper, result.expected.upper, 1e-5);
}

// a capacitance 0.2 % above the ranges that OpenSTA reads misses on that pin
TEST(NetLoad, PinChangedByTwoPerMilleFails) {
  std::string dir = run_folder("net_load_changed");
  write_text(dir + "/changed.lib",
             with_line("DHLx1_ASAP7_75t_R", "D", "capacitance : 0.518779;", "capacitance : 0.519817;"));
  auto result = run_net_load(asap7_kit(), dir + "/changed.lib", dir);
  EXPECT_GT(result.worst_pct, net_load_limit_pct);
  EXPECT_NE(result.worst.find("latch_d/D upper"), std::string::npos) << result.worst;
}

// a library that OpenSTA warns about fails the check
TEST(NetLoad, LibraryWithAWarningFails) {
  std::string dir = run_folder("net_load_warned");
  write_text(dir + "/warned.lib", with_line("DHLx1_ASAP7_75t_R", "D", "direction : input;",
                                            "direction : sideways;"));
  std::string message;
  try {
    run_net_load(asap7_kit(), dir + "/warned.lib", dir);
  } catch (const Error &error) {
    message = error.what();
  }
  EXPECT_NE(message.find("unknown port direction"), std::string::npos) << message;
}

// the predicted corner's net, and the same net with DFFHQNx1 CLK's capacitance 0.2 % above its ranges
TEST(NetLoad, PredictedSampleAgreesPinByPin) {
  auto result = run_net_load(asap7_kit(), predicted, run_folder("net_load_predicted"), predicted_net);
  EXPECT_EQ(result.reported.loads.size(), 10u);
  EXPECT_LE(result.worst_pct, net_load_limit_pct) << result.worst;
  EXPECT_NEAR(result.reported.upper, result.expected.upper, 1e-5);
}

TEST(NetLoad, PredictedPinChangedByTwoPerMilleFails) {
  std::string text = read_text(predicted);
  size_t pin = text.find("pin (CLK)");
  size_t at = text.find("capacitance : ", pin);
  ASSERT_NE(pin, std::string::npos);
  ASSERT_NE(at, std::string::npos);
  size_t end = text.find(';', at);
  double value = parse_number(text.substr(at + 14, end - at - 14), "CLK capacitance");
  std::string dir = run_folder("net_load_predicted_changed");
  write_text(dir + "/changed.lib", text.replace(at + 14, end - at - 14, format_number(value * 1.002, 6)));
  auto result = run_net_load(asap7_kit(), dir + "/changed.lib", dir, predicted_net);
  EXPECT_GT(result.worst_pct, net_load_limit_pct);
  EXPECT_NE(result.worst.find("flop_clk"), std::string::npos) << result.worst;
}
