#include "session/sweep.h"

#include <algorithm>
#include <cmath>

#include "check/figures.h"
#include "deck/recipe.h"
#include "deck/walk.h"
#include "session/records.h"
#include "util.h"

namespace thrycap {

SessionPlan sweep_plan(const SessionPlan &plan) {
  SessionPlan sweep = plan;
  Walk walk = history_walk(plan.recipe.inputs, sweep_depth);
  sweep.recipe.steps.clear();
  sweep.recipe.settle.clear();
  for (size_t k = 0; k < walk.events.size(); ++k) {
    Step step;
    step.pin = walk.events[k];
    if (k >= static_cast<size_t>(walk.depth)) {
      step.kase = Case::swept;
      step.history = walk.windows[k - walk.depth].describe(plan.recipe.inputs);
    }
    sweep.recipe.steps.push_back(step);
  }

  // the walk may end with inputs high, which no later section follows
  return sweep;
}

std::vector<Record> swept_records(const Recipe &recipe, const std::vector<Record> &records, const std::string &corner,
                                  const Thresholds &thresholds, const std::string &source) {
  std::vector<Record> found;
  for (const auto &record : records) {
    if (record.point.name != corner) continue;
    if (record.cell != recipe.name || record.kase != Case::swept)
      throw Error(source + ": " + describe(record) + " is not a swept edge of " + recipe.name);
    if (record.thresholds != thresholds)
      throw Error(source + ": " + describe(record) + " was measured at other thresholds than the kit's header gives");
    found.push_back(record);
  }

  Walk walk = history_walk(recipe.inputs, sweep_depth);
  for (const auto &window : walk.windows) {
    std::string history = window.describe(recipe.inputs);
    auto count = std::count_if(found.begin(), found.end(), [&](const Record &record) { return record.history == history; });
    if (count != 1)
      throw Error(source + ": " + recipe.name + " at " + corner + " has " + std::to_string(count) +
                  " swept records after '" + history + "'");
  }
  if (found.size() != walk.windows.size())
    throw Error(source + ": " + recipe.name + " at " + corner + " has a swept record of no window of its walk");
  return found;
}

std::string SweepMiss::describe() const {
  return thrycap::describe(swept) + ": " + format_number(swept.value_ff, 4) +
         " fF against the written range " + format_number(low, 4) + " to " + format_number(high, 4) +
         " fF, " + format_number(ratio, 3) + " of the 5 % or 0.02 fF allowed";
}

std::vector<SweepMiss> sweep_misses(const std::vector<Record> &cases, const std::vector<Record> &swept) {
  std::vector<SweepMiss> misses;
  for (const auto &record : swept) {
    if (!record.ok) throw Error(thrycap::describe(record) + " failed: " + record.message);
    bool found = false;
    double low = 0, high = 0;
    for (const auto &kase : cases) {
      if (kase.pin != record.pin || kase.edge != record.edge) continue;
      if (!kase.ok) throw Error(thrycap::describe(kase) + " failed: " + kase.message);
      low = found ? std::min(low, kase.value_ff) : kase.value_ff;
      high = found ? std::max(high, kase.value_ff) : kase.value_ff;
      found = true;
    }
    if (!found) throw Error("no written range of " + record.pin + " " + to_string(record.edge) + " to sweep against");

    double bound = record.value_ff < low ? low : record.value_ff > high ? high : record.value_ff;
    double ratio = error_ratio(bound, record.value_ff);
    if (ratio > 1) misses.push_back({record, low, high, ratio});
  }
  std::sort(misses.begin(), misses.end(), [](const SweepMiss &a, const SweepMiss &b) { return a.ratio > b.ratio; });
  return misses;
}

}  // namespace thrycap
