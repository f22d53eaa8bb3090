#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <tuple>
#include <vector>

#include "sim_support.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

Step step(const std::string &pin, bool idle = false, const std::string &history = "") {
  Step result;
  result.pin = pin;
  result.idle = idle;
  if (!history.empty()) {
    result.kase = Case::held;
    result.history = history;
  }
  return result;
}

const Record &find(const std::vector<Record> &records, const std::string &pin, Edge edge, Case kase,
                   const std::string &history, State state) {
  auto found = std::find_if(records.begin(), records.end(), [&](const Record &record) {
    return record.pin == pin && record.edge == edge && record.kase == kase && record.history == history &&
           record.state == state;
  });
  if (found == records.end()) throw Error("no record of " + pin + " " + to_string(edge) + " after " + history);
  if (!found->ok) throw Error(describe(*found) + ": " + found->message);
  return *found;
}

}  // namespace

// DHLx1 D rise held after the latch closed on D low, and after a D fall while closed: the n-stack node starts
// high in one and near 0 V in the other, so they differ at 200 ps, and meet once an idle has let it settle
TEST(Histories, LatchDataHeldDiffersShortAndAgreesSettled) {
  Kit kit = asap7_kit();
  auto plan = cell_session(kit, "DHLx1", {{"ss", 0.55, 125, ""}}, run_folder("histories_latch"));
  auto records = run_session(plan);
  double closed = find(records, "D", Edge::rise, Case::held, "closed on D low", State::short_spacing).value_ff;
  double toggled = find(records, "D", Edge::rise, Case::held, "D fall while closed", State::short_spacing).value_ff;
  EXPECT_GT(closed - toggled, 0.05 * closed) << closed << " against " << toggled;

  // the same two histories, each followed by an idle of 10 us
  plan.recipe.settle = {step("CLK"), step("CLK"), step("D", true, "closed on D low"), step("D"),
                        step("CLK"), step("CLK"), step("D"), step("D"), step("D", true, "D fall while closed"),
                        step("D")};
  plan.idle_ps = 1e7;
  plan.first.max_step_ps = plan.retry.max_step_ps = load_recipe("DHLx1").idle_step_ps;
  plan.run_dir = run_folder("histories_latch_settled");
  auto settled = run_session(plan);
  const Record &first = find(settled, "D", Edge::rise, Case::held, "closed on D low", State::settled);
  const Record &second = find(settled, "D", Edge::rise, Case::held, "D fall while closed", State::settled);
  EXPECT_NEAR(first.value_ff, second.value_ff, 0.0025 * second.value_ff);
}

// a switching direction that the recipe declares unreachable, when forced, fails the facing-node check
TEST(Histories, ForcedUnreachableDirectionFails) {
  Kit kit = asap7_kit();
  auto plan = cell_session(kit, "DHLx1", {{"tt", 0.7, 25, ""}}, run_folder("histories_forced"));
  auto forced = std::find_if(plan.recipe.steps.begin(), plan.recipe.steps.end(),
                             [](const Step &step) { return step.history == "transparent on D low"; });
  ASSERT_NE(forced, plan.recipe.steps.end());
  ASSERT_EQ(forced->moves, Edge::fall);
  forced->moves = Edge::rise;
  auto records = run_session(plan);

  auto failed = failures(records);
  ASSERT_FALSE(failed.empty());
  EXPECT_NE(failed.front().find("D rise switching (transparent on D low, short)"), std::string::npos) << failed.front();
  EXPECT_NE(failed.front().find("went down, not up"), std::string::npos) << failed.front();
}

// ICGx1 ENA with SE low moves the NOR output, so measured as held it must fail the facing-node check
TEST(Histories, ClockGateEnableHeldWithScanLowFails) {
  Kit kit = asap7_kit();
  auto plan = cell_session(kit, "ICGx1", {{"tt", 0.7, 25, ""}}, run_folder("histories_gate"));
  auto forced = std::find_if(plan.recipe.steps.begin(), plan.recipe.steps.end(), [](const Step &step) {
    return step.pin == "ENA" && step.kase == Case::switching && step.history == "transparent, SE low";
  });
  ASSERT_NE(forced, plan.recipe.steps.end());
  forced->kase = Case::held;
  forced->moves.reset();
  auto records = run_session(plan);

  auto failed = failures(records);
  auto forced_line = std::find_if(failed.begin(), failed.end(), [](const std::string &line) {
    return line.find("ICGx1 ENA ") == 0 && line.find(" held (transparent, SE low, short)") != std::string::npos;
  });
  ASSERT_NE(forced_line, failed.end());
  EXPECT_NE(forced_line->find("not under 10 %"), std::string::npos) << *forced_line;
}
