#include <gtest/gtest.h>

#include "test_support.h"

#include <functional>
#include <string>
#include <vector>

#include <filesystem>

#include "deck/recipe.h"
#include "types.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {


std::string broken(const std::string &name) {
  return error_of([&] { read_recipe("tests/cases/unit/" + name + ".toml"); });
}

}  // namespace

TEST(Recipe, FlipFlop) {
  Recipe recipe = read_recipe("cells/DFFHQNx1.toml");
  EXPECT_EQ(recipe.name, "DFFHQNx1");
  EXPECT_EQ(recipe.cell, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(recipe.inputs, (std::vector<std::string>{"CLK", "D"}));
  EXPECT_EQ(recipe.outputs, (std::vector<std::string>{"QN"}));
  EXPECT_EQ(recipe.clocks, (std::vector<std::string>{"CLK"}));
  EXPECT_EQ(recipe.group, "ff");
  EXPECT_EQ(recipe.group_attributes.at("clocked_on"), "CLK");
  EXPECT_EQ(recipe.facing_node("D", Edge::rise), "N_M3_d");
  EXPECT_EQ(recipe.facing_node("CLK", Edge::rise), "N_M7_d");
  EXPECT_EQ(recipe.facing_node("CLK", Edge::fall), "N_M3_d");
  EXPECT_TRUE(recipe.single.empty());
  EXPECT_EQ(recipe.steps.size(), 24u);
  EXPECT_EQ(recipe.settle.size(), 12u);
}

TEST(Recipe, Latch) {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  EXPECT_EQ(recipe.name, "DHLx1");
  EXPECT_EQ(recipe.cell, "DHLx1_ASAP7_75t_R");
  EXPECT_EQ(recipe.inputs, (std::vector<std::string>{"CLK", "D"}));
  EXPECT_EQ(recipe.group, "latch");
  EXPECT_EQ(recipe.group_attributes.at("enable"), "CLK");
  EXPECT_EQ(recipe.facing_node("CLK", Edge::fall), "N_M3_d");
  EXPECT_TRUE(recipe.is_single("CLK", Edge::fall));
  EXPECT_FALSE(recipe.is_single("CLK", Edge::rise));
  EXPECT_FALSE(recipe.is_single("D", Edge::fall));
  EXPECT_EQ(recipe.steps.size(), 22u);
  EXPECT_EQ(recipe.settle.size(), 12u);
}

TEST(Recipe, LowTransparentLatch) {
  Recipe recipe = read_recipe("cells/DLLx1.toml");
  EXPECT_EQ(recipe.cell, "DLLx1_ASAP7_75t_R");
  EXPECT_EQ(recipe.group, "latch");
  EXPECT_EQ(recipe.group_attributes.at("enable"), "!CLK");
  EXPECT_TRUE(recipe.is_single("CLK", Edge::rise));
  EXPECT_EQ(recipe.floating_nodes("CLK", Edge::fall), (std::vector<std::string>{"N_M3_s", "N_M11_s"}));
}

TEST(Recipe, UnknownFacingPinFails) {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  std::string message = error_of([&] { recipe.facing_node("nokit", Edge::rise); });
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

// the broken files differ from recipe_good.toml in one place each
TEST(Recipe, SmallRecipeIsRead) {
  Recipe recipe = read_recipe("tests/cases/unit/recipe_good.toml");
  EXPECT_EQ(recipe.inputs, (std::vector<std::string>{"D"}));
  EXPECT_EQ(recipe.steps.size(), 6u);
  EXPECT_EQ(recipe.settle.size(), 4u);
  EXPECT_EQ(recipe.floating_nodes("D", Edge::rise), (std::vector<std::string>{"N_M3_s"}));
  EXPECT_EQ(recipe.rails.at("N_M11_s"), "vdd");
  EXPECT_EQ(recipe.unreachable.size(), 3u);
  EXPECT_EQ(recipe.steps[2].levels.at("N_M3_s"), Level::high);
  EXPECT_EQ(recipe.steps[1].moves, Edge::rise);
  EXPECT_TRUE(recipe.settle[0].idle);

  // the cases of a point are the short ones; the settled ones are the sweep's, each with its history
  auto cases = recipe.measured_cases();
  ASSERT_EQ(cases.size(), 5u);
  EXPECT_EQ(cases[4].history, "after a D fall");
  EXPECT_EQ(cases[4].edge, Edge::rise);
  EXPECT_EQ(cases[4].state, State::short_spacing);
  auto settled = recipe.settled_cases();
  ASSERT_EQ(settled.size(), 4u);
  EXPECT_EQ(settled[0].state, State::settled);
  EXPECT_EQ(settled[3].edge, Edge::fall);
  EXPECT_DOUBLE_EQ(recipe.idle_step_ps, 0);
}

TEST(Recipe, HeldCaseMissing) {
  std::string message = broken("recipe_no_held");
  EXPECT_NE(message.find("D fall lacks a measured case"), std::string::npos) << message;
}

TEST(Recipe, CaseMeasuredTwice) {
  std::string message = broken("recipe_twice");
  EXPECT_NE(message.find("history 'closed on D low' is given twice"), std::string::npos) << message;
}

TEST(Recipe, SingleOnEdgeNotListed) {
  std::string message = broken("recipe_not_single");
  EXPECT_NE(message.find("not listed as single"), std::string::npos) << message;
}

TEST(Recipe, SwitchingOnSingleEdge) {
  std::string message = broken("recipe_single_measured");
  EXPECT_NE(message.find("the edge has a single case"), std::string::npos) << message;
}

TEST(Recipe, FacingNodeMissingForEdge) {
  std::string message = broken("recipe_no_facing");
  EXPECT_NE(message.find("no facing node for D fall"), std::string::npos) << message;
}

TEST(Recipe, StepOnPinThatIsNotInput) {
  std::string message = broken("recipe_not_input");
  EXPECT_NE(message.find("CLK, which is not an input"), std::string::npos) << message;
}

TEST(Recipe, GarbledFile) {
  std::string message = broken("recipe_garbled");
  EXPECT_NE(message.find("recipe_garbled.toml"), std::string::npos) << message;
}

TEST(Recipe, MissingFile) {
  std::string message = broken("nokit");
  EXPECT_NE(message.find("nokit.toml"), std::string::npos) << message;
}

TEST(Recipe, HistoryMissing) {
  std::string message = broken("recipe_no_history");
  EXPECT_NE(message.find("step on D fall held names no history"), std::string::npos) << message;
}

TEST(Recipe, SwitchingWithoutDirection) {
  std::string message = broken("recipe_no_moves");
  EXPECT_NE(message.find("does not say which way the facing node moves"), std::string::npos) << message;
}

// an undeclared gap: a floating level or a switching direction neither measured nor declared unreachable
TEST(Recipe, FloatingLevelGap) {
  std::string message = broken("recipe_level_gap");
  EXPECT_NE(message.find("D rise held with N_M3_s low is neither measured nor declared unreachable"),
            std::string::npos)
      << message;
}

TEST(Recipe, DirectionGap) {
  std::string message = broken("recipe_direction_gap");
  EXPECT_NE(message.find("D fall switching with the facing node going fall is neither measured nor declared"),
            std::string::npos)
      << message;
}

// a history both measured and declared unreachable: one of the two is wrong
TEST(Recipe, UnreachableDirectionMeasured) {
  std::string message = broken("recipe_unreachable_measured");
  EXPECT_NE(message.find("D fall switching with the facing node going fall is declared unreachable but measured, "
                         "history 'forced fall'"),
            std::string::npos)
      << message;
}

TEST(Recipe, UnreachableLevelMeasured) {
  std::string message = broken("recipe_unreachable_level_measured");
  EXPECT_NE(message.find("D fall held with N_M11_s high is declared unreachable but measured, history 'forced high'"),
            std::string::npos)
      << message;
}

TEST(Recipe, UnreachableMeasuredInSettleSection) {
  std::string dir = ::testing::TempDir() + "recipe_unreachable_settled";
  std::filesystem::create_directories(dir);
  std::string path = dir + "/recipe.toml";
  write_text(path, read_text("tests/cases/unit/recipe_good.toml") +
                       "\n[[settle]]\npin = \"D\"\n\n[[settle]]\npin = \"D\"\nidle = true\ncase = \"switching\"\n"
                       "history = \"settled again\"\nmoves = \"fall\"\n");
  std::string message = error_of([&] { read_recipe(path); });
  EXPECT_NE(message.find("D fall switching with the facing node going fall is declared unreachable but measured, "
                         "history 'settled again'"),
            std::string::npos)
      << message;
}

TEST(Recipe, UnreachableWithoutReason) {
  std::string message = broken("recipe_no_reason");
  EXPECT_NE(message.find("gives no reason"), std::string::npos) << message;
}

TEST(Recipe, FloatingNodeWithoutRail) {
  std::string message = broken("recipe_no_rail");
  EXPECT_NE(message.find("floating node N_M11_s has no rail"), std::string::npos) << message;
}

TEST(Recipe, LevelOfAnotherEdgesNode) {
  std::string message = broken("recipe_foreign_level");
  EXPECT_NE(message.find("N_M3_s is not a floating node of D fall"), std::string::npos) << message;
}

TEST(Recipe, SettleSectionLacksCase) {
  std::string message = broken("recipe_settle_lacks_case");
  EXPECT_NE(message.find("D rise lacks a case in the settle section"), std::string::npos) << message;
}

TEST(Recipe, SettledCaseBeforeIdle) {
  std::string message = broken("recipe_before_idle");
  EXPECT_NE(message.find("is measured before any idle"), std::string::npos) << message;
}

TEST(Recipe, SectionLeavesInputHigh) {
  std::string message = broken("recipe_left_high");
  EXPECT_NE(message.find("the step section leaves D high"), std::string::npos) << message;
}

TEST(Recipe, CellWithoutSettleSection) {
  std::string message = broken("recipe_no_settle");
  EXPECT_NE(message.find("no settle section"), std::string::npos) << message;
}

// the sweep's idle step is read in ns; one that is not a positive number fails, naming the key
TEST(Recipe, IdleStep) {
  EXPECT_DOUBLE_EQ(read_recipe("cells/DHLx1.toml").idle_step_ps, 1e5);
  std::string text = read_text("cells/DHLx1.toml");
  std::string dir = ::testing::TempDir() + "recipe_idle_step";
  std::filesystem::create_directories(dir);
  for (const char *value : {"0", "-3", "\"ten\""}) {
    std::string changed = text;
    auto at = changed.find("idle_step_ns = 100 ");
    ASSERT_NE(at, std::string::npos);
    changed.replace(at, 18, std::string("idle_step_ns = ") + value);
    write_text(dir + "/DHLx1.toml", changed);
    std::string message = error_of([&] { read_recipe(dir + "/DHLx1.toml"); });
    EXPECT_NE(message.find("idle_step_ns is not a positive number"), std::string::npos) << value << ": " << message;
  }
}

// the walk's piece size is a positive whole number of windows
TEST(Recipe, WalkPieceWindows) {
  EXPECT_EQ(read_recipe("cells/DHLx1.toml").walk_piece_windows, 8);
  std::string text = read_text("cells/DHLx1.toml");
  std::string dir = ::testing::TempDir() + "recipe_walk_pieces";
  std::filesystem::create_directories(dir);
  for (const char *value : {"0", "-8", "8.5", "\"eight\""}) {
    std::string changed = text;
    auto at = changed.find("walk_piece_windows = 8 ");
    ASSERT_NE(at, std::string::npos);
    changed.replace(at, 22, std::string("walk_piece_windows = ") + value);
    write_text(dir + "/DHLx1.toml", changed);
    std::string message = error_of([&] { read_recipe(dir + "/DHLx1.toml"); });
    EXPECT_NE(message.find("walk_piece_windows is not a positive whole number"), std::string::npos)
        << value << ": " << message;
  }
}

// a key that the reader does not know is refused with the file and the key, never dropped
TEST(Recipe, MisspeltLibertyKey) {
  std::string message = broken("recipe_unknown_liberty_key");
  EXPECT_NE(message.find("tests/cases/unit/recipe_unknown_liberty_key.toml: unknown key liberty.cell_atributes"),
            std::string::npos)
      << message;
}

TEST(Recipe, UnknownTopLevelKey) {
  std::string message = broken("recipe_unknown_top_key");
  EXPECT_NE(message.find("tests/cases/unit/recipe_unknown_top_key.toml: unknown key period_sp"), std::string::npos)
      << message;
}

TEST(Recipe, UnknownStepKey) {
  std::string message = broken("recipe_unknown_step_key");
  EXPECT_NE(message.find("tests/cases/unit/recipe_unknown_step_key.toml: unknown key step.level, in step 3"),
            std::string::npos)
      << message;
}

// idel for idle would run the step without its idle
TEST(Recipe, UnknownSettleKey) {
  std::string message = broken("recipe_unknown_settle_key");
  EXPECT_NE(message.find("tests/cases/unit/recipe_unknown_settle_key.toml: unknown key settle.idel, in settle step 2"),
            std::string::npos)
      << message;
}

TEST(Recipe, UnknownUnreachableKey) {
  std::string message = broken("recipe_unknown_unreachable_key");
  EXPECT_NE(message.find("tests/cases/unit/recipe_unknown_unreachable_key.toml: "
                         "unknown key unreachable.state, in unreachable 3"),
            std::string::npos)
      << message;
}

// the other tables: a changed copy of the small recipe or of a cell's fails naming the file and the key
TEST(Recipe, UnknownKeyInEveryOtherTable) {
  std::string dir = ::testing::TempDir() + "recipe_unknown_keys";
  std::filesystem::create_directories(dir);
  auto refused = [&](const std::string &source, const std::string &from, const std::string &to,
                     const std::string &words) {
    std::string text = read_text(source);
    auto at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
    std::string path = dir + "/recipe.toml";
    write_text(path, text);
    std::string message = error_of([&] { read_recipe(path); });
    EXPECT_NE(message.find(path + ": " + words), std::string::npos) << words << ": " << message;
  };
  const std::string good = "tests/cases/unit/recipe_good.toml";
  refused("cells/DHLx1.toml", "[liberty]\n", "[liberty]\ncell_atributes = { dont_use = \"true\" }\n",
          "unknown key liberty.cell_atributes");
  refused(good, "[facing]\nD = { rise = \"N_M3_d\", fall = \"N_M3_d\" }",
          "[facing]\nD = { rise = \"N_M3_d\", fall = \"N_M3_d\", fal = \"N_M3_s\" }", "unknown key facing.D.fal");
  refused(good, "D = { rise = [\"N_M3_s\"], fall = [\"N_M11_s\"] }",
          "D = { rise = [\"N_M3_s\"], fall = [\"N_M11_s\"], rize = [] }", "unknown key floating.D.rize");
  refused(good, "N_M11_s = \"vdd\"\n", "N_M11_s = \"vdd\"\nN_M12_s = \"vdd\"\n", "unknown key rails.N_M12_s");
  refused(good, "functions = { Q = \"IQ\" }", "functions = { Q = \"IQ\", QN = \"IQN\" }",
          "unknown key liberty.functions.QN");
  refused("cells/ICGx1.toml", "state_functions = { GCLK = \"CLK & IQ\" }",
          "state_functions = { GCLK = \"CLK & IQ\", IQ = \"ENA\" }", "unknown key liberty.state_functions.IQ");
  refused("cells/DHLx1.toml", "[[single]]\npin = \"CLK\"\n", "[[single]]\npin = \"CLK\"\ncase = \"single\"\n",
          "unknown key single.case, in single 1");
  refused("cells/ICGx1.toml", "pin_attributes = {", "pin_attribute = {", "unknown key liberty.pin_attribute");
}

// a list of tables given as a value or as one table is refused, not passed over
TEST(Recipe, ListOfTablesGivenOtherwise) {
  std::string dir = ::testing::TempDir() + "recipe_list_of_tables";
  std::filesystem::create_directories(dir);
  std::string path = dir + "/recipe.toml";
  std::string text = read_text("tests/cases/unit/recipe_good.toml");
  for (std::string single : {"single = \"D fall\"\n", "[single]\npin = \"D\"\n"}) {
    std::string changed = text;
    changed.replace(changed.find("[liberty]"), 0, single);
    write_text(path, changed);
    std::string message = error_of([&] { read_recipe(path); });
    EXPECT_NE(message.find(path + ": single is not a list of tables ([[single]])"), std::string::npos) << message;
  }
}

// every recipe of the project and of the tests reads with the stricter reader
TEST(Recipe, EveryRecipeReads) {
  for (std::string folder : {"cells", "tests/cases/method"})
    for (const auto &entry : std::filesystem::directory_iterator(folder)) {
      if (entry.path().extension() != ".toml") continue;
      EXPECT_EQ(error_of([&] { read_recipe(entry.path().string()); }), "") << entry.path();
    }
  EXPECT_EQ(error_of([] { read_recipe("tests/cases/unit/recipe_good.toml"); }), "");
}

// the asynchronous flop measures no edge into or out of RESETN and SETN low together, and says why
namespace {

std::string with_change(const std::string &name, const std::string &old_text, const std::string &new_text) {
  std::string text = read_text("cells/DFFASRHQNx1.toml");
  auto at = text.find(old_text);
  if (at == std::string::npos) return "the recipe has no '" + old_text + "'";
  text.replace(at, old_text.size(), new_text);
  std::string dir = ::testing::TempDir() + name;
  std::filesystem::create_directories(dir);
  write_text(dir + "/DFFASRHQNx1.toml", text);
  return error_of([&] { read_recipe(dir + "/DFFASRHQNx1.toml"); });
}

}  // namespace

TEST(NotMeasured, EdgesIntoAndOutOfTheLevels) {
  Recipe recipe = read_recipe("cells/DFFASRHQNx1.toml");
  ASSERT_EQ(recipe.not_measured.size(), 1u);
  EXPECT_FALSE(recipe.not_measured[0].reason.empty());

  // CLK, D, RESETN, SETN
  EXPECT_NE(recipe.excluded({false, false, false, false}, "RESETN"), nullptr);
  EXPECT_NE(recipe.excluded({false, false, true, false}, "RESETN"), nullptr);
  EXPECT_NE(recipe.excluded({false, false, false, true}, "SETN"), nullptr);
  EXPECT_NE(recipe.excluded({true, false, false, false}, "D"), nullptr);
  EXPECT_EQ(recipe.excluded({false, false, true, true}, "RESETN"), nullptr);
  EXPECT_EQ(recipe.excluded({false, false, false, true}, "RESETN"), nullptr);
  EXPECT_EQ(recipe.excluded({false, false, true, false}, "SETN"), nullptr);
  EXPECT_EQ(recipe.excluded({true, true, false, true}, "CLK"), nullptr);
  EXPECT_NE(error_of([&] { recipe.excluded({false, false, true}, "D"); }).find("3 levels for 4 inputs"),
            std::string::npos);
  EXPECT_NE(error_of([&] { recipe.excluded({false, false, true, true}, "Q"); }).find("Q is not an input"),
            std::string::npos);
}

TEST(NotMeasured, MeasuredOutOfTheLevelsFails) {
  std::string message = with_change("not_measured_out", "pin = \"RESETN\"              # set, SETN low\n",
                                    "pin = \"RESETN\"\ncase = \"single\"\nhistory = \"out of set\"\n");
  EXPECT_NE(message.find("step step on RESETN rise single, history 'out of set', is measured in levels that "
                         "not_measured excludes"),
            std::string::npos)
      << message;
}

TEST(NotMeasured, MeasuredIntoTheLevelsFails) {
  std::string message = with_change("not_measured_into", "pin = \"SETN\"                # both low, QN low\n",
                                    "pin = \"SETN\"\ncase = \"held\"\nhistory = \"into set\"\n");
  EXPECT_NE(message.find("SETN fall held, history 'into set', is measured in levels that not_measured excludes"),
            std::string::npos)
      << message;
}

TEST(NotMeasured, MeasuredInTheSettleSectionFails) {
  std::string message = with_change("not_measured_settle", "pin = \"SETN\"                # RESETN and SETN low\n",
                                    "pin = \"SETN\"\nidle = true\ncase = \"held\"\nhistory = \"settled into set\"\n");
  EXPECT_NE(message.find("settle step on SETN fall held, history 'settled into set', is measured in levels"),
            std::string::npos)
      << message;
}

TEST(NotMeasured, BrokenEntriesFail) {
  const std::string levels = "levels = { RESETN = \"low\", SETN = \"low\" }";
  EXPECT_NE(with_change("not_measured_pin", levels, "levels = { RESETN = \"low\", SET = \"low\" }")
                .find("not_measured 1.levels: SET is not an input"),
            std::string::npos);
  EXPECT_NE(with_change("not_measured_level", levels, "levels = { RESETN = \"low\", SETN = \"half\" }")
                .find("unknown level 'half'"),
            std::string::npos);
  EXPECT_NE(with_change("not_measured_empty", levels, "levels = {}").find("not_measured 1 gives no levels"),
            std::string::npos);
  EXPECT_NE(with_change("not_measured_none", levels + "\n", "").find("not_measured 1 gives no levels"),
            std::string::npos);
  EXPECT_NE(with_change("not_measured_key", levels, levels + "\nstate = \"set\"").find("unknown key not_measured.state"),
            std::string::npos);
  std::string reason = "reason = \"no edge into or out of RESETN and SETN low together is measured";
  std::string message = with_change("not_measured_reason", reason, "# " + reason);
  EXPECT_NE(message.find("not_measured 1.reason"), std::string::npos) << message;
}
