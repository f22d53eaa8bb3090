#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>

#include "sampling/sampling.h"
#include "surrogate/study.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

// a smooth quadratic response in the coded variables, different for each case
double response(const Point &point, double scale) {
  Coded x = coded(point);
  return scale * (0.5 + 0.03 * x.supply - 0.01 * x.temperature + 0.04 * x.corner + 0.005 * x.supply * x.supply +
                  0.002 * x.supply * x.temperature);
}

std::vector<Record> records_at(const std::vector<UnitPoint> &units, double offset = 0) {
  std::vector<Record> records;
  for (const auto &unit : units) {
    Point point = point_of(unit);
    for (const char *pin : {"D", "CLK"})
      for (Case kase : {Case::switching, Case::held}) {
        Record record;
        record.cell = "DHLx1";
        record.pin = pin;
        record.kase = kase;
        record.history = "closed on D low";
        record.point = point;
        record.ok = true;
        record.transients = 1;
        double scale = (pin[0] == 'D' ? 1.0 : 0.8) * (kase == Case::switching ? 1.1 : 1.0);
        record.value_ff = response(point, scale) + offset;
        records.push_back(record);
      }
  }
  return records;
}

HeldoutError error_of_size(double predicted, double direct) {
  HeldoutError error;
  error.key = "D rise held";
  error.predicted_ff = predicted;
  error.direct_ff = direct;
  return error;
}

}  // namespace

TEST(CaseSeries, EveryCaseAtEveryPoint) {
  auto series = case_series(records_at(latin_hypercube_points(27, 1)), "lhs");
  ASSERT_EQ(series.size(), 4u);
  for (const auto &one : series) {
    EXPECT_EQ(one.points.size(), 27u);
    EXPECT_EQ(one.values.size(), 27u);
  }
  EXPECT_EQ(series[0].key, "D rise switching (closed on D low, short)");
}

TEST(CaseSeries, FailedMissingRepeatedOrForeignRecordFails) {
  auto records = records_at(latin_hypercube_points(27, 1));
  auto failed = records;
  failed[6].ok = false;
  failed[6].message = "timestep too small";
  EXPECT_NE(error_of([&] { case_series(failed, "lhs"); }).find("timestep too small"), std::string::npos);

  auto missing = records;
  missing.erase(missing.begin() + 9);
  EXPECT_NE(error_of([&] { case_series(missing, "lhs"); }).find("is missing at"), std::string::npos);

  auto repeated = records;
  repeated.push_back(records[3]);
  EXPECT_NE(error_of([&] { case_series(repeated, "lhs"); }).find("is given twice"), std::string::npos);

  auto foreign = records;
  foreign[2].cell = "DFFHQNx1";
  EXPECT_NE(error_of([&] { case_series(foreign, "lhs"); }), "");
  EXPECT_NE(error_of([] { case_series({}, "lhs"); }), "");
}

TEST(EvaluatePlan, QuadraticResponsePredictedAtTheHeldOutPoints) {
  auto training = records_at(latin_hypercube_points(27, 20261219));
  auto heldout = records_at(random_points(20, 7031));
  PlanResult quadratic = evaluate_plan(Plan::lhs, Model::quadratic, training, heldout, "lhs");
  EXPECT_EQ(quadratic.fits.size(), 4u);
  EXPECT_EQ(quadratic.errors.size(), 80u);
  EXPECT_LT(worst_error(quadratic.errors).ratio(), 1e-6);

  // the linear model misses the small curvature, so its worst ratio is above zero and within the limit
  PlanResult linear = evaluate_plan(Plan::lhs, Model::linear, training, heldout, "lhs");
  double worst = worst_error(linear.errors).ratio();
  EXPECT_GT(worst, 1e-4);
  EXPECT_LT(worst, 1.0);
}

TEST(EvaluatePlan, ShiftedHeldOutRunsShowTheirShift) {
  // every direct value 0.04 fF above the response: an error of 0.04 fF on about 0.5 fF, ratio 0.04 / 0.025 or more
  auto training = records_at(latin_hypercube_points(27, 20261219));
  auto heldout = records_at(random_points(20, 7031), 0.04);
  PlanResult result = evaluate_plan(Plan::lhs, Model::quadratic, training, heldout, "lhs");
  const HeldoutError &worst = worst_error(result.errors);
  EXPECT_NEAR(worst.direct_ff - worst.predicted_ff, 0.04, 1e-9);
  EXPECT_NEAR(worst.ratio(), 0.04 / std::max(0.05 * worst.direct_ff, 0.02), 1e-9);
  EXPECT_GT(worst.ratio(), 1);
}

TEST(EvaluatePlan, HeldOutCaseNotTrainedFails) {
  auto training = records_at(latin_hypercube_points(27, 3));
  auto heldout = records_at(random_points(20, 4));
  for (auto &record : heldout)
    if (record.pin == "CLK") record.history = "closed on D high";
  EXPECT_NE(error_of([&] { evaluate_plan(Plan::lhs, Model::quadratic, training, heldout, "lhs"); }), "");
}

TEST(WorstError, LargerRatioInEitherOrder) {
  HeldoutError small = error_of_size(0.51, 0.5);  // 0.01 fF against the 0.025 fF of 5 %
  HeldoutError large = error_of_size(0.53, 0.5);  // 0.03 fF
  EXPECT_NEAR(worst_error({small, large}).ratio(), 1.2, 1e-9);
  EXPECT_NEAR(worst_error({large, small}).ratio(), 1.2, 1e-9);
  EXPECT_NEAR(large.error_pct(), 6, 1e-9);
  EXPECT_NE(error_of([] { worst_error({}); }), "");
}
