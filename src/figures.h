#pragma once

#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// one figure of ours beside the kit's shipped one, at one kit corner
struct KitComparison {
  std::string cell, pin, corner;
  Edge edge = Edge::rise;
  double ours = 0, kit = 0;
  double error_pct() const;
};

double median(std::vector<double> values, const std::string &what);
double kit_median_error_pct(const std::vector<KitComparison> &comparisons);

// error of a written value against a direct run, as a share of the larger of 5 % and 0.02 fF
constexpr double direct_share = 0.05;
constexpr double direct_floor_ff = 0.02;
double error_ratio(double written_ff, double direct_ff);

struct WrittenValue {
  std::string cell, pin, attribute;
  double written = 0, direct = 0;
  double ratio() const { return error_ratio(written, direct); }
};
// the seven capacitance figures of an input pin as a Liberty file gives them
struct WrittenPin {
  std::string pin;
  double capacitance = 0, rise = 0, fall = 0;
  double rise_low = 0, rise_high = 0, fall_low = 0, fall_high = 0;
};
std::vector<WrittenValue> written_values(const std::string &cell, const WrittenPin &written,
                                         const PinCapacitance &direct);
const WrittenValue &worst(const std::vector<WrittenValue> &values);

}  // namespace thrycap
