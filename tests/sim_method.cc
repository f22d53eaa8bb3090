#include <gtest/gtest.h>

#include <cmath>

#include "sim_support.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

const Point typical{"tt", 0.7, 25, ""};

}  // namespace

// hand calculation: A sees 1 fF while the far node is held and 2 fF while it moves against A
TEST(Method, LinearAndMillerCapacitorAgainstHandCalculation) {
  Kit kit = asap7_kit();
  auto plan = plan_for(kit, "tests/cases/method/MILLERCAP.toml", "tests/cases/method/millercap.sp", {typical},
                       run_folder("method_miller"));
  auto records = run_session(plan);
  ASSERT_EQ(records.size(), 8u);

  for (const auto &record : records) {
    ASSERT_TRUE(record.ok) << describe(record) << ": " << record.message;
    double expected = record.pin == "SEL" ? 0.5 : record.kase == Case::switching ? 2.0 : 1.0;
    EXPECT_NEAR(record.value_ff, expected, 0.005 * expected) << describe(record);
  }
}

// the session's settings against a reference with a 0.25 ps ramp step and reltol 1e-6
TEST(Method, GateAgainstFineStepReference) {
  Kit kit = asap7_kit();
  std::string dir = run_folder("method_gate");
  std::string netlist = kit_netlist(kit, "NAND2xp33_ASAP7_75t_R", dir);
  auto plan = plan_for(kit, "tests/cases/method/NAND2xp33.toml", netlist, {typical}, dir);
  auto records = run_session(plan);

  plan.run_dir = run_folder("method_gate_fine");
  plan.first = {"fine", "trap", 1e-6, 1e-20, 200, 1};
  auto reference = by_case(run_session(plan));

  ASSERT_EQ(records.size(), 8u);
  for (const auto &record : records) {
    ASSERT_TRUE(record.ok) << describe(record) << ": " << record.message;
    const Record &fine = reference.at(key_of(record));
    ASSERT_TRUE(fine.ok) << fine.message;
    EXPECT_NEAR(record.value_ff, fine.value_ff, 0.005 * fine.value_ff) << describe(record);
  }
}
