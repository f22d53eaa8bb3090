#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <vector>

#include "deck/walk.h"
#include "session/sweep.h"
#include "test_support.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

Record record_of(const std::string &pin, Edge edge, Case kase, double value_ff, const std::string &history = "") {
  Record record;
  record.cell = "DHLx1";
  record.pin = pin;
  record.edge = edge;
  record.kase = kase;
  record.history = history;
  record.point = Point{"tt", 0.7, 25, "tt_0p70v_25c"};
  record.ok = true;
  record.value_ff = value_ff;
  record.transients = 1;
  record.thresholds = thrycap::testing::header_thresholds();
  return record;
}

// D rise written from 0.5 to 0.6 fF, CLK rise from 0.2 to 0.3 fF
std::vector<Record> written() {
  return {record_of("D", Edge::rise, Case::switching, 0.6), record_of("D", Edge::rise, Case::held, 0.5),
          record_of("CLK", Edge::rise, Case::switching, 0.3), record_of("CLK", Edge::rise, Case::held, 0.2)};
}

Record swept(const std::string &pin, double value_ff) { return record_of(pin, Edge::rise, Case::swept, value_ff, "w"); }

}  // namespace

// 5 % of the swept value: 0.474 lies 0.026 below 0.5 where 0.0237 is allowed, 0.477 lies 0.023 below where 0.02385 is
TEST(SweepMisses, JustPastFivePercentBelowTheRange) {
  auto misses = sweep_misses(written(), {swept("D", 0.474), swept("D", 0.477)});
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NEAR(misses[0].swept.value_ff, 0.474, 1e-12);
  EXPECT_NEAR(misses[0].ratio, 0.026 / 0.0237, 1e-9);
  EXPECT_DOUBLE_EQ(misses[0].low, 0.5);
  EXPECT_DOUBLE_EQ(misses[0].high, 0.6);
}

TEST(SweepMisses, JustPastFivePercentAboveTheRange) {
  auto misses = sweep_misses(written(), {swept("D", 0.632), swept("D", 0.6301)});
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NEAR(misses[0].ratio, 0.032 / 0.0316, 1e-9);
}

// 0.02 fF where 5 % is less: 0.1795 lies 0.0205 below 0.2, 0.1805 lies 0.0195 below
TEST(SweepMisses, JustPastTheFloor) {
  auto misses = sweep_misses(written(), {swept("CLK", 0.1805), swept("CLK", 0.1795)});
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NEAR(misses[0].ratio, 1.025, 1e-9);
}

TEST(SweepMisses, InsideTheRangeIsNoMiss) {
  EXPECT_TRUE(sweep_misses(written(), {swept("D", 0.5), swept("D", 0.55), swept("D", 0.6)}).empty());
}

TEST(SweepMisses, WorstFirstInBothOrders) {
  std::vector<Record> values = {swept("D", 0.40), swept("D", 0.70)};
  for (int order = 0; order < 2; ++order) {
    auto misses = sweep_misses(written(), values);
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_NEAR(misses[0].swept.value_ff, 0.40, 1e-12);  // 0.1 / 0.02 = 5 against 0.1 / 0.035 = 2.86
    EXPECT_GT(misses[0].ratio, misses[1].ratio);
    std::reverse(values.begin(), values.end());
  }
}

TEST(SweepMisses, FailedOrUnwrittenFails) {
  Record broken = swept("D", 0.5);
  broken.ok = false;
  broken.message = "failed twice";
  EXPECT_NE(error_of([&] { sweep_misses(written(), {broken}); }).find("failed twice"), std::string::npos);
  EXPECT_NE(error_of([&] { sweep_misses(written(), {record_of("D", Edge::fall, Case::swept, 0.5, "w")}); })
                .find("no written range of D fall"),
            std::string::npos);
}

TEST(SweepPlan, WalkInPlaceOfTheSteps) {
  SessionPlan plan;
  plan.recipe = read_recipe("cells/DHLx1.toml");
  SessionPlan sweep = sweep_plan(plan);
  EXPECT_TRUE(sweep.recipe.settle.empty());
  ASSERT_EQ(sweep.recipe.steps.size(), 67u);
  for (size_t k = 0; k < 3; ++k) EXPECT_FALSE(sweep.recipe.steps[k].kase);
  for (size_t k = 3; k < 67; ++k) {
    EXPECT_EQ(sweep.recipe.steps[k].kase, Case::swept);
    EXPECT_FALSE(sweep.recipe.steps[k].history.empty());
  }
}

TEST(SweptRecords, EveryWindowOnce) {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  Walk walk = history_walk(recipe.inputs, sweep_depth);
  std::vector<Record> records;
  for (size_t k = 0; k < walk.windows.size(); ++k)
    records.push_back(record_of(walk.windows[k].measured, Edge::rise, Case::swept, 0.5,
                                walk.windows[k].describe(recipe.inputs)));
  auto source = "build/sweep/DHLx1/records.json";
  auto thresholds = thrycap::testing::header_thresholds();
  EXPECT_EQ(swept_records(recipe, records, "tt_0p70v_25c", thresholds, source).size(), 64u);

  auto missing = records;
  missing.erase(missing.begin() + 5);
  std::string message = error_of([&] { swept_records(recipe, missing, "tt_0p70v_25c", thresholds, source); });
  EXPECT_NE(message.find("has 0 swept records after '" + records[5].history + "'"), std::string::npos) << message;

  auto repeated = records;
  repeated.push_back(records[7]);
  EXPECT_NE(error_of([&] { swept_records(recipe, repeated, "tt_0p70v_25c", thresholds, source); }), "");

  message = error_of([&] { swept_records(recipe, records, "ss_0p63v_100c", thresholds, source); });
  EXPECT_NE(message.find("at ss_0p63v_100c has 0 swept records"), std::string::npos) << message;

  auto other = thresholds;
  other.slew_lower_rise = 30;
  EXPECT_NE(error_of([&] { swept_records(recipe, records, "tt_0p70v_25c", other, source); }), "");
}
