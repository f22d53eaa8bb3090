#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <sstream>

#include "kit.h"
#include "sampling/sampling.h"
#include "surrogate/study.h"

using namespace thrycap;
using thrycap::testing::error_of;
using thrycap::testing::quadratic_response;

namespace {

std::vector<Record> records_at(const std::vector<UnitPoint> &units, double offset = 0) {
  std::vector<Record> records;
  for (const auto &unit : units) {
    Point point = sampled_point(unit);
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
        record.value_ff = quadratic_response(point, scale) + offset;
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
  SamplingResult quadratic = evaluate_sampling(Sampling::lhs, Model::quadratic, training, heldout, "lhs");
  EXPECT_EQ(quadratic.fits.size(), 4u);
  EXPECT_EQ(quadratic.errors.size(), 80u);
  EXPECT_LT(worst_error(quadratic.errors).ratio(), 1e-6);

  // the linear model misses the small curvature, so its worst ratio is above zero and within the limit
  SamplingResult linear = evaluate_sampling(Sampling::lhs, Model::linear, training, heldout, "lhs");
  double worst = worst_error(linear.errors).ratio();
  EXPECT_GT(worst, 1e-4);
  EXPECT_LT(worst, 1.0);
}

TEST(EvaluatePlan, ShiftedHeldOutRunsShowTheirShift) {
  // every direct value 0.04 fF above the response: an error of 0.04 fF on about 0.5 fF, ratio 0.04 / 0.025 or more
  auto training = records_at(latin_hypercube_points(27, 20261219));
  auto heldout = records_at(random_points(20, 7031), 0.04);
  SamplingResult result = evaluate_sampling(Sampling::lhs, Model::quadratic, training, heldout, "lhs");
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
  EXPECT_NE(error_of([&] { evaluate_sampling(Sampling::lhs, Model::quadratic, training, heldout, "lhs"); }), "");
}

TEST(WorstError, LargerRatioInEitherOrder) {
  HeldoutError small = error_of_size(0.51, 0.5);  // 0.01 fF against the 0.025 fF of 5 %
  HeldoutError large = error_of_size(0.53, 0.5);  // 0.03 fF
  EXPECT_NEAR(worst_error({small, large}).ratio(), 1.2, 1e-9);
  EXPECT_NEAR(worst_error({large, small}).ratio(), 1.2, 1e-9);
  EXPECT_NEAR(large.error_pct(), 6, 1e-9);
  EXPECT_NE(error_of([] { worst_error({}); }), "");
}

namespace {

// one cell's training at the Latin hypercube points and its held-out runs at tt 0.7 V 42.5 C, where every coded
// variable is 0 and the response is 0.5 fF times the case's scale; D switching (scale 1.1) is shifted there
CellModels models_of(const std::string &cell, double shift_ff, int retries = 0) {
  CellModels models{cell, records_at(latin_hypercube_points(27, 20261219)), records_at({{0.5, 0.5, 0.5}})};
  for (auto *set : {&models.training, &models.heldout})
    for (auto &record : *set) record.cell = cell;
  for (auto &record : models.heldout)
    if (record.pin == "D" && record.kase == Case::switching) record.value_ff += shift_ff;
  for (int k = 0; k < retries; ++k)
    for (auto &record : models.training)
      if (record.pin == "D" && record.point.vdd == models.training[4 * k].point.vdd) record.transients = 2;
  return models;
}

}  // namespace

// hand calculation: predicted 0.55 fF, direct 0.58 fF, 0.03 / max(0.05 * 0.58, 0.02) = 0.03 / 0.029 = 1.034483,
// just past 1
TEST(HeldoutFigures, HandCalculationAtOnePoint) {
  CellModels models = models_of("DFFHQNx1", 0.03);
  ASSERT_EQ(models.heldout.size(), 4u);
  EXPECT_EQ(sampled_point({0.5, 0.5, 0.5}).process, "tt");
  auto figures = heldout_figures({models});
  const auto &[cell, worst] = figures.worst_of_all();
  EXPECT_EQ(cell, "DFFHQNx1");
  EXPECT_EQ(worst.key, "D rise switching (closed on D low, short)");
  EXPECT_NEAR(worst.predicted_ff, 0.55, 1e-9);
  EXPECT_NEAR(worst.direct_ff, 0.58, 1e-12);
  EXPECT_NEAR(worst.ratio(), 0.03 / 0.029, 1e-8);
  EXPECT_GT(worst.ratio(), 1);

  std::ostringstream out;
  print_heldout_figures(figures, out);
  EXPECT_NE(out.str().find("heldout_worst_ratio = 1.03448\n"), std::string::npos) << out.str();
  EXPECT_NE(out.str().find("max_transients_per_pin = 27\n"), std::string::npos) << out.str();
}

TEST(HeldoutFigures, WorstCellInEitherOrder) {
  CellModels smaller = models_of("DHLx1", 0.01), larger = models_of("DFFHQNx1", 0.02);
  for (const auto &order : {std::vector<CellModels>{smaller, larger}, std::vector<CellModels>{larger, smaller}}) {
    auto figures = heldout_figures(order);
    EXPECT_EQ(figures.worst.size(), 2u);
    EXPECT_EQ(figures.worst_of_all().first, "DFFHQNx1");
    EXPECT_NEAR(figures.worst_of_all().second.ratio(), 0.02 / std::max(0.05 * 0.57, 0.02), 1e-8);
  }
}

// a retried point counts twice: three retries on DHLx1 D read 30, four on DFFHQNx1 D read 31
TEST(HeldoutFigures, MostTransientsInEitherOrder) {
  CellModels three = models_of("DHLx1", 0, 3), four = models_of("DFFHQNx1", 0, 4);
  for (const auto &order : {std::vector<CellModels>{three, four}, std::vector<CellModels>{four, three}}) {
    auto figures = heldout_figures(order);
    EXPECT_EQ(figures.most_transients(), std::make_pair(std::string("DFFHQNx1 D"), 31));
  }
  EXPECT_EQ(heldout_figures({three}).most_transients(), std::make_pair(std::string("DHLx1 D"), 30));
}

TEST(HeldoutFigures, ForeignFailedOrRepeatedRecordsFail) {
  CellModels models = models_of("DFFHQNx1", 0);
  EXPECT_NE(error_of([] { heldout_figures({}); }), "");
  EXPECT_NE(error_of([&] { heldout_figures({models, models}); }).find("given twice"), std::string::npos);

  CellModels foreign = models;
  foreign.heldout[1].cell = "DHLx1";
  EXPECT_NE(error_of([&] { heldout_figures({foreign}); }).find("hold a record of DHLx1"), std::string::npos);

  CellModels failed = models;
  failed.training[5].ok = false;
  failed.training[5].message = "timestep too small";
  EXPECT_NE(error_of([&] { heldout_figures({failed}); }).find("timestep too small"), std::string::npos);

  CellModels none = models;
  none.heldout.clear();
  EXPECT_NE(error_of([&] { heldout_figures({none}); }), "");
}

// hand calculation: the response's slopes at the centre are 0.03 and -0.01 times the case's scale, largest for D
// switching (1.1): 0.033 and -0.011, a difference of 0.044; the map of fits is read in both orders of its keys
TEST(SlopeDifference, HandCalculationOnAnExactQuadratic) {
  auto training = records_at(latin_hypercube_points(27, 20261219));
  SamplingResult result = evaluate_sampling(Sampling::lhs, Model::quadratic, training, records_at({{0.5, 0.5, 0.5}}), "lhs");
  SlopeDifference slopes = largest_slope_difference(result);
  EXPECT_EQ(slopes.key, "D rise switching (closed on D low, short)");
  EXPECT_NEAR(slopes.supply, 0.033, 1e-9);
  EXPECT_NEAR(slopes.temperature, -0.011, 1e-9);
  EXPECT_NEAR(slopes.difference(), 0.044, 1e-9);

  // the same fits under keys that put D switching first instead of after D held (0.040)
  ASSERT_EQ(result.fits.begin()->first.substr(0, 10), "CLK rise h");
  SamplingResult renamed = result;
  renamed.fits.clear();
  for (const auto &[key, fit] : result.fits)
    renamed.fits.insert({(key == slopes.key ? "a " : "b ") + key, fit});
  EXPECT_EQ(renamed.fits.begin()->first, "a D rise switching (closed on D low, short)");
  EXPECT_EQ(largest_slope_difference(renamed).key, "a D rise switching (closed on D low, short)");
  EXPECT_NEAR(largest_slope_difference(renamed).difference(), 0.044, 1e-9);

  SamplingResult none;
  EXPECT_NE(error_of([&] { largest_slope_difference(none); }), "");
}

// hand calculation at ss 0.55 V 125 C (x1 = -1, x2 = 1, x3 = -1): 0.5 - 0.03 - 0.01 - 0.04 + 0.005 - 0.002 = 0.423,
// times 1.1 for D switching 0.4653 fF; and at ff 0.85 V -40 C (1, -1, 1): 0.5 + 0.03 + 0.01 + 0.04 + 0.005 - 0.002
// = 0.583
TEST(PredictedRecords, HandCalculationAtTwoCorners) {
  auto training = records_at(latin_hypercube_points(27, 20261219));
  auto slow = predicted_records(training, corner_from_name("ss_0p55v_125c"), "lhs");
  ASSERT_EQ(slow.size(), 4u);
  for (const auto &record : slow) {
    EXPECT_EQ(record.point.name, "ss_0p55v_125c");
    EXPECT_TRUE(record.ok);
    EXPECT_EQ(record.history, "closed on D low");
  }
  EXPECT_EQ(slow[0].pin, "D");
  EXPECT_EQ(slow[0].kase, Case::switching);
  EXPECT_NEAR(slow[0].value_ff, 1.1 * 0.423, 1e-9);
  EXPECT_NEAR(slow[3].value_ff, 0.8 * 0.423, 1e-9);  // CLK held

  auto fast = predicted_records(training, corner_from_name("ff_0p85v_m40c"), "lhs");
  EXPECT_NEAR(fast[0].value_ff, 1.1 * 0.583, 1e-9);
}

TEST(PredictedRecords, FailedTrainingOrNegativePredictionFails) {
  auto training = records_at(latin_hypercube_points(27, 20261219));
  auto failed = training;
  failed[7].ok = false;
  failed[7].message = "timestep too small";
  Point corner = corner_from_name("tt_0p80v_25c");
  EXPECT_NE(error_of([&] { predicted_records(failed, corner, "lhs"); }).find("timestep too small"), std::string::npos);

  // 0.3 + 0.35 x1 x2 is positive at every training point and -0.05 fF at 0.85 V -40 C
  auto saddle = training;
  for (auto &record : saddle) {
    record.value_ff = 0.3 + 0.35 * coded(record.point).supply * coded(record.point).temperature;
    ASSERT_GT(record.value_ff, 0);
  }
  EXPECT_NE(error_of([&] { predicted_records(saddle, corner_from_name("ff_0p85v_m40c"), "lhs"); })
                .find("is predicted at -0.05 fF"),
            std::string::npos);
  EXPECT_NE(error_of([&] { predicted_records({}, corner, "lhs"); }), "");
}
