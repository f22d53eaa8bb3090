#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "sampling/sampling.h"
#include "surrogate/surrogate.h"
#include "types.h"

namespace thrycap {

// the measured value of one case (pin, edge, case, history and state) at each of a plan's points
struct CaseSeries {
  std::string key;
  std::vector<Point> points;
  std::vector<double> values;
};

// every case of one cell's records, each at the same points; a failed, missing or repeated record is an error
std::vector<CaseSeries> case_series(const std::vector<Record> &records, const std::string &source);

// a prediction against a direct run at one held-out point
struct HeldoutError {
  std::string key;
  Point point;
  double predicted_ff = 0, direct_ff = 0;
  double ratio() const { return heldout_ratio(predicted_ff, direct_ff); }
  double error_pct() const;
};

// one sampling and model of one cell: the fit of every case and its errors at the held-out points
struct SamplingResult {
  Sampling sampling = Sampling::lhs;
  Model model = Model::quadratic;
  std::map<std::string, Fit> fits;
  std::vector<HeldoutError> errors;
};
SamplingResult evaluate_sampling(Sampling sampling, Model model, const std::vector<Record> &training,
                         const std::vector<Record> &heldout, const std::string &source);

const HeldoutError &worst_error(const std::vector<HeldoutError> &errors);

// every case of one cell at a point that no session ran, predicted by the quadratic model of its Latin hypercube
// training records with the residual term at zero, as records that carry the point and the case of their series
std::vector<Record> predicted_records(const std::vector<Record> &training, const Point &point,
                                      const std::string &source);

// the case whose supply and temperature slopes at the centre (B1 and B2 of its fit, fF a coded unit) differ most;
// the swapped-columns fault goes on the cell where this is largest (design review R8)
struct SlopeDifference {
  std::string key;
  double supply = 0, temperature = 0;
  double difference() const;
};
SlopeDifference largest_slope_difference(const SamplingResult &result);

// the figures of the bench accuracy at the held-out points and for the budget (Verification): the quadratic
// model of the Latin hypercube plan of each predicted cell against its held-out runs, and the transients that
// fed each pin's training records, retries included
struct CellModels {
  std::string cell;
  std::vector<Record> training, heldout;
};
struct HeldoutFigures {
  std::vector<std::pair<std::string, HeldoutError>> worst;    // each cell's worst, in the order given
  std::vector<std::pair<std::string, int>> transients;        // "CELL PIN" and its count
  const std::pair<std::string, HeldoutError> &worst_of_all() const;
  std::pair<std::string, int> most_transients() const;
};
HeldoutFigures heldout_figures(const std::vector<CellModels> &cells);
// a line for each cell and pin, then heldout_worst_ratio and max_transients_per_pin
void print_heldout_figures(const HeldoutFigures &figures, std::ostream &out);

}  // namespace thrycap
