#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>

#include "sampling/sampling.h"
#include "surrogate/study.h"
#include "surrogate/surrogate.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

std::vector<Coded> lhs_coded(std::uint64_t seed) {
  std::vector<Coded> x;
  for (const auto &unit : latin_hypercube_points(27, seed)) x.push_back(coded(sampled_point(unit)));
  return x;
}

}  // namespace

TEST(Coded, CornersOfTheSamplingSpace) {
  Coded low = coded({"ss", 0.55, -40, ""});
  EXPECT_NEAR(low.supply, -1, 1e-12);
  EXPECT_NEAR(low.temperature, -1, 1e-12);
  EXPECT_DOUBLE_EQ(low.corner, -1);
  Coded high = coded({"ff", 0.85, 125, ""});
  EXPECT_NEAR(high.supply, 1, 1e-12);
  EXPECT_NEAR(high.temperature, 1, 1e-12);
  EXPECT_DOUBLE_EQ(high.corner, 1);
  EXPECT_DOUBLE_EQ(coded({"tt", 0.70, 42.5, ""}).corner, 0);
  EXPECT_NE(error_of([] { coded({"sf", 0.7, 25, ""}); }), "");
}

TEST(ModelTerms, FourAndTen) {
  Coded x{2, 3, -1};
  EXPECT_EQ(model_terms(Model::linear, x), (std::vector<double>{1, 2, 3, -1}));
  EXPECT_EQ(model_terms(Model::quadratic, x), (std::vector<double>{1, 2, 3, -1, 4, 6, -2, 9, -3, 1}));
}

TEST(Fit, ExactQuadraticRecovered) {
  const std::vector<double> truth = {0.52, 0.031, -0.012, 0.047, 0.006, -0.0025, 0.004, 0.0011, -0.0032, 0.0008};
  auto x = lhs_coded(20261219);
  std::vector<double> values;
  for (const auto &point : x) {
    auto terms = model_terms(Model::quadratic, point);
    double value = 0;
    for (size_t k = 0; k < terms.size(); ++k) value += truth[k] * terms[k];
    values.push_back(value);
  }
  Fit fit = fit_model(Model::quadratic, x, values);
  ASSERT_EQ(fit.coefficients.size(), truth.size());
  for (size_t k = 0; k < truth.size(); ++k) EXPECT_NEAR(fit.coefficients[k], truth[k], 1e-9) << "term " << k;
  EXPECT_LT(fit.sigma, 1e-9);
  EXPECT_NEAR(fit.predict(coded({"ff", 0.80, 100, ""})),
              truth[0] + truth[1] * (0.1 / 0.15) + truth[2] * (57.5 / 82.5) + truth[3] +
                  truth[4] * std::pow(0.1 / 0.15, 2) + truth[5] * (0.1 / 0.15) * (57.5 / 82.5) +
                  truth[6] * (0.1 / 0.15) + truth[7] * std::pow(57.5 / 82.5, 2) + truth[8] * (57.5 / 82.5) +
                  truth[9],
              1e-9);
}

TEST(Fit, ResidualSigmaByHand) {
  // a two-level factorial: the three-way product is orthogonal to every linear term, so it is the residual,
  // RSS = 8 * 0.1^2 = 0.08 and sigma = sqrt(0.08 / (8 - 4)) = 0.141421356
  std::vector<Coded> x;
  std::vector<double> values;
  for (double a : {-1.0, 1.0})
    for (double b : {-1.0, 1.0})
      for (double c : {-1.0, 1.0}) {
        x.push_back({a, b, c});
        values.push_back(1 + 2 * a - b + 0.5 * c + 0.1 * a * b * c);
      }
  Fit fit = fit_model(Model::linear, x, values);
  EXPECT_NEAR(fit.coefficients[0], 1, 1e-12);
  EXPECT_NEAR(fit.coefficients[1], 2, 1e-12);
  EXPECT_NEAR(fit.coefficients[2], -1, 1e-12);
  EXPECT_NEAR(fit.coefficients[3], 0.5, 1e-12);
  EXPECT_NEAR(fit.sigma, 0.1414213562, 1e-9);
  EXPECT_EQ(fit.points, 8u);
}

TEST(Fit, RankDeficientDesignFails) {
  // every point at tt leaves the corner's terms undetermined
  std::vector<Coded> x;
  std::vector<double> values;
  for (const auto &point : lhs_coded(7)) {
    x.push_back({point.supply, point.temperature, 0});
    values.push_back(0.5 + 0.01 * point.supply);
  }
  std::string message = error_of([&] { fit_model(Model::quadratic, x, values); });
  EXPECT_NE(message.find("rank"), std::string::npos) << message;
  EXPECT_NE(error_of([&] { fit_model(Model::linear, x, values); }), "");
}

TEST(Fit, TooFewOrMismatchedOrBadValuesFail) {
  auto x = lhs_coded(7);
  std::vector<double> values(x.size(), 0.5);
  EXPECT_NE(error_of([&] { fit_model(Model::quadratic, std::vector<Coded>(x.begin(), x.begin() + 10),
                                     std::vector<double>(10, 0.5)); }),
            "");
  EXPECT_NE(error_of([&] { fit_model(Model::linear, x, std::vector<double>(26, 0.5)); }), "");
  values[3] = std::nan("");
  EXPECT_NE(error_of([&] { fit_model(Model::linear, x, values); }), "");
}

namespace {

double heldout_ratio(double predicted_ff, double direct_ff) {
  HeldoutError error;
  error.predicted_ff = predicted_ff;
  error.direct_ff = direct_ff;
  return error.ratio();
}

}  // namespace

TEST(HeldoutRatio, JustPastTheLimitInBothRegimes) {
  // 5 % of 1 fF is 0.05 fF, above the 0.02 fF floor
  EXPECT_LT(heldout_ratio(1.0499, 1.0), 1);
  EXPECT_GT(heldout_ratio(1.0501, 1.0), 1);
  EXPECT_GT(heldout_ratio(0.9499, 1.0), 1);
  // 5 % of 0.3 fF is 0.015 fF, so the 0.02 fF floor holds
  EXPECT_LT(heldout_ratio(0.3199, 0.3), 1);
  EXPECT_GT(heldout_ratio(0.3201, 0.3), 1);
  EXPECT_GT(heldout_ratio(0.2799, 0.3), 1);
  EXPECT_NEAR(heldout_ratio(0.31, 0.3), 0.5, 1e-12);
}

TEST(HeldoutRatio, BadFiguresFail) {
  EXPECT_NE(error_of([] { heldout_ratio(0.5, 0); }), "");
  EXPECT_NE(error_of([] { heldout_ratio(std::nan(""), 0.5); }), "");
  EXPECT_NE(error_of([] { heldout_ratio(0.5, -0.5); }), "");
  EXPECT_NE(error_of([] { heldout_ratio(-0.5, 0.5); }), "");
}

namespace {

// every pin of a two-pin cell at 27 training points, the first `retried` points run twice
std::vector<Record> training_records(int retried) {
  std::vector<Record> records;
  auto units = latin_hypercube_points(27, 20261219);
  for (size_t k = 0; k < units.size(); ++k)
    for (const char *pin : {"D", "CLK"})
      for (Case kase : {Case::switching, Case::held}) {
        Record record;
        record.cell = "DHLx1";
        record.pin = pin;
        record.kase = kase;
        record.point = sampled_point(units[k]);
        record.ok = true;
        record.value_ff = 0.5;
        record.transients = static_cast<int>(k) < retried ? 2 : 1;
        records.push_back(record);
      }
  return records;
}

}  // namespace

TEST(Budget, FourRetriesReadThirtyOneAndFail) {
  auto counts = transients_per_pin(training_records(4));
  EXPECT_EQ(counts.at("DHLx1 D"), 31);
  EXPECT_EQ(counts.at("DHLx1 CLK"), 31);
  EXPECT_FALSE(within_transient_budget(most_transients(counts).second));
}

TEST(Budget, ThreeRetriesReadThirtyAndPass) {
  auto counts = transients_per_pin(training_records(3));
  EXPECT_EQ(counts.at("DHLx1 D"), 30);
  EXPECT_TRUE(within_transient_budget(most_transients(counts).second));
}

TEST(Budget, LargestPinInEitherOrder) {
  EXPECT_EQ(most_transients({{"DHLx1 CLK", 31}, {"DHLx1 D", 30}}), std::make_pair(std::string("DHLx1 CLK"), 31));
  EXPECT_EQ(most_transients({{"DHLx1 CLK", 30}, {"DHLx1 D", 31}}), std::make_pair(std::string("DHLx1 D"), 31));
  EXPECT_NE(error_of([] { most_transients({}); }), "");
}

TEST(Budget, RecordWithoutTransientFails) {
  auto records = training_records(0);
  records[5].transients = 0;
  EXPECT_NE(error_of([&] { transients_per_pin(records); }), "");
}
