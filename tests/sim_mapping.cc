#include <gtest/gtest.h>

#include "sim_support.h"

#include "deck/deck.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

// yosys/counter_map.ys on the library; the exit status and yosys's own words
int map_counter(const std::string &library, const std::string &dir, std::string &log) {
  write_text(dir + "/counter_map.ys",
             fill(read_text("yosys/counter_map.ys"),
                  {{"VERILOG", std::filesystem::absolute("tests/cases/counter.v").string()},
                   {"LIBERTY", std::filesystem::absolute(library).string()}}));
  int status = 0;
  log = run_tool(dir, "yosys", "-q counter_map.ys", "yosys.log", status);
  return status;
}

// the committed samples: the measured typical corner and a predicted corner, whose only cell is DFFHQNx1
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

// with the flip-flop taken out of the library the mapping fails, in this Yosys already in dfflibmap,
// which cannot legalize a flip-flop for a library that has none
TEST_P(CounterMap, LibraryWithoutTheFlipFlopFails) {
  std::string text = read_text(sample);
  size_t start = text.find("  cell (DFFHQNx1_ASAP7_75t_R)");
  ASSERT_NE(start, std::string::npos);
  // up to the next cell, or to the library's closing brace where the flip-flop is the last cell
  size_t end = text.find("\n  cell (", start + 1);
  if (end == std::string::npos) end = text.rfind("\n}");
  ASSERT_NE(end, std::string::npos);
  std::string dir = folder("counter_map_no_flop");
  write_text(dir + "/no_flop.lib", text.substr(0, start) + text.substr(end + 1));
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
// with the scan flip-flop in the sample, and a library that keeps SDFHx1 without DFFHQNx1 cannot take the counter
TEST(CounterMapBesideTheScanFlop, EveryFlipFlopOnDFFHQNx1) {
  const std::string sample = "liberty/thrycap_tt_0p70v_25c.lib";
  ASSERT_NE(read_text(sample).find("  cell (SDFHx1_ASAP7_75t_R)"), std::string::npos);
  std::string log;
  EXPECT_EQ(map_counter(sample, run_folder("counter_map_scan"), log), 0) << log;
}

TEST(CounterMapBesideTheScanFlop, ScanFlopAloneCannotTakeTheCounter) {
  std::string text = read_text("liberty/thrycap_tt_0p70v_25c.lib");
  size_t start = text.find("  cell (DFFHQNx1_ASAP7_75t_R)");
  ASSERT_NE(start, std::string::npos);
  size_t end = text.find("\n  cell (", start + 1);
  ASSERT_NE(end, std::string::npos);
  std::string dir = run_folder("counter_map_scan_only");
  write_text(dir + "/scan_only.lib", text.substr(0, start) + text.substr(end + 1));
  ASSERT_NE(read_text(dir + "/scan_only.lib").find("  cell (SDFHx1_ASAP7_75t_R)"), std::string::npos);
  std::string log;
  EXPECT_NE(map_counter(dir + "/scan_only.lib", dir, log), 0) << log;
  EXPECT_NE(log.find("cannot be legalized"), std::string::npos) << log;
}
