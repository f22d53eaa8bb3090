#pragma once

#include <string>

#include "kit.h"

namespace thrycap {

// the specification gives the cost budget of a point for the flop alone
constexpr const char *budget_cell = "DFFHQNx1";
constexpr double point_budget_s = 5;
constexpr int timed_runs = 5;

// wall time of one point of the cell at tt_0p70v_25c on one core, every case and history, the median of five runs
double point_seconds(const Kit &kit, const std::string &name);

// the same point run by an earlier checkout's own program, recipe and deck templates, in that checkout
double earlier_point_seconds(const std::string &checkout, const std::string &name);

}  // namespace thrycap
