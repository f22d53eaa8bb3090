#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "figures.h"
#include "kit.h"

namespace thrycap {

// our rise and fall figures beside the kit's at each kit corner; a failed point is an error
std::vector<KitComparison> kit_comparisons(const Kit &kit, const std::vector<std::string> &names);
std::vector<KitComparison> kit_comparisons(const Kit &kit, const std::map<std::string, std::vector<Record>> &records);

// prints kit_median_error_pct; fails on any failed point
int run_accuracy(const Kit &kit, const std::vector<std::string> &names, std::ostream &out, std::ostream &err);
int run_accuracy(const Kit &kit, const std::map<std::string, std::vector<Record>> &records, std::ostream &out,
                 std::ostream &err);

// heldout_worst_ratio and max_transients_per_pin from the Latin hypercube training and held-out records of
// the predicted cells, then as above when names is not empty
int run_accuracy(const Kit &kit, const std::vector<std::string> &names, const std::vector<std::string> &predicted,
                 std::ostream &out, std::ostream &err);

}  // namespace thrycap
