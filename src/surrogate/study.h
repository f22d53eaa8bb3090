#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "figures.h"
#include "sampling/sampling.h"
#include "surrogate/surrogate.h"
#include "types.h"

namespace thrycap {

// values of one case at each plan point
struct CaseSeries {
  std::string key;
  std::vector<Point> points;
  std::vector<double> values;
};

// every case of a cell, each at the same points
std::vector<CaseSeries> case_series(const std::vector<Record> &records, const std::string &source);

// prediction against a held-out run
struct HeldoutError {
  std::string key;
  Point point;
  double predicted_ff = 0, direct_ff = 0;
  double ratio() const { return error_ratio(predicted_ff, direct_ff); }
  double error_pct() const;
};

// fits and held-out errors of one plan and model
struct SamplingResult {
  Sampling sampling = Sampling::lhs;
  Model model = Model::quadratic;
  std::map<std::string, Fit> fits;
  std::vector<HeldoutError> errors;
};
SamplingResult evaluate_sampling(Sampling sampling, Model model, const std::vector<Record> &training,
                         const std::vector<Record> &heldout, const std::string &source);

const HeldoutError &worst_error(const std::vector<HeldoutError> &errors);

// every case at an unrun point, from the quadratic Latin hypercube model with the residual term at zero
std::vector<Record> predicted_records(const std::vector<Record> &training, const Point &point,
                                      const std::string &source);

// case whose supply and temperature slopes at the centre (B1 and B2, fF a coded unit) differ most
struct SlopeDifference {
  std::string key;
  double supply = 0, temperature = 0;
  double difference() const;
};
SlopeDifference largest_slope_difference(const SamplingResult &result);

// held-out and budget figures of the predicted cells
struct CellModels {
  std::string cell;
  std::vector<Record> training, heldout;
};
struct HeldoutFigures {
  std::vector<std::pair<std::string, HeldoutError>> worst;    // worst of each cell
  std::vector<std::pair<std::string, int>> transients;        // "CELL PIN" and its count
  const std::pair<std::string, HeldoutError> &worst_of_all() const;
  std::pair<std::string, int> most_transients() const;
};
HeldoutFigures heldout_figures(const std::vector<CellModels> &cells);
// a line per cell and pin, then heldout_worst_ratio and max_transients_per_pin
void print_heldout_figures(const HeldoutFigures &figures, std::ostream &out);

}  // namespace thrycap
