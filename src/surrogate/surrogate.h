#pragma once

#include <map>
#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// coded variables of "Timing Analysis Techniques Review for sub-30 nm Circuit Designs", section III
struct Coded {
  double supply = 0;       // x1 = (vdd - 0.70) / 0.15
  double temperature = 0;  // x2 = (temp - 42.5) / 82.5
  double corner = 0;       // x3 = -1, 0, +1 for ss, tt, ff
};
Coded coded(const Point &point);

enum class Model {
  linear,     // Eq. 1, 4 terms
  quadratic,  // Eq. 2, 10 terms
};
const char *to_string(Model model);
std::vector<double> model_terms(Model model, const Coded &x);

// least squares by column-pivoting QR
struct Fit {
  Model model = Model::linear;
  std::vector<double> coefficients;
  double sigma = 0;  // residual scale, sqrt(RSS / (n - p))
  size_t points = 0;
  double predict(const Coded &x) const;  // with the residual term at zero
};
Fit fit_model(Model model, const std::vector<Coded> &x, const std::vector<double> &values);

// transients per pin ("CELL PIN"), retries included, each point counted once with the transients of its run
constexpr int transient_budget = 30;
std::map<std::string, int> transients_per_pin(const std::vector<Record> &records);
// largest count and its pin
std::pair<std::string, int> most_transients(const std::map<std::string, int> &counts);
bool within_transient_budget(int count);

}  // namespace thrycap
