#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "deck/walk.h"
#include "session/session.h"
#include "types.h"

namespace thrycap {

// input events in each history window
constexpr int sweep_depth = 3;

// idles before the settled cases
const std::vector<double> &sweep_idles_ps();
std::string idle_text(double idle_ps);  // 1ns, 100ns, 10us

// one ngspice run of a cell's sweep: a piece of the history walk at a kit corner, or every settled case after one
// idle
struct SweepDeck {
  std::string id;  // walk_tt_0p70v_25c_03 or idle_10us_ss_0p55v_125c
  Point point;
  double idle_ps = 0;  // 0 for a piece of the walk
  int piece = -1;      // the walk's piece, from 0; -1 for an idle deck
};

// the recipe's walk_piece_windows windows a piece, the last piece taking what is left; the cut depends on the
// recipe alone, so that the decks and their digests are the same on every machine
int walk_pieces(const Recipe &recipe);

// the pieces of the walk at each kit corner, then each idle at the kit corners, the predicted corners and the
// held-out point where a latch's settled value once jumped, in that order
std::vector<SweepDeck> sweep_decks(const Recipe &recipe);
SweepDeck sweep_deck(const Recipe &recipe, const std::string &id);

// the point, idle and piece that a deck's id names, whatever the recipe; an id of another form is an Error
SweepDeck parse_deck_id(const std::string &id);

// CI reruns the first piece of each walk and every eighth after it
constexpr int sample_piece_stride = 8;

// the entry of not_measured whose levels the window's last event goes into or out of, so that the walk does not
// measure it; null for a measured window
const NotMeasured *excluded_window(const Recipe &recipe, const Window &window);

// the plan of a cell's session made into its history walk, every edge after the leading three measured and
// classified by its facing node: with a piece, its windows alone, after toggles from every input low to the levels
// before the piece's first window and that window's three leading events; without, the whole walk
SessionPlan sweep_plan(const SessionPlan &plan, int piece = -1);

struct SweepReport;

// indices into the walk of the windows that came before the least and the greatest value of every pin and edge in
// the report's walk pieces at the kit corners, each window once and in walk order; idle decks are not read
std::vector<size_t> extreme_windows(const SweepReport &report, const Recipe &recipe);

// the plan of a cell's session made into the given windows of its walk, one after another in one deck: for each,
// toggles from the levels that the one before left to the window's own, its three leading events unmeasured and
// its measured event classified by its facing node
SessionPlan windows_plan(const SessionPlan &plan, const std::vector<size_t> &windows);

// the sweep's own option set, chosen by its convergence test, and its retry
OptionSet sweep_options();

// the plan of a cell's session made into one deck of its sweep, at the deck's point alone, under the sweep's
// option set; an idle deck takes the recipe's largest idle step, and half of it in the retry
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
