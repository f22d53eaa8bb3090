#include <gtest/gtest.h>

#include "test_support.h"

#include <algorithm>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "deck/recipe.h"
#include "kit.h"
#include "session/records.h"
#include "types.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {


Record measured(const std::string &pin, Edge edge, Case kase, double value_ff) {
  Record record;
  record.cell = "DHLx1";
  record.pin = pin;
  record.edge = edge;
  record.kase = kase;
  record.point = Point{"tt", 0.7, 25, "tt_0p70v_25c"};
  record.ok = true;
  record.value_ff = value_ff;
  record.facing_move = kase == Case::switching ? 0.998 : 0.002;
  record.transients = 1;
  record.thresholds = thrycap::testing::header_thresholds();
  return record;
}

Record failed(const std::string &pin, Edge edge, Case kase) {
  Record record = measured(pin, edge, kase, 0);
  record.ok = false;
  record.transients = 2;
  record.message = "failed twice; first run: charge was not measured";
  return record;
}

// one record as JSON, with the value field given as text
std::string record_json(const std::string &edge, const std::string &kase, const std::string &value) {
  return R"([{"cell": "DHLx1", "pin": "D", "edge": ")" + edge + R"(", "case": ")" + kase +
         R"(", "history": "closed on D low", "state": "short", "idle_ps": 0, "floating": {"N_M3_s": 0.52},)" +
         R"( "process": "tt", "vdd": 0.7, "temp": 25, "corner": "tt_0p70v_25c", "ok": true,)" +
         R"( "facing_move": 0.998, "transients": 1, "message": "", "thresholds": {"slew_lower_rise": 10,)" +
         R"( "slew_upper_rise": 90, "slew_lower_fall": 10, "slew_upper_fall": 90, "input_rise": 50, "input_fall": 50,)" +
         R"( "output_rise": 50, "output_fall": 50})" + value + "}]";
}

void expect_same(const Record &read, const Record &written) {
  EXPECT_EQ(read.cell, written.cell);
  EXPECT_EQ(read.pin, written.pin);
  EXPECT_EQ(read.edge, written.edge);
  EXPECT_EQ(read.kase, written.kase);
  EXPECT_EQ(read.point.process, written.point.process);
  EXPECT_EQ(read.point.vdd, written.point.vdd);
  EXPECT_EQ(read.point.temp, written.point.temp);
  EXPECT_EQ(read.point.name, written.point.name);
  EXPECT_EQ(read.ok, written.ok);
  EXPECT_EQ(read.value_ff, written.value_ff);
  EXPECT_EQ(read.facing_move, written.facing_move);
  EXPECT_EQ(read.transients, written.transients);
  EXPECT_EQ(read.message, written.message);
}

}  // namespace

TEST(RecordsJson, RoundTripKeepsEveryField) {
  Record unnamed = measured("CLK", Edge::fall, Case::single, 0.4746321987);
  unnamed.point = Point{"ss", 0.63, 100, ""};
  std::vector<Record> records = {measured("D", Edge::rise, Case::held, 0.5714285714), unnamed,
                                 failed("D", Edge::fall, Case::switching)};

  auto read = records_from_json(records_to_json(records), "test");
  ASSERT_EQ(read.size(), 3u);
  for (size_t i = 0; i < read.size(); ++i) expect_same(read[i], records[i]);
}

TEST(RecordsJson, RoundTripThroughFile) {
  std::string path = "build/tests/records_round_trip/records.json";
  std::vector<Record> records = {measured("D", Edge::rise, Case::held, 0.5714285714)};
  write_records(path, records);
  auto read = read_records(path);
  std::filesystem::remove(path);
  ASSERT_EQ(read.size(), 1u);
  expect_same(read[0], records[0]);
}

TEST(RecordsJson, SmallPositiveValuePasses) {
  auto read = records_from_json(record_json("rise", "held", R"(, "value_ff": 0.001)"), "test");
  ASSERT_EQ(read.size(), 1u);
  EXPECT_EQ(read[0].value_ff, 0.001);
}

TEST(RecordsJson, GarbledTextFails) {
  std::string message = error_of([] { records_from_json(R"([{"cell": "DHLx1", "pin": )", "garbled.json"); });
  EXPECT_NE(message.find("garbled.json"), std::string::npos) << message;
  EXPECT_THROW(records_from_json(R"({"cell": "DHLx1"})", "test"), Error);
}

TEST(RecordsJson, MissingFileFails) { EXPECT_THROW(read_records("tests/cases/unit/nokit.json"), Error); }

TEST(RecordsJson, OkRecordWithoutValueFails) { EXPECT_THROW(records_from_json(record_json("rise", "held", ""), "test"), Error); }

TEST(RecordsJson, NonPositiveValueFails) {
  EXPECT_THROW(records_from_json(record_json("rise", "held", R"(, "value_ff": 0)"), "test"), Error);
  EXPECT_THROW(records_from_json(record_json("rise", "held", R"(, "value_ff": -0.5)"), "test"), Error);
  EXPECT_THROW(records_from_json(record_json("rise", "held", R"(, "value_ff": null)"), "test"), Error);
}

TEST(RecordsJson, UnknownEdgeOrCaseFails) {
  std::string message = error_of([] { records_from_json(record_json("up", "held", R"(, "value_ff": 0.5)"), "test"); });
  EXPECT_NE(message.find("'up'"), std::string::npos) << message;
  message = error_of([] { records_from_json(record_json("rise", "toggling", R"(, "value_ff": 0.5)"), "test"); });
  EXPECT_NE(message.find("'toggling'"), std::string::npos) << message;
}

TEST(PinFigures, LeastAndGreatestInBothOrders) {
  std::vector<Record> records = {measured("D", Edge::rise, Case::switching, 0.61),
                                 measured("D", Edge::rise, Case::held, 0.52),
                                 measured("D", Edge::fall, Case::switching, 0.47),
                                 measured("D", Edge::fall, Case::held, 0.58)};
  for (int order = 0; order < 2; ++order) {
    auto pins = pin_figures(records, {"D"});
    ASSERT_EQ(pins.size(), 1u);
    EXPECT_EQ(pins[0].pin, "D");
    EXPECT_DOUBLE_EQ(pins[0].rise_min, 0.52);
    EXPECT_DOUBLE_EQ(pins[0].rise_max, 0.61);
    EXPECT_DOUBLE_EQ(pins[0].fall_min, 0.47);
    EXPECT_DOUBLE_EQ(pins[0].fall_max, 0.58);
    EXPECT_DOUBLE_EQ(pins[0].capacitance, 0.61);
    EXPECT_DOUBLE_EQ(pins[0].rise, 0.61);
    EXPECT_DOUBLE_EQ(pins[0].fall, 0.58);
    std::reverse(records.begin(), records.end());
  }
}

TEST(PinFigures, SingleCaseGivesBothFigures) {
  auto pins = pin_figures({measured("CLK", Edge::rise, Case::switching, 0.47), measured("CLK", Edge::rise, Case::held, 0.36),
                           measured("CLK", Edge::fall, Case::single, 0.44)},
                          {"CLK"});
  EXPECT_DOUBLE_EQ(pins[0].fall_min, 0.44);
  EXPECT_DOUBLE_EQ(pins[0].fall_max, 0.44);
}

TEST(PinFigures, FailedCaseFails) {
  std::vector<Record> records = {measured("D", Edge::rise, Case::switching, 0.61), failed("D", Edge::rise, Case::held),
                                 measured("D", Edge::fall, Case::switching, 0.47),
                                 measured("D", Edge::fall, Case::held, 0.58)};
  std::string message = error_of([&] { pin_figures(records, {"D"}); });
  EXPECT_NE(message.find("DHLx1 D rise held"), std::string::npos) << message;
}

TEST(PinFigures, PinWithoutRecordsFails) {
  std::vector<Record> records = {measured("D", Edge::rise, Case::switching, 0.61),
                                 measured("D", Edge::fall, Case::switching, 0.47)};
  std::string message = error_of([&] { pin_figures(records, {"D", "CLK"}); });
  EXPECT_NE(message.find("CLK"), std::string::npos) << message;

  records.pop_back();
  message = error_of([&] { pin_figures(records, {"D"}); });
  EXPECT_NE(message.find("D fall"), std::string::npos) << message;
}

// every case of the DHLx1 recipe at one corner
std::vector<Record> latch_records(const std::string &corner = "tt_0p70v_25c") {
  std::vector<Record> records;
  for (const auto &kase : read_recipe("cells/DHLx1.toml").measured_cases()) {
    records.push_back(measured(kase.pin, kase.edge, kase.kase, 0.5));
    records.back().history = kase.history;
    records.back().state = kase.state;
    records.back().point = corner_from_name(corner);
  }
  return records;
}

const std::string source = "build/runs/DHLx1/records.json";

TEST(CellRecords, EveryCaseAtTheCorner) {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  auto records = latch_records();
  auto fast = latch_records("ff_0p77v_0c");
  records.insert(records.end(), fast.begin(), fast.end());
  auto found = cell_records(recipe, records, "ff_0p77v_0c", thrycap::testing::header_thresholds(), source);
  ASSERT_EQ(found.size(), recipe.measured_cases().size());
  for (const auto &record : found) EXPECT_EQ(record.point.name, "ff_0p77v_0c");
}

TEST(CellRecords, MissingCaseIsNamed) {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  auto records = latch_records();
  auto gone = std::find_if(records.begin(), records.end(), [](const Record &record) {
    return record.pin == "D" && record.edge == Edge::rise && record.kase == Case::held &&
           record.history == "D fall while closed";
  });
  ASSERT_NE(gone, records.end());
  records.erase(gone);
  std::string message =
      error_of([&] { cell_records(recipe, records, "tt_0p70v_25c", thrycap::testing::header_thresholds(), source); });
  EXPECT_NE(message.find(source + ": DHLx1 D rise held (D fall while closed, short) at tt_0p70v_25c has no record"),
            std::string::npos)
      << message;
}

TEST(CellRecords, AbsentCornerIsNamed) {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  std::string message = error_of(
      [&] { cell_records(recipe, latch_records(), "ss_0p63v_100c", thrycap::testing::header_thresholds(), source); });
  EXPECT_NE(message.find("at ss_0p63v_100c has no record"), std::string::npos) << message;
}

TEST(CellRecords, RepeatedOrForeignRecordFails) {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  auto records = latch_records();
  records.push_back(records.front());
  std::string message =
      error_of([&] { cell_records(recipe, records, "tt_0p70v_25c", thrycap::testing::header_thresholds(), source); });
  EXPECT_NE(message.find("has 2 records"), std::string::npos) << message;

  records = latch_records();
  records.push_back(measured("D", Edge::rise, Case::single, 0.5));
  message =
      error_of([&] { cell_records(recipe, records, "tt_0p70v_25c", thrycap::testing::header_thresholds(), source); });
  EXPECT_NE(message.find("a case that its recipe does not measure"), std::string::npos) << message;

  records = latch_records();
  records.front().cell = "DFFHQNx1";
  message =
      error_of([&] { cell_records(recipe, records, "tt_0p70v_25c", thrycap::testing::header_thresholds(), source); });
  EXPECT_NE(message.find("a record of DFFHQNx1"), std::string::npos) << message;
}

// a header whose slew threshold moved from 10 to 30 % may not be written beside values measured at 10 %
TEST(CellRecords, OtherThresholdsRefused) {
  Recipe recipe = read_recipe("cells/DHLx1.toml");
  Thresholds changed = thrycap::testing::header_thresholds();
  changed.slew_lower_rise = 30;
  std::string message = error_of([&] { cell_records(recipe, latch_records(), "tt_0p70v_25c", changed, source); });
  EXPECT_NE(message.find("was measured at slew 10 to 90 % rising"), std::string::npos) << message;
  EXPECT_NE(message.find("now gives slew 30 to 90 % rising"), std::string::npos) << message;

  changed = thrycap::testing::header_thresholds();
  changed.output_fall = 50.5;
  EXPECT_NE(error_of([&] { cell_records(recipe, latch_records(), "tt_0p70v_25c", changed, source); }), "");
}

TEST(RecordsJson, RecordWithoutThresholdsFails) {
  std::string text = record_json("rise", "held", R"(, "value_ff": 0.5)");
  auto at = text.find(R"(, "thresholds")");
  std::string without = text.substr(0, at) + text.substr(text.find('}', at) + 1);
  std::string message = error_of([&] { records_from_json(without, "test"); });
  EXPECT_NE(message.find("thresholds"), std::string::npos) << message;
}

TEST(Failures, NameCellPinEdgeCaseAndCorner) {
  std::vector<Record> records = {measured("D", Edge::rise, Case::held, 0.5), failed("CLK", Edge::fall, Case::single)};
  auto lines = failures(records);
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_NE(lines[0].find("DHLx1 CLK fall single at tt_0p70v_25c"), std::string::npos) << lines[0];
  EXPECT_NE(lines[0].find("charge was not measured"), std::string::npos) << lines[0];
}
