#include <gtest/gtest.h>

#include "test_support.h"

#include <filesystem>
#include <string>

#include "liberty/reader.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

const std::string path = "tests/cases/unit/reader.lib";
const std::string cell = "DHLx1_ASAP7_75t_R";

// the case file with one piece of text replaced
LibertyGroup changed(const std::string &from, const std::string &to) {
  std::string text = read_text(path);
  auto at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("no " + from + " in " + path);
  return parse_liberty(text.replace(at, from.size(), to), path);
}

std::string pin_error(const LibertyGroup &library, const std::string &pin) {
  return error_of([&] { pin_capacitance(library, cell, pin); });
}

}  // namespace

TEST(PinCapacitance, OneRuleForEveryInputPin) {
  LibertyGroup library = read_liberty(path);

  // range as one string
  PinCapacitance data = pin_capacitance(library, cell, "D");
  EXPECT_EQ(data.pin, "D");
  EXPECT_DOUBLE_EQ(data.capacitance, 0.61);
  EXPECT_DOUBLE_EQ(data.rise, 0.5);
  EXPECT_DOUBLE_EQ(data.fall, 0.61);
  EXPECT_DOUBLE_EQ(data.rise_min, 0.45);
  EXPECT_DOUBLE_EQ(data.rise_max, 0.5);
  EXPECT_DOUBLE_EQ(data.fall_min, 0.48);
  EXPECT_DOUBLE_EQ(data.fall_max, 0.61);

  // single figures, range as two figures
  PinCapacitance clock = pin_capacitance(library, cell, "CLK");
  EXPECT_EQ(clock.pin, "CLK");
  EXPECT_DOUBLE_EQ(clock.capacitance, 0.52);
  EXPECT_DOUBLE_EQ(clock.rise, 0.52);
  EXPECT_DOUBLE_EQ(clock.fall, 0.47);
  EXPECT_DOUBLE_EQ(clock.rise_min, 0.4);
  EXPECT_DOUBLE_EQ(clock.rise_max, 0.52);
  EXPECT_DOUBLE_EQ(clock.fall_min, 0.41);
  EXPECT_DOUBLE_EQ(clock.fall_max, 0.47);
  EXPECT_EQ(pin_capacitances(library, cell).size(), 2u);

  // missing range
  EXPECT_EQ(pin_error(changed("      fall_capacitance_range (0.41, 0.47);\n", ""), "CLK"),
            path + ":8: pin CLK of cell " + cell + " has no fall_capacitance_range");
  EXPECT_EQ(pin_error(changed("      rise_capacitance_range (\"0.45, 0.5\");\n", ""), "D"),
            path + ":17: pin D of cell " + cell + " has no rise_capacitance_range");
  EXPECT_EQ(pin_error(changed("(\"0.45, 0.5\")", "(\"0.45\")"), "D"),
            path + ":22: rise_capacitance_range of pin D of cell " + cell + " needs two values");

  // negative value, zero allowed
  EXPECT_EQ(pin_error(changed("rise_capacitance : 0.5;", "rise_capacitance : -0.0001;"), "D"),
            path + ":20: rise_capacitance of pin D of cell " + cell + " is negative (-0.0001)");
  EXPECT_EQ(pin_error(changed("(0.4, 0.52)", "(-0.0001, 0.52)"), "CLK"),
            path + ":14: rise_capacitance_range of pin CLK of cell " + cell + " is negative (-0.0001, 0.52)");
  EXPECT_DOUBLE_EQ(pin_capacitance(changed("(0.4, 0.52)", "(0, 0.52)"), cell, "CLK").rise_min, 0);

  // low end above high end, equal ends allowed
  EXPECT_EQ(pin_error(changed("(0.41, 0.47)", "(0.4701, 0.47)"), "CLK"),
            path + ":15: fall_capacitance_range of pin CLK of cell " + cell +
                ": low end 0.4701 is above high end 0.47");
  EXPECT_EQ(pin_error(changed("(\"0.48, 0.61\")", "(\"0.6101, 0.61\")"), "D"),
            path + ":23: fall_capacitance_range of pin D of cell " + cell +
                ": low end 0.6101 is above high end 0.61");
  EXPECT_DOUBLE_EQ(pin_capacitance(changed("(0.41, 0.47)", "(0.47, 0.47)"), cell, "CLK").fall_min, 0.47);

  // pin absent from the cell, or not an input
  EXPECT_EQ(pin_error(library, "nokit"), path + ":2: cell " + cell + " has no pin nokit");
  EXPECT_EQ(pin_error(library, "Q"), path + ":4: pin Q of cell " + cell + " is not an input");
}

TEST(PinCapacitance, EveryInputPinOfTheKitSequentialFiles) {
  std::string home = environment("FLOW_HOME");
  ASSERT_FALSE(home.empty()) << "FLOW_HOME is not set";

  size_t files = 0;
  for (const auto &entry : std::filesystem::directory_iterator(home + "/platforms/asap7/lib/NLDM")) {
    std::string name = entry.path().filename().string();
    if (name.find("_SEQ_") == std::string::npos || entry.path().extension() != ".lib") continue;
    SCOPED_TRACE(name);
    ++files;

    LibertyGroup library = read_liberty(entry.path().string());
    size_t pins = 0;
    for (const LibertyGroup *group : library.children("cell"))
      for (const auto &[pin, figures] : pin_capacitances(library, group->args.at(0))) {
        EXPECT_GT(figures.capacitance, 0) << pin;
        ++pins;
      }
    EXPECT_GT(pins, 0u);
  }
  EXPECT_GT(files, 0u);
}
