#include "figures.h"

#include <algorithm>
#include <cmath>

#include "util.h"

namespace thrycap {

namespace {

void require_positive(double value, const std::string &what) {
  if (!std::isfinite(value) || value <= 0) throw Error(what + " is not a positive number (" + format_number(value) + ")");
}

}  // namespace

double KitComparison::error_pct() const {
  std::string what = cell + " " + pin + " " + to_string(edge) + " at " + corner;
  require_positive(ours, what + ", our value");
  require_positive(kit, what + ", the kit's value");
  return 100 * std::fabs(ours - kit) / kit;
}

double median(std::vector<double> values, const std::string &what) {
  if (values.empty()) throw Error(what + ": no value to take the median of");
  for (double value : values)
    if (!std::isfinite(value)) throw Error(what + ": a value is not a number");
  std::sort(values.begin(), values.end());
  size_t middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

double kit_median_error_pct(const std::vector<KitComparison> &comparisons) {
  std::vector<double> errors;
  for (const auto &comparison : comparisons) errors.push_back(comparison.error_pct());
  return median(errors, "kit median");
}

double error_ratio(double value_ff, double direct_ff) {
  require_positive(value_ff, "compared value");
  require_positive(direct_ff, "direct value");
  double allowed = std::max(direct_share * direct_ff, direct_floor_ff);
  return std::fabs(value_ff - direct_ff) / allowed;
}

PinCapacitance pin_from_ranges(const std::string &pin, double rise_min, double rise_max, double fall_min,
                               double fall_max) {
  PinCapacitance figures;
  figures.pin = pin;
  figures.rise_min = rise_min;
  figures.rise_max = rise_max;
  figures.fall_min = fall_min;
  figures.fall_max = fall_max;
  figures.rise = rise_max;
  figures.fall = fall_max;
  figures.capacitance = rise_max > fall_max ? rise_max : fall_max;
  return figures;
}

std::vector<WrittenValue> written_values(const std::string &cell, const PinCapacitance &written,
                                         const PinCapacitance &direct) {
  return {
      {cell, written.pin, "capacitance", written.capacitance, direct.capacitance},
      {cell, written.pin, "rise_capacitance", written.rise, direct.rise},
      {cell, written.pin, "fall_capacitance", written.fall, direct.fall},
      {cell, written.pin, "rise_capacitance_range low", written.rise_min, direct.rise_min},
      {cell, written.pin, "rise_capacitance_range high", written.rise_max, direct.rise_max},
      {cell, written.pin, "fall_capacitance_range low", written.fall_min, direct.fall_min},
      {cell, written.pin, "fall_capacitance_range high", written.fall_max, direct.fall_max},
  };
}

const WrittenValue &worst(const std::vector<WrittenValue> &values) {
  if (values.empty()) throw Error("no written value to compare");
  const WrittenValue *found = &values.front();
  for (const auto &value : values)
    if (value.ratio() > found->ratio()) found = &value;
  return *found;
}

}  // namespace thrycap
