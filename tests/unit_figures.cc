#include <gtest/gtest.h>

#include <limits>
#include <string>
#include <vector>

#include "figures.h"
#include "types.h"

using namespace thrycap;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

KitComparison compared(double ours, double kit) {
  KitComparison comparison;
  comparison.cell = "DHLx1";
  comparison.pin = "D";
  comparison.corner = "tt_0p70v_25c";
  comparison.ours = ours;
  comparison.kit = kit;
  return comparison;
}

WrittenValue written(const std::string &attribute, double value, double direct) {
  return {"DFFHQNx1", "CLK", attribute, value, direct};
}

}  // namespace

TEST(Median, OddCount) { EXPECT_DOUBLE_EQ(median({0.7, 0.3, 0.5}, "test"), 0.5); }

TEST(Median, EvenCount) { EXPECT_DOUBLE_EQ(median({0.8, 0.2, 0.6, 0.4}, "test"), 0.5); }

TEST(Median, EmptyOrNanFails) {
  EXPECT_THROW(median({}, "test"), Error);
  EXPECT_THROW(median({0.4, not_a_number, 0.6}, "test"), Error);
}

// median of three errors: 10 %, the one under test and 40 %
TEST(KitMedian, JustUnderQuarter) {
  EXPECT_LT(kit_median_error_pct({compared(1.1, 1.0), compared(1.2499, 1.0), compared(1.4, 1.0)}), 25);
  EXPECT_LT(kit_median_error_pct({compared(0.9, 1.0), compared(0.7501, 1.0), compared(0.6, 1.0)}), 25);
  EXPECT_NEAR(kit_median_error_pct({compared(1.1, 1.0), compared(1.2499, 1.0), compared(1.4, 1.0)}), 24.99, 1e-9);
}

TEST(KitMedian, JustOverQuarter) {
  EXPECT_GT(kit_median_error_pct({compared(1.1, 1.0), compared(1.2501, 1.0), compared(1.4, 1.0)}), 25);
  EXPECT_GT(kit_median_error_pct({compared(0.9, 1.0), compared(0.7499, 1.0), compared(0.6, 1.0)}), 25);
  EXPECT_NEAR(kit_median_error_pct({compared(1.1, 1.0), compared(1.2501, 1.0), compared(1.4, 1.0)}), 25.01, 1e-9);
}

TEST(KitMedian, EmptyListFails) { EXPECT_THROW(kit_median_error_pct({}), Error); }

TEST(KitMedian, NanFails) {
  EXPECT_THROW(kit_median_error_pct({compared(not_a_number, 1.0)}), Error);
  EXPECT_THROW(kit_median_error_pct({compared(1.0, not_a_number)}), Error);
}

TEST(KitMedian, NonPositiveKitValueFails) {
  EXPECT_THROW(kit_median_error_pct({compared(1.0, 0)}), Error);
  EXPECT_THROW(kit_median_error_pct({compared(1.0, -0.5)}), Error);
  EXPECT_THROW(kit_median_error_pct({compared(0, 1.0)}), Error);
}

// above 0.4 fF the allowance is 5 % of the direct value
TEST(ErrorRatio, ShareRegime) {
  EXPECT_LT(error_ratio(1.0499, 1.0), 1);
  EXPECT_GT(error_ratio(1.0501, 1.0), 1);
  EXPECT_LT(error_ratio(0.9501, 1.0), 1);
  EXPECT_GT(error_ratio(0.9499, 1.0), 1);
}

// below 0.4 fF the allowance is 0.02 fF
TEST(ErrorRatio, FloorRegime) {
  EXPECT_LT(error_ratio(0.2199, 0.2), 1);
  EXPECT_GT(error_ratio(0.2201, 0.2), 1);
  EXPECT_LT(error_ratio(0.1801, 0.2), 1);
  EXPECT_GT(error_ratio(0.1799, 0.2), 1);
}

TEST(ErrorRatio, GarbledValuesFail) {
  EXPECT_THROW(error_ratio(0, 0.2), Error);
  EXPECT_THROW(error_ratio(0.2, -0.2), Error);
  EXPECT_THROW(error_ratio(not_a_number, 0.2), Error);
  EXPECT_THROW(error_ratio(0.2, not_a_number), Error);
}

TEST(Worst, LargerRatioInBothOrders) {
  std::vector<WrittenValue> values = {written("rise_capacitance", 1.02, 1.0), written("fall_capacitance", 1.04, 1.0)};
  EXPECT_EQ(worst(values).attribute, "fall_capacitance");
  std::swap(values[0], values[1]);
  EXPECT_EQ(worst(values).attribute, "fall_capacitance");
}

TEST(Worst, EmptyListFails) { EXPECT_THROW(worst({}), Error); }

TEST(WrittenValues, SevenFiguresOfPin) {
  PinCapacitance pin{"CLK", 0.61, 0.52, 0.61, 0.43, 0.52, 0.44, 0.61};
  PinCapacitance direct = pin_from_ranges("CLK", 0.42, 0.53, 0.45, 0.62);
  auto values = written_values("DFFHQNx1", pin, direct);
  ASSERT_EQ(values.size(), 7u);

  std::vector<std::string> attributes;
  for (const auto &value : values) {
    attributes.push_back(value.attribute);
    EXPECT_EQ(value.cell, "DFFHQNx1");
    EXPECT_EQ(value.pin, "CLK");
  }
  EXPECT_EQ(attributes, (std::vector<std::string>{"capacitance", "rise_capacitance", "fall_capacitance",
                                                  "rise_capacitance_range low", "rise_capacitance_range high",
                                                  "fall_capacitance_range low", "fall_capacitance_range high"}));

  EXPECT_DOUBLE_EQ(values[0].written, 0.61);
  EXPECT_DOUBLE_EQ(values[0].direct, 0.62);
  EXPECT_DOUBLE_EQ(values[1].direct, 0.53);
  EXPECT_DOUBLE_EQ(values[2].direct, 0.62);
  EXPECT_DOUBLE_EQ(values[3].written, 0.43);
  EXPECT_DOUBLE_EQ(values[3].direct, 0.42);
  EXPECT_DOUBLE_EQ(values[5].written, 0.44);
  EXPECT_DOUBLE_EQ(values[5].direct, 0.45);
  EXPECT_DOUBLE_EQ(values[6].direct, 0.62);
}

TEST(PinFromRanges, LargerEdgeInBothOrders) {
  PinCapacitance rise = pin_from_ranges("D", 0.4, 0.55, 0.41, 0.5);
  EXPECT_EQ(rise.pin, "D");
  EXPECT_DOUBLE_EQ(rise.capacitance, 0.55);
  EXPECT_DOUBLE_EQ(rise.rise, 0.55);
  EXPECT_DOUBLE_EQ(rise.fall, 0.5);
  EXPECT_DOUBLE_EQ(rise.rise_min, 0.4);
  EXPECT_DOUBLE_EQ(rise.fall_min, 0.41);

  PinCapacitance fall = pin_from_ranges("D", 0.4, 0.5, 0.41, 0.55);
  EXPECT_DOUBLE_EQ(fall.capacitance, 0.55);
  EXPECT_DOUBLE_EQ(fall.rise, 0.5);
  EXPECT_DOUBLE_EQ(fall.fall, 0.55);
}
