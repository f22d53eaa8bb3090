#include "session/sweep.h"

#include <algorithm>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <tuple>

#include "deck/recipe.h"
#include "deck/walk.h"
#include "figures.h"
#include "kit.h"
#include "session/records.h"
#include "session/sweep_report.h"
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

int walk_pieces(const Recipe &recipe) {
  if (recipe.walk_piece_windows < 1) throw Error(recipe.source + " gives no walk_piece_windows for the sweep's walk");
  size_t windows = history_walk(recipe.inputs, sweep_depth).windows.size();
  size_t per = static_cast<size_t>(recipe.walk_piece_windows);
  return static_cast<int>((windows + per - 1) / per);
}

std::vector<SweepDeck> sweep_decks(const Recipe &recipe) {
  std::vector<Point> idle_points;
  for (const auto &corner : kit_corners()) idle_points.push_back(corner);
  for (const auto &corner : predicted_corners()) idle_points.push_back(corner);

  // the held-out point at which a latch's settled D rise held once read 0.5429 fF after 1 ns and 0.4743 fF
  // after 10 us, where its node had come to rest
  idle_points.push_back(corner_from_name("tt_0p7986v_80p57c"));

  int pieces = walk_pieces(recipe);
  size_t width = std::max<size_t>(2, std::to_string(pieces - 1).size());
  std::vector<SweepDeck> decks;
  for (const auto &corner : kit_corners())
    for (int piece = 0; piece < pieces; ++piece) {
      std::string number = std::to_string(piece);
      number.insert(0, width - number.size(), '0');
      decks.push_back({"walk_" + corner.name + "_" + number, corner, 0, piece});
    }
  for (double idle : sweep_idles_ps())
    for (const auto &point : idle_points)
      decks.push_back({"idle_" + idle_text(idle) + "_" + point.name, point, idle, -1});
  return decks;
}

SweepDeck parse_deck_id(const std::string &id) {
  static const std::regex walk(R"(^walk_(.+)_(\d{2,})$)");
  static const std::regex idle(R"(^idle_(\d+(?:ns|us))_(.+)$)");
  std::smatch match;
  SweepDeck deck;
  deck.id = id;
  if (std::regex_match(id, match, walk)) {
    deck.point = corner_from_name(match[1]);
    if (!is_kit_corner(deck.point.name)) throw Error("deck " + id + ": a walk runs at a kit corner only");
    deck.piece = std::stoi(match[2]);
    return deck;
  }
  if (std::regex_match(id, match, idle)) {
    deck.point = corner_from_name(match[2]);
    for (double length : sweep_idles_ps())
      if (idle_text(length) == match[1].str()) deck.idle_ps = length;
    if (deck.idle_ps == 0) throw Error("deck " + id + ": " + match[1].str() + " is not an idle of the sweep");
    return deck;
  }
  throw Error("'" + id + "' is not a deck of the sweep");
}

SweepDeck sweep_deck(const Recipe &recipe, const std::string &id) {
  for (const auto &deck : sweep_decks(recipe))
    if (deck.id == id) return deck;
  throw Error("'" + id + "' is not a deck of the sweep of " + recipe.name);
}

namespace {

// the plan with no step of its own, for a sequence of the walk's events
SessionPlan without_steps(const SessionPlan &plan) {
  SessionPlan sweep = plan;
  sweep.recipe.steps.clear();
  sweep.recipe.settle.clear();
  sweep.idle_ps = 0;
  return sweep;
}

}  // namespace

const NotMeasured *excluded_window(const Recipe &recipe, const Window &window) {
  std::vector<bool> levels = window.levels;
  for (const auto &pin : window.earlier) {
    auto at = std::find(recipe.inputs.begin(), recipe.inputs.end(), pin);
    if (at == recipe.inputs.end()) throw Error(recipe.name + ": " + pin + " is not an input");
    size_t input = static_cast<size_t>(at - recipe.inputs.begin());
    levels[input] = !levels[input];
  }
  return recipe.excluded(levels, window.measured);
}

SessionPlan sweep_plan(const SessionPlan &plan, int piece) {
  SessionPlan sweep = without_steps(plan);
  const auto &inputs = plan.recipe.inputs;
  Walk walk = history_walk(inputs, sweep_depth);

  // windows of the piece
  size_t first = 0, count = walk.windows.size();
  if (piece >= 0) {
    if (piece >= walk_pieces(plan.recipe))
      throw Error(plan.recipe.name + ": the walk has no piece " + std::to_string(piece));
    size_t per = static_cast<size_t>(plan.recipe.walk_piece_windows);
    first = static_cast<size_t>(piece) * per;
    count = std::min(per, walk.windows.size() - first);
  }

  // from every input low to the levels before the first window
  const Window &opening = walk.windows[first];
  for (size_t i = 0; i < inputs.size(); ++i)
    if (opening.levels[i]) {
      Step step;
      step.pin = inputs[i];
      sweep.recipe.steps.push_back(step);
    }

  // leading events, then the measured ones
  size_t depth = static_cast<size_t>(walk.depth);
  for (size_t k = first; k < first + depth + count; ++k) {
    Step step;
    step.pin = walk.events[k];
    if (k >= first + depth && !excluded_window(plan.recipe, walk.windows[k - depth])) {
      step.kase = Case::swept;
      step.history = walk.windows[k - depth].describe(inputs);
    }
    sweep.recipe.steps.push_back(step);
  }

  // the walk may end with inputs high, which no later section follows
  return sweep;
}

std::vector<size_t> extreme_windows(const SweepReport &report, const Recipe &recipe) {
  if (report.cell != recipe.name)
    throw Error("the sweep report of " + report.cell + " is not that of " + recipe.name);
  Walk walk = history_walk(recipe.inputs, sweep_depth);
  std::map<std::string, size_t> index;
  for (size_t k = 0; k < walk.windows.size(); ++k) index[walk.windows[k].describe(recipe.inputs)] = k;

  // each corner's least and greatest over all its pieces, for every pin and edge
  struct Extreme {
    double least = 0, greatest = 0;
    std::string least_after, greatest_after;
  };
  std::map<std::tuple<std::string, std::string, Edge>, Extreme> extremes;
  for (const auto &deck : report.decks) {
    SweepDeck known = parse_deck_id(deck.id);
    if (known.idle_ps != 0) continue;
    for (const auto &edge : deck.edges) {
      std::string what =
          "sweep report of " + report.cell + ", deck " + deck.id + ", " + edge.pin + " " + to_string(edge.edge);
      for (const auto &after : {edge.least_after, edge.greatest_after}) {
        if (!index.count(after)) throw Error(what + ": '" + after + "' names no window of the walk");
        if (!ends_with(after, "; " + edge.pin + " " + to_string(edge.edge)))
          throw Error(what + ": '" + after + "' is a window of another edge");
      }
      auto key = std::make_tuple(known.point.name, edge.pin, edge.edge);
      auto found = extremes.find(key);
      if (found == extremes.end()) {
        extremes[key] = {edge.least, edge.greatest, edge.least_after, edge.greatest_after};
        continue;
      }
      if (edge.least < found->second.least) {
        found->second.least = edge.least;
        found->second.least_after = edge.least_after;
      }
      if (edge.greatest > found->second.greatest) {
        found->second.greatest = edge.greatest;
        found->second.greatest_after = edge.greatest_after;
      }
    }
  }
  std::set<size_t> chosen;
  for (const auto &[key, extreme] : extremes) {
    chosen.insert(index.at(extreme.least_after));
    chosen.insert(index.at(extreme.greatest_after));
  }

  // every pin and edge at every kit corner
  for (const auto &corner : kit_corners())
    for (const auto &pin : recipe.inputs)
      for (Edge edge : {Edge::rise, Edge::fall})
        if (!extremes.count({corner.name, pin, edge}))
          throw Error("the sweep report of " + report.cell + " gives no walk extreme of " + pin + " " +
                      to_string(edge) + " at " + corner.name);
  return {chosen.begin(), chosen.end()};
}

SessionPlan windows_plan(const SessionPlan &plan, const std::vector<size_t> &windows) {
  SessionPlan sweep = without_steps(plan);
  const auto &inputs = plan.recipe.inputs;
  Walk walk = history_walk(inputs, sweep_depth);
  if (windows.empty()) throw Error(plan.recipe.name + ": no window of the walk to play");

  std::vector<bool> levels(inputs.size(), false);
  auto play = [&](size_t pin, std::optional<std::string> history) {
    Step step;
    step.pin = inputs[pin];
    if (history) {
      step.kase = Case::swept;
      step.history = *history;
    }
    sweep.recipe.steps.push_back(step);
    levels[pin] = !levels[pin];
  };
  auto pin_index = [&](const std::string &pin) {
    return static_cast<size_t>(std::find(inputs.begin(), inputs.end(), pin) - inputs.begin());
  };

  std::set<size_t> played;
  for (size_t number : windows) {
    if (number >= walk.windows.size())
      throw Error(plan.recipe.name + ": the walk has no window " + std::to_string(number));
    if (!played.insert(number).second)
      throw Error(plan.recipe.name + ": window " + std::to_string(number) + " of the walk is given twice");
    const Window &window = walk.windows[number];

    // levels before the window
    for (size_t i = 0; i < inputs.size(); ++i)
      if (levels[i] != window.levels[i]) play(i, std::nullopt);

    // leading events, then the measured one
    for (const auto &pin : window.earlier) play(pin_index(pin), std::nullopt);
    if (const NotMeasured *entry = excluded_window(plan.recipe, window))
      throw Error(plan.recipe.name + ": window " + std::to_string(number) + " of the walk (" + window.describe(inputs) +
                  ") is in levels that not_measured excludes: " + entry->reason);
    play(pin_index(window.measured), window.describe(inputs));
  }
  return sweep;
}

OptionSet sweep_options() { return {"sweep", "trap", 2e-4, 1e-18, 5, 3e4}; }

SessionPlan deck_plan(const SessionPlan &plan, const SweepDeck &deck) {
  SessionPlan sweep = deck.idle_ps == 0 ? sweep_plan(plan, deck.piece) : plan;
  sweep.points = {deck.point};
  sweep.alone = true;
  sweep.first = sweep_options();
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
  SweepDeck known = parse_deck_id(deck);
  std::string where = known.idle_ps == 0 ? "in piece " + std::to_string(known.piece) + " of the walk at " + known.point.name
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
