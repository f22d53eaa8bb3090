#include <gtest/gtest.h>

#include <cmath>
#include <cstring>
#include <string>
#include <vector>

#include "session/raw.h"
#include "test_support.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

// a binary raw file as ngspice's write gives it, one row of doubles a time point
std::string raw_bytes(const std::vector<std::string> &names, const std::vector<std::vector<double>> &rows,
                      const std::string &flags = "real") {
  std::string text = "Title: * thrycap test\nDate: today\nPlotname: Transient Analysis\nFlags: " + flags +
                     "\nNo. Variables: " + std::to_string(names.size()) + "\nNo. Points: " +
                     std::to_string(rows.size()) + "\nVariables:\n";
  for (size_t k = 0; k < names.size(); ++k)
    text += "\t" + std::to_string(k) + "\t" + names[k] + "\t" + (k ? "voltage" : "time") + "\n";
  text += "Binary:\n";
  for (const auto &row : rows)
    for (double value : row) text.append(reinterpret_cast<const char *>(&value), sizeof value);
  return text;
}

// a 0 to 0.7 V ramp over 0 to 40 ps on uneven steps, and a current that grows with time
std::string ramp() {
  return raw_bytes({"time", "v(d)", "i(vd)"}, {{0, 0, 1e-6},
                                               {10e-12, 0.175, 2e-6},
                                               {25e-12, 0.4375, 4e-6},
                                               {40e-12, 0.7, 1e-6},
                                               {100e-12, 0.7, 0}});
}

}  // namespace

TEST(RawFile, ReadsVectorsByName) {
  RawPlot plot = parse_raw(ramp(), "ramp.raw");
  EXPECT_EQ(plot.title, "* thrycap test");
  ASSERT_EQ(plot.names.size(), 3u);
  EXPECT_DOUBLE_EQ(plot.vector("v(d)")[2], 0.4375);
  EXPECT_DOUBLE_EQ(plot.time().back(), 100e-12);
}

// 0.21 V lies inside the step from 10 to 25 ps: 10 + 15 * (0.21 - 0.175) / 0.2625 = 12 ps
TEST(RawFile, CrossingInsideAStep) {
  RawPlot plot = parse_raw(ramp(), "ramp.raw");
  EXPECT_NEAR(crossing_time(plot, "v(d)", 0.21, Edge::rise, 0, 100e-12), 12e-12, 1e-18);
}

TEST(RawFile, CrossingOnATimePoint) {
  RawPlot plot = parse_raw(ramp(), "ramp.raw");
  EXPECT_NEAR(crossing_time(plot, "v(d)", 0.4375, Edge::rise, 0, 100e-12), 25e-12, 1e-18);
}

TEST(RawFile, RampThatNeverCrossesFails) {
  RawPlot plot = parse_raw(ramp(), "ramp.raw");
  std::string message = error_of([&] { crossing_time(plot, "v(d)", 0.75, Edge::rise, 0, 100e-12); });
  EXPECT_NE(message.find("v(d) does not rise through 0.75 V"), std::string::npos) << message;
  EXPECT_NE(error_of([&] { crossing_time(plot, "v(d)", 0.35, Edge::fall, 0, 100e-12); }), "");
  // the crossing lies before the window
  EXPECT_NE(error_of([&] { crossing_time(plot, "v(d)", 0.21, Edge::rise, 30e-12, 100e-12); }), "");
}

// worked out: 12 to 25 ps, i from 2.2667 to 4 uA, then 25 to 40 ps, 4 to 1 uA, then 40 to 70 ps, 1 to 0.5 uA
TEST(RawFile, TrapezoidalIntegralWithInterpolatedEnds) {
  RawPlot plot = parse_raw(ramp(), "ramp.raw");
  double start = 2e-6 + (4e-6 - 2e-6) * (12e-12 - 10e-12) / 15e-12;
  double expected = (start + 4e-6) / 2 * 13e-12 + (4e-6 + 1e-6) / 2 * 15e-12 + (1e-6 + 0.5e-6) / 2 * 30e-12;
  EXPECT_NEAR(integral(plot, "i(vd)", 12e-12, 70e-12), expected, expected * 1e-12);
  // within one step
  EXPECT_NEAR(integral(plot, "i(vd)", 26e-12, 28e-12), (3.8e-6 + 3.4e-6) / 2 * 2e-12, 1e-24);
  // on the time points
  EXPECT_NEAR(integral(plot, "i(vd)", 10e-12, 40e-12), (2e-6 + 4e-6) / 2 * 15e-12 + (4e-6 + 1e-6) / 2 * 15e-12,
              1e-24);
  EXPECT_NE(error_of([&] { integral(plot, "i(vd)", 20e-12, 20e-12); }), "");
  EXPECT_NE(error_of([&] { integral(plot, "i(vd)", 20e-12, 120e-12); }), "");
}

TEST(RawFile, ValueBetweenTimePointsAndInTheLastStep) {
  RawPlot plot = parse_raw(ramp(), "ramp.raw");
  EXPECT_NEAR(value_at(plot, "v(d)", 30e-12), 0.4375 + 0.2625 * 5.0 / 15, 1e-15);
  EXPECT_NEAR(value_at(plot, "i(vd)", 85e-12), 0.25e-6, 1e-18);
  EXPECT_NEAR(value_at(plot, "i(vd)", 100e-12), 0, 1e-18);
  EXPECT_NE(error_of([&] { value_at(plot, "v(d)", -1e-12); }), "");
}

TEST(RawFile, MissingVectorFails) {
  RawPlot plot = parse_raw(ramp(), "ramp.raw");
  std::string message = error_of([&] { plot.vector("v(xdut.n1)"); });
  EXPECT_NE(message.find("ramp.raw has no vector v(xdut.n1)"), std::string::npos) << message;
  EXPECT_NE(error_of([&] { integral(plot, "i(vclk)", 0, 40e-12); }), "");
}

TEST(RawFile, TruncatedFails) {
  std::string bytes = ramp();
  std::string message = error_of([&] { parse_raw(bytes.substr(0, bytes.size() - 8), "ramp.raw"); });
  EXPECT_NE(message.find("ramp.raw is truncated"), std::string::npos) << message;
  EXPECT_NE(error_of([&] { parse_raw(bytes.substr(0, bytes.find("Binary:")), "ramp.raw"); }), "");
}

TEST(RawFile, GarbledFails) {
  std::string bytes = ramp();
  EXPECT_NE(error_of([&] { parse_raw("not a raw file", "x.raw"); }), "");

  std::string points = bytes;
  points.replace(points.find("No. Points: 5"), 13, "No. Points: x");
  EXPECT_NE(error_of([&] { parse_raw(points, "x.raw"); }), "");

  std::string complex = raw_bytes({"time", "v(d)"}, {{0, 0}, {1e-12, 1}}, "complex");
  EXPECT_NE(error_of([&] { parse_raw(complex, "x.raw"); }), "");

  std::string backwards = raw_bytes({"time", "v(d)"}, {{0, 0}, {2e-12, 1}, {1e-12, 1}});
  std::string message = error_of([&] { parse_raw(backwards, "x.raw"); });
  EXPECT_NE(message.find("time does not increase"), std::string::npos) << message;

  double nan = std::nan("");
  std::string not_finite = raw_bytes({"time", "v(d)"}, {{0, 0}, {1e-12, nan}});
  EXPECT_NE(error_of([&] { parse_raw(not_finite, "x.raw"); }), "");

  std::string listing = bytes;
  listing.replace(listing.find("\t1\tv(d)"), 7, "\t7\tv(d)");
  EXPECT_NE(error_of([&] { parse_raw(listing, "x.raw"); }), "");
}

TEST(RawFile, MissingFileFails) {
  std::string message = error_of([] { read_raw("no_such_folder/point_1.raw"); });
  EXPECT_NE(message.find("cannot read the raw file no_such_folder/point_1.raw"), std::string::npos) << message;
}
