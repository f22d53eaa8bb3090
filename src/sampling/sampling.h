#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// a point of the unit cube: supply, temperature and model corner
using UnitPoint = std::array<double, 3>;

// points of each training plan and of the held-out set
constexpr size_t training_count = 27;
constexpr size_t heldout_count = 20;

enum class Sampling { random, lhs, sobol };
const char *to_string(Sampling sampling);
Sampling sampling_from(const std::string &text);

// the generator's next output mapped to [0, 1) by its top 53 bits, the same on every platform
double unit_draw(std::uint64_t bits);

// independent uniform draws
std::vector<UnitPoint> random_points(size_t count, std::uint64_t seed);

// one point in each of count strata of every axis, the strata of the axes paired by random permutation
std::vector<UnitPoint> latin_hypercube_points(size_t count, std::uint64_t seed);

// Sobol points with the Joe and Kuo direction numbers, the first (all zero) skipped
std::vector<UnitPoint> sobol_points(size_t count);

std::vector<UnitPoint> sampling_points(Sampling sampling, size_t count, std::uint64_t seed);

// supply 0.55 to 0.85 V, temperature -40 to 125 C, and ss, tt, ff by thirds of the third axis
Point sampled_point(const UnitPoint &unit);

}  // namespace thrycap
