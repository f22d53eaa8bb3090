#include "session/sweep.h"

#include <algorithm>

#include "deck/recipe.h"
#include "deck/walk.h"
#include "figures.h"
#include "kit.h"
#include "session/records.h"
#include "util.h"

namespace thrycap {

const std::vector<double> &sweep_idles_ps() {
  static const std::vector<double> idles = {1e3, 1e5, 1e7};
  return idles;
}

std::string idle_text(double idle_ps) {
  if (idle_ps >= 1e6) return format_number(idle_ps / 1e6) + "us";
  return format_number(idle_ps / 1e3) + "ns";
}

std::vector<SweepDeck> sweep_decks() {
  std::vector<Point> idle_points;
  for (const auto &corner : kit_corners()) idle_points.push_back(corner);
  for (const auto &corner : predicted_corners()) idle_points.push_back(corner);

  // the held-out point at which a latch's settled D rise held once read 0.5429 fF after 1 ns and 0.4743 fF
  // after 10 us, where its node had come to rest
  idle_points.push_back(corner_from_name("tt_0p7986v_80p57c"));

  std::vector<SweepDeck> decks;
  for (const auto &corner : kit_corners()) decks.push_back({"walk_" + corner.name, corner, 0});
  for (double idle : sweep_idles_ps())
    for (const auto &point : idle_points) decks.push_back({"idle_" + idle_text(idle) + "_" + point.name, point, idle});
  return decks;
}

const SweepDeck &sweep_deck(const std::string &id) {
  static const std::vector<SweepDeck> decks = sweep_decks();
  auto found = std::find_if(decks.begin(), decks.end(), [&](const SweepDeck &deck) { return deck.id == id; });
  if (found == decks.end()) throw Error("'" + id + "' is not a deck of the sweep");
  return *found;
}

SessionPlan sweep_plan(const SessionPlan &plan) {
  SessionPlan sweep = plan;
  Walk walk = history_walk(plan.recipe.inputs, sweep_depth);
  sweep.recipe.steps.clear();
  sweep.recipe.settle.clear();
  sweep.idle_ps = 0;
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

SessionPlan deck_plan(const SessionPlan &plan, const SweepDeck &deck) {
  SessionPlan sweep = deck.idle_ps == 0 ? sweep_plan(plan) : plan;
  sweep.points = {deck.point};
  sweep.alone = true;
  if (deck.idle_ps == 0) return sweep;

  if (plan.recipe.settle.empty()) throw Error(plan.recipe.name + " lists no settled case");
  if (!(plan.recipe.idle_step_ps > 0)) throw Error(plan.recipe.source + " gives no idle_step_ns for the sweep's idles");
  sweep.idle_ps = deck.idle_ps;
  sweep.first.max_step_ps = plan.recipe.idle_step_ps;
  sweep.retry.max_step_ps = plan.recipe.idle_step_ps / 2;
  return sweep;
}

std::vector<EdgeExtremes> edge_extremes(const std::vector<Record> &records) {
  std::vector<EdgeExtremes> extremes;
  for (const auto &record : records) {
    if (!record.ok) throw Error(describe(record) + " failed: " + record.message);
    std::string after =
        record.kase == Case::swept ? record.history : std::string(to_string(record.kase)) + " (" + record.history + ")";
    auto found = std::find_if(extremes.begin(), extremes.end(), [&](const EdgeExtremes &entry) {
      return entry.pin == record.pin && entry.edge == record.edge;
    });
    if (found == extremes.end()) {
      extremes.push_back({record.pin, record.edge, record.value_ff, record.value_ff, after, after});
      continue;
    }
    if (record.value_ff < found->least) {
      found->least = record.value_ff;
      found->least_after = after;
    }
    if (record.value_ff > found->greatest) {
      found->greatest = record.value_ff;
      found->greatest_after = after;
    }
  }
  return extremes;
}

WrittenRanges written_ranges(const std::vector<Record> &cases) {
  WrittenRanges ranges;
  for (const auto &kase : cases) {
    if (!kase.ok) throw Error(describe(kase) + " failed: " + kase.message);
    auto key = std::make_pair(kase.pin, kase.edge);
    auto found = ranges.find(key);
    if (found == ranges.end()) {
      ranges[key] = {kase.value_ff, kase.value_ff};
      continue;
    }
    found->second.first = std::min(found->second.first, kase.value_ff);
    found->second.second = std::max(found->second.second, kase.value_ff);
  }
  return ranges;
}

double range_ratio(double value, double low, double high) {
  double bound = value < low ? low : value > high ? high : value;
  return error_ratio(bound, value);
}

std::string SweepMiss::describe() const {
  const SweepDeck &known = sweep_deck(deck);
  std::string where = known.idle_ps == 0 ? "in the walk at " + known.point.name
                                         : "after an idle of " + idle_text(known.idle_ps) + " at " + known.point.name;
  return cell + " " + pin + " " + to_string(edge) + " " + after + " " + where + ": " + format_number(value, 4) +
         " fF against the written range " + format_number(low, 4) + " to " + format_number(high, 4) + " fF, " +
         format_number(ratio, 3) + " of the 5 % or 0.02 fF allowed";
}

std::vector<SweepMiss> sweep_misses(const std::string &cell, const std::string &deck,
                                    const std::vector<EdgeExtremes> &extremes, const WrittenRanges &ranges) {
  std::vector<SweepMiss> misses;
  for (const auto &entry : extremes) {
    auto range = ranges.find({entry.pin, entry.edge});
    if (range == ranges.end())
      throw Error(cell + " " + deck + ": no written range of " + entry.pin + " " + to_string(entry.edge) + " to judge against");
    auto [low, high] = range->second;
    for (auto [value, after] : {std::make_pair(entry.least, entry.least_after),
                                std::make_pair(entry.greatest, entry.greatest_after)}) {
      double ratio = range_ratio(value, low, high);
      if (ratio > 1) misses.push_back({cell, deck, entry.pin, after, entry.edge, value, low, high, ratio});
    }
  }
  for (const auto &[key, range] : ranges)
    if (std::none_of(extremes.begin(), extremes.end(),
                     [&](const EdgeExtremes &entry) { return entry.pin == key.first && entry.edge == key.second; }))
      throw Error(cell + " " + deck + ": no value of " + key.first + " " + to_string(key.second) + " to judge");
  std::sort(misses.begin(), misses.end(), [](const SweepMiss &a, const SweepMiss &b) { return a.ratio > b.ratio; });
  return misses;
}

}  // namespace thrycap
