#include <gtest/gtest.h>

#include <string>

#include "sim_support.h"

using namespace thrycap;
using namespace thrycap::testing;

// the SS model file does not parse: ngspice keeps the TT circuit and runs the SS point on it, which would give that
// point the values of TT. The point fails on both option sets and the session ends with the words of ngspice, with
// the TT point's records passed.
TEST(CircuitLoad, PointOnAnotherCircuitFailsTheSession) {
  Kit kit = asap7_kit();
  std::string dir = run_folder("circuit_load_ss");
  Point typical = corner_from_name("tt_0p70v_25c");
  Point slow = corner_from_name("ss_0p63v_100c");
  SessionPlan plan = cell_session(kit, "DHLx1", {typical, slow}, dir);
  plan.recipe.settle.clear();
  plan.models["ss"] = dir + "/garbled_ss.pm";
  write_text(plan.models["ss"], "this is not a spice line\n");

  try {
    run_session(plan);
    FAIL() << "the session ended without an error";
  } catch (const CircuitNotLoaded &error) {
    std::string message = error.what();
    EXPECT_NE(message.find(dir + "/session_retry.sp: the circuit of point 'ss 0.63 100' did not load"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("this is not a spice line"), std::string::npos) << message;
    ASSERT_FALSE(error.records.empty());
    for (const auto &record : error.records) {
      if (record.point.process == "tt") {
        EXPECT_TRUE(record.ok) << record.message;
      } else {
        EXPECT_FALSE(record.ok);
        EXPECT_NE(record.message.find("failed twice; first run: its circuit did not load"), std::string::npos)
            << record.message;
      }
    }
  }
}
