#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "session/session.h"
#include "types.h"

namespace thrycap {

// every window of three earlier input events before each measured edge, in one walk at 200 ps
constexpr int sweep_depth = 3;

// idles after which every settled case is measured
const std::vector<double> &sweep_idles_ps();
std::string idle_text(double idle_ps);  // 1ns, 100ns, 10us

// one ngspice run of a cell's sweep: the history walk at a kit corner, or every settled case after one idle
struct SweepDeck {
  std::string id;  // walk_tt_0p70v_25c or idle_10us_ss_0p55v_125c
  Point point;
  double idle_ps = 0;  // 0 for the walk
};

// the walk at each kit corner, then each idle at the kit corners, the predicted corners and the held-out
// point where a latch's settled value once jumped, in that order
std::vector<SweepDeck> sweep_decks();
const SweepDeck &sweep_deck(const std::string &id);

// the plan of a cell's session made into its history sweep: the walk in place of the recipe's steps,
// every edge after the first three measured and classified by its facing node
SessionPlan sweep_plan(const SessionPlan &plan);

// the plan of a cell's session made into one deck of its sweep, at the deck's point alone; an idle deck
// takes the recipe's largest idle step in both option sets
SessionPlan deck_plan(const SessionPlan &plan, const SweepDeck &deck);

// the least and greatest value of one pin and edge over a deck, each with the window of a walk, or the case and
// history of a settled value, that it came after
struct EdgeExtremes {
  std::string pin;
  Edge edge = Edge::rise;
  double least = 0, greatest = 0;
  std::string least_after, greatest_after;
};

// in the order of the first record of each pin and edge; a failed record is an error naming it
std::vector<EdgeExtremes> edge_extremes(const std::vector<Record> &records);

// the written range of each pin and edge, from a point's cases; a failed case is an error
using WrittenRanges = std::map<std::pair<std::string, Edge>, std::pair<double, double>>;
WrittenRanges written_ranges(const std::vector<Record> &cases);

// a deck's extreme outside the written range of its pin and edge by more than 5 % or 0.02 fF
struct SweepMiss {
  std::string cell, deck, pin, after;
  Edge edge = Edge::rise;
  double value = 0;
  double low = 0, high = 0;  // written range
  double ratio = 0;          // distance from the range as a share of the larger of 5 % and 0.02 fF
  std::string describe() const;
};

// the distance of a value from a range as a share of the larger of 5 % and 0.02 fF of the nearer bound
double range_ratio(double value, double low, double high);

// the misses of one deck, worst first; an edge with no written range is an error
std::vector<SweepMiss> sweep_misses(const std::string &cell, const std::string &deck,
                                    const std::vector<EdgeExtremes> &extremes, const WrittenRanges &ranges);

}  // namespace thrycap
