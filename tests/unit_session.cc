#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>

#include "deck/deck.h"
#include "deck/recipe.h"
#include "session/session.h"
#include "test_support.h"
#include "types.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

const char *ngspice_text = R"(Circuit: * thrycap session DHLx1
Error: no such vector before0
thrycap point 1
charge1 = -3.200000000e-16
level1_0              =  7.000000000e-01
before1             =  1.200000000e-03 at=  3.990000000e-10
Error: measure  after1  (FIND) : out of interval
thrycap end 1
thrycap point 2
charge1 = nan
thrycap end 2
thrycap point 3
charge1 = -3.200000000e-16
)";

// DHLx1 at 0.7 V: measures 1 and 2 are D switching, 4 is D rise held, 3 is CLK fall single
class Evaluate : public ::testing::Test {
 protected:
  void SetUp() override {
    plan.recipe = read_recipe("cells/DHLx1.toml");
    plan.thresholds.slew_lower_rise = plan.thresholds.slew_lower_fall = 10;
    plan.thresholds.slew_upper_rise = plan.thresholds.slew_upper_fall = 90;
    timeline = make_timeline(plan.recipe, plan.thresholds, 40, 10);
    point = Point{"tt", 0.7, 25, "tt_0p70v_25c"};

    // a clean point: 0.5 fF everywhere, levels exact, facing nodes fully moved or still
    output.ended = true;
    for (const auto &measure : timeline.measures) {
      MeasureNames names = names_of(measure);
      output.values[names.charge] = -0.5e-15 * measure.swing_share * point.vdd;
      for (const auto &[net, name] : names.levels) output.values[name] = measure.levels.at(net) * point.vdd;
      output.values[names.before] = 0;
      output.values[names.after] = measure.kase == Case::switching ? point.vdd : 0;
    }
  }

  std::vector<Record> evaluate() { return evaluate_point(plan, timeline, point, output, {}); }

  const Measure &measure(int index) { return timeline.measures.at(index - 1); }
  MeasureNames names(int index) { return names_of(measure(index)); }

  // a record that failed for the given reason
  void expect_failed(const Record &record, const std::string &reason) {
    EXPECT_FALSE(record.ok);
    EXPECT_EQ(record.value_ff, 0);
    EXPECT_NE(record.message.find(reason), std::string::npos) << record.message;
  }

  SessionPlan plan;
  Timeline timeline;
  Point point;
  PointOutput output;
};

}  // namespace

TEST(ParseOutput, ValuesAndMessagesOfEachBlock) {
  auto points = parse_output(ngspice_text);
  ASSERT_EQ(points.size(), 3u);

  const PointOutput &first = points.at(1);
  EXPECT_TRUE(first.ended);
  EXPECT_DOUBLE_EQ(first.values.at("charge1"), -3.2e-16);
  EXPECT_DOUBLE_EQ(first.values.at("level1_0"), 0.7);
  EXPECT_DOUBLE_EQ(first.values.at("before1"), 1.2e-3);
  EXPECT_EQ(first.values.count("after1"), 0u);
  ASSERT_EQ(first.messages.size(), 1u);
  EXPECT_EQ(first.messages[0], "Error: measure  after1  (FIND) : out of interval");
}

TEST(ParseOutput, NanAndMissingEnd) {
  auto points = parse_output(ngspice_text);
  EXPECT_TRUE(points.at(2).ended);
  EXPECT_TRUE(std::isnan(points.at(2).values.at("charge1")));
  EXPECT_FALSE(points.at(3).ended);
  EXPECT_DOUBLE_EQ(points.at(3).values.at("charge1"), -3.2e-16);
}

TEST(ParseOutput, ComplaintOutsideBlocksIsNotKept) {
  auto points = parse_output(ngspice_text);
  for (const auto &[number, point] : points)
    for (const auto &message : point.messages) EXPECT_EQ(message.find("before0"), std::string::npos) << number;
}

TEST_F(Evaluate, CleanPointPasses) {
  auto records = evaluate();
  ASSERT_EQ(records.size(), 7u);
  for (const auto &record : records) {
    EXPECT_TRUE(record.ok) << record.pin << " " << to_string(record.edge) << ": " << record.message;
    EXPECT_NEAR(record.value_ff, 0.5, 1e-9);
    EXPECT_EQ(record.cell, "DHLx1");
    EXPECT_EQ(record.point.name, "tt_0p70v_25c");
  }
  EXPECT_EQ(records[2].pin, "CLK");
  EXPECT_EQ(records[2].kase, Case::single);
}

// 3.2e-16 C / (0.8 * 0.7 V) = 0.5714285714 fF
TEST_F(Evaluate, ChargeOverSwingOnRise) {
  output.values[names(1).charge] = -3.2e-16;
  auto records = evaluate();
  EXPECT_TRUE(records[0].ok) << records[0].message;
  EXPECT_NEAR(records[0].value_ff, 0.5714285714, 1e-6);
}

TEST_F(Evaluate, ChargeOverSwingOnFall) {
  ASSERT_EQ(measure(2).edge, Edge::fall);
  output.values[names(2).charge] = 3.2e-16;
  auto records = evaluate();
  EXPECT_TRUE(records[1].ok) << records[1].message;
  EXPECT_NEAR(records[1].value_ff, 0.5714285714, 1e-6);
}

TEST_F(Evaluate, WrongSignCharge) {
  output.values[names(1).charge] = 3.2e-16;
  output.values[names(2).charge] = -3.2e-16;
  auto records = evaluate();
  expect_failed(records[0], "not positive");
  expect_failed(records[1], "not positive");
}

TEST_F(Evaluate, SwitchingFacingNodeLimit) {
  output.values[names(1).after] = 0.9005 * point.vdd;
  output.values[names(2).after] = 0.8995 * point.vdd;
  auto records = evaluate();
  EXPECT_TRUE(records[0].ok) << records[0].message;
  EXPECT_NEAR(records[0].facing_move, 0.9005, 1e-9);
  expect_failed(records[1], "facing node N_M3_d moved");
}

TEST_F(Evaluate, HeldFacingNodeLimit) {
  ASSERT_EQ(measure(4).kase, Case::held);
  ASSERT_EQ(measure(5).kase, Case::held);
  output.values[names(4).after] = 0.0995 * point.vdd;
  output.values[names(5).after] = 0.1005 * point.vdd;
  auto records = evaluate();
  EXPECT_TRUE(records[3].ok) << records[3].message;
  expect_failed(records[4], "facing node N_M3_d moved");
}

// a falling facing node counts the same as a rising one
TEST_F(Evaluate, FacingNodeMoveIsUnsigned) {
  output.values[names(1).before] = point.vdd;
  output.values[names(1).after] = 0.0995 * point.vdd;
  output.values[names(4).before] = point.vdd;
  output.values[names(4).after] = 0.8995 * point.vdd;
  auto records = evaluate();
  EXPECT_TRUE(records[0].ok) << records[0].message;
  expect_failed(records[3], "facing node");
}

TEST_F(Evaluate, SingleFacingNodeMustStayStill) {
  ASSERT_EQ(measure(3).kase, Case::single);
  output.values[names(3).after] = 0.1005 * point.vdd;
  expect_failed(evaluate()[2], "facing node");
}

TEST_F(Evaluate, SupplyLevelLimit) {
  output.values[names(1).levels.at("vdd")] = point.vdd + 0.9e-3;
  output.values[names(2).levels.at("vdd")] = point.vdd - 0.9e-3;
  output.values[names(4).levels.at("vdd")] = point.vdd + 1.1e-3;
  output.values[names(5).levels.at("vdd")] = point.vdd - 1.1e-3;
  auto records = evaluate();
  EXPECT_TRUE(records[0].ok) << records[0].message;
  EXPECT_TRUE(records[1].ok) << records[1].message;
  expect_failed(records[3], "v(vdd) = ");
  expect_failed(records[4], "v(vdd) = ");
}

// CLK is held high while D moves in measure 1, and held low in measure 4
TEST_F(Evaluate, HeldInputLevelLimit) {
  ASSERT_EQ(measure(1).levels.at("clk"), 1);
  ASSERT_EQ(measure(4).levels.at("clk"), 0);
  output.values[names(1).levels.at("clk")] = point.vdd - 0.9e-3;
  output.values[names(4).levels.at("clk")] = 0.9e-3;
  output.values[names(2).levels.at("clk")] = point.vdd - 1.1e-3;
  output.values[names(5).levels.at("clk")] = 1.1e-3;
  auto records = evaluate();
  EXPECT_TRUE(records[0].ok) << records[0].message;
  EXPECT_TRUE(records[3].ok) << records[3].message;
  expect_failed(records[1], "v(clk) = ");
  expect_failed(records[4], "v(clk) = ");
}

TEST_F(Evaluate, MissingValues) {
  output.values.erase(names(1).charge);
  output.values.erase(names(2).after);
  output.values.erase(names(4).levels.at("d"));
  auto records = evaluate();
  expect_failed(records[0], "charge was not measured");
  expect_failed(records[1], "facing node N_M3_d was not measured");
  expect_failed(records[3], "v(d) was not measured");
  EXPECT_TRUE(records[2].ok) << records[2].message;
}

TEST_F(Evaluate, NanFromText) {
  std::ostringstream text;
  text << "thrycap point 1\n";
  for (const auto &[name, value] : output.values)
    text << name << " = " << (name == names(1).charge ? std::string("nan") : format_number(value, 10)) << "\n";
  text << "thrycap end 1\n";
  output = parse_output(text.str()).at(1);

  auto records = evaluate();
  expect_failed(records[0], "charge was not measured");
  EXPECT_TRUE(records[1].ok) << records[1].message;
}

TEST_F(Evaluate, BlockWithoutEnd) {
  output.ended = false;
  for (const auto &record : evaluate()) expect_failed(record, "did not finish");
}

TEST_F(Evaluate, NgspiceWordsAreKept) {
  output.values.erase(names(1).charge);
  output.messages = {"Error: measure  charge1  (INTEG) : out of interval"};
  auto records = evaluate();
  expect_failed(records[0], "ngspice: Error: measure  charge1");
}

TEST(PointLabels, EachBlockNamesItsPoint) {
  std::map<int, PointOutput> outputs;
  outputs[1].label = "tt 0.7 -40";
  outputs[2].label = "tt 0.7 125";
  std::map<int, Point> written = {{1, Point{"tt", 0.7, -40, ""}}, {2, Point{"tt", 0.7, 125, ""}}};
  check_point_labels(outputs, written, "session_first.sp");

  // another session's deck in the same folder: the blocks name the other points
  std::swap(written[1], written[2]);
  std::string message = error_of([&] { check_point_labels(outputs, written, "session_first.sp"); });
  EXPECT_NE(message.find("block 1 of the output names point 'tt 0.7 -40', the session wrote it for 'tt 0.7 125'"),
            std::string::npos)
      << message;
}

TEST(PointLabels, BlockOfNoPointFails) {
  std::map<int, PointOutput> outputs;
  outputs[3].label = "tt 0.7 25";
  std::map<int, Point> written = {{1, Point{"tt", 0.7, 25, ""}}};
  EXPECT_NE(error_of([&] { check_point_labels(outputs, written, "session_first.sp"); }), "");
}

TEST(ParseOutput, BlockLabel) {
  auto points = parse_output("thrycap point 4 ss 0.55 125\nthrycap end 4\n");
  EXPECT_EQ(points.at(4).label, "ss 0.55 125");
}

TEST(FolderLock, SecondSessionInTheFolderFails) {
  std::string dir = ::testing::TempDir() + "folder_lock";
  std::filesystem::create_directories(dir);
  {
    FolderLock first(dir);
    std::string message = error_of([&] { FolderLock second(dir); });
    EXPECT_NE(message.find("run folder " + dir + " is in use by another session"), std::string::npos) << message;
  }
  FolderLock again(dir);
}
