#pragma once

#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// our figure beside the kit's, at one kit corner
struct KitComparison {
  std::string cell, pin, corner;
  Edge edge = Edge::rise;
  double ours = 0, kit = 0;
  double error_pct() const;
};

double median(std::vector<double> values, const std::string &what);
double kit_median_error_pct(const std::vector<KitComparison> &comparisons);

// error against a direct run, over the larger of 5 % of the direct value and 0.02 fF
constexpr double direct_share = 0.05;
constexpr double direct_floor_ff = 0.02;
double error_ratio(double value_ff, double direct_ff);

// each edge is written at the high end of its measured range, and the pin at the larger edge
PinCapacitance pin_from_ranges(const std::string &pin, double rise_min, double rise_max, double fall_min,
                               double fall_max);

struct WrittenValue {
  std::string cell, pin, attribute;
  double written = 0, direct = 0;
  double ratio() const { return error_ratio(written, direct); }
};
std::vector<WrittenValue> written_values(const std::string &cell, const PinCapacitance &written,
                                         const PinCapacitance &direct);
const WrittenValue &worst(const std::vector<WrittenValue> &values);

}  // namespace thrycap
