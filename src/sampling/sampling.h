#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// supply, temperature and model corner
using UnitPoint = std::array<double, 3>;

// plan sizes
constexpr size_t training_count = 27;
constexpr size_t heldout_count = 20;

enum class Sampling { random, lhs, sobol };
const char *to_string(Sampling sampling);
Sampling sampling_from(const std::string &text);

// the top 53 bits are mapped here, because the standard distributions differ between libraries
double unit_draw(std::uint64_t bits);

// independent uniform draws
std::vector<UnitPoint> random_points(size_t count, std::uint64_t seed);

std::vector<UnitPoint> latin_hypercube_points(size_t count, std::uint64_t seed);

// origin skipped
std::vector<UnitPoint> sobol_points(size_t count);

std::vector<UnitPoint> sampling_points(Sampling sampling, size_t count, std::uint64_t seed);

// ss, tt, ff by thirds
Point sampled_point(const UnitPoint &unit);

}  // namespace thrycap
