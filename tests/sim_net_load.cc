#include <gtest/gtest.h>

#include "sim_support.h"

#include "check/net_load.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

const std::string sample = "liberty/thrycap_tt_0p70v_25c.lib";

// the sample with one attribute line of one pin replaced
std::string with_line(const std::string &cell, const std::string &pin, const std::string &from, const std::string &to) {
  std::string text = read_text(sample);
  size_t at = text.find(from, text.find("pin (" + pin + ")", text.find("cell (" + cell + ")")));
  if (at == std::string::npos) throw Error(sample + " lacks " + from + " in " + cell + " " + pin);
  return text.replace(at, from.size(), to);
}

}  // namespace

// the six loads of the net, as OpenSTA reads the committed sample, against its own figures
TEST(NetLoad, SampleAgreesPinByPin) {
  auto result = run_net_load(asap7_kit(), sample, run_folder("net_load"));
  EXPECT_EQ(result.reported.loads.size(), 6u);
  EXPECT_LE(result.worst_pct, net_load_limit_pct) << result.worst;
  EXPECT_NEAR(result.reported.upper, result.expected.upper, 1e-5);
}

// a capacitance 0.2 % above the ranges that OpenSTA reads misses on that pin
TEST(NetLoad, PinChangedByTwoPerMilleFails) {
  std::string dir = run_folder("net_load_changed");
  write_text(dir + "/changed.lib",
             with_line("DHLx1_ASAP7_75t_R", "D", "capacitance : 0.524916;", "capacitance : 0.525966;"));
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
