#include <algorithm>

#include "bench/accuracy.h"
#include "liberty/reader.h"
#include "project.h"
#include "session/records.h"
#include "surrogate/study.h"
#include "util.h"

namespace thrycap {

std::vector<KitComparison> kit_comparisons(const Kit &kit, const std::map<std::string, std::vector<Record>> &records) {
  std::vector<KitComparison> comparisons;
  Thresholds thresholds = kit_thresholds(kit);
  for (const auto &corner : kit_corners()) {
    LibertyGroup library = read_liberty(kit.liberty(corner.process));

    // the kit file must be the corner it stands for
    const std::string *voltage = library.attribute("nom_voltage");
    const std::string *temperature = library.attribute("nom_temperature");
    if (!voltage || !temperature || parse_number(*voltage, "nom_voltage") != corner.vdd ||
        parse_number(*temperature, "nom_temperature") != corner.temp)
      throw Error(kit.liberty(corner.process) + " is not at " + corner.name);

    for (const auto &[name, all] : records) {
      Recipe recipe = load_recipe(name);
      auto at = cell_records(recipe, all, corner.name, thresholds, records_path(name));
      for (const auto &figure : pin_figures(at, recipe.inputs)) {
        PinCapacitance kit_pin = pin_capacitance(library, recipe.cell, figure.pin);
        comparisons.push_back({name, figure.pin, corner.name, Edge::rise, figure.rise_max, kit_pin.rise_max});
        comparisons.push_back({name, figure.pin, corner.name, Edge::fall, figure.fall_max, kit_pin.fall_max});
      }
    }
  }
  return comparisons;
}

namespace {

std::map<std::string, std::vector<Record>> records_of(const std::vector<std::string> &names) {
  std::map<std::string, std::vector<Record>> records;
  for (const auto &name : names) records[name] = read_records(records_path(name));
  return records;
}

}  // namespace

std::vector<KitComparison> kit_comparisons(const Kit &kit, const std::vector<std::string> &names) {
  return kit_comparisons(kit, records_of(names));
}

int run_accuracy(const Kit &kit, const std::map<std::string, std::vector<Record>> &records, std::ostream &out,
                 std::ostream &err) {
  size_t failed = 0;
  for (const auto &[name, cell_records] : records)
    for (const auto &line : failures(cell_records)) {
      err << "failed point: " << line << "\n";
      ++failed;
    }
  if (failed) {
    err << "thrycap accuracy: " << failed << " failed case(s); no figure is given\n";
    return 1;
  }

  auto comparisons = kit_comparisons(kit, records);
  for (const auto &comparison : comparisons)
    out << comparison.cell << " " << comparison.pin << " " << to_string(comparison.edge) << " at " << comparison.corner
        << ": ours " << format_number(comparison.ours) << " fF, kit " << format_number(comparison.kit) << " fF, error "
        << format_number(comparison.error_pct(), 3) << " %\n";
  out << "kit_median_error_pct = " << format_number(kit_median_error_pct(comparisons), 6) << "\n";
  return 0;
}

int run_accuracy(const Kit &kit, const std::vector<std::string> &names, std::ostream &out, std::ostream &err) {
  return run_accuracy(kit, records_of(names), out, err);
}

namespace {

// a failed training or held-out point gives no figure
int run_heldout(const std::vector<std::string> &predicted, std::ostream &out, std::ostream &err) {
  std::vector<CellModels> models;
  size_t failed = 0;
  for (const auto &cell : predicted) {
    CellModels one{cell, read_records(study_records_path(cell, "lhs")), read_records(study_records_path(cell, "heldout"))};
    for (const auto *set : {&one.training, &one.heldout})
      for (const auto &line : failures(*set)) {
        err << "failed point: " << line << "\n";
        ++failed;
      }
    models.push_back(std::move(one));
  }
  if (failed) {
    err << "thrycap accuracy: " << failed << " failed case(s) of the training or held-out runs; no figure is given\n";
    return 1;
  }
  print_heldout_figures(heldout_figures(models), out);
  return 0;
}

}  // namespace

// the held-out and budget figures of the predicted cells, then the kit median of the cells' session records
int run_accuracy(const Kit &kit, const std::vector<std::string> &names, const std::vector<std::string> &predicted,
                 std::ostream &out, std::ostream &err) {
  if (names.empty() && predicted.empty()) throw Error("name a cell or a predicted cell");
  for (const auto &cell : predicted)
    if (!names.empty() && std::find(names.begin(), names.end(), cell) == names.end())
      throw Error("predicted cell " + cell + " is not among the cells checked");
  if (!predicted.empty()) {
    int status = run_heldout(predicted, out, err);
    if (status != 0 || names.empty()) return status;
  }
  return run_accuracy(kit, names, out, err);
}

}  // namespace thrycap
