#include "surrogate/study.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "session/records.h"
#include "util.h"

namespace thrycap {

namespace {

std::string case_key(const Record &record) {
  return record.pin + " " + to_string(record.edge) + " " + to_string(record.kase) + " (" + record.history + ", " +
         to_string(record.state) + ")";
}

std::string point_label(const Point &point) {
  return point.process + " " + format_number(point.vdd, 10) + " V " + format_number(point.temp, 10) + " C";
}

}  // namespace

double HeldoutError::error_pct() const {
  if (!(direct_ff > 0)) throw Error(key + ": direct value " + format_number(direct_ff) + " fF is not positive");
  return std::fabs(predicted_ff - direct_ff) / direct_ff * 100;
}

std::vector<CaseSeries> case_series(const std::vector<Record> &records, const std::string &source) {
  if (records.empty()) throw Error(source + " holds no record");
  auto failed = failures(records);
  if (!failed.empty()) throw Error(source + ": " + failed.front());

  // points in record order
  std::vector<Point> points;
  std::set<std::string> seen_points;
  for (const auto &record : records)
    if (seen_points.insert(point_label(record.point)).second) points.push_back(record.point);

  // values by case and point
  std::map<std::string, std::map<std::string, double>> values;
  std::vector<std::string> order;
  for (const auto &record : records) {
    if (record.cell != records.front().cell)
      throw Error(source + " holds records of " + records.front().cell + " and " + record.cell);
    std::string key = case_key(record);
    if (!values.count(key)) order.push_back(key);
    if (!values[key].insert({point_label(record.point), record.value_ff}).second)
      throw Error(source + ": " + key + " is given twice at " + point_label(record.point));
  }

  // one series for each case
  std::vector<CaseSeries> series;
  for (const auto &key : order) {
    CaseSeries one;
    one.key = key;
    for (const auto &point : points) {
      auto found = values[key].find(point_label(point));
      if (found == values[key].end()) throw Error(source + ": " + key + " is missing at " + point_label(point));
      one.points.push_back(point);
      one.values.push_back(found->second);
    }
    series.push_back(one);
  }
  return series;
}

SamplingResult evaluate_sampling(Sampling sampling, Model model, const std::vector<Record> &training,
                         const std::vector<Record> &heldout, const std::string &source) {
  SamplingResult result;
  result.sampling = sampling;
  result.model = model;

  // one fit for each case
  for (const auto &series : case_series(training, source + " training")) {
    std::vector<Coded> x;
    for (const auto &point : series.points) x.push_back(coded(point));
    try {
      result.fits.insert({series.key, fit_model(model, x, series.values)});
    } catch (const Error &error) {
      throw Error(source + ": " + series.key + ": " + error.what());
    }
  }

  // held-out values against predictions
  auto direct = case_series(heldout, source + " held-out");
  if (direct.size() != result.fits.size())
    throw Error(source + ": the held-out runs hold " + std::to_string(direct.size()) + " cases, the training " +
                std::to_string(result.fits.size()));
  for (const auto &series : direct) {
    auto fit = result.fits.find(series.key);
    if (fit == result.fits.end()) throw Error(source + ": held-out case " + series.key + " was not trained");
    for (size_t k = 0; k < series.points.size(); ++k) {
      HeldoutError error;
      error.key = series.key;
      error.point = series.points[k];
      error.predicted_ff = fit->second.predict(coded(series.points[k]));
      error.direct_ff = series.values[k];
      result.errors.push_back(error);
    }
  }
  return result;
}

const HeldoutError &worst_error(const std::vector<HeldoutError> &errors) {
  if (errors.empty()) throw Error("no held-out comparison");
  const HeldoutError *worst = &errors.front();
  for (const auto &error : errors)
    if (error.ratio() > worst->ratio()) worst = &error;
  return *worst;
}

std::vector<Record> predicted_records(const std::vector<Record> &training, const Point &point,
                                      const std::string &source) {
  auto series = case_series(training, source);
  std::vector<Record> predicted;
  for (const auto &one : series) {
    std::vector<Coded> x;
    for (const auto &at : one.points) x.push_back(coded(at));
    Fit fit;
    try {
      fit = fit_model(Model::quadratic, x, one.values);
    } catch (const Error &error) {
      throw Error(source + ": " + one.key + ": " + error.what());
    }

    // first record of the case
    auto first = std::find_if(training.begin(), training.end(),
                              [&](const Record &record) { return case_key(record) == one.key; });
    Record record = *first;
    record.point = point;
    record.value_ff = fit.predict(coded(point));
    record.transients = 0;
    record.facing_move = 0;
    record.floating.clear();
    record.message.clear();
    if (!(record.value_ff > 0) || !std::isfinite(record.value_ff))
      throw Error(source + ": " + one.key + " is predicted at " + format_number(record.value_ff) + " fF at " +
                  point_label(point));
    predicted.push_back(record);
  }
  return predicted;
}

double SlopeDifference::difference() const { return std::fabs(supply - temperature); }

SlopeDifference largest_slope_difference(const SamplingResult &result) {
  if (result.fits.empty()) throw Error("no fit to take slopes from");
  SlopeDifference largest;
  bool first = true;
  for (const auto &[key, fit] : result.fits) {
    if (fit.coefficients.size() < 3) throw Error(key + ": the fit has no supply and temperature terms");
    SlopeDifference one{key, fit.coefficients[1], fit.coefficients[2]};
    if (first || one.difference() > largest.difference()) largest = one;
    first = false;
  }
  return largest;
}

const std::pair<std::string, HeldoutError> &HeldoutFigures::worst_of_all() const {
  if (worst.empty()) throw Error("no predicted cell");
  const auto *found = &worst.front();
  for (const auto &entry : worst)
    if (entry.second.ratio() > found->second.ratio()) found = &entry;
  return *found;
}

std::pair<std::string, int> HeldoutFigures::most_transients() const {
  return thrycap::most_transients(std::map<std::string, int>(transients.begin(), transients.end()));
}

HeldoutFigures heldout_figures(const std::vector<CellModels> &cells) {
  if (cells.empty()) throw Error("no predicted cell");
  HeldoutFigures figures;
  std::set<std::string> seen;
  for (const auto &models : cells) {
    if (!seen.insert(models.cell).second) throw Error(models.cell + " is given twice");
    for (const auto *set : {&models.training, &models.heldout})
      for (const auto &record : *set)
        if (record.cell != models.cell)
          throw Error("the records of " + models.cell + " hold a record of " + record.cell);
    SamplingResult result = evaluate_sampling(Sampling::lhs, Model::quadratic, models.training, models.heldout, models.cell);
    figures.worst.push_back({models.cell, worst_error(result.errors)});
    for (const auto &entry : transients_per_pin(models.training)) figures.transients.push_back(entry);
  }
  return figures;
}

void print_heldout_figures(const HeldoutFigures &figures, std::ostream &out) {
  for (const auto &[cell, error] : figures.worst)
    out << "heldout " << cell << ": worst " << error.key << " at " << point_label(error.point) << ": predicted "
        << format_number(error.predicted_ff) << " fF, direct " << format_number(error.direct_ff) << " fF, error "
        << format_number(error.error_pct(), 3) << " %, ratio " << format_number(error.ratio(), 4) << "\n";
  for (const auto &[pin, count] : figures.transients) out << "transients " << pin << ": " << count << "\n";
  out << "heldout_worst_ratio = " << format_number(figures.worst_of_all().second.ratio(), 6) << "\n";
  out << "max_transients_per_pin = " << figures.most_transients().second << "\n";
}

}  // namespace thrycap
