#include <gtest/gtest.h>

#include <algorithm>

#include <filesystem>

#include "kit.h"
#include "liberty/writer.h"
#include "project.h"
#include "report/corners.h"
#include "sampling/sampling.h"
#include "session/records.h"
#include "surrogate/surrogate.h"
#include "test_support.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;
using thrycap::testing::quadratic_response;

namespace {

// every case of DFFHQNx1's recipe at each point; the k-th case scaled by 1 + 0.01 k, D rise shifted by shift_ff
std::vector<Record> flop_records(const std::vector<Point> &points, double shift_ff = 0) {
  std::vector<Record> records;
  for (const auto &point : points) {
    int k = 0;
    for (const auto &kase : load_recipe("DFFHQNx1").measured_cases()) {
      Record record;
      record.cell = "DFFHQNx1";
      record.pin = kase.pin;
      record.edge = kase.edge;
      record.kase = kase.kase;
      record.history = kase.history;
      record.state = kase.state;
      record.point = point;
      record.ok = true;
      record.transients = 1;
      record.thresholds = thrycap::testing::header_thresholds();
      record.value_ff = quadratic_response(point, 1 + 0.01 * k++);
      if (kase.pin == "D" && kase.edge == Edge::rise) record.value_ff += shift_ff;
      records.push_back(record);
    }
  }
  return records;
}

std::vector<Point> training_points() {
  std::vector<Point> points;
  for (const auto &unit : latin_hypercube_points(27, 20261219)) points.push_back(sampled_point(unit));
  return points;
}

const WrittenValue &find(const std::vector<WrittenValue> &values, const std::string &pin, const std::string &attribute) {
  for (const auto &value : values)
    if (value.pin == pin && value.attribute == attribute) return value;
  throw Error("no value " + pin + " " + attribute);
}

}  // namespace

// the direct session 0.03 fF above the model on every D rise case: each D rise figure is off by 0.03 fF; the
// hand calculation is 0.03 / max(0.05 (P + 0.03), 0.02) with P the largest or least scaled response at tt 0.8 V 25 C
TEST(CornerValues, ShiftedDirectRunAgainstHandCalculation) {
  Point corner = corner_from_name("tt_0p80v_25c");
  auto values = corner_values(asap7_kit(), "DFFHQNx1", corner, flop_records(training_points()),
                              flop_records({corner}, 0.03));
  ASSERT_EQ(values.size(), 14u);  // seven figures of two pins

  // the scales of D rise among the recipe's cases
  std::vector<double> scales;
  int k = 0;
  for (const auto &kase : load_recipe("DFFHQNx1").measured_cases()) {
    if (kase.pin == "D" && kase.edge == Edge::rise) scales.push_back(1 + 0.01 * k);
    ++k;
  }
  // x1 = 2/3, x2 = -17.5/82.5, x3 = 0
  double x1 = 2.0 / 3, x2 = -17.5 / 82.5;
  double unit = 0.5 + 0.03 * x1 - 0.01 * x2 + 0.005 * x1 * x1 + 0.002 * x1 * x2;
  double largest = unit * *std::max_element(scales.begin(), scales.end());
  double least = unit * *std::min_element(scales.begin(), scales.end());

  const auto &rise = find(values, "D", "rise_capacitance");
  EXPECT_NEAR(rise.written, largest, 1e-9);
  EXPECT_NEAR(rise.direct, largest + 0.03, 1e-9);
  EXPECT_NEAR(rise.ratio(), 0.03 / std::max(0.05 * (largest + 0.03), 0.02), 1e-7);
  const auto &low = find(values, "D", "rise_capacitance_range low");
  EXPECT_NEAR(low.written, least, 1e-9);
  EXPECT_NEAR(low.direct, least + 0.03, 1e-9);

  // the other edge and pin agree
  EXPECT_LT(find(values, "D", "fall_capacitance").ratio(), 1e-6);
  EXPECT_LT(find(values, "CLK", "rise_capacitance").ratio(), 1e-6);
}

TEST(CornerValues, FailedOrMissingDirectCaseFails) {
  Point corner = corner_from_name("ss_0p60v_m40c");
  auto training = flop_records(training_points());
  auto direct = flop_records({corner});

  auto failed = direct;
  failed[2].ok = false;
  failed[2].message = "timestep too small";
  EXPECT_NE(error_of([&] { corner_values(asap7_kit(), "DFFHQNx1", corner, training, failed); }).find("timestep too small"),
            std::string::npos);

  auto missing = direct;
  missing.pop_back();
  EXPECT_NE(error_of([&] { corner_values(asap7_kit(), "DFFHQNx1", corner, training, missing); }), "");

  // a direct session at another corner holds none of this one's cases
  auto elsewhere = flop_records({corner_from_name("tt_0p80v_25c")});
  EXPECT_NE(error_of([&] { corner_values(asap7_kit(), "DFFHQNx1", corner, training, elsewhere); }), "");
}

namespace {

// a library of DFFHQNx1 at the corner, written from the records, in a folder of the test's own
std::string written_library(const Point &corner, const std::vector<Record> &records, const std::string &name) {
  std::string dir = "build/tests/" + name;
  std::filesystem::create_directories(dir);
  Recipe recipe = load_recipe("DFFHQNx1");
  LibraryCell cell{&recipe, 0.29, pin_figures(records, recipe.inputs)};
  std::string path = dir + "/thrycap_" + corner.name + ".lib";
  write_text(path, write_library("thrycap_" + corner.name, corner, thrycap::testing::header_thresholds(), {cell}));
  return path;
}

}  // namespace

// the written library against a direct session 0.03 fF above it on every D rise case; the hand calculation is
// 0.03 / max(0.05 (P + 0.03), 0.02) on rise_capacitance, with P the written value; every other figure agrees
TEST(WrittenCornerValues, ShiftedDirectRunAgainstHandCalculation) {
  Point corner = corner_from_name("ff_0p85v_125c");
  std::string library = written_library(corner, flop_records({corner}), "written_corner");
  auto values = written_corner_values(asap7_kit(), "DFFHQNx1", corner, library, flop_records({corner}, 0.03));
  ASSERT_EQ(values.size(), 14u);
  const auto &rise = find(values, "D", "rise_capacitance");
  EXPECT_NEAR(rise.direct - rise.written, 0.03, 2e-6);  // the library keeps six digits
  EXPECT_NEAR(rise.ratio(), 0.03 / std::max(0.05 * rise.direct, 0.02), 1e-4);
  // the least D rise value is shifted by as much, on a smaller base, so its ratio is the worst
  const auto &low = find(values, "D", "rise_capacitance_range low");
  EXPECT_LT(low.written, rise.written);
  EXPECT_EQ(worst(values).attribute, "rise_capacitance_range low");
  EXPECT_NEAR(worst(values).ratio(), 0.03 / std::max(0.05 * low.direct, 0.02), 1e-4);
  EXPECT_LT(find(values, "CLK", "fall_capacitance").ratio(), 1e-4);
}

TEST(WrittenCornerValues, LibraryWithoutTheCellOrFailedDirectRunFails) {
  Point corner = corner_from_name("ff_0p85v_125c");
  auto direct = flop_records({corner});
  std::string library = written_library(corner, direct, "written_corner_failed");

  auto failed = direct;
  failed[4].ok = false;
  failed[4].message = "timestep too small";
  EXPECT_NE(error_of([&] { written_corner_values(asap7_kit(), "DFFHQNx1", corner, library, failed); })
                .find("timestep too small"),
            std::string::npos);

  // DHLx1's recipe names a cell that the library lacks
  auto latch = direct;
  EXPECT_NE(error_of([&] { written_corner_values(asap7_kit(), "DHLx1", corner, library, latch); }), "");
  EXPECT_NE(error_of([&] { written_corner_values(asap7_kit(), "DFFHQNx1", corner, library + ".none", direct); }), "");
}
