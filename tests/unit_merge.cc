#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "figures.h"
#include "kit.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "project.h"
#include "util.h"

using namespace thrycap;

namespace {

std::string folder;

std::string own_folder() {
  folder = "build/tests/merge_" + std::string(::testing::UnitTest::GetInstance()->current_test_info()->name());
  std::filesystem::create_directories(folder);
  return folder;
}

std::string cell_library(const std::string &name, double value) {
  static Recipe recipe;
  recipe = load_recipe(name);
  std::vector<PinCapacitance> pins;
  for (const auto &pin : recipe.inputs) pins.push_back(pin_from_ranges(pin, value, value + 0.1, value, value + 0.05));
  Thresholds thresholds{10, 90, 10, 90, 50, 50, 50, 50};
  return write_library("thrycap_tt_0p70v_25c", corner_from_name("tt_0p70v_25c"), thresholds,
                       {{&recipe, 0.25, pins}});
}

int merge(const std::vector<std::string> &files, const std::string &out) {
  std::string command = "awk -f src/liberty/merge.awk";
  for (const auto &file : files) command += " " + folder + "/" + file;
  command += " > " + folder + "/" + out + " 2> " + folder + "/" + out + ".err";
  return std::system(command.c_str());
}

}  // namespace

TEST(Merge, TwoCellsUnderOneHeader) {
  own_folder();
  write_text(folder + "/a.lib", cell_library("DFFHQNx1", 0.5));
  write_text(folder + "/b.lib", cell_library("DHLx1", 0.4));
  ASSERT_EQ(merge({"a.lib", "b.lib"}, "merged.lib"), 0);

  LibertyGroup library = read_liberty(folder + "/merged.lib");
  EXPECT_EQ(library.children("cell").size(), 2u);
  EXPECT_NE(library.child("cell", "DFFHQNx1_ASAP7_75t_R"), nullptr);
  EXPECT_NE(library.child("cell", "DHLx1_ASAP7_75t_R"), nullptr);
  EXPECT_EQ(library.children("operating_conditions").size(), 1u);
}

// a cell left out at the corner leaves a note and no cell group
TEST(Merge, LeftOutCellKeepsItsNote) {
  own_folder();
  write_text(folder + "/a.lib", cell_library("DFFHQNx1", 0.5));
  write_text(folder + "/left.lib", "/* DHLx1 is left out at tt_0p70v_25c: 1 failed case(s) */\n");
  ASSERT_EQ(merge({"left.lib", "a.lib"}, "partial.lib"), 0);

  std::string text = read_text(folder + "/partial.lib");
  EXPECT_NE(text.find("DHLx1 is left out"), std::string::npos);
  LibertyGroup library = parse_liberty(text, "partial.lib");
  EXPECT_EQ(library.children("cell").size(), 1u);
}

TEST(Merge, NothingToMergeFails) {
  own_folder();
  write_text(folder + "/left.lib", "/* DHLx1 is left out at tt_0p70v_25c: 1 failed case(s) */\n");
  EXPECT_NE(merge({"left.lib"}, "empty.lib"), 0);
  EXPECT_NE(merge({"nofile.lib"}, "missing.lib"), 0);
}
