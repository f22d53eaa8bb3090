#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <map>
#include <random>
#include <set>

#include "sampling/sampling.h"

using namespace thrycap;
using thrycap::testing::error_of;

TEST(UnitDraw, TopBitsOfTheWord) {
  EXPECT_EQ(unit_draw(0), 0.0);
  EXPECT_EQ(unit_draw(std::uint64_t(1) << 63), 0.5);
  EXPECT_EQ(unit_draw(~std::uint64_t(0)), 1.0 - 0x1.0p-53);
  EXPECT_EQ(unit_draw((std::uint64_t(1) << 11) - 1), 0.0);
}

TEST(RandomPlan, SameSeedSamePoints) {
  auto first = random_points(27, 20261219);
  auto again = random_points(27, 20261219);
  auto other = random_points(27, 20261220);
  EXPECT_EQ(first, again);
  EXPECT_NE(first, other);
  for (const auto &point : first)
    for (double value : point) EXPECT_TRUE(value >= 0 && value < 1);
}

TEST(RandomPlan, FirstDrawOfTheStandardGenerator) {
  // the 10000th output of a default-seeded mt19937_64 is fixed by the C++ standard
  std::mt19937_64 generator;
  generator.discard(9999);
  EXPECT_EQ(generator(), 9981545732273789042ull);
  EXPECT_EQ(random_points(1, 5489)[0][0], unit_draw(std::mt19937_64(5489)()));
}

TEST(LatinHypercube, EveryStratumOfEveryAxisOnce) {
  for (std::uint64_t seed : {1ull, 20261219ull, 424242ull}) {
    auto points = latin_hypercube_points(27, seed);
    ASSERT_EQ(points.size(), 27u);
    for (size_t axis = 0; axis < 3; ++axis) {
      std::set<int> strata;
      for (const auto &point : points) strata.insert(static_cast<int>(point[axis] * 27));
      EXPECT_EQ(strata.size(), 27u) << "axis " << axis << ", seed " << seed;
      EXPECT_EQ(*strata.begin(), 0);
      EXPECT_EQ(*strata.rbegin(), 26);
    }
  }
}

TEST(LatinHypercube, NinePointsForEachCorner) {
  auto points = latin_hypercube_points(27, 20261219);
  std::map<std::string, int> corners;
  for (const auto &point : points) ++corners[sampled_point(point).process];
  EXPECT_EQ(corners, (std::map<std::string, int>{{"ff", 9}, {"ss", 9}, {"tt", 9}}));
}

TEST(LatinHypercube, SameSeedSamePointsAndNoStrataIsAnError) {
  EXPECT_EQ(latin_hypercube_points(27, 7), latin_hypercube_points(27, 7));
  EXPECT_NE(latin_hypercube_points(27, 7), latin_hypercube_points(27, 8));
  EXPECT_NE(error_of([] { latin_hypercube_points(0, 7); }), "");
}

TEST(Sobol, FirstPointsAgainstPublishedValues) {
  // the unscrambled three-dimensional sequence with the Joe and Kuo numbers, origin skipped
  const std::vector<UnitPoint> published = {{0.5, 0.5, 0.5},     {0.75, 0.25, 0.25},    {0.25, 0.75, 0.75},
                                            {0.375, 0.375, 0.625}, {0.875, 0.875, 0.125}, {0.625, 0.125, 0.875},
                                            {0.125, 0.625, 0.375}};
  auto points = sobol_points(published.size());
  EXPECT_EQ(points, published);
  EXPECT_EQ(sobol_points(27).size(), 27u);
}

TEST(PlanNames, EachWayRound) {
  for (Sampling sampling : {Sampling::random, Sampling::lhs, Sampling::sobol}) EXPECT_EQ(sampling_from(to_string(sampling)), sampling);
  EXPECT_NE(error_of([] { sampling_from("halton"); }), "");
}

TEST(PointOf, AxesMappedOntoTheSamplingSpace) {
  Point low = sampled_point({0, 0, 0});
  EXPECT_DOUBLE_EQ(low.vdd, 0.55);
  EXPECT_DOUBLE_EQ(low.temp, -40);
  EXPECT_EQ(low.process, "ss");
  Point middle = sampled_point({0.5, 0.5, 0.5});
  EXPECT_DOUBLE_EQ(middle.vdd, 0.70);
  EXPECT_DOUBLE_EQ(middle.temp, 42.5);
  EXPECT_EQ(middle.process, "tt");
  EXPECT_EQ(sampled_point({0, 0, 1.0 / 3}).process, "tt");
  EXPECT_EQ(sampled_point({0, 0, std::nextafter(1.0 / 3, 0.0)}).process, "ss");
  EXPECT_EQ(sampled_point({0, 0, 2.0 / 3}).process, "ff");
  EXPECT_EQ(sampled_point({0, 0, std::nextafter(2.0 / 3, 0.0)}).process, "tt");
  Point high = sampled_point({std::nextafter(1.0, 0.0), std::nextafter(1.0, 0.0), 0.99});
  EXPECT_NEAR(high.vdd, 0.85, 1e-12);
  EXPECT_NEAR(high.temp, 125, 1e-12);
}

TEST(PointOf, OutsideTheCubeFails) {
  EXPECT_NE(error_of([] { sampled_point({1.0, 0.5, 0.5}); }), "");
  EXPECT_NE(error_of([] { sampled_point({0.5, -0.01, 0.5}); }), "");
  EXPECT_NE(error_of([] { sampled_point({0.5, 0.5, std::nan("")}); }), "");
}
