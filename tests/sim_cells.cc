#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "sim_support.h"
#include "test_support.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

// every recipe under cells/ is checked case by case at TT; the session tests at the extreme points, which
// cost minutes a cell, run on the cells that the library writes
std::vector<std::string> recipes() {
  std::vector<std::string> names;
  for (const auto &entry : std::filesystem::directory_iterator("cells"))
    if (entry.path().extension() == ".toml") names.push_back(entry.path().stem().string());
  std::sort(names.begin(), names.end());
  return names;
}

void expect_all_agree(const std::vector<Record> &records, const std::vector<Record> &other, double share,
                      const std::string &what) {
  auto reference = by_case(other);
  ASSERT_EQ(records.size(), other.size()) << what;
  for (const auto &record : records) {
    ASSERT_TRUE(record.ok) << describe(record) << ": " << record.message;
    const Record &match = reference.at(key_of(record));
    ASSERT_TRUE(match.ok) << what << ": " << describe(match) << ": " << match.message;
    EXPECT_NEAR(record.value_ff, match.value_ff, share * match.value_ff) << what << ": " << describe(record);
  }
}

}  // namespace

// every case of every recipe at TT, with its facing node past the limit in the same transient
class FacingNode : public ::testing::TestWithParam<std::string> {};

TEST_P(FacingNode, EveryCaseAtTypical) {
  Kit kit = asap7_kit();
  {
    std::string name = GetParam();
    auto plan = cell_session(kit, name, {{"tt", 0.7, 25, ""}}, run_folder("facing_" + name));
    auto records = run_session(plan);
    EXPECT_EQ(records.size(), plan.recipe.measured_cases().size()) << name;
    auto edges = step_edges(plan.recipe.inputs, plan.recipe.steps);
    for (const auto &record : records) {
      ASSERT_TRUE(record.ok) << describe(record) << ": " << record.message;
      EXPECT_EQ(record.transients, 1) << describe(record);
      if (record.kase == Case::switching)
        EXPECT_GT(record.facing_move, 0.9) << describe(record);
      else
        EXPECT_LT(record.facing_move, 0.1) << describe(record);
      if (record.state != State::short_spacing) continue;

      // each floating node in the class that the recipe declares for the history
      for (size_t k = 0; k < plan.recipe.steps.size(); ++k) {
        const Step &step = plan.recipe.steps[k];
        if (step.pin != record.pin || edges[k] != record.edge || step.kase != record.kase ||
            step.history != record.history)
          continue;
        for (const auto &[node, level] : step.levels) {
          bool between = false;
          Level found = classify(record.floating.at(node), plan.recipe.rails.at(node), 0.7, between);
          EXPECT_TRUE(!between && found == level) << describe(record) << ": " << node << " at "
                                                  << record.floating.at(node) << " V, declared " << to_string(level);
        }
      }
    }
  }
}

INSTANTIATE_TEST_SUITE_P(Recipes, FacingNode, ::testing::ValuesIn(recipes()),
                         [](const auto &info) { return info.param; });

// the clock's other edge has both cases where a latch opens, and one where it only closes
TEST(Recipes, ClockFallCases) {
  Recipe flop = load_recipe("DFFHQNx1");
  EXPECT_FALSE(flop.is_single("CLK", Edge::fall));
  Recipe latch = load_recipe("DHLx1");
  EXPECT_TRUE(latch.is_single("CLK", Edge::fall));
  EXPECT_FALSE(latch.is_single("CLK", Edge::rise));
  Recipe low = load_recipe("DLLx1");
  EXPECT_TRUE(low.is_single("CLK", Edge::rise));
  EXPECT_FALSE(low.is_single("CLK", Edge::fall));
}

// SDFHx1 D fall measured as a fall of node 11 after the recipe's own steps leave the master transparent on D,
// where node 11 is the inverse of D and so rises
TEST(Recipes, ScanFlopForcedUnreachableDirectionFails) {
  std::string text = read_text("cells/SDFHx1.toml");
  const std::string declaration =
      "[[unreachable]]\npin = \"D\"\nedge = \"fall\"\ncase = \"switching\"\nmoves = \"fall\"\n"
      "reason = \"node 11 is the inverse of D while the master is transparent on D\"\n\n";
  auto settle = text.find("# settled state\n");
  ASSERT_NE(settle, std::string::npos);
  text.insert(settle, "[[step]]\npin = \"D\"\n\n[[step]]\npin = \"D\"\ncase = \"switching\"\n"
                      "history = \"forced, transparent on D high\"\nmoves = \"fall\"\n\n");
  std::string dir = run_folder("forced_sdfhx1");

  // the reader refuses the step while the declaration stands
  std::string declared = dir + "/declared.toml";
  write_text(declared, text);
  std::string message = error_of([&] { read_recipe(declared); });
  EXPECT_NE(message.find(declared + ": D fall switching with the facing node going fall is declared unreachable but "
                                    "measured, history 'forced, transparent on D high'"),
            std::string::npos)
      << message;

  auto at = text.find(declaration);
  ASSERT_NE(at, std::string::npos);
  text.erase(at, declaration.size());
  std::string forced = dir + "/SDFHx1.toml";
  write_text(forced, text);
  Kit kit = asap7_kit();
  auto plan = plan_for(kit, forced, kit_netlist(kit, "SDFHx1_ASAP7_75t_R", dir), {corner_from_name("tt_0p70v_25c")},
                       dir);
  auto records = run_session(plan);

  // every other case of the transient fails with it
  const std::string forced_case = "SDFHx1 D fall switching (forced, transparent on D high, short) at tt_0p70v_25c: ";
  auto failed = failures(records);
  EXPECT_EQ(failed.size(), records.size());
  auto forced_line = std::find_if(failed.begin(), failed.end(),
                                  [&](const std::string &line) { return line.find(forced_case) == 0; });
  ASSERT_NE(forced_line, failed.end());
  RecordProperty("forced_case", *forced_line);
  EXPECT_NE(forced_line->find("facing node N_M6_d went up, not down"), std::string::npos) << *forced_line;
  for (const auto &line : failed) {
    if (line == *forced_line) continue;
    EXPECT_NE(line.find("another case of this transient failed twice"), std::string::npos) << line;
  }
}

// each cell's session tests apart, so that ctest can run them side by side
class CellSession : public ::testing::TestWithParam<std::string> {};

// points set by alterparam, reset and option temp in one session against decks that carry them
TEST_P(CellSession, ExtremePointsAgainstEachAlone) {
  Kit kit = asap7_kit();
  std::string name = GetParam();
  std::vector<Point> points = {{"ss", 0.55, -40, ""}, {"ff", 0.85, 125, ""}};
  auto plan = cell_session(kit, name, points, run_folder("together_" + name));
  auto together = run_session(plan);

  std::vector<Record> alone;
  for (size_t k = 0; k < points.size(); ++k) {
    plan.points = {points[k]};
    plan.alone = true;
    plan.run_dir = run_folder("alone_" + name + "_" + std::to_string(k));
    auto single = run_session(plan);
    alone.insert(alone.end(), single.begin(), single.end());
  }
  expect_all_agree(together, alone, 0.001, name + " in one session against alone");
}

// half the ramp step, half the largest step and half reltol move no value by more than 0.25 %
TEST_P(CellSession, ConvergenceAtTheExtremes) {
  Kit kit = asap7_kit();
  std::string name = GetParam();
  std::vector<Point> points = {{"ss", 0.55, 125, ""}, {"ff", 0.85, -40, ""}};
  auto plan = cell_session(kit, name, points, run_folder("converge_" + name));
  auto chosen = run_session(plan);

  plan.first.reltol /= 2;
  plan.first.ramp_segments *= 2;
  plan.first.max_step_ps /= 2;

  // KLU stops with a timestep too small in ICGx1's long idles at FF 0.85 V -40 C under the halved set,
  // in its retry too, while the default solver runs the same deck to the end
  plan.retry.klu = false;
  plan.run_dir = run_folder("converge_half_" + name);
  auto halved = run_session(plan);
  expect_all_agree(chosen, halved, 0.0025, name + " against half step and reltol");
}

INSTANTIATE_TEST_SUITE_P(Cells, CellSession, ::testing::ValuesIn(library_cells()),
                         [](const auto &info) { return info.param; });
