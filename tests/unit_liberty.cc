#include <gtest/gtest.h>

#include "test_support.h"

#include <chrono>
#include <cmath>
#include <functional>
#include <limits>
#include <sstream>

#include "figures.h"
#include "lef.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "project.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {


const char *header_text = R"(library (small) {
  delay_model : table_lookup;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 90;
}
)";

std::string replace(std::string text, const std::string &from, const std::string &to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("no " + from + " in test text");
  return text.replace(at, from.size(), to);
}

const char *cell_text = R"(library (small) {
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.474632;
      rise_capacitance : 0.474168;
      rise_capacitance_range (0.35, 0.474168);
      fall_capacitance : 0.474632;
      fall_capacitance_range (0.36, 0.474632);
    }
    pin (D) {
      direction : input;
      capacitance : 0.557;
      rise_capacitance : 0.557;
      rise_capacitance_range ("0.5, 0.557");
      fall_capacitance : 0.551006;
      fall_capacitance_range ("0.49, 0.551006");
    }
  }
}
)";

std::string flow_home() { return environment("FLOW_HOME"); }

std::string kit_seq_lib() {
  return flow_home() + "/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib";
}

std::string kit_lef() {
  return flow_home() + "/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef";
}

Recipe latch_recipe() {
  Recipe recipe;
  recipe.name = "DHLx1";
  recipe.cell = "DHLx1_ASAP7_75t_R";
  recipe.inputs = {"CLK", "D"};
  recipe.outputs = {"Q"};
  recipe.clocks = {"CLK"};
  recipe.group = "latch";
  recipe.variables = {"IQ", "IQN"};
  recipe.group_attributes = {{"enable", "CLK"}, {"data_in", "D"}};
  recipe.functions = {{"Q", "IQ"}};
  return recipe;
}

Point tt_corner() {
  Point corner;
  corner.name = "tt_0p70v_25c";
  corner.process = "tt";
  corner.vdd = 0.7;
  corner.temp = 25;
  return corner;
}

Thresholds kit_thresholds() {
  Thresholds thresholds;
  thresholds.slew_lower_rise = thresholds.slew_lower_fall = 10;
  thresholds.slew_upper_rise = thresholds.slew_upper_fall = 90;
  thresholds.input_rise = thresholds.input_fall = 50;
  thresholds.output_rise = thresholds.output_fall = 50;
  return thresholds;
}

PinCapacitance figures(const std::string &pin, double rise_min, double rise_max, double fall_min,
                       double fall_max) {
  return pin_from_ranges(pin, rise_min, rise_max, fall_min, fall_max);
}

double number_of(const LibertyGroup &group, const std::string &name) {
  const std::string *value = group.attribute(name);
  if (!value) throw std::logic_error("no " + name);
  return parse_number(*value, name);
}

std::vector<std::string> lines_of(const std::string &text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  return lines;
}

}  // namespace

// parser

TEST(LibertyParser, NestedGroupsAndAttributes) {
  const char *text = R"(/* header
comment */
library (demo) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  cell (A_X1) { /* inline */
    area : 0.5;
    leakage_power () {
      value : 12.5;
      when : "!A";
    }
    pin (A, B) {
      direction : input;
    }
  }
}
)";
  LibertyGroup library = parse_liberty(text, "demo.lib");
  EXPECT_EQ(library.type, "library");
  ASSERT_EQ(library.args, std::vector<std::string>{"demo"});
  EXPECT_EQ(library.line, 3);
  ASSERT_NE(library.attribute("time_unit"), nullptr);
  EXPECT_EQ(*library.attribute("time_unit"), "1ps");
  EXPECT_EQ(library.attribute("nothing"), nullptr);

  const auto *unit = library.complex_attribute("capacitive_load_unit");
  ASSERT_NE(unit, nullptr);
  EXPECT_EQ(*unit, (std::vector<std::string>{"1", "ff"}));

  const LibertyGroup *cell = library.child("cell", "A_X1");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->line, 6);
  EXPECT_EQ(*cell->attribute("area"), "0.5");

  auto leakage = cell->children("leakage_power");
  ASSERT_EQ(leakage.size(), 1u);
  EXPECT_TRUE(leakage.front()->args.empty());
  EXPECT_EQ(*leakage.front()->attribute("when"), "!A");

  const LibertyGroup *pin = cell->child("pin", "B");
  ASSERT_NE(pin, nullptr);
  EXPECT_EQ(pin->args, (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(cell->child("pin", "C"), nullptr);
}

TEST(LibertyParser, LineContinuation) {
  const char *text = "library (demo) {\n"
                     "  table (t) {\n"
                     "    values ( \\\n"
                     "      \"1, 2\", \\\n"
                     "      \"3, 4\" \\\n"
                     "    );\n"
                     "    rule : \"L L : - : H , \\\n"
                     "H - : - : N\";\n"
                     "  }\n"
                     "  after : 1;\n"
                     "}\n";
  LibertyGroup library = parse_liberty(text, "demo.lib");
  const LibertyGroup *table = library.child("table", "t");
  ASSERT_NE(table, nullptr);
  EXPECT_EQ(*table->complex_attribute("values"), (std::vector<std::string>{"1, 2", "3, 4"}));
  EXPECT_EQ(*table->attribute("rule"), "L L : - : H , H - : - : N");
  EXPECT_EQ(library.where("after"), "demo.lib:10");
}

TEST(LibertyParser, SyntaxErrorNamesLine) {
  const char *text = "library (demo) {\n"
                     "  cell (X) {\n"
                     "    area : 1;\n"
                     "    pin (A) : input;\n"
                     "  }\n"
                     "}\n";
  std::string message = error_of([&] { parse_liberty(text, "bad.lib"); });
  EXPECT_NE(message.find("bad.lib:4:"), std::string::npos) << message;
}

TEST(LibertyParser, UnclosedGroupAndComment) {
  EXPECT_NE(error_of([] { parse_liberty("library (x) {\n  a : 1;\n", "open.lib"); })
                .find("open.lib:1:"),
            std::string::npos);
  EXPECT_NE(error_of([] { parse_liberty("library (x) {\n/* never\n}\n", "open.lib"); })
                .find("open.lib:2:"),
            std::string::npos);
  EXPECT_NE(error_of([] { parse_liberty("", "empty.lib"); }).find("empty.lib"),
            std::string::npos);
}

// thresholds

TEST(LibertyThresholds, ReadFromHeader) {
  Thresholds thresholds = read_thresholds(parse_liberty(header_text, "small.lib"));
  EXPECT_EQ(thresholds.slew_lower_rise, 10);
  EXPECT_EQ(thresholds.slew_upper_rise, 90);
  EXPECT_EQ(thresholds.slew_lower_fall, 20);
  EXPECT_EQ(thresholds.slew_upper_fall, 80);
  EXPECT_EQ(thresholds.input_rise, 50);
  EXPECT_EQ(thresholds.input_fall, 50);
  EXPECT_EQ(thresholds.output_rise, 55);
  EXPECT_EQ(thresholds.output_fall, 45);
}

TEST(LibertyThresholds, MissingThrows) {
  std::string text = replace(header_text, "  output_threshold_pct_rise : 55;\n", "");
  LibertyGroup library = parse_liberty(text, "small.lib");
  std::string message = error_of([&] { read_thresholds(library); });
  EXPECT_NE(message.find("output_threshold_pct_rise"), std::string::npos) << message;
  EXPECT_NE(message.find("small.lib:1"), std::string::npos) << message;
}

TEST(LibertyThresholds, GarbledThrows) {
  LibertyGroup words = parse_liberty(
      replace(header_text, "input_threshold_pct_fall : 50", "input_threshold_pct_fall : half"),
      "small.lib");
  std::string message = error_of([&] { read_thresholds(words); });
  EXPECT_NE(message.find("small.lib:3: input_threshold_pct_fall"), std::string::npos) << message;

  LibertyGroup range = parse_liberty(
      replace(header_text, "slew_upper_threshold_pct_rise : 90", "slew_upper_threshold_pct_rise : 190"),
      "small.lib");
  message = error_of([&] { read_thresholds(range); });
  EXPECT_NE(message.find("slew_upper_threshold_pct_rise"), std::string::npos) << message;

  LibertyGroup order = parse_liberty(
      replace(header_text, "slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 80"),
      "small.lib");
  message = error_of([&] { read_thresholds(order); });
  EXPECT_NE(message.find("slew_lower_threshold_pct_fall"), std::string::npos) << message;
}

// pin capacitance

TEST(LibertyPins, RangesAsFiguresOrAsOneString) {
  auto pins = pin_capacitances(parse_liberty(cell_text, "cell.lib"), "DHLx1_ASAP7_75t_R");
  ASSERT_EQ(pins.size(), 2u);
  EXPECT_EQ(pins.count("Q"), 0u);

  const PinCapacitance &clock = pins.at("CLK");
  EXPECT_EQ(clock.pin, "CLK");
  EXPECT_DOUBLE_EQ(clock.capacitance, 0.474632);
  EXPECT_DOUBLE_EQ(clock.rise, 0.474168);
  EXPECT_DOUBLE_EQ(clock.fall, 0.474632);
  EXPECT_DOUBLE_EQ(clock.rise_min, 0.35);
  EXPECT_DOUBLE_EQ(clock.rise_max, 0.474168);
  EXPECT_DOUBLE_EQ(clock.fall_min, 0.36);
  EXPECT_DOUBLE_EQ(clock.fall_max, 0.474632);

  const PinCapacitance &data = pins.at("D");
  EXPECT_DOUBLE_EQ(data.rise_min, 0.5);
  EXPECT_DOUBLE_EQ(data.rise_max, 0.557);
  EXPECT_DOUBLE_EQ(data.fall_min, 0.49);
  EXPECT_DOUBLE_EQ(data.fall_max, 0.551006);
}

TEST(LibertyPins, MissingFigureThrows) {
  std::string text = replace(cell_text, "      fall_capacitance : 0.551006;\n", "");
  LibertyGroup library = parse_liberty(text, "cell.lib");
  std::string message = error_of([&] { pin_capacitances(library, "DHLx1_ASAP7_75t_R"); });
  EXPECT_NE(message.find("pin D of cell DHLx1_ASAP7_75t_R"), std::string::npos) << message;
  EXPECT_NE(message.find("fall_capacitance"), std::string::npos) << message;
}

TEST(LibertyPins, MissingCellThrows) {
  LibertyGroup library = parse_liberty(cell_text, "cell.lib");
  std::string message = error_of([&] { pin_capacitances(library, "nokit"); });
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

// kit files

TEST(LibertyKit, SeqLibraryDffD) {
  ASSERT_FALSE(flow_home().empty()) << "FLOW_HOME is not set";

  auto start = std::chrono::steady_clock::now();
  LibertyGroup library = read_liberty(kit_seq_lib());
  double seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  EXPECT_LT(seconds, 1.0);

  Thresholds thresholds = read_thresholds(library);
  EXPECT_EQ(thresholds.slew_lower_rise, 10);
  EXPECT_EQ(thresholds.slew_upper_fall, 90);
  EXPECT_EQ(thresholds.input_rise, 50);

  auto pins = pin_capacitances(library, "DFFHQNx1_ASAP7_75t_R");
  ASSERT_EQ(pins.size(), 2u);
  const PinCapacitance &data = pins.at("D");
  EXPECT_DOUBLE_EQ(data.capacitance, 0.558822);
  EXPECT_DOUBLE_EQ(data.rise, 0.558822);
  EXPECT_DOUBLE_EQ(data.fall, 0.555706);
  EXPECT_DOUBLE_EQ(data.rise_min, 0.498638);
  EXPECT_DOUBLE_EQ(data.rise_max, 0.558822);
  EXPECT_DOUBLE_EQ(data.fall_min, 0.485077);
  EXPECT_DOUBLE_EQ(data.fall_max, 0.555706);

  EXPECT_NE(error_of([&] { pin_capacitances(library, "nokit"); }).find("nokit"),
            std::string::npos);
}

TEST(LibertyKit, LefArea) {
  ASSERT_FALSE(flow_home().empty()) << "FLOW_HOME is not set";
  EXPECT_NEAR(lef_area(kit_lef(), "DFFHQNx1_ASAP7_75t_R"), 0.2916, 1e-9);
  std::string message = error_of([] { lef_area(kit_lef(), "nokit"); });
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

// writer

TEST(LibertyWriter, CapacitanceIsTheLargerEdge) {
  Recipe recipe = latch_recipe();
  LibraryCell cell{&recipe, 0.2187,
                   {figures("CLK", 0.40, 0.52, 0.41, 0.47), figures("D", 0.45, 0.50, 0.48, 0.61)}};
  std::string text = write_library("thrycap_tt", tt_corner(), kit_thresholds(), {cell});

  LibertyGroup library = parse_liberty(text, "written.lib");
  EXPECT_EQ(*library.attribute("default_operating_conditions"), "tt_0p70v_25c");
  EXPECT_EQ(*library.complex_attribute("voltage_map"), (std::vector<std::string>{"VDD", "0.7"}));
  EXPECT_EQ(read_thresholds(library).slew_upper_rise, 90);

  const LibertyGroup *written = library.child("cell", "DHLx1_ASAP7_75t_R");
  ASSERT_NE(written, nullptr);
  EXPECT_DOUBLE_EQ(number_of(*written, "area"), 0.2187);
  const LibertyGroup *latch = written->child("latch", "IQ");
  ASSERT_NE(latch, nullptr);
  EXPECT_EQ(latch->args, (std::vector<std::string>{"IQ", "IQN"}));
  EXPECT_EQ(*latch->attribute("enable"), "CLK");
  EXPECT_EQ(*latch->attribute("data_in"), "D");
  EXPECT_EQ(*written->child("pin", "Q")->attribute("function"), "IQ");

  const LibertyGroup *clock = written->child("pin", "CLK");
  ASSERT_NE(clock, nullptr);
  EXPECT_EQ(*clock->attribute("clock"), "true");
  EXPECT_DOUBLE_EQ(number_of(*clock, "capacitance"), 0.52);
  EXPECT_DOUBLE_EQ(number_of(*clock, "rise_capacitance"), 0.52);
  EXPECT_DOUBLE_EQ(number_of(*clock, "fall_capacitance"), 0.47);
  EXPECT_EQ(*clock->complex_attribute("rise_capacitance_range"),
            (std::vector<std::string>{"0.4", "0.52"}));
  EXPECT_EQ(*clock->complex_attribute("fall_capacitance_range"),
            (std::vector<std::string>{"0.41", "0.47"}));

  const LibertyGroup *data = written->child("pin", "D");
  ASSERT_NE(data, nullptr);
  EXPECT_EQ(data->attribute("clock"), nullptr);
  EXPECT_DOUBLE_EQ(number_of(*data, "capacitance"), 0.61);
  EXPECT_DOUBLE_EQ(number_of(*data, "rise_capacitance"), 0.50);
  EXPECT_DOUBLE_EQ(number_of(*data, "fall_capacitance"), 0.61);
  EXPECT_EQ(*data->complex_attribute("rise_capacitance_range"),
            (std::vector<std::string>{"0.45", "0.5"}));
  EXPECT_EQ(*data->complex_attribute("fall_capacitance_range"),
            (std::vector<std::string>{"0.48", "0.61"}));

  // read back as written
  auto pins = pin_capacitances(library, "DHLx1_ASAP7_75t_R");
  const PinCapacitance &read = pins.at("D");
  PinCapacitance given = figures("D", 0.45, 0.50, 0.48, 0.61);
  EXPECT_DOUBLE_EQ(read.capacitance, given.capacitance);
  EXPECT_DOUBLE_EQ(read.rise, given.rise);
  EXPECT_DOUBLE_EQ(read.fall, given.fall);
  EXPECT_DOUBLE_EQ(read.rise_min, given.rise_min);
  EXPECT_DOUBLE_EQ(read.rise_max, given.rise_max);
  EXPECT_DOUBLE_EQ(read.fall_min, given.fall_min);
  EXPECT_DOUBLE_EQ(read.fall_max, given.fall_max);
}

TEST(LibertyWriter, LayoutForMerging) {
  Recipe latch = latch_recipe();
  Recipe flop;
  flop.name = "DFFHQNx1";
  flop.cell = "DFFHQNx1_ASAP7_75t_R";
  flop.inputs = {"CLK", "D"};
  flop.outputs = {"QN"};
  flop.clocks = {"CLK"};
  flop.group = "ff";
  flop.variables = {"IQN", "IQNN"};
  flop.group_attributes = {{"clocked_on", "CLK"}, {"next_state", "!D"}};
  flop.functions = {{"QN", "IQN"}};

  std::vector<LibraryCell> cells = {
      {&latch, 0.2187, {figures("CLK", 0.4, 0.5, 0.4, 0.5), figures("D", 0.5, 0.6, 0.5, 0.6)}},
      {&flop, 0.2916, {figures("D", 0.5, 0.56, 0.49, 0.55), figures("CLK", 0.4, 0.5, 0.4, 0.5)}}};
  std::string text = write_library("thrycap_tt", tt_corner(), kit_thresholds(), cells);
  EXPECT_EQ(text, write_library("thrycap_tt", tt_corner(), kit_thresholds(), cells));
  EXPECT_NE(text.find("    ff (IQN,IQNN) {\n"), std::string::npos);
  EXPECT_NE(text.find("    latch (IQ,IQN) {\n"), std::string::npos);

  auto lines = lines_of(text);
  ASSERT_GT(lines.size(), 2u);
  EXPECT_EQ(lines.front().rfind("/*", 0), 0u);
  EXPECT_NE(lines.front().find("thrycap"), std::string::npos);
  EXPECT_EQ(lines.back(), "}");

  // between the first cell and the closing brace, only cell lines sit at two spaces
  std::vector<std::string> outer;
  bool cells_started = false;
  for (size_t i = 0; i + 1 < lines.size(); ++i) {
    const std::string &line = lines[i];
    if (line.rfind("  cell (", 0) == 0) cells_started = true;
    if (cells_started && line.size() > 2 && line.rfind("  ", 0) == 0 && line[2] != ' ')
      outer.push_back(line);
  }
  EXPECT_EQ(outer, (std::vector<std::string>{"  cell (DHLx1_ASAP7_75t_R) {", "  }",
                                             "  cell (DFFHQNx1_ASAP7_75t_R) {", "  }"}));
}

TEST(LibertyWriter, MissingPinThrows) {
  Recipe recipe = latch_recipe();
  LibraryCell cell{&recipe, 0.2187, {figures("CLK", 0.4, 0.5, 0.4, 0.5)}};
  std::string message =
      error_of([&] { write_library("thrycap_tt", tt_corner(), kit_thresholds(), {cell}); });
  EXPECT_NE(message.find("DHLx1_ASAP7_75t_R"), std::string::npos) << message;
  EXPECT_NE(message.find("pin D"), std::string::npos) << message;
}

TEST(LibertyWriter, NotANumberThrows) {
  Recipe recipe = latch_recipe();
  double nan = std::numeric_limits<double>::quiet_NaN();
  LibraryCell cell{&recipe, 0.2187,
                   {figures("CLK", 0.4, 0.5, 0.4, 0.5), figures("D", 0.5, 0.6, nan, 0.6)}};
  std::string message =
      error_of([&] { write_library("thrycap_tt", tt_corner(), kit_thresholds(), {cell}); });
  EXPECT_NE(message.find("DHLx1_ASAP7_75t_R"), std::string::npos) << message;
  EXPECT_NE(message.find("pin D"), std::string::npos) << message;
  EXPECT_NE(message.find("fall_min"), std::string::npos) << message;
}

TEST(LibertyWriter, MinAboveMaxThrows) {
  Recipe recipe = latch_recipe();
  LibraryCell cell{&recipe, 0.2187,
                   {figures("CLK", 0.55, 0.5, 0.4, 0.5), figures("D", 0.5, 0.6, 0.5, 0.6)}};
  std::string message =
      error_of([&] { write_library("thrycap_tt", tt_corner(), kit_thresholds(), {cell}); });
  EXPECT_NE(message.find("DHLx1_ASAP7_75t_R"), std::string::npos) << message;
  EXPECT_NE(message.find("pin CLK"), std::string::npos) << message;
  EXPECT_NE(message.find("rise_min"), std::string::npos) << message;
}

TEST(LibertyWriter, ZeroAndMissingFunctionThrow) {
  Recipe recipe = latch_recipe();
  LibraryCell zero{&recipe, 0.2187,
                   {figures("CLK", 0.4, 0.5, 0.4, 0.5), figures("D", 0, 0.6, 0.5, 0.6)}};
  EXPECT_THROW(write_library("thrycap_tt", tt_corner(), kit_thresholds(), {zero}), Error);

  recipe.functions.clear();
  LibraryCell bare{&recipe, 0.2187,
                   {figures("CLK", 0.4, 0.5, 0.4, 0.5), figures("D", 0.5, 0.6, 0.5, 0.6)}};
  std::string message =
      error_of([&] { write_library("thrycap_tt", tt_corner(), kit_thresholds(), {bare}); });
  EXPECT_NE(message.find("pin Q"), std::string::npos) << message;
}

TEST(LibertyWriter, WrittenFigureAtZeroThrows) {
  Recipe recipe = latch_recipe();
  for (auto [name, field] : {std::make_pair("capacitance", &PinCapacitance::capacitance),
                             std::make_pair("rise_capacitance", &PinCapacitance::rise),
                             std::make_pair("fall_capacitance", &PinCapacitance::fall)}) {
    SCOPED_TRACE(name);
    PinCapacitance data = figures("D", 0.5, 0.6, 0.5, 0.6);
    data.*field = 0.000001;
    LibraryCell small{&recipe, 0.2187, {figures("CLK", 0.4, 0.5, 0.4, 0.5), data}};
    EXPECT_EQ(error_of([&] { write_library("thrycap_tt", tt_corner(), kit_thresholds(), {small}); }), "");

    data.*field = 0;
    LibraryCell zero{&recipe, 0.2187, {figures("CLK", 0.4, 0.5, 0.4, 0.5), data}};
    EXPECT_EQ(error_of([&] { write_library("thrycap_tt", tt_corner(), kit_thresholds(), {zero}); }),
              std::string("cell DHLx1_ASAP7_75t_R pin D: ") + name + " is 0, not a positive capacitance");
  }
}

// the clock gate: a statetable, an internal state pin, a state_function output and the clock-gating attributes
TEST(LibertyWriter, ClockGateAttributes) {
  Recipe gate;
  gate.name = "ICGx1";
  gate.cell = "ICGx1_ASAP7_75t_R";
  gate.inputs = {"CLK", "ENA", "SE"};
  gate.outputs = {"GCLK"};
  gate.clocks = {"CLK"};
  gate.group = "statetable";
  gate.variables = {"CLK ENA SE", "IQ"};
  gate.group_attributes = {{"table", "L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N"}};
  gate.state_functions = {{"GCLK", "CLK & IQ"}};
  gate.internal = {"IQ"};
  gate.cell_attributes = {{"clock_gating_integrated_cell", "latch_posedge_precontrol"}};
  gate.pin_attributes = {{"CLK", {{"clock_gate_clock_pin", "true"}}},
                         {"ENA", {{"clock_gate_enable_pin", "true"}}},
                         {"SE", {{"clock_gate_test_pin", "true"}}},
                         {"GCLK", {{"clock_gate_out_pin", "true"}}}};
  LibraryCell cell{&gate, 0.2916,
                   {figures("CLK", 0.40, 0.52, 0.41, 0.47), figures("ENA", 0.2, 0.3, 0.2, 0.3),
                    figures("SE", 0.2, 0.3, 0.2, 0.3)}};
  LibertyGroup library = parse_liberty(write_library("thrycap_tt", tt_corner(), kit_thresholds(), {cell}), "written.lib");
  const LibertyGroup *written = library.child("cell", "ICGx1_ASAP7_75t_R");
  ASSERT_NE(written, nullptr);
  EXPECT_EQ(*written->attribute("clock_gating_integrated_cell"), "latch_posedge_precontrol");
  const LibertyGroup *table = written->child("statetable", "CLK ENA SE");
  ASSERT_NE(table, nullptr);
  EXPECT_EQ(table->args, (std::vector<std::string>{"CLK ENA SE", "IQ"}));
  EXPECT_EQ(*table->attribute("table"), "L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N");
  EXPECT_EQ(*written->child("pin", "IQ")->attribute("direction"), "internal");
  EXPECT_EQ(*written->child("pin", "IQ")->attribute("internal_node"), "IQ");
  const LibertyGroup *out = written->child("pin", "GCLK");
  EXPECT_EQ(*out->attribute("state_function"), "CLK & IQ");
  EXPECT_EQ(out->attribute("function"), nullptr);
  EXPECT_EQ(*out->attribute("clock_gate_out_pin"), "true");
  EXPECT_EQ(*written->child("pin", "CLK")->attribute("clock_gate_clock_pin"), "true");
  EXPECT_EQ(*written->child("pin", "ENA")->attribute("clock_gate_enable_pin"), "true");
  EXPECT_EQ(*written->child("pin", "SE")->attribute("clock_gate_test_pin"), "true");

  // an output with both a function and a state_function, or neither, is refused
  gate.functions = {{"GCLK", "CLK"}};
  EXPECT_THROW(write_library("thrycap_tt", tt_corner(), kit_thresholds(), {cell}), Error);
  gate.functions.clear();
  gate.state_functions.clear();
  EXPECT_THROW(write_library("thrycap_tt", tt_corner(), kit_thresholds(), {cell}), Error);
}

// the flop with asynchronous set and reset, from its recipe, with clear, preset and the levels when both hold
TEST(LibertyWriter, AsynchronousClearAndPreset) {
  Recipe recipe = load_recipe("DFFASRHQNx1");
  std::vector<PinCapacitance> pins;
  for (const auto &pin : recipe.inputs) pins.push_back(figures(pin, 0.4, 0.5, 0.4, 0.5));
  LibraryCell cell{&recipe, 0.3645, pins};
  LibertyGroup library =
      parse_liberty(write_library("thrycap_tt", tt_corner(), kit_thresholds(), {cell}), "written.lib");
  const LibertyGroup *written = library.child("cell", "DFFASRHQNx1_ASAP7_75t_R");
  ASSERT_NE(written, nullptr);
  const LibertyGroup *flop = written->child("ff", "IQN");
  ASSERT_NE(flop, nullptr);
  EXPECT_EQ(*flop->attribute("clocked_on"), "CLK");
  EXPECT_EQ(*flop->attribute("next_state"), "!D");
  EXPECT_EQ(*flop->attribute("clear"), "!SETN");
  EXPECT_EQ(*flop->attribute("preset"), "!RESETN");
  EXPECT_EQ(*flop->attribute("clear_preset_var1"), "L");
  EXPECT_EQ(*flop->attribute("clear_preset_var2"), "H");
  for (const char *pin : {"CLK", "D", "RESETN", "SETN"}) EXPECT_NE(written->child("pin", pin), nullptr) << pin;
  EXPECT_EQ(*written->child("pin", "QN")->attribute("function"), "IQN");
}
