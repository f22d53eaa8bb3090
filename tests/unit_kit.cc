#include <gtest/gtest.h>

#include <cmath>

#include "kit.h"
#include "test_support.h"

using namespace thrycap;
using thrycap::testing::error_of;

TEST(CornerName, ReadsProcessSupplyAndTemperature) {
  Point corner = corner_from_name("ss_0p60v_m40c");
  EXPECT_EQ(corner.process, "ss");
  EXPECT_DOUBLE_EQ(corner.vdd, 0.6);
  EXPECT_DOUBLE_EQ(corner.temp, -40);
  EXPECT_DOUBLE_EQ(corner_from_name("ff_0p85v_125c").temp, 125);
}

TEST(CornerName, GarbledNameFails) {
  for (const char *name : {"ss_0p60v_-40c", "xx_0p70v_25c", "tt_0p70_25c", "tt_0p70v_25", ""})
    EXPECT_NE(error_of([&] { corner_from_name(name); }), "") << name;
}

// a corner name and a point agree on m40
TEST(Temperature, MinusSpeltEitherWay) {
  EXPECT_DOUBLE_EQ(parse_temperature("m40", "t"), -40);
  EXPECT_DOUBLE_EQ(parse_temperature("-40", "t"), -40);
  EXPECT_DOUBLE_EQ(parse_temperature("25", "t"), 25);
  EXPECT_NE(error_of([] { parse_temperature("m", "t"); }), "");
  EXPECT_NE(error_of([] { parse_temperature("mm40", "t"); }), "");
  EXPECT_NE(error_of([] { parse_temperature("40c", "t"); }), "");
}

TEST(CheckPoint, SupplyLimits) {
  validate_point(Point{"tt", 0.55, 25, ""});
  validate_point(Point{"tt", 0.85, 25, ""});
  std::string message = error_of([] { validate_point(Point{"tt", 0.5499, 25, ""}); });
  EXPECT_NE(message.find("supply 0.5499 V is outside 0.55 to 0.85 V"), std::string::npos) << message;
  EXPECT_NE(error_of([] { validate_point(Point{"tt", 0.8501, 25, ""}); }), "");
  EXPECT_NE(error_of([] { validate_point(Point{"tt", 0, 25, ""}); }), "");
  EXPECT_NE(error_of([] { validate_point(Point{"tt", -0.7, 25, ""}); }), "");
}

TEST(CheckPoint, TemperatureLimits) {
  validate_point(Point{"ss", 0.7, -40, ""});
  validate_point(Point{"ff", 0.7, 125, ""});
  std::string message = error_of([] { validate_point(Point{"tt", 0.7, 125.01, ""}); });
  EXPECT_NE(message.find("temperature 125.01 C is outside -40 to 125 C"), std::string::npos) << message;
  EXPECT_NE(error_of([] { validate_point(Point{"tt", 0.7, -40.01, ""}); }), "");
  EXPECT_NE(error_of([] { validate_point(Point{"tt", 0.7, 500, ""}); }), "");
}

TEST(CheckPoint, UnknownProcessOrNanFails) {
  EXPECT_NE(error_of([] { validate_point(Point{"nokit", 0.7, 25, ""}); }), "");
  EXPECT_NE(error_of([] { validate_point(Point{"tt", std::nan(""), 25, ""}); }), "");
  EXPECT_NE(error_of([] { validate_point(Point{"tt", 0.7, std::nan(""), ""}); }), "");
}

TEST(CheckPoint, CornerOutsideTheSpaceFails) {
  std::string message = error_of([] { corner_from_name("tt_0p90v_25c"); });
  EXPECT_NE(message.find("tt_0p90v_25c"), std::string::npos) << message;
}
