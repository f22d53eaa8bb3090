#pragma once

#include <string>
#include <vector>

#include "session/session.h"
#include "types.h"

namespace thrycap {

// every window of three earlier input events before each measured edge, in one walk at 200 ps
constexpr int sweep_depth = 3;

// the plan of a cell's session made into its history sweep: the walk in place of the recipe's steps,
// every edge after the first three measured and classified by its facing node
SessionPlan sweep_plan(const SessionPlan &plan);

// a swept value outside the written range of its pin and edge by more than 5 % or 0.02 fF
struct SweepMiss {
  Record swept;
  double low = 0, high = 0;  // written range
  double ratio = 0;          // distance from the range as a share of the larger of 5 % and 0.02 fF
  std::string describe() const;
};

// the misses of one cell at one corner, worst first; a failed swept edge or a missing pin is an error
std::vector<SweepMiss> sweep_misses(const std::vector<Record> &cases, const std::vector<Record> &swept);

// the swept records of a cell at a named corner, one for every window of its walk and measured at the given
// thresholds; a missing or repeated window is an error naming it, the corner and the source
std::vector<Record> swept_records(const Recipe &recipe, const std::vector<Record> &records, const std::string &corner,
                                  const Thresholds &thresholds, const std::string &source);

}  // namespace thrycap
