#pragma once

#include <string>

#include "kit.h"

namespace thrycap {

// point budget, flop only
constexpr const char *budget_cell = "DFFHQNx1";
constexpr double point_budget_s = 5;
constexpr int timed_runs = 5;

// median wall time at tt_0p70v_25c
double point_seconds(const Kit &kit, const std::string &name);

// run by the checkout's own program
double earlier_point_seconds(const std::string &checkout, const std::string &name);

}  // namespace thrycap
