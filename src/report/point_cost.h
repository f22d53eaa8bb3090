#pragma once

#include <string>
#include <vector>

#include "kit.h"

namespace thrycap {

// point budget, flop only
constexpr const char *budget_cell = "DFFHQNx1";
constexpr double point_budget_s = 5;
constexpr int timed_runs = 5;

// the CI sample of the sweep, for six cells on two cores
constexpr double sample_budget_minutes = 8;

// median wall time at tt_0p70v_25c
double point_seconds(const Kit &kit, const std::string &name);

// run by the checkout's own program
double earlier_point_seconds(const std::string &checkout, const std::string &name);

// the whole history walk at a kit corner, as one deck of the checkout's own sweep, the median of three runs
constexpr int timed_walk_runs = 3;
double earlier_walk_seconds(const std::string &checkout, const std::string &name, const std::string &corner);

// wall time of one deck of make sweep, as the run that stored it recorded it with the deck's digest; a deck that
// was never run, or whose recorded digest is not the one given, has no time and is an Error
double deck_seconds(const std::string &name, const std::string &deck, const std::string &digest);
std::string deck_seconds_path(const std::string &name, const std::string &deck);

// decks on a number of workers, each taking the longest deck left, as make -j does with one thread a run
double workers_seconds(std::vector<double> decks, int workers);

}  // namespace thrycap
