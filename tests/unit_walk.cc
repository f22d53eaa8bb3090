#include <gtest/gtest.h>

#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "deck/walk.h"
#include "test_support.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

// replays the walk from every input low and checks each window against the levels and events it ends on
void expect_windows_true(const Walk &walk, const std::vector<std::string> &inputs) {
  std::vector<std::vector<bool>> before;  // levels before each event
  std::vector<bool> levels(inputs.size(), false);
  for (const auto &pin : walk.events) {
    before.push_back(levels);
    for (size_t i = 0; i < inputs.size(); ++i)
      if (inputs[i] == pin) levels[i] = !levels[i];
  }
  ASSERT_EQ(walk.events.size(), walk.windows.size() + walk.depth);
  for (size_t k = 0; k < walk.windows.size(); ++k) {
    const Window &window = walk.windows[k];
    size_t end = walk.depth + k;
    EXPECT_EQ(window.measured, walk.events[end]);
    EXPECT_EQ(window.levels, before[end - walk.depth]) << k;
    for (int j = 0; j < walk.depth; ++j) EXPECT_EQ(window.earlier[j], walk.events[end - walk.depth + j]) << k;
  }
}

}  // namespace

TEST(HistoryWalk, EveryWindowOfTwoInputsOnce) {
  std::vector<std::string> inputs = {"CLK", "D"};
  Walk walk = history_walk(inputs, 3);
  ASSERT_EQ(walk.windows.size(), 64u);  // 4 level pairs, 8 earlier sequences, 2 measured pins
  std::set<std::tuple<std::vector<bool>, std::vector<std::string>, std::string>> seen;
  for (const auto &window : walk.windows) seen.insert({window.levels, window.earlier, window.measured});
  EXPECT_EQ(seen.size(), 64u);
  expect_windows_true(walk, inputs);
}

TEST(HistoryWalk, ThreeInputsDepthTwo) {
  std::vector<std::string> inputs = {"CLK", "ENA", "SE"};
  Walk walk = history_walk(inputs, 2);
  ASSERT_EQ(walk.windows.size(), 8u * 9u * 3u);
  std::set<std::tuple<std::vector<bool>, std::vector<std::string>, std::string>> seen;
  for (const auto &window : walk.windows) seen.insert({window.levels, window.earlier, window.measured});
  EXPECT_EQ(seen.size(), walk.windows.size());
  expect_windows_true(walk, inputs);
}

TEST(HistoryWalk, SameWalkEachTime) {
  EXPECT_EQ(history_walk({"CLK", "D"}, 3).events, history_walk({"CLK", "D"}, 3).events);
}

TEST(HistoryWalk, DescribesLevelsAndEdges) {
  Window window{{false, true}, {"D", "CLK", "CLK"}, "D"};
  EXPECT_EQ(window.describe({"CLK", "D"}), "CLK=0 D=1; D fall, CLK rise, CLK fall; D rise");
}

TEST(HistoryWalk, BadShapeFails) {
  EXPECT_NE(error_of([] { history_walk({}, 3); }), "");
  EXPECT_NE(error_of([] { history_walk({"CLK"}, 0); }), "");
}
