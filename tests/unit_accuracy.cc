#include <gtest/gtest.h>

#include <sstream>

#include "bench/accuracy.h"
#include "kit.h"
#include "liberty/reader.h"
#include "project.h"

#include "test_support.h"
#include <map>
#include <tuple>

using namespace thrycap;

namespace {

Record make_record(const std::string &pin, Edge edge, Case kase, const std::string &corner, double value) {
  Record record;
  record.cell = "DFFHQNx1";
  record.pin = pin;
  record.edge = edge;
  record.kase = kase;
  record.point = corner_from_name(corner);
  record.ok = true;
  record.value_ff = value;
  record.transients = 1;
  record.thresholds = thrycap::testing::header_thresholds();
  return record;
}

// every case, history and state of the recipe, each case with one value over its histories
std::vector<Record> flop_records() {
  std::map<std::tuple<std::string, Edge, Case>, double> values = {
      {{"D", Edge::rise, Case::switching}, 0.5},    {{"D", Edge::rise, Case::held}, 0.4},
      {{"D", Edge::fall, Case::switching}, 0.3},    {{"D", Edge::fall, Case::held}, 0.45},
      {{"CLK", Edge::rise, Case::switching}, 0.44}, {{"CLK", Edge::rise, Case::held}, 0.43},
      {{"CLK", Edge::fall, Case::switching}, 0.42}, {{"CLK", Edge::fall, Case::held}, 0.41}};
  std::vector<Record> records;
  for (const auto &corner : kit_corners())
    for (const auto &kase : load_recipe("DFFHQNx1").measured_cases()) {
      records.push_back(
          make_record(kase.pin, kase.edge, kase.kase, corner.name, values.at({kase.pin, kase.edge, kase.kase})));
      records.back().history = kase.history;
      records.back().state = kase.state;
    }
  return records;
}

const KitComparison &find(const std::vector<KitComparison> &comparisons, const std::string &pin, Edge edge,
                          const std::string &corner) {
  for (const auto &comparison : comparisons)
    if (comparison.pin == pin && comparison.edge == edge && comparison.corner == corner) return comparison;
  throw Error("no comparison");
}

}  // namespace

// the kit's TT DFFHQNx1 D: rise_capacitance 0.558822, fall_capacitance 0.555706
TEST(KitComparison, EdgesAgainstHandCalculation) {
  auto comparisons = kit_comparisons(asap7_kit(), {{"DFFHQNx1", flop_records()}});
  ASSERT_EQ(comparisons.size(), 12u);

  const auto &rise = find(comparisons, "D", Edge::rise, "tt_0p70v_25c");
  EXPECT_DOUBLE_EQ(rise.ours, 0.5);
  EXPECT_NEAR(rise.kit, 0.558822, 1e-9);
  EXPECT_NEAR(rise.error_pct(), 10.5260, 1e-3);

  const auto &fall = find(comparisons, "D", Edge::fall, "tt_0p70v_25c");
  EXPECT_DOUBLE_EQ(fall.ours, 0.45);
  EXPECT_NEAR(fall.kit, 0.555706, 1e-9);
  EXPECT_NEAR(fall.error_pct(), 19.0219, 1e-3);
}

TEST(KitComparison, FailedCaseRefused) {
  auto records = flop_records();
  records[3].ok = false;
  records[3].message = "facing node moved 3 % of the supply";
  EXPECT_THROW(kit_comparisons(asap7_kit(), {{"DFFHQNx1", records}}), Error);
}

TEST(KitComparison, MissingCornerRefused) {
  auto records = flop_records();
  records.resize(8);
  EXPECT_THROW(kit_comparisons(asap7_kit(), {{"DFFHQNx1", records}}), Error);
}

TEST(Check, PrintsTheMedianOfCleanRecords) {
  std::ostringstream out, err;
  EXPECT_EQ(run_accuracy(asap7_kit(), {{"DFFHQNx1", flop_records()}}, out, err), 0);
  EXPECT_NE(out.str().find("kit_median_error_pct = "), std::string::npos);
  EXPECT_EQ(err.str(), "");
}

// a failed point fails the check, names cell, pin, edge, case and corner, and gives no figure
TEST(Check, FailedPointFailsWithoutFigure) {
  auto records = flop_records();
  records[3].ok = false;
  records[3].message = "failed twice";
  std::ostringstream out, err;
  EXPECT_EQ(run_accuracy(asap7_kit(), {{"DFFHQNx1", records}}, out, err), 1);
  EXPECT_EQ(out.str().find("kit_median_error_pct"), std::string::npos);
  std::string name = "DFFHQNx1 " + records[3].pin + " " + to_string(records[3].edge) + " " +
                     to_string(records[3].kase) + " (" + records[3].history + ", short) at tt_0p70v_25c: failed twice";
  EXPECT_NE(err.str().find(name), std::string::npos) << err.str();
}
