#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <utility>

#include "sim_support.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

std::string join(const std::vector<std::string> &words) {
  std::string line;
  for (const auto &word : words) line += (line.empty() ? "" : " ") + word;
  return line;
}

// the prepared netlist with every resistor that the floor raised set back to its value in the kit
std::string without_floor(const std::string &kit_text, const std::string &prepared, int &restored) {
  std::map<std::pair<std::string, std::string>, std::string> kit_values;
  std::istringstream kit(kit_text);
  std::string line, subckt;
  while (std::getline(kit, line)) {
    auto words = split(line);
    if (words.empty()) continue;
    if (lower(words[0]) == ".subckt" && words.size() > 1) subckt = words[1];
    else if ((line[0] == 'r' || line[0] == 'R') && words.size() > 3) kit_values[{subckt, words[0]}] = words[3];
  }

  std::istringstream in(prepared);
  std::ostringstream out;
  restored = 0;
  while (std::getline(in, line)) {
    auto words = split(line);
    if (!words.empty() && lower(words[0]) == ".subckt" && words.size() > 1) subckt = words[1];
    if (!words.empty() && (line[0] == 'r' || line[0] == 'R')) {
      const std::string &kit_value = kit_values.at({subckt, words[0]});
      if (parse_spice_number(kit_value, line) < 1e-3) {
        words[3] = kit_value;
        line = join(words);
        ++restored;
      }
    }
    out << line << "\n";
  }
  return out.str();
}

}  // namespace

// the floor moves no capacitance of DFFHQNx1 by more than 0.01 % at the kit's corners
TEST(ResistorFloor, MovesNoCapacitanceAtTheKitCorners) {
  Kit kit = asap7_kit();
  const std::string name = "DFFHQNx1";
  Recipe recipe = load_recipe(name);
  std::vector<Point> points = {
      {"tt", 0.70, 25, "tt_0p70v_25c"}, {"ff", 0.77, 0, "ff_0p77v_0c"}, {"ss", 0.63, 100, "ss_0p63v_100c"}};

  std::string floored_dir = run_folder("floor_" + name);
  std::string floored = kit_netlist(kit, recipe.cell, floored_dir);
  int raised = 0;
  std::string kit_text = read_text(kit.netlist);
  prepare_netlist(kit_text, recipe.cell, &raised);
  int restored = 0;
  std::string bare_dir = run_folder("no_floor_" + name);
  std::string bare = bare_dir + "/" + recipe.cell + ".sp";
  write_text(bare, without_floor(kit_text, read_text(floored), restored));
  ASSERT_GT(raised, 0);
  ASSERT_EQ(restored, raised);

  auto with = run_session(plan_for(kit, recipe_path(name), floored, points, floored_dir));
  auto without = run_session(plan_for(kit, recipe_path(name), bare, points, bare_dir));
  ASSERT_EQ(with.size(), without.size());
  auto reference = by_case(without);

  double largest = 0;
  std::string where;
  for (const auto &record : with) {
    ASSERT_TRUE(record.ok) << describe(record) << ": " << record.message;
    const Record &match = reference.at(key_of(record));
    ASSERT_TRUE(match.ok) << "without the floor: " << describe(match) << ": " << match.message;
    double move = std::fabs(record.value_ff - match.value_ff) / match.value_ff;
    EXPECT_LE(move, 1e-4) << describe(record) << ": " << record.value_ff << " fF against " << match.value_ff;
    if (move >= largest) {
      largest = move;
      where = describe(record);
    }
  }
  std::cout << "largest move " << format_number(largest * 100, 3) << " % (" << where << ")\n";
}
