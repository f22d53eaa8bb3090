#include <gtest/gtest.h>

#include <filesystem>
#include <sstream>

#include "session/cache.h"
#include "sim_support.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

// points of a session deck, by the label that each block echoes
std::vector<std::string> deck_points(const std::string &path) {
  std::vector<std::string> labels;
  std::istringstream in(read_text(path));
  std::string line;
  while (std::getline(in, line))
    if (starts_with(line, "echo thrycap point ")) labels.push_back(line.substr(line.find(' ', 19) + 1));
  return labels;
}

// DHLx1 without its settled section, so that a point takes a few seconds
SessionPlan short_latch(const Kit &kit, const std::vector<Point> &points, const std::string &run_dir,
                        const std::string &cache_dir) {
  SessionPlan plan = cell_session(kit, "DHLx1", points, run_dir);
  plan.recipe.settle.clear();
  plan.cache_dir = cache_dir;
  return plan;
}

}  // namespace

// the second session finds its point stored and starts no transient; a third one with another point
// simulates only that one; a garbled entry stops the session
TEST(Cache, StoredPointRunsNoTransient) {
  Kit kit = asap7_kit();
  std::string cache = run_folder("cache_store");
  Point typical{"tt", 0.7, 25, "tt_0p70v_25c"};
  Point slow{"ss", 0.6, 100, ""};

  std::string first_dir = run_folder("cache_first");
  SessionTally tally;
  auto first = run_session(short_latch(kit, {typical}, first_dir, cache), &tally);
  ASSERT_TRUE(failures(first).empty()) << failures(first).front();
  EXPECT_EQ(tally.cached, 0u);
  EXPECT_EQ(deck_points(first_dir + "/session_first.sp"), std::vector<std::string>{"tt 0.7 25"});
  ASSERT_EQ(std::distance(std::filesystem::directory_iterator(cache), {}), 1);

  // another run folder and another copy of the netlist
  std::string second_dir = run_folder("cache_second");
  auto second = run_session(short_latch(kit, {typical}, second_dir, cache), &tally);
  EXPECT_EQ(tally.cached, 1u);
  EXPECT_FALSE(std::filesystem::exists(second_dir + "/session_first.sp"));
  EXPECT_FALSE(std::filesystem::exists(second_dir + "/session_first.out"));
  EXPECT_EQ(records_to_json(second), records_to_json(first));

  std::string third_dir = run_folder("cache_third");
  SessionPlan both = short_latch(kit, {slow, typical}, third_dir, cache);
  auto third = run_session(both, &tally);
  ASSERT_TRUE(failures(third).empty()) << failures(third).front();
  EXPECT_EQ(tally.points, 2u);
  EXPECT_EQ(tally.cached, 1u);
  EXPECT_EQ(deck_points(third_dir + "/session_first.sp"), std::vector<std::string>{"ss 0.6 100"});
  std::vector<Record> stored(third.begin() + first.size(), third.end());
  EXPECT_EQ(records_to_json(stored), records_to_json(first));
  EXPECT_EQ(std::distance(std::filesystem::directory_iterator(cache), {}), 2);

  std::string entry = cache_files(both, ngspice_version(third_dir)).at(1);
  write_text(entry, "[{\"cell\": \"DHLx1\"");
  std::string message;
  try {
    run_session(short_latch(kit, {typical}, run_folder("cache_garbled"), cache));
  } catch (const Error &error) {
    message = error.what();
  }
  EXPECT_EQ(message.rfind(entry, 0), 0u) << message;
}
