#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "deck/walk.h"
#include "library.h"
#include "report/point_cost.h"
#include "project.h"
#include "session/sweep.h"
#include "session/sweep_report.h"
#include "test_support.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

Record record_of(const std::string &pin, Edge edge, Case kase, double value_ff, const std::string &history = "") {
  Record record;
  record.cell = "DHLx1";
  record.pin = pin;
  record.edge = edge;
  record.kase = kase;
  record.history = history;
  record.point = Point{"tt", 0.7, 25, "tt_0p70v_25c"};
  record.ok = true;
  record.value_ff = value_ff;
  record.transients = 1;
  record.thresholds = thrycap::testing::header_thresholds();
  return record;
}

// D rise written from 0.5 to 0.6 fF, CLK rise from 0.2 to 0.3 fF
WrittenRanges written() {
  return written_ranges({record_of("D", Edge::rise, Case::switching, 0.6), record_of("D", Edge::rise, Case::held, 0.5),
                         record_of("CLK", Edge::rise, Case::switching, 0.3),
                         record_of("CLK", Edge::rise, Case::held, 0.2)});
}

// one pin and edge of a deck from its least and greatest value
std::vector<EdgeExtremes> extremes(double d_least, double d_greatest, double clk_least = 0.25,
                                   double clk_greatest = 0.25) {
  return {{"D", Edge::rise, d_least, d_greatest, "held (closed on D low)", "held (closed on D high)"},
          {"CLK", Edge::rise, clk_least, clk_greatest, "single (a)", "single (b)"}};
}

const std::string deck = "idle_10us_tt_0p70v_25c";

std::string digest_of(char digit) { return std::string(64, digit); }

SweepReport two_decks() {
  SweepReport report;
  report.cell = "DHLx1";
  report.decks.push_back({"walk_tt_0p70v_25c_00", digest_of('a'), extremes(0.51, 0.59)});
  report.decks.push_back({deck, digest_of('b'), extremes(0.52, 0.58, 0.21, 0.29)});
  return report;
}

SweepReportText report_text() {
  SweepReportText text;
  text.run = "`make sweep` in a test";
  text.ngspice = "** ngspice-45 : Circuit level simulation program";
  text.period_ps = 200;
  text.idle_step_ps = 3e4;
  return text;
}

std::string with_line_replaced(std::string text, const std::string &from, const std::string &to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw Error("test text lacks '" + from + "'");
  return text.replace(at, from.size(), to);
}

// walk decks of DHLx1 whose extremes come after windows of its own walk
struct WalkRows {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  Walk walk = history_walk(recipe.inputs, sweep_depth);

  // the walk's index of the n-th window that measures the pin's edge
  size_t window(const std::string &pin, Edge edge, size_t n) const {
    std::string ending = "; " + pin + " " + to_string(edge);
    for (size_t k = 0; k < walk.windows.size(); ++k)
      if (ends_with(after(k), ending) && n-- == 0) return k;
    throw Error("the walk has too few windows of " + pin + " " + to_string(edge));
  }

  std::string after(size_t index) const { return walk.windows[index].describe(recipe.inputs); }

  // both edges of the pins, least after the n-th window of the edge and greatest after the m-th
  DeckResult deck(const std::string &id, const std::vector<std::string> &pins, size_t n, size_t m) const {
    DeckResult result{id, digest_of('a'), {}};
    for (const auto &pin : pins)
      for (Edge edge : {Edge::rise, Edge::fall})
        result.edges.push_back({pin, edge, 0.4, 0.5, after(window(pin, edge, n)), after(window(pin, edge, m))});
    return result;
  }

  // every pin and edge at the three kit corners, ff_0p77v_0c in two pieces, and an idle deck
  SweepReport report() const {
    SweepReport result;
    result.cell = "DHLx1";
    result.decks = {deck("walk_tt_0p70v_25c_00", {"CLK", "D"}, 0, 1), deck("walk_ff_0p77v_0c_00", {"D"}, 1, 2),
                    deck("walk_ff_0p77v_0c_01", {"CLK"}, 2, 1), deck("walk_ss_0p63v_100c_00", {"D", "CLK"}, 1, 0)};
    DeckResult idle{"idle_10us_tt_0p70v_25c", digest_of('b'), {}};
    idle.edges.push_back({"D", Edge::rise, 0.45, 0.52, after(window("D", Edge::rise, 5)), "held (closed on D high)"});
    result.decks.push_back(idle);
    return result;
  }

  // as the bench reads it
  std::vector<size_t> chosen(const SweepReport &report) const {
    std::string text = write_sweep_report(report, {}, report_text());
    return extreme_windows(read_sweep_report(text, "DHLx1.md"), recipe);
  }
};

// walks the plan's steps from every input low: each measured edge must be that of the next window of the list, its
// three leading events those of the window, and the levels before them the window's own
void expect_windows_played(const SessionPlan &plan, const std::vector<size_t> &windows) {
  const auto &inputs = plan.recipe.inputs;
  Walk walk = history_walk(inputs, sweep_depth);
  const auto &steps = plan.recipe.steps;
  std::vector<bool> high(inputs.size(), false);
  std::vector<std::vector<bool>> before;  // levels before each step
  size_t played = 0, start = 0;
  for (size_t k = 0; k < steps.size(); ++k) {
    before.push_back(high);
    auto at = std::find(inputs.begin(), inputs.end(), steps[k].pin) - inputs.begin();
    high[at] = !high[at];
    if (!steps[k].kase) continue;

    ASSERT_LT(played, windows.size()) << "step " << k;
    const Window &window = walk.windows[windows[played]];
    EXPECT_EQ(steps[k].kase, Case::swept);
    EXPECT_EQ(steps[k].history, window.describe(inputs));
    EXPECT_EQ(steps[k].pin, window.measured);
    ASSERT_GE(k, start + 3) << "window " << windows[played];
    for (size_t e = 0; e < 3; ++e) {
      EXPECT_FALSE(steps[k - 3 + e].kase);
      EXPECT_EQ(steps[k - 3 + e].pin, window.earlier[e]);
    }
    EXPECT_EQ(before[k - 3], window.levels) << "window " << windows[played];

    // each toggle to the window's levels once
    std::vector<std::string> toggled;
    for (size_t t = start; t < k - 3; ++t) toggled.push_back(steps[t].pin);
    std::vector<std::string> unique = toggled;
    std::sort(unique.begin(), unique.end());
    EXPECT_EQ(std::unique(unique.begin(), unique.end()), unique.end()) << "window " << windows[played];
    ++played;
    start = k + 1;
  }
  EXPECT_EQ(played, windows.size());
  EXPECT_EQ(start, steps.size());
}

}  // namespace

TEST(WrittenRanges, LeastAndGreatestInBothOrders) {
  std::vector<Record> cases = {record_of("D", Edge::rise, Case::held, 0.5), record_of("D", Edge::rise, Case::switching, 0.6)};
  for (int order = 0; order < 2; ++order) {
    auto ranges = written_ranges(cases);
    EXPECT_DOUBLE_EQ(ranges.at({"D", Edge::rise}).first, 0.5);
    EXPECT_DOUBLE_EQ(ranges.at({"D", Edge::rise}).second, 0.6);
    std::reverse(cases.begin(), cases.end());
  }
  cases[0].ok = false;
  cases[0].message = "failed twice";
  EXPECT_NE(error_of([&] { written_ranges(cases); }).find("failed twice"), std::string::npos);
}

// the least and greatest of a deck, each with what came before it, whichever order the values come in
TEST(EdgeExtremes, LeastAndGreatestInBothOrders) {
  std::vector<Record> records = {record_of("D", Edge::rise, Case::held, 0.47, "closed on D low"),
                                 record_of("D", Edge::rise, Case::switching, 0.55, "transparent"),
                                 record_of("D", Edge::rise, Case::held, 0.51, "D fall while closed")};
  for (int order = 0; order < 2; ++order) {
    auto found = edge_extremes(records);
    ASSERT_EQ(found.size(), 1u);
    EXPECT_DOUBLE_EQ(found[0].least, 0.47);
    EXPECT_EQ(found[0].least_after, "held (closed on D low)");
    EXPECT_DOUBLE_EQ(found[0].greatest, 0.55);
    EXPECT_EQ(found[0].greatest_after, "switching (transparent)");
    std::reverse(records.begin(), records.end());
  }

  // a swept edge names its window alone
  auto walk = edge_extremes({record_of("CLK", Edge::fall, Case::swept, 0.3, "CLK=1 D=0; D rise, D fall, D rise; CLK fall")});
  EXPECT_EQ(walk[0].least_after, "CLK=1 D=0; D rise, D fall, D rise; CLK fall");

  records[1].ok = false;
  records[1].message = "the transient did not finish";
  EXPECT_NE(error_of([&] { edge_extremes(records); }).find("did not finish"), std::string::npos);
}

// 5 % of the value: 0.474 lies 0.026 below 0.5 where 0.0237 is allowed, 0.477 lies 0.023 below where 0.02385 is
TEST(SweepMisses, JustPastFivePercentBelowTheRange) {
  auto misses = sweep_misses("DHLx1", deck, extremes(0.474, 0.55), written());
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NEAR(misses[0].value, 0.474, 1e-12);
  EXPECT_NEAR(misses[0].ratio, 0.026 / 0.0237, 1e-9);
  EXPECT_DOUBLE_EQ(misses[0].low, 0.5);
  EXPECT_DOUBLE_EQ(misses[0].high, 0.6);
  EXPECT_TRUE(sweep_misses("DHLx1", deck, extremes(0.477, 0.55), written()).empty());
}

TEST(SweepMisses, JustPastFivePercentAboveTheRange) {
  auto misses = sweep_misses("DHLx1", deck, extremes(0.55, 0.632), written());
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NEAR(misses[0].ratio, 0.032 / 0.0316, 1e-9);
  EXPECT_TRUE(sweep_misses("DHLx1", deck, extremes(0.55, 0.6301), written()).empty());
}

// 0.02 fF where 5 % is less: 0.1795 lies 0.0205 below 0.2, 0.1805 lies 0.0195 below
TEST(SweepMisses, JustPastTheFloor) {
  auto misses = sweep_misses("DHLx1", deck, extremes(0.55, 0.55, 0.1795, 0.25), written());
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NEAR(misses[0].ratio, 1.025, 1e-9);
  EXPECT_TRUE(sweep_misses("DHLx1", deck, extremes(0.55, 0.55, 0.1805, 0.25), written()).empty());
}

// the miss names cell, pin, edge, case and history, idle and corner
TEST(SweepMisses, MissNamesItsCaseIdleAndCorner) {
  auto misses = sweep_misses("DHLx1", deck, extremes(0.45, 0.55), written());
  ASSERT_EQ(misses.size(), 1u);
  std::string text = misses[0].describe();
  EXPECT_NE(text.find("DHLx1 D rise held (closed on D low) after an idle of 10us at tt_0p70v_25c: 0.45 fF"),
            std::string::npos)
      << text;
  misses = sweep_misses("DHLx1", "walk_ff_0p77v_0c_03", extremes(0.45, 0.55), written());
  EXPECT_NE(misses[0].describe().find("in piece 3 of the walk at ff_0p77v_0c"), std::string::npos) << misses[0].describe();
}

// the settled D rise held of DLLx1 at tt 0.7986 V 80.57 C once read 0.5429 fF after 1 ns and 0.4743 fF after
// 10 us; against a range of 0.49 to 0.52 fF the first lies 0.0229 above, where 0.0271 is allowed, and the second
// 0.0157 below, where 0.0237 is
TEST(SweepMisses, HeldOutPointValuesInsideTheirAllowance) {
  auto ranges = written_ranges({record_of("D", Edge::rise, Case::held, 0.49), record_of("D", Edge::rise, Case::held, 0.52),
                                record_of("CLK", Edge::rise, Case::held, 0.25)});
  EXPECT_TRUE(sweep_misses("DLLx1", "idle_1ns_tt_0p7986v_80p57c", extremes(0.5429, 0.5429), ranges).empty());
  EXPECT_TRUE(sweep_misses("DLLx1", "idle_10us_tt_0p7986v_80p57c", extremes(0.4743, 0.4743), ranges).empty());
  EXPECT_NEAR(range_ratio(0.5429, 0.49, 0.52), 0.0229 / 0.027145, 1e-9);
}

TEST(SweepMisses, InsideTheRangeIsNoMiss) {
  EXPECT_TRUE(sweep_misses("DHLx1", deck, extremes(0.5, 0.6), written()).empty());
  EXPECT_DOUBLE_EQ(range_ratio(0.55, 0.5, 0.6), 0);
}

TEST(SweepMisses, WorstFirstInBothOrders) {
  // 0.1 / 0.02 = 5 below against 0.1 / 0.035 = 2.86 above
  for (auto values : {extremes(0.40, 0.70), extremes(0.40, 0.70, 0.25, 0.25)}) {
    auto misses = sweep_misses("DHLx1", deck, values, written());
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_NEAR(misses[0].value, 0.40, 1e-12);
    EXPECT_GT(misses[0].ratio, misses[1].ratio);
  }
  auto misses = sweep_misses("DHLx1", deck, extremes(0.45, 0.90), written());
  ASSERT_EQ(misses.size(), 2u);
  EXPECT_NEAR(misses[0].value, 0.90, 1e-12);
}

// an edge without a written range, and a written edge without a value, fail
TEST(SweepMisses, UnwrittenOrMissingFails) {
  auto values = extremes(0.5, 0.6);
  values.push_back({"D", Edge::fall, 0.5, 0.5, "a", "b"});
  EXPECT_NE(error_of([&] { sweep_misses("DHLx1", deck, values, written()); }).find("no written range of D fall"),
            std::string::npos);
  values = extremes(0.5, 0.6);
  values.pop_back();
  EXPECT_NE(error_of([&] { sweep_misses("DHLx1", deck, values, written()); }).find("no value of CLK rise"),
            std::string::npos);
}

// DHLx1's walk has 64 windows, 8 to a piece
TEST(SweepDecks, PiecesAtTheKitCornersAndIdlesAtTenPoints) {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  recipe.walk_piece_windows = 8;
  EXPECT_EQ(walk_pieces(recipe), 8);
  auto decks = sweep_decks(recipe);
  ASSERT_EQ(decks.size(), 3u * 8u + 3u * 10u);
  EXPECT_EQ(decks[0].id, "walk_tt_0p70v_25c_00");
  EXPECT_EQ(decks[0].piece, 0);
  EXPECT_EQ(decks[0].idle_ps, 0);
  EXPECT_EQ(decks[23].id, "walk_ss_0p63v_100c_07");
  EXPECT_EQ(decks[24].id, "idle_1ns_tt_0p70v_25c");
  EXPECT_EQ(decks[24].piece, -1);
  EXPECT_EQ(decks.back().id, "idle_10us_tt_0p7986v_80p57c");
  EXPECT_DOUBLE_EQ(decks.back().idle_ps, 1e7);
  EXPECT_DOUBLE_EQ(decks.back().point.vdd, 0.7986);
  EXPECT_DOUBLE_EQ(decks.back().point.temp, 80.57);
  EXPECT_EQ(sweep_deck(recipe, "idle_100ns_ff_0p85v_m40c").point.temp, -40);
  EXPECT_NE(error_of([&] { sweep_deck(recipe, "idle_5ns_tt_0p70v_25c"); }).find("not a deck"), std::string::npos);
  EXPECT_NE(error_of([&] { sweep_deck(recipe, "walk_tt_0p70v_25c_08"); }).find("not a deck"), std::string::npos);

  // a last piece that takes what is left
  recipe.walk_piece_windows = 24;
  EXPECT_EQ(walk_pieces(recipe), 3);
  recipe.walk_piece_windows = 0;
  EXPECT_NE(error_of([&] { walk_pieces(recipe); }).find("walk_piece_windows"), std::string::npos);
}

TEST(SweepDecks, IdsNameTheirPointIdleAndPiece) {
  SweepDeck walk = parse_deck_id("walk_ff_0p77v_0c_12");
  EXPECT_EQ(walk.point.name, "ff_0p77v_0c");
  EXPECT_EQ(walk.piece, 12);
  SweepDeck idle = parse_deck_id("idle_100ns_ss_0p55v_125c");
  EXPECT_DOUBLE_EQ(idle.idle_ps, 1e5);
  EXPECT_EQ(idle.piece, -1);
  for (const char *id : {"walk_ss_0p55v_125c_00", "walk_tt_0p70v_25c_3", "idle_2ns_tt_0p70v_25c", "sweep_tt_0p70v_25c"})
    EXPECT_NE(error_of([&] { parse_deck_id(id); }), "") << id;
}

TEST(SweepPlan, WholeWalkInPlaceOfTheSteps) {
  SessionPlan plan;
  plan.recipe = read_recipe("cells/DHLx1.toml");
  SessionPlan sweep = sweep_plan(plan);
  EXPECT_TRUE(sweep.recipe.settle.empty());
  ASSERT_EQ(sweep.recipe.steps.size(), 67u);
  for (size_t k = 0; k < 3; ++k) EXPECT_FALSE(sweep.recipe.steps[k].kase);
  for (size_t k = 3; k < 67; ++k) {
    EXPECT_EQ(sweep.recipe.steps[k].kase, Case::swept);
    EXPECT_FALSE(sweep.recipe.steps[k].history.empty());
  }
}

// each piece sets the levels before its first window from every input low, plays that window's three leading
// events unmeasured and measures its own windows, which together are the whole walk's, in order
TEST(SweepPlan, PiecesJoinIntoTheWalk) {
  SessionPlan plan;
  plan.recipe = read_recipe("cells/DHLx1.toml");
  plan.recipe.walk_piece_windows = 24;
  std::vector<std::string> whole;
  for (const auto &step : sweep_plan(plan).recipe.steps)
    if (step.kase) whole.push_back(step.history);

  std::vector<std::string> joined;
  for (int piece = 0; piece < walk_pieces(plan.recipe); ++piece) {
    auto steps = sweep_plan(plan, piece).recipe.steps;
    std::vector<bool> high(plan.recipe.inputs.size(), false);
    size_t k = 0;
    for (; k < steps.size() && !steps[k].kase; ++k) {
      auto at = std::find(plan.recipe.inputs.begin(), plan.recipe.inputs.end(), steps[k].pin);
      high[at - plan.recipe.inputs.begin()] = !high[at - plan.recipe.inputs.begin()];
    }
    ASSERT_LT(k, steps.size());
    EXPECT_GE(k, 3u) << "piece " << piece << " has its three leading events";
    for (; k < steps.size(); ++k) {
      ASSERT_TRUE(steps[k].kase) << "piece " << piece << " step " << k;
      joined.push_back(steps[k].history);
    }
  }
  EXPECT_EQ(joined, whole);
  EXPECT_NE(error_of([&] { sweep_plan(plan, 3); }).find("no piece 3"), std::string::npos);
}

// the asynchronous flop's walk passes through RESETN and SETN low together but measures no edge into or out of
// it, in the whole walk, in its pieces and in a played window
TEST(SweepPlan, WalkMeasuresNoEdgeThatTheRecipeExcludes) {
  SessionPlan plan;
  plan.recipe = read_recipe("cells/DFFASRHQNx1.toml");
  const auto &inputs = plan.recipe.inputs;
  Walk walk = history_walk(inputs, sweep_depth);
  std::set<std::string> kept;
  size_t excluded = 0;
  for (const auto &window : walk.windows) {
    std::vector<bool> levels = window.levels;
    for (const auto &pin : window.earlier) {
      size_t i = static_cast<size_t>(std::find(inputs.begin(), inputs.end(), pin) - inputs.begin());
      levels[i] = !levels[i];
    }
    if (plan.recipe.excluded(levels, window.measured))
      ++excluded;
    else
      kept.insert(window.describe(inputs));
  }
  EXPECT_GT(excluded, 0u);
  EXPECT_GT(kept.size(), 0u);

  std::set<std::string> measured;
  for (int piece = 0; piece < walk_pieces(plan.recipe); ++piece)
    for (const auto &step : sweep_plan(plan, piece).recipe.steps)
      if (step.kase) {
        EXPECT_TRUE(measured.insert(step.history).second) << step.history;
      }
  EXPECT_EQ(measured, kept);
  EXPECT_EQ(measured.size() + excluded, walk.windows.size());

  // the first window of the walk starts from every input low
  ASSERT_FALSE(kept.count(walk.windows[0].describe(inputs)));
  std::string message = error_of([&] { windows_plan(plan, {0}); });
  EXPECT_NE(message.find("is in levels that not_measured excludes: no edge into or out of RESETN and SETN low together"),
            std::string::npos)
      << message;
}

// the least and greatest of both pins and edges at the three kit corners, with windows repeated within and across
// corners, give each window once in walk order, whatever the order of the decks and rows; the idle deck is not read
TEST(ExtremeWindows, UnionOfTheWalkRowsInBothOrders) {
  WalkRows rows;
  std::vector<size_t> expected;
  for (const char *pin : {"CLK", "D"})
    for (Edge edge : {Edge::rise, Edge::fall})
      for (size_t n : {0, 1, 2}) expected.push_back(rows.window(pin, edge, n));
  std::sort(expected.begin(), expected.end());
  ASSERT_EQ(std::adjacent_find(expected.begin(), expected.end()), expected.end());

  SweepReport report = rows.report();
  EXPECT_EQ(rows.chosen(report), expected);
  std::reverse(report.decks.begin(), report.decks.end());
  for (auto &deck : report.decks) std::reverse(deck.edges.begin(), deck.edges.end());
  EXPECT_EQ(rows.chosen(report), expected);

  size_t idle_window = rows.window("D", Edge::rise, 5);
  EXPECT_EQ(std::count(expected.begin(), expected.end(), idle_window), 0);
}

// two pieces of one corner give the same pin and edge: only the corner's least and greatest windows are played,
// in either order of the pieces
TEST(ExtremeWindows, CornersExtremesOverItsPieces) {
  WalkRows rows;
  SweepReport report;
  report.cell = "DHLx1";
  for (const auto &corner : kit_corners()) report.decks.push_back(rows.deck("walk_" + corner.name + "_00", {"CLK", "D"}, 0, 1));
  DeckResult second = rows.deck("walk_tt_0p70v_25c_01", {"CLK", "D"}, 2, 3);
  for (auto &edge : second.edges) {
    edge.least = 0.39;     // below the first piece's 0.4
    edge.greatest = 0.49;  // below the first piece's 0.5
  }
  report.decks.push_back(second);

  std::set<size_t> expected;
  for (const char *pin : {"CLK", "D"})
    for (Edge edge : {Edge::rise, Edge::fall}) {
      expected.insert(rows.window(pin, edge, 0));
      expected.insert(rows.window(pin, edge, 1));
      expected.insert(rows.window(pin, edge, 2));
    }
  auto chosen = rows.chosen(report);
  EXPECT_EQ(std::set<size_t>(chosen.begin(), chosen.end()), expected);
  for (const char *pin : {"CLK", "D"})
    for (Edge edge : {Edge::rise, Edge::fall})
      EXPECT_EQ(std::count(chosen.begin(), chosen.end(), rows.window(pin, edge, 3)), 0) << pin;

  std::swap(report.decks[0], report.decks[3]);
  chosen = rows.chosen(report);
  EXPECT_EQ(std::set<size_t>(chosen.begin(), chosen.end()), expected);
}

TEST(ExtremeWindows, TextOfNoWindowFails) {
  WalkRows rows;
  SweepReport report = rows.report();
  report.decks[2].edges[1].greatest_after = "CLK=0 D=0; D rise, D rise, D fall; CLK fall";
  std::string message = error_of([&] { rows.chosen(report); });
  EXPECT_NE(message.find("deck walk_ff_0p77v_0c_01, CLK fall: 'CLK=0 D=0; D rise, D rise, D fall; CLK fall' names no "
                         "window of the walk"),
            std::string::npos)
      << message;

  // a window that measures another edge
  report = rows.report();
  report.decks[0].edges[0].least_after = rows.after(rows.window("D", Edge::fall, 0));
  EXPECT_NE(error_of([&] { rows.chosen(report); }).find("a window of another edge"), std::string::npos);
}

// a kit corner without the walk, an edge missing from it, and the report of another cell fail
TEST(ExtremeWindows, MissingCornerOrEdgeFails) {
  WalkRows rows;
  SweepReport report = rows.report();
  report.decks.erase(report.decks.begin() + 3);
  EXPECT_NE(error_of([&] { rows.chosen(report); }).find("no walk extreme of CLK rise at ss_0p63v_100c"),
            std::string::npos);

  report = rows.report();
  report.decks[2].edges.pop_back();
  EXPECT_NE(error_of([&] { rows.chosen(report); }).find("no walk extreme of CLK fall at ff_0p77v_0c"),
            std::string::npos);

  report = rows.report();
  report.cell = "DLLx1";
  EXPECT_NE(error_of([&] { rows.chosen(report); }).find("not that of DHLx1"), std::string::npos);
}

// each chosen window, in the order given, after toggles to its levels and its three leading events
TEST(WindowsPlan, ChosenWindowsInTheirOrder) {
  SessionPlan plan;
  plan.recipe = read_recipe("cells/DHLx1.toml");
  plan.idle_ps = 1e5;
  std::vector<size_t> windows = {40, 3, 17, 63, 0};
  SessionPlan played = windows_plan(plan, windows);
  EXPECT_TRUE(played.recipe.settle.empty());
  EXPECT_DOUBLE_EQ(played.idle_ps, 0);

  std::vector<std::string> histories, expected;
  for (const auto &step : played.recipe.steps)
    if (step.kase) histories.push_back(step.history);
  Walk walk = history_walk(plan.recipe.inputs, sweep_depth);
  for (size_t number : windows) expected.push_back(walk.windows[number].describe(plan.recipe.inputs));
  EXPECT_EQ(histories, expected);
  expect_windows_played(played, windows);
}

// every window of a two-input and a four-input walk, backwards, starts from its own levels
TEST(WindowsPlan, LevelsBeforeEachWindowAreItsOwn) {
  for (const char *cell : {"DHLx1", "SDFHx1"}) {
    SCOPED_TRACE(cell);
    SessionPlan plan;
    plan.recipe = read_recipe(std::string("cells/") + cell + ".toml");
    std::vector<size_t> windows(history_walk(plan.recipe.inputs, sweep_depth).windows.size());
    for (size_t k = 0; k < windows.size(); ++k) windows[k] = windows.size() - 1 - k;
    expect_windows_played(windows_plan(plan, windows), windows);
  }
}

TEST(WindowsPlan, NoWindowAWindowPastTheWalkOrOneTwiceFails) {
  SessionPlan plan;
  plan.recipe = read_recipe("cells/DHLx1.toml");
  EXPECT_NE(error_of([&] { windows_plan(plan, {}); }).find("no window"), std::string::npos);
  EXPECT_NE(error_of([&] { windows_plan(plan, {3, 64}); }).find("no window 64"), std::string::npos);
  EXPECT_EQ(error_of([&] { windows_plan(plan, {3, 63}); }), "");
  EXPECT_NE(error_of([&] { windows_plan(plan, {3, 5, 3}); }).find("window 3 of the walk is given twice"),
            std::string::npos);
}

// an idle deck keeps the recipe, runs at its point alone and takes the recipe's idle step in both sets; a piece
// of the walk takes the sweep's own set
TEST(SweepPlan, IdleDeckTakesTheRecipesStep) {
  SessionPlan plan;
  plan.recipe = read_recipe("cells/DHLx1.toml");
  plan.recipe.idle_step_ps = 1e4;
  SessionPlan idle = deck_plan(plan, sweep_deck(plan.recipe, "idle_100ns_ss_0p55v_125c"));
  EXPECT_EQ(idle.recipe.steps.size(), plan.recipe.steps.size());
  EXPECT_DOUBLE_EQ(idle.idle_ps, 1e5);
  ASSERT_EQ(idle.points.size(), 1u);
  EXPECT_EQ(idle.points[0].name, "ss_0p55v_125c");
  EXPECT_TRUE(idle.alone);
  EXPECT_DOUBLE_EQ(idle.first.max_step_ps, 1e4);
  EXPECT_DOUBLE_EQ(idle.retry.max_step_ps, 5e3);
  EXPECT_EQ(idle.first.name, sweep_options().name);

  SessionPlan walk = deck_plan(plan, sweep_deck(plan.recipe, "walk_ss_0p63v_100c_00"));
  EXPECT_EQ(walk.first.name, sweep_options().name);
  EXPECT_DOUBLE_EQ(walk.first.max_step_ps, sweep_options().max_step_ps);

  plan.recipe.idle_step_ps = 0;
  EXPECT_NE(error_of([&] { deck_plan(plan, sweep_deck(plan.recipe, "idle_1ns_tt_0p70v_25c")); }).find("idle_step_ns"),
            std::string::npos);
}

TEST(SweepReport, ReadsWhatItWrites) {
  SweepReport report = two_decks();
  std::string text = write_sweep_report(report, {}, report_text());
  SweepReport read = read_sweep_report(text, "report.md");
  EXPECT_EQ(read.cell, "DHLx1");
  ASSERT_EQ(read.decks.size(), 2u);
  EXPECT_EQ(read.decks[1].id, deck);
  EXPECT_EQ(read.decks[1].digest, digest_of('b'));
  ASSERT_EQ(read.decks[1].edges.size(), 2u);
  EXPECT_DOUBLE_EQ(read.decks[1].edges[1].least, 0.21);
  EXPECT_EQ(read.decks[1].edges[0].greatest_after, "held (closed on D high)");
  EXPECT_TRUE(digest_differences(read, report.decks).empty());
}

// the walk's spacing is the recipe's period, 300 ps for the asynchronous flop; a report given none fails
TEST(SweepReport, NamesTheRecipesSpacing) {
  SweepReportText text = report_text();
  EXPECT_NE(write_sweep_report(two_decks(), {}, text).find("events before each measured edge, 200 ps apart"),
            std::string::npos);
  text.period_ps = 300;
  EXPECT_NE(write_sweep_report(two_decks(), {}, text).find("events before each measured edge, 300 ps apart"),
            std::string::npos);
  text.period_ps = 0;
  EXPECT_NE(error_of([&] { write_sweep_report(two_decks(), {}, text); }).find("names no spacing of its walk"),
            std::string::npos);
}

// a missing table, an unparsed row, a garbled value or digest, and a deck given twice fail, naming the line
TEST(SweepReport, GarbledReportFails) {
  std::string text = write_sweep_report(two_decks(), {}, report_text());
  auto message = [&](const std::string &changed) { return error_of([&] { read_sweep_report(changed, "r.md"); }); };
  EXPECT_NE(message(with_line_replaced(text, "## Extremes", "## Other")).find("no Extremes table"), std::string::npos);
  EXPECT_NE(message(with_line_replaced(text, "## Decks", "## Other")).find("Decks table"), std::string::npos);
  EXPECT_NE(message(with_line_replaced(text, "| 0.520000 |", "| 0.52O000 |")).find("least"), std::string::npos);
  EXPECT_NE(message(with_line_replaced(text, "| walk_tt_0p70v_25c_00 | D |", "walk_tt_0p70v_25c_00 | D |")).find("r.md:"),
            std::string::npos);
  EXPECT_NE(message(with_line_replaced(text, digest_of('b'), digest_of('b').substr(1))).find("not a SHA-256"),
            std::string::npos);
  EXPECT_NE(message(with_line_replaced(text, "| " + deck + " | tt", "| walk_tt_0p70v_25c_00 | tt")).find("given twice"),
            std::string::npos);
  EXPECT_NE(message(with_line_replaced(text, "| 0.210000 |", "| |")).find("least"), std::string::npos);
  EXPECT_NE(message("").find("no title"), std::string::npos);
}

TEST(SweepReport, DigestDifferences) {
  SweepReport report = two_decks();
  auto built = report.decks;
  built[1].digest = digest_of('c');
  auto lines = digest_differences(report, built);
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_NE(lines[0].find(deck + " was reported for digest bbbbbbbbbbbb, the deck as built is cccccccccccc"),
            std::string::npos)
      << lines[0];

  built = report.decks;
  built.push_back({"idle_1ns_tt_0p70v_25c", digest_of('d'), {}});
  EXPECT_EQ(digest_differences(report, built).size(), 1u);
  built = {report.decks[0]};
  lines = digest_differences(report, built);
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_NE(lines[0].find("is not a deck of the sweep as built"), std::string::npos);
}

// 0.25 %: 0.5213 against 0.52 is 0.25 % off and passes, 0.5214 fails, and a value edited by 1 % fails either way
TEST(SweepReport, RerunWithinAQuarterPercent) {
  DeckResult reported = two_decks().decks[1];
  DeckResult rerun = reported;
  rerun.edges[0].least = 0.5213;
  EXPECT_TRUE(rerun_differences(reported, rerun, 0.0025).empty());
  rerun.edges[0].least = 0.5214;
  auto lines = rerun_differences(reported, rerun, 0.0025);
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_NE(lines[0].find(deck + " D rise least: reported 0.52 fF, rerun 0.5214 fF"), std::string::npos) << lines[0];

  for (double factor : {1.01, 0.99}) {
    DeckResult edited = reported;
    edited.edges[1].greatest *= factor;
    EXPECT_EQ(rerun_differences(edited, reported, 0.0025).size(), 1u) << factor;
  }

  rerun = reported;
  rerun.edges.pop_back();
  EXPECT_EQ(rerun_differences(reported, rerun, 0.0025).size(), 2u);
  rerun = reported;
  rerun.digest = digest_of('e');
  EXPECT_EQ(rerun_differences(reported, rerun, 0.0025).size(), 1u);
}

TEST(IdleSteps, ChosenStepOfATrialReport) {
  std::string text = "# Largest step of the idles of DHLx1\n\n| 10 ns | tt_0p70v_25c | 59963 | 12600 | 14.2 | yes |\n\n"
                     "Chosen: 10 ns, with 139849 Newton iterations at the three points.\n";
  EXPECT_DOUBLE_EQ(chosen_idle_step_ps(text, "t.md"), 1e4);
  EXPECT_NE(error_of([&] { chosen_idle_step_ps("Chosen: ten ns\n", "t.md"); }).find("names 0 chosen steps"),
            std::string::npos);
  EXPECT_NE(error_of([&] { chosen_idle_step_ps(text + text, "t.md"); }).find("names 2 chosen steps"), std::string::npos);
  EXPECT_NE(error_of([&] { chosen_idle_step_ps("Chosen: 1x ns, with 3 Newton iterations at the three points.\n", "t.md"); })
                .find("chosen step"),
            std::string::npos);
}

// each library cell's recipe takes the step that its committed trials chose
TEST(IdleSteps, RecipesTakeTheCommittedChoice) {
  for (const auto &name : swept_cells()) {
    std::string path = "reports/sweep/" + name + "_idle_steps.md";
    EXPECT_DOUBLE_EQ(read_recipe("cells/" + name + ".toml").idle_step_ps, chosen_idle_step_ps(read_text(path), path))
        << name;
  }
}

// make runs thrycap liberty for the corners of one cell side by side; each builds its decks and asks ngspice its
// version in a folder of its own (one shared folder let one job read another's half-written version file)
TEST(SweepFolders, LibertyJobsOfOneCellHaveTheirOwn) {
  std::string tt = liberty_run_dir("DHLx1", "tt_0p70v_25c");
  std::string ff = liberty_run_dir("DHLx1", "ff_0p77v_0c");
  EXPECT_NE(tt, ff);
  EXPECT_NE(liberty_run_dir("DLLx1", "tt_0p70v_25c"), tt);
  EXPECT_NE(tt, "build/sweep/DHLx1");
}

// 6, 5, 4 and 3 s on two workers, the longest first: 6 + 3 against 5 + 4, so 9 s, in either order of the decks
TEST(SweepCost, TwoWorkersTakeTheLongestDeckFirst) {
  EXPECT_DOUBLE_EQ(workers_seconds({6, 5, 4, 3}, 2), 9);
  EXPECT_DOUBLE_EQ(workers_seconds({3, 4, 5, 6}, 2), 9);
  EXPECT_DOUBLE_EQ(workers_seconds({6, 5, 4, 3}, 1), 18);
  EXPECT_DOUBLE_EQ(workers_seconds({10, 1, 1}, 2), 10);
  EXPECT_NE(error_of([] { workers_seconds({1}, 0); }), "");
}

// a deck without its time, a garbled time and a time of another deck digest fail, naming the file
TEST(SweepCost, DeckWithoutItsTimeFails) {
  std::string dir = "build/sweep/nokit/walk_tt_0p70v_25c_00";
  std::string digest = std::string(64, 'a');
  std::filesystem::create_directories(dir);
  std::filesystem::remove(dir + "/seconds");
  auto message = [&] { return error_of([&] { deck_seconds("nokit", "walk_tt_0p70v_25c_00", digest); }); };
  EXPECT_NE(message().find("has no recorded run"), std::string::npos);
  write_text(dir + "/seconds", "fast " + digest + "\n");
  EXPECT_NE(message().find(dir + "/seconds"), std::string::npos);
  write_text(dir + "/seconds", "12.5\n");
  EXPECT_NE(message().find("is not 'seconds digest'"), std::string::npos);
  write_text(dir + "/seconds", "12.5 " + std::string(64, 'b') + "\n");
  EXPECT_NE(message().find("was recorded for deck digest bbbbbbbbbbbb"), std::string::npos);
  write_text(dir + "/seconds", "12.5 " + digest + "\n");
  EXPECT_DOUBLE_EQ(deck_seconds("nokit", "walk_tt_0p70v_25c_00", digest), 12.5);
  std::filesystem::remove_all("build/sweep/nokit");
}
