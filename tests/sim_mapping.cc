#include <gtest/gtest.h>

#include "sim_support.h"

#include "deck/deck.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

// a script of yosys/ on a design of tests/cases and the library; the exit status and yosys's own words
int map_design(const std::string &script, const std::string &design, const std::string &library,
               const std::string &dir, std::string &log) {
  write_text(dir + "/" + script + ".ys",
             fill(read_text("yosys/" + script + ".ys"),
                  {{"VERILOG", std::filesystem::absolute("tests/cases/" + design + ".v").string()},
                   {"LIBERTY", std::filesystem::absolute(library).string()}}));
  int status = 0;
  log = run_tool(dir, "yosys", "-q " + script + ".ys", "yosys.log", status);
  return status;
}

int map_counter(const std::string &library, const std::string &dir, std::string &log) {
  return map_design("counter_map", "counter", library, dir, log);
}

int map_async_counter(const std::string &library, const std::string &dir, std::string &log) {
  return map_design("counter_async_map", "counter_async", library, dir, log);
}

// the library's text without a cell's group, up to the next cell or to the library's closing brace; empty if
// the library has no such cell
std::string without_cell(const std::string &text, const std::string &cell) {
  size_t start = text.find("  cell (" + cell + ")");
  if (start == std::string::npos) return "";
  size_t end = text.find("\n  cell (", start + 1);
  if (end == std::string::npos) end = text.rfind("\n}");
  if (end == std::string::npos) return "";
  return text.substr(0, start) + text.substr(end + 1);
}

// the committed measured sample, which holds DFFASRHQNx1
class AsyncCounterMap : public ::testing::Test {
 protected:
  const std::string sample = "liberty/thrycap_tt_0p70v_25c.lib";
  const std::string cell = "  cell (DFFASRHQNx1_ASAP7_75t_R)";
};

// the committed samples: the measured typical corner and a predicted corner, which hold DFFHQNx1 and DFFASRHQNx1
class CounterMap : public ::testing::TestWithParam<std::string> {
 protected:
  std::string sample = "liberty/thrycap_" + GetParam() + ".lib";
  std::string folder(const std::string &name) { return run_folder(name + "_" + GetParam()); }
};

}  // namespace

// the 4-bit counter maps every flip-flop onto DFFHQNx1 of the committed sample
TEST_P(CounterMap, EveryFlipFlopOnTheLibrarysCell) {
  std::string log;
  EXPECT_EQ(map_counter(sample, folder("counter_map"), log), 0) << log;
}

// with the flip-flops taken out of the library the mapping fails, in this Yosys already in dfflibmap,
// which cannot legalize a flip-flop for a library that has none; DFFASRHQNx1, where the sample has it, takes a
// flip-flop without reset with its RESETN and SETN tied off, so it goes too
TEST_P(CounterMap, LibraryWithoutTheFlipFlopFails) {
  std::string text = without_cell(read_text(sample), "DFFHQNx1_ASAP7_75t_R");
  ASSERT_FALSE(text.empty()) << sample << " has no DFFHQNx1";
  if (text.find("  cell (DFFASRHQNx1_ASAP7_75t_R)") != std::string::npos)
    text = without_cell(text, "DFFASRHQNx1_ASAP7_75t_R");
  std::string dir = folder("counter_map_no_flop");
  write_text(dir + "/no_flop.lib", text);
  std::string log;
  EXPECT_NE(map_counter(dir + "/no_flop.lib", dir, log), 0) << log;
  EXPECT_NE(log.find("cannot be legalized"), std::string::npos) << log;
}

// with the flip-flop under another name, the flops map onto it and the count on DFFHQNx1 fails
TEST_P(CounterMap, FlipFlopUnderAnotherNameFailsTheAssertion) {
  std::string text = read_text(sample);
  const std::string name = "cell (DFFHQNx1_ASAP7_75t_R)";
  size_t at = text.find(name);
  ASSERT_NE(at, std::string::npos);
  std::string dir = folder("counter_map_renamed");
  write_text(dir + "/renamed.lib", text.replace(at, name.size(), "cell (DFFHQNx1_RENAMED)"));
  std::string log;
  EXPECT_NE(map_counter(dir + "/renamed.lib", dir, log), 0) << log;
  EXPECT_NE(log.find("Assertion failed"), std::string::npos) << log;
}

INSTANTIATE_TEST_SUITE_P(Samples, CounterMap, ::testing::Values("tt_0p70v_25c", "tt_0p80v_25c"));

// dfflibmap of this Yosys skips SDFHx1, whose next_state is a mux of D and SI, so the counter stays on DFFHQNx1
// with the scan flip-flop in the sample, and a library that keeps SDFHx1 without the other flip-flops cannot take
// the counter
TEST(CounterMapBesideTheScanFlop, EveryFlipFlopOnDFFHQNx1) {
  const std::string sample = "liberty/thrycap_tt_0p70v_25c.lib";
  ASSERT_NE(read_text(sample).find("  cell (SDFHx1_ASAP7_75t_R)"), std::string::npos);
  std::string log;
  EXPECT_EQ(map_counter(sample, run_folder("counter_map_scan"), log), 0) << log;
}

TEST(CounterMapBesideTheScanFlop, ScanFlopAloneCannotTakeTheCounter) {
  std::string text = read_text("liberty/thrycap_tt_0p70v_25c.lib");
  for (const char *cell : {"DFFHQNx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"}) {
    text = without_cell(text, cell);
    ASSERT_FALSE(text.empty()) << "the sample has no " << cell;
  }
  ASSERT_NE(text.find("  cell (SDFHx1_ASAP7_75t_R)"), std::string::npos);
  std::string dir = run_folder("counter_map_scan_only");
  write_text(dir + "/scan_only.lib", text);
  std::string log;
  EXPECT_NE(map_counter(dir + "/scan_only.lib", dir, log), 0) << log;
  EXPECT_NE(log.find("cannot be legalized"), std::string::npos) << log;
}

// the counter with asynchronous reset maps every flip-flop onto DFFASRHQNx1, and reset_n low gives count 0
TEST_F(AsyncCounterMap, EveryFlipFlopOnDFFASRHQNx1) {
  EXPECT_NE(read_text(sample).find(cell), std::string::npos) << sample << " has no DFFASRHQNx1";
  std::string log;
  EXPECT_EQ(map_async_counter(sample, run_folder("counter_async_map"), log), 0) << log;
}

// without the cell no flip-flop of the library has an asynchronous reset, and dfflegalize gives up
TEST_F(AsyncCounterMap, LibraryWithoutTheCellFails) {
  std::string text = without_cell(read_text(sample), "DFFASRHQNx1_ASAP7_75t_R");
  ASSERT_FALSE(text.empty()) << sample << " has no DFFASRHQNx1";
  std::string dir = run_folder("counter_async_map_no_cell");
  write_text(dir + "/no_cell.lib", text);
  std::string log;
  EXPECT_NE(map_async_counter(dir + "/no_cell.lib", dir, log), 0) << log;
  EXPECT_NE(log.find("dffs with async set or reset are not supported"), std::string::npos) << log;
}

// with clear and preset swapped, dfflibmap puts reset_n on SETN, which sets the count to 15, so the proof fails
TEST_F(AsyncCounterMap, SwappedClearAndPresetFailTheResetProof) {
  std::string text = read_text(sample);
  size_t start = text.find(cell);
  ASSERT_NE(start, std::string::npos) << sample << " has no DFFASRHQNx1";
  size_t end = text.find("\n  }\n", start);
  ASSERT_NE(end, std::string::npos);
  std::string group = text.substr(start, end - start);
  for (const auto &[from, to] : {std::pair<std::string, std::string>{"clear : \"!SETN\";", "clear : \"!RESETN\";"},
                                 {"preset : \"!RESETN\";", "preset : \"!SETN\";"}}) {
    size_t at = group.find(from);
    ASSERT_NE(at, std::string::npos) << group;
    group.replace(at, from.size(), to);
  }
  std::string dir = run_folder("counter_async_map_swapped");
  write_text(dir + "/swapped.lib", text.replace(start, end - start, group));
  std::string log;
  EXPECT_NE(map_async_counter(dir + "/swapped.lib", dir, log), 0) << log;
  EXPECT_NE(log.find("proof did fail"), std::string::npos) << log;
}
