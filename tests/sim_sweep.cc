#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <string>
#include <tuple>
#include <vector>

#include "library.h"
#include "session/cache.h"
#include "session/sweep.h"
#include "session/sweep_report.h"
#include "sim_support.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

SweepReport committed_report(const std::string &name) {
  std::string path = sweep_report_path(name);
  return read_sweep_report(read_text(path), path);
}

// the decks that CI runs again: the first piece of each walk and every eighth after it, and every idle deck at
// tt_0p70v_25c
std::vector<std::tuple<std::string, std::string>> sample_decks() {
  std::vector<std::tuple<std::string, std::string>> decks;
  for (const auto &name : swept_cells())
    for (const auto &deck : sweep_decks(load_recipe(name)))
      if (deck.idle_ps == 0 ? deck.piece % sample_piece_stride == 0 : deck.point.name == "tt_0p70v_25c")
        decks.push_back({name, deck.id});
  return decks;
}

std::string text_with(const std::string &path, const std::string &from, const std::string &to) {
  std::string text = read_text(path);
  auto at = text.find(from);
  if (at == std::string::npos) throw Error(path + " lacks '" + from + "'");
  return text.replace(at, from.size(), to);
}

}  // namespace

class SweepReportDigests : public ::testing::TestWithParam<std::string> {};

// every digest of the committed report recomputed from the recipe, netlist, models, deck templates and ngspice
TEST_P(SweepReportDigests, EqualTheDecksAsBuilt) {
  std::string name = GetParam();
  Kit kit = asap7_kit();
  std::string dir = run_folder("sweep_digests_" + name);
  auto plan = cell_session(kit, name, {}, dir);
  for (const auto &line : digest_differences(committed_report(name), built_decks(plan, ngspice_version(dir))))
    ADD_FAILURE() << sweep_report_path(name) << ": " << line;
}

INSTANTIATE_TEST_SUITE_P(Cells, SweepReportDigests, ::testing::ValuesIn(swept_cells()),
                         [](const auto &info) { return info.param; });

class SweepReportSample : public ::testing::TestWithParam<std::tuple<std::string, std::string>> {};

// a deck of the sample run afresh, with no cache, against the report's extremes within 0.25 %
TEST_P(SweepReportSample, RerunAgreesWithTheReport) {
  auto [name, id] = GetParam();
  Kit kit = asap7_kit();
  std::string dir = run_folder("sweep_sample_" + name + "_" + id);
  auto plan = deck_plan(cell_session(kit, name, {}, dir), sweep_deck(load_recipe(name), id));
  auto records = run_session(plan);
  for (const auto &line : failures(records)) ADD_FAILURE() << line;
  if (!failures(records).empty()) return;

  SweepReport report = committed_report(name);
  auto reported = std::find_if(report.decks.begin(), report.decks.end(), [&](const DeckResult &deck) { return deck.id == id; });
  ASSERT_NE(reported, report.decks.end()) << id << " is not in " << sweep_report_path(name);
  DeckResult rerun{id, cache_digest(point_key(plan, plan.points[0], ngspice_version(dir))), edge_extremes(records)};
  for (const auto &line : rerun_differences(*reported, rerun, 0.0025)) ADD_FAILURE() << line;
}

INSTANTIATE_TEST_SUITE_P(Cells, SweepReportSample,
                         ::testing::ValuesIn(sample_decks()),
                         [](const auto &info) { return std::get<0>(info.param) + "_" + std::get<1>(info.param); });

// one changed line of the recipe, the netlist or a deck template, each in a copy, and another ngspice version
// line each change the digests of the decks
TEST(SweepDigests, ChangedInputsChangeTheDigests) {
  Kit kit = asap7_kit();
  std::string dir = run_folder("sweep_digest_changes");
  auto plan = cell_session(kit, "DHLx1", {}, dir);
  std::string version = ngspice_version(dir);
  SweepReport base{"DHLx1", built_decks(plan, version)};
  ASSERT_TRUE(digest_differences(base, built_decks(plan, version)).empty());

  auto changed = [&](const SessionPlan &other, const std::string &line) {
    auto differences = digest_differences(base, built_decks(other, line));
    EXPECT_FALSE(differences.empty());
    return differences.size();
  };

  SessionPlan recipe = plan;
  write_text(dir + "/DHLx1.toml", text_with(recipe_path("DHLx1"), "history = \"settled, closed on D low\"",
                                            "history = \"settled, closed on D low, once more\""));
  recipe.recipe = read_recipe(dir + "/DHLx1.toml");
  EXPECT_EQ(changed(recipe, version), 30u) << "a settled history changes every idle deck and no piece of the walk";

  SessionPlan netlist = plan;
  std::string text = read_text(plan.netlist);
  auto at = text.find("\nc");
  ASSERT_NE(at, std::string::npos);
  auto end = text.find('\n', at + 1);
  std::string line = text.substr(at + 1, end - at - 1);
  write_text(dir + "/changed.sp", text.replace(at + 1, line.size(), line.substr(0, line.rfind(' ')) + " 1e-18"));
  netlist.netlist = dir + "/changed.sp";
  EXPECT_EQ(changed(netlist, version), sweep_decks(plan.recipe).size());

  SessionPlan templates = plan;
  std::filesystem::create_directories(dir + "/decks");
  for (const auto &file : {"circuit.sp", "point.sp", "session.sp"})
    std::filesystem::copy_file(std::string("decks/") + file, dir + "/decks/" + file);
  write_text(dir + "/decks/point.sp", text_with("decks/point.sp", "rusage traniter tranpoints", "rusage traniter"));
  templates.template_dir = dir + "/decks";
  EXPECT_EQ(changed(templates, version), sweep_decks(plan.recipe).size());

  EXPECT_EQ(changed(plan, version + " (another build)"), sweep_decks(plan.recipe).size());
}

// the sweep's own set against half its largest step, ramp step and reltol: the first 16 measured windows of the walk
// at the two kit corners furthest apart and the longest idle at TT, every swept value within 0.5 %
class SweepConvergence : public ::testing::TestWithParam<std::string> {};

TEST_P(SweepConvergence, HalfTheStepAndReltol) {
  std::string name = GetParam();
  Kit kit = asap7_kit();
  for (const std::string id : {"walk_ss_0p63v_100c_00", "walk_ff_0p77v_0c_00", "idle_10us_tt_0p70v_25c"}) {
    std::string dir = run_folder("sweep_converge_" + name + "_" + id);
    SweepDeck deck = sweep_deck(load_recipe(name), id);
    auto plan = deck_plan(cell_session(kit, name, {}, dir), deck);
    if (deck.idle_ps == 0) {
      Walk walk = history_walk(plan.recipe.inputs, sweep_depth);
      std::vector<size_t> windows;
      for (size_t k = 0; k < walk.windows.size() && windows.size() < 16; ++k)
        if (!excluded_window(plan.recipe, walk.windows[k])) windows.push_back(k);
      plan = windows_plan(plan, windows);
    }
    auto chosen = run_session(plan);

    plan.first.reltol /= 2;
    plan.first.max_step_ps /= 2;
    plan.first.ramp_segments *= 2;
    plan.run_dir = run_folder("sweep_converge_half_" + name + "_" + id);
    auto halved = run_session(plan);

    ASSERT_EQ(chosen.size(), halved.size()) << id;
    double worst = 0;
    for (size_t k = 0; k < chosen.size(); ++k) {
      ASSERT_TRUE(chosen[k].ok && halved[k].ok) << id << ": " << chosen[k].message << halved[k].message;
      double move = std::fabs(chosen[k].value_ff - halved[k].value_ff) / halved[k].value_ff;
      worst = std::max(worst, move);
      EXPECT_LT(move, 0.005) << id << ": " << describe(chosen[k]);
    }
    std::cout << name << " " << id << ": largest move " << worst * 100 << " %\n";
  }
}

INSTANTIATE_TEST_SUITE_P(Cells, SweepConvergence, ::testing::ValuesIn(swept_cells()),
                         [](const auto &info) { return info.param; });
