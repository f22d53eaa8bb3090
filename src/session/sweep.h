#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "session/session.h"
#include "types.h"

namespace thrycap {

// input events in each history window
constexpr int sweep_depth = 3;

// idles before the settled cases
const std::vector<double> &sweep_idles_ps();
std::string idle_text(double idle_ps);  // 1ns, 100ns, 10us

// one ngspice run of a sweep, a walk at a kit corner or the settled cases after one idle
struct SweepDeck {
  std::string id;  // walk_tt_0p70v_25c or idle_10us_ss_0p55v_125c
  Point point;
  double idle_ps = 0;  // 0 for the walk
};

// walks at the kit corners, then each idle at the kit corners, the predicted corners and one held-out point
std::vector<SweepDeck> sweep_decks();
const SweepDeck &sweep_deck(const std::string &id);

// history walk in place of the recipe steps
SessionPlan sweep_plan(const SessionPlan &plan);

// one deck at its point alone, an idle deck with the recipe's idle step
SessionPlan deck_plan(const SessionPlan &plan, const SweepDeck &deck);

// least and greatest value of a pin and edge over a deck, with what came before each
struct EdgeExtremes {
  std::string pin;
  Edge edge = Edge::rise;
  double least = 0, greatest = 0;
  std::string least_after, greatest_after;
};

// in order of first appearance
std::vector<EdgeExtremes> edge_extremes(const std::vector<Record> &records);

// written range of each pin and edge, from a point's cases
using WrittenRanges = std::map<std::pair<std::string, Edge>, std::pair<double, double>>;
WrittenRanges written_ranges(const std::vector<Record> &cases);

// deck extreme outside its written range by more than the allowed error
struct SweepMiss {
  std::string cell, deck, pin, after;
  Edge edge = Edge::rise;
  double value = 0;
  double low = 0, high = 0;  // written range
  double ratio = 0;          // see range_ratio
  std::string describe() const;
};

// distance of a value from a range, as error_ratio of the nearer bound against the value
double range_ratio(double value, double low, double high);

// misses of one deck, worst first
std::vector<SweepMiss> sweep_misses(const std::string &cell, const std::string &deck,
                                    const std::vector<EdgeExtremes> &extremes, const WrittenRanges &ranges);

}  // namespace thrycap
