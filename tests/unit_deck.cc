#include <gtest/gtest.h>

#include "test_support.h"

#include <functional>
#include <string>

#include "deck/deck.h"
#include "deck/recipe.h"
#include "types.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {


Thresholds slew(double low_rise, double high_rise, double low_fall, double high_fall) {
  Thresholds thresholds;
  thresholds.slew_lower_rise = low_rise;
  thresholds.slew_upper_rise = high_rise;
  thresholds.slew_lower_fall = low_fall;
  thresholds.slew_upper_fall = high_fall;
  thresholds.input_rise = thresholds.input_fall = 50;
  thresholds.output_rise = thresholds.output_fall = 50;
  return thresholds;
}

const Thresholds kit_thresholds = slew(10, 90, 10, 90);

// last knot of the ramp that starts at start_ps, with the ten segments used below
double ramp_end(const Timeline &timeline, const std::string &pin, double start_ps) {
  const auto &wave = timeline.waves.at(pin);
  for (size_t i = 0; i + 10 < wave.size(); ++i)
    if (wave[i].first == start_ps) return wave[i + 10].first;
  return -1;
}

const std::string small_recipe = "tests/cases/unit/recipe_good.toml";

}  // namespace

// the small latch recipe: step 1 is D rise switching at 200 ps, step 2 D fall switching at 400 ps
TEST(Timeline, RiseWindow) {
  Timeline timeline = make_timeline(read_recipe(small_recipe), kit_thresholds, 40, 10);
  const Measure &rise = timeline.measures.at(0);
  EXPECT_EQ(rise.pin, "D");
  EXPECT_EQ(rise.edge, Edge::rise);
  EXPECT_DOUBLE_EQ(rise.start_ps, 200);
  EXPECT_DOUBLE_EQ(rise.from_ps, 205);
  EXPECT_DOUBLE_EQ(rise.to_ps, 245);
  EXPECT_DOUBLE_EQ(rise.swing_share, 0.8);
  EXPECT_DOUBLE_EQ(ramp_end(timeline, "D", 200), 250);
  EXPECT_EQ(rise.moves, Edge::fall);
}

TEST(Timeline, FallWindow) {
  Timeline timeline = make_timeline(read_recipe(small_recipe), kit_thresholds, 40, 10);
  const Measure &fall = timeline.measures.at(1);
  EXPECT_EQ(fall.pin, "D");
  EXPECT_EQ(fall.edge, Edge::fall);
  EXPECT_DOUBLE_EQ(fall.start_ps, 400);
  EXPECT_DOUBLE_EQ(fall.from_ps, 405);
  EXPECT_DOUBLE_EQ(fall.to_ps, 445);
  EXPECT_DOUBLE_EQ(fall.swing_share, -0.8);
  EXPECT_DOUBLE_EQ(ramp_end(timeline, "D", 400), 450);
}

TEST(Timeline, NarrowThresholdsLengthenRamp) {
  Timeline timeline = make_timeline(read_recipe(small_recipe), slew(20, 80, 20, 80), 40, 10);
  const Measure &rise = timeline.measures.at(0);
  EXPECT_NEAR(ramp_end(timeline, "D", 200) - 200, 66.67, 0.01);
  EXPECT_NEAR(rise.from_ps, 213.33, 0.01);
  EXPECT_NEAR(rise.to_ps, 253.33, 0.01);
  EXPECT_DOUBLE_EQ(rise.swing_share, 0.6);
}

// rise 10/90 against fall 20/80, so each edge must take its own pair
TEST(Timeline, EdgesUseTheirOwnThresholds) {
  Timeline timeline = make_timeline(read_recipe(small_recipe), slew(10, 90, 20, 80), 40, 10);
  EXPECT_DOUBLE_EQ(ramp_end(timeline, "D", 200) - 200, 50);
  EXPECT_NEAR(ramp_end(timeline, "D", 400) - 400, 66.67, 0.01);
  EXPECT_NEAR(timeline.measures.at(1).from_ps, 413.33, 0.01);
  EXPECT_DOUBLE_EQ(timeline.measures.at(1).swing_share, -0.6);

  timeline = make_timeline(read_recipe(small_recipe), slew(20, 80, 10, 90), 40, 10);
  EXPECT_NEAR(ramp_end(timeline, "D", 200) - 200, 66.67, 0.01);
  EXPECT_DOUBLE_EQ(ramp_end(timeline, "D", 400) - 400, 50);
}

// step 4 (D falls at 800 ps) is held with N_M11_s low
TEST(Timeline, LevelsFollowStimulus) {
  Timeline timeline = make_timeline(read_recipe(small_recipe), kit_thresholds, 40, 10);
  ASSERT_EQ(timeline.measures.size(), 5u);
  const Measure &measure = timeline.measures.at(3);
  EXPECT_EQ(measure.index, 4);
  EXPECT_EQ(measure.pin, "D");
  EXPECT_EQ(measure.edge, Edge::fall);
  EXPECT_EQ(measure.kase, Case::held);
  EXPECT_EQ(measure.history, "after a D rise");
  EXPECT_EQ(measure.facing, "N_M3_d");
  EXPECT_DOUBLE_EQ(measure.start_ps, 800);
  EXPECT_DOUBLE_EQ(measure.before_ps, 799);
  EXPECT_DOUBLE_EQ(measure.after_ps, 999);
  EXPECT_EQ(measure.levels, (std::map<std::string, double>{{"d", 1}, {"vdd", 1}}));
  EXPECT_EQ(measure.floating_levels, (std::map<std::string, Level>{{"N_M11_s", Level::low}}));
  EXPECT_EQ(measure.rails.at("N_M11_s"), "vdd");
  EXPECT_EQ(measure.state, State::short_spacing);
  EXPECT_DOUBLE_EQ(measure.idle_ps, 0);
}

// with an idle, the short section runs unmeasured to 1.4 ns and the settle section follows, each of its four
// steps after the idle
TEST(Timeline, SettledAfterOneIdle) {
  Timeline timeline = make_timeline(read_recipe(small_recipe), kit_thresholds, 40, 10, 1e5);
  ASSERT_EQ(timeline.measures.size(), 4u);
  const Measure &first = timeline.measures.at(0);
  EXPECT_EQ(first.index, 1);
  EXPECT_EQ(first.state, State::settled);
  EXPECT_DOUBLE_EQ(first.idle_ps, 1e5);
  EXPECT_DOUBLE_EQ(first.start_ps, 1400 + 1e5);
  EXPECT_DOUBLE_EQ(timeline.measures.at(1).start_ps, 1400 + 200 + 2e5);
  EXPECT_DOUBLE_EQ(timeline.stop_ps, 1400 + 4 * (200 + 1e5));

  // a shorter idle moves every edge and nothing else
  Timeline shorter = make_timeline(read_recipe(small_recipe), kit_thresholds, 40, 10, 1e3);
  EXPECT_DOUBLE_EQ(shorter.measures.at(1).start_ps, 1400 + 200 + 2e3);
  EXPECT_EQ(shorter.measures.at(1).history, timeline.measures.at(1).history);
}

// the short section's waves run the same in a point and before the idles
TEST(Timeline, IdleKeepsTheShortStimulus) {
  Timeline point = make_timeline(read_recipe(small_recipe), kit_thresholds, 40, 10);
  Timeline settled = make_timeline(read_recipe(small_recipe), kit_thresholds, 40, 10, 1e3);
  for (const auto &[pin, wave] : point.waves) {
    const auto &longer = settled.waves.at(pin);
    ASSERT_GE(longer.size(), wave.size()) << pin;
    for (size_t k = 0; k < wave.size(); ++k) EXPECT_EQ(longer[k], wave[k]) << pin << " knot " << k;
  }
}

TEST(Timeline, IdleMustBeATime) {
  Recipe recipe = read_recipe(small_recipe);
  EXPECT_THROW(make_timeline(recipe, kit_thresholds, 40, 10, -1), Error);
  recipe.settle.clear();
  std::string message = error_of([&] { make_timeline(recipe, kit_thresholds, 40, 10, 1e3); });
  EXPECT_NE(message.find("settle section"), std::string::npos) << message;
}

TEST(Timeline, OptionSets) {
  EXPECT_DOUBLE_EQ(first_options().max_step_ps, 3e4);
  EXPECT_LT(retry_options().max_step_ps, first_options().max_step_ps);
}

// half the 200 ps step is the limit: 79.9 ps gives a 99.875 ps ramp, 80.1 ps one of 100.125 ps
TEST(Timeline, RampMustSettleWithinStep) {
  Recipe recipe = read_recipe(small_recipe);
  EXPECT_NO_THROW(make_timeline(recipe, kit_thresholds, 79.9, 10));
  std::string message = error_of([&] { make_timeline(recipe, kit_thresholds, 80.1, 10); });
  EXPECT_NE(message.find("does not settle"), std::string::npos) << message;
}

// a ramp of no length puts two knots of the stimulus at the same time
TEST(Timeline, NonPositiveTransitionFails) {
  Recipe recipe = read_recipe(small_recipe);
  EXPECT_NO_THROW(make_timeline(recipe, kit_thresholds, 0.1, 10));
  EXPECT_THROW(make_timeline(recipe, kit_thresholds, 0, 10), Error);
  EXPECT_THROW(make_timeline(recipe, kit_thresholds, -40, 10), Error);
}

TEST(Timeline, RampNeedsSegment) {
  Recipe recipe = read_recipe(small_recipe);
  EXPECT_NO_THROW(make_timeline(recipe, kit_thresholds, 40, 1));
  EXPECT_THROW(make_timeline(recipe, kit_thresholds, 40, 0), Error);
}

TEST(Timeline, MissingThresholdsFail) {
  EXPECT_THROW(make_timeline(read_recipe(small_recipe), Thresholds{}, 40, 10), Error);
}

TEST(Timeline, SwappedThresholdsFail) {
  EXPECT_THROW(make_timeline(read_recipe(small_recipe), slew(90, 10, 90, 10), 40, 10), Error);
}

TEST(Fill, ReplacesEveryMark) {
  std::string text = fill("* thrycap @NAME@ @CORNER@\nxdut @NAME@\n", {{"NAME", "DHLx1"}, {"CORNER", "tt_0p70v_25c"}});
  EXPECT_EQ(text, "* thrycap DHLx1 tt_0p70v_25c\nxdut DHLx1\n");
}

TEST(Fill, UnfilledMarkFails) {
  std::string message = error_of([] { fill("* thrycap @NAME@ @CORNER@\n", {{"NAME", "DHLx1"}}); });
  EXPECT_NE(message.find("@CORNER@"), std::string::npos) << message;
}

TEST(Fill, DeckTemplatesAreFilled) {
  Timeline timeline = make_timeline(read_recipe(small_recipe), kit_thresholds, 40, 10);
  Point point{"tt", 0.7, 25, "tt_0p70v_25c"};
  std::string block = point_block("decks", timeline, first_options(), point, 3, false);
  EXPECT_EQ(block.find('@'), std::string::npos) << block;
  EXPECT_NE(block.find("echo thrycap point 3 tt 0.7 25"), std::string::npos) << block;
  EXPECT_NE(block.find(" 0 30000p uic"), std::string::npos) << block;
  EXPECT_NE(block.find("let thrycap_point = 0 * time + 3\nwrite point_3.raw v(d) i(vd) "), std::string::npos) << block;
  EXPECT_EQ(block.find("meas tran"), std::string::npos) << block;

  // ngspice's own statements, to hold the raw reading against
  std::string both = point_block("decks", timeline, first_options(), point, 3, false, true);
  EXPECT_NE(both.find("meas tran charge1 integ i(vd) from=205p to=245p"), std::string::npos) << both;
  EXPECT_NE(both.find("write point_3.raw"), std::string::npos) << both;

  std::string session = session_deck("decks", "DHLx1", "bsimcmg.osdi", block);
  EXPECT_EQ(session.find('@'), std::string::npos) << session;
}
