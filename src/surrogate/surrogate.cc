#include "surrogate/surrogate.h"

#include <algorithm>
#include <cmath>

#include <Eigen/Dense>

#include "session/records.h"
#include "util.h"

namespace thrycap {

Coded coded(const Point &point) {
  Coded x;
  x.supply = (point.vdd - 0.70) / 0.15;
  x.temperature = (point.temp - 42.5) / 82.5;
  if (point.process == "ss")
    x.corner = -1;
  else if (point.process == "tt")
    x.corner = 0;
  else if (point.process == "ff")
    x.corner = 1;
  else
    throw Error("no coded corner for process '" + point.process + "'");
  return x;
}

const char *to_string(Model model) { return model == Model::linear ? "linear" : "quadratic"; }

std::vector<double> model_terms(Model model, const Coded &x) {
  std::vector<double> terms = {1, x.supply, x.temperature, x.corner};
  if (model == Model::quadratic) {
    const double v[3] = {x.supply, x.temperature, x.corner};
    for (int i = 0; i < 3; ++i)
      for (int j = i; j < 3; ++j) terms.push_back(v[i] * v[j]);
  }
  return terms;
}

double Fit::predict(const Coded &x) const {
  auto terms = model_terms(model, x);
  if (terms.size() != coefficients.size()) throw Error("the fit has no coefficient for every term");
  double value = 0;
  for (size_t k = 0; k < terms.size(); ++k) value += coefficients[k] * terms[k];
  return value;
}

Fit fit_model(Model model, const std::vector<Coded> &x, const std::vector<double> &values) {
  if (x.size() != values.size()) throw Error("the fit has " + std::to_string(x.size()) + " points and " +
                                             std::to_string(values.size()) + " values");
  size_t terms = model_terms(model, Coded{}).size();
  if (x.size() <= terms)
    throw Error("a " + std::string(to_string(model)) + " fit of " + std::to_string(terms) + " terms needs more than " +
                std::to_string(terms) + " points, not " + std::to_string(x.size()));

  Eigen::MatrixXd design(x.size(), terms);
  Eigen::VectorXd response(x.size());
  for (size_t row = 0; row < x.size(); ++row) {
    auto row_terms = model_terms(model, x[row]);
    for (size_t column = 0; column < terms; ++column) design(row, column) = row_terms[column];
    if (!std::isfinite(values[row])) throw Error("the fit has a value that is not a number");
    response(row) = values[row];
  }

  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(design);
  if (solver.rank() < static_cast<Eigen::Index>(terms))
    throw Error("the " + std::string(to_string(model)) + " design has rank " + std::to_string(solver.rank()) +
                " of " + std::to_string(terms) + ": the points do not determine every term");
  Eigen::VectorXd solution = solver.solve(response);

  Fit fit;
  fit.model = model;
  fit.points = x.size();
  fit.coefficients.assign(solution.data(), solution.data() + solution.size());
  double rss = (design * solution - response).squaredNorm();
  fit.sigma = std::sqrt(rss / static_cast<double>(x.size() - terms));
  return fit;
}

std::map<std::string, int> transients_per_pin(const std::vector<Record> &records) {
  // one run per pin and point, whatever its cases
  std::map<std::string, std::map<std::string, int>> runs;
  for (const auto &record : records) {
    if (record.transients < 1) throw Error(describe(record) + " names no transient");
    std::string point = record.point.process + " " + format_number(record.point.vdd, 10) + " " +
                        format_number(record.point.temp, 10);
    int &count = runs[record.cell + " " + record.pin][point];
    count = std::max(count, record.transients);
  }

  std::map<std::string, int> totals;
  for (const auto &[pin, points] : runs)
    for (const auto &[point, count] : points) totals[pin] += count;
  return totals;
}

std::pair<std::string, int> most_transients(const std::map<std::string, int> &counts) {
  if (counts.empty()) throw Error("no pin has a transient");
  auto most = counts.begin();
  for (auto entry = counts.begin(); entry != counts.end(); ++entry)
    if (entry->second > most->second) most = entry;
  return *most;
}

bool within_transient_budget(int count) { return count <= transient_budget; }

}  // namespace thrycap
