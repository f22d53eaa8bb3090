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

double error_ratio(double written_ff, double direct_ff) {
  require_positive(written_ff, "written value");
  require_positive(direct_ff, "direct value");
  double allowed = std::max(direct_share * direct_ff, direct_floor_ff);
  return std::fabs(written_ff - direct_ff) / allowed;
}

std::vector<WrittenValue> written_values(const std::string &cell, const WrittenPin &written,
                                         const PinCapacitance &direct) {
  return {
      {cell, written.pin, "capacitance", written.capacitance, direct.capacitance()},
      {cell, written.pin, "rise_capacitance", written.rise, direct.rise_max},
      {cell, written.pin, "fall_capacitance", written.fall, direct.fall_max},
      {cell, written.pin, "rise_capacitance_range low", written.rise_low, direct.rise_min},
      {cell, written.pin, "rise_capacitance_range high", written.rise_high, direct.rise_max},
      {cell, written.pin, "fall_capacitance_range low", written.fall_low, direct.fall_min},
      {cell, written.pin, "fall_capacitance_range high", written.fall_high, direct.fall_max},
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
