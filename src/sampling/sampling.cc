#include "sampling/sampling.h"

#include <algorithm>
#include <cmath>
#include <random>

#include <boost/random/sobol.hpp>

#include "util.h"

namespace thrycap {

namespace {

constexpr double vdd_low = 0.55, vdd_high = 0.85;
constexpr double temp_low = -40, temp_high = 125;

// index below count
size_t draw_index(std::mt19937_64 &generator, size_t count) {
  return static_cast<size_t>(unit_draw(generator()) * static_cast<double>(count));
}

}  // namespace

const char *to_string(Sampling sampling) {
  switch (sampling) {
    case Sampling::random: return "random";
    case Sampling::lhs: return "lhs";
    case Sampling::sobol: return "sobol";
  }
  return "?";
}

Sampling sampling_from(const std::string &text) {
  for (Sampling sampling : {Sampling::random, Sampling::lhs, Sampling::sobol})
    if (text == to_string(sampling)) return sampling;
  throw Error("no sampling plan '" + text + "' (random, lhs or sobol)");
}

double unit_draw(std::uint64_t bits) { return static_cast<double>(bits >> 11) * 0x1.0p-53; }

std::vector<UnitPoint> random_points(size_t count, std::uint64_t seed) {
  std::mt19937_64 generator(seed);
  std::vector<UnitPoint> points(count);
  for (auto &point : points)
    for (double &value : point) value = unit_draw(generator());
  return points;
}

std::vector<UnitPoint> latin_hypercube_points(size_t count, std::uint64_t seed) {
  if (count == 0) throw Error("a Latin hypercube needs at least one stratum");
  std::mt19937_64 generator(seed);
  std::vector<UnitPoint> points(count);
  for (size_t axis = 0; axis < 3; ++axis) {
    // shuffle the strata
    std::vector<size_t> strata(count);
    for (size_t k = 0; k < count; ++k) strata[k] = k;
    for (size_t k = count - 1; k > 0; --k) std::swap(strata[k], strata[draw_index(generator, k + 1)]);

    // a draw next to 1 can round onto the stratum's upper edge, so the value is kept below it
    for (size_t k = 0; k < count; ++k) {
      double edge = static_cast<double>(strata[k] + 1) / static_cast<double>(count);
      double value = (static_cast<double>(strata[k]) + unit_draw(generator())) / static_cast<double>(count);
      points[k][axis] = std::min(value, std::nextafter(edge, 0.0));
    }
  }
  return points;
}

// Boost skips the origin itself
std::vector<UnitPoint> sobol_points(size_t count) {
  boost::random::sobol engine(3);
  std::vector<UnitPoint> points(count);
  for (auto &point : points)
    for (double &value : point) value = unit_draw(engine());
  return points;
}

std::vector<UnitPoint> sampling_points(Sampling sampling, size_t count, std::uint64_t seed) {
  switch (sampling) {
    case Sampling::random: return random_points(count, seed);
    case Sampling::lhs: return latin_hypercube_points(count, seed);
    case Sampling::sobol: return sobol_points(count);
  }
  throw Error("no sampling plan");
}

Point sampled_point(const UnitPoint &unit) {
  for (double value : unit)
    if (!(value >= 0 && value < 1)) throw Error("unit point coordinate " + format_number(value) + " is outside [0, 1)");
  Point point;
  point.vdd = vdd_low + (vdd_high - vdd_low) * unit[0];
  point.temp = temp_low + (temp_high - temp_low) * unit[1];
  point.process = unit[2] < 1.0 / 3 ? "ss" : unit[2] < 2.0 / 3 ? "tt" : "ff";
  return point;
}

}  // namespace thrycap
