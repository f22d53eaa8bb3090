#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>

#include "deck/deck.h"
#include "deck/recipe.h"
#include "session/raw.h"
#include "session/records.h"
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

// the small latch recipe at 0.7 V: measures 1 and 2 are D switching (node falling, then rising), 3 and 5 are
// D rise held (net N_M3_s high, then low), 4 is D fall held (N_M11_s low)
class Evaluate : public ::testing::Test {
 protected:
  void SetUp() override { build(0); }

  // with an idle, the four settled cases of the settle section after it
  void build(double idle_ps) {
    plan.recipe = read_recipe("tests/cases/unit/recipe_good.toml");
    plan.thresholds.slew_lower_rise = plan.thresholds.slew_lower_fall = 10;
    plan.thresholds.slew_upper_rise = plan.thresholds.slew_upper_fall = 90;
    timeline = make_timeline(plan.recipe, plan.thresholds, 40, 10, idle_ps);
    point = Point{"tt", 0.7, 25, "tt_0p70v_25c"};

    // a clean point: 0.5 fF everywhere, levels exact, facing nodes fully moved the declared way or still,
    // floating nodes well inside their classes
    output = PointOutput{};
    output.ended = true;
    for (const auto &measure : timeline.measures) {
      MeasureNames names = names_of(measure);
      output.values[names.charge] = -0.5e-15 * measure.swing_share * point.vdd;
      for (const auto &[net, name] : names.levels) output.values[name] = measure.levels.at(net) * point.vdd;
      bool falls = measure.moves == Edge::fall;
      output.values[names.before] = falls ? point.vdd : 0;
      output.values[names.after] = measure.kase == Case::switching && !falls ? point.vdd : 0;
      for (const auto &[node, name] : names.floating) {
        bool vss = measure.rails.at(node) == "vss";
        bool high = measure.floating_levels.at(node) == Level::high;
        output.values[name] = point.vdd * (vss ? (high ? 0.75 : -0.1) : (high ? 1.15 : 0.7));
      }
    }
  }

  std::vector<Record> evaluate() { return evaluate_point(plan, timeline, point, output, {}); }

  const Measure &measure(int index) { return timeline.measures.at(index - 1); }
  MeasureNames names(int index) { return names_of(measure(index)); }

  void value_of(int index, double value_ff) {
    output.values[names(index).charge] = -value_ff * 1e-15 * measure(index).swing_share * point.vdd;
  }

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

TEST(ParseOutput, NewtonIterationsOfEachBlock) {
  auto points = parse_output("thrycap point 1\nTransient iterations = 13785\n\nTransient timepoints = 4542\n"
                             "charge1 = -3.2e-16\nthrycap end 1\nthrycap point 2\nthrycap end 2\n");
  EXPECT_EQ(points.at(1).iterations, 13785);
  EXPECT_EQ(points.at(1).timepoints, 4542);
  EXPECT_EQ(points.at(1).values.count("Transient"), 0u);
  EXPECT_EQ(points.at(2).iterations, -1);
}

TEST_F(Evaluate, CleanPointPasses) {
  ASSERT_EQ(timeline.measures.size(), 5u);
  auto records = evaluate();
  ASSERT_EQ(records.size(), 5u);
  for (const auto &record : records) {
    EXPECT_TRUE(record.ok) << record.pin << " " << to_string(record.edge) << ": " << record.message;
    EXPECT_NEAR(record.value_ff, 0.5, 1e-9);
    EXPECT_EQ(record.cell, "DHLx1");
    EXPECT_EQ(record.point.name, "tt_0p70v_25c");
  }
  EXPECT_EQ(records[4].history, "after a D fall");
  EXPECT_EQ(records[4].state, State::short_spacing);
  EXPECT_EQ(records[4].idle_ps, 0);
}

// every settled case after the idle is a record of its own, with no rule of rest applied
TEST_F(Evaluate, SettledCasesCarryTheirIdle) {
  build(1e7);
  ASSERT_EQ(timeline.measures.size(), 4u);
  value_of(2, 0.4743);
  auto records = evaluate();
  ASSERT_EQ(records.size(), 4u);
  for (const auto &record : records) {
    EXPECT_TRUE(record.ok) << record.message;
    EXPECT_EQ(record.state, State::settled);
    EXPECT_EQ(record.idle_ps, 1e7);
  }
  EXPECT_EQ(records[1].history, "settled");
  EXPECT_NEAR(records[1].value_ff, 0.4743, 1e-9);

  // and the same checks as a point's
  output.values[names(2).after] = 0.1005 * point.vdd;
  expect_failed(evaluate()[1], "facing node N_M3_d moved");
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
  output.values[names(1).after] = 0.0995 * point.vdd;  // falls by 90.05 %
  output.values[names(2).after] = 0.8995 * point.vdd;
  auto records = evaluate();
  EXPECT_TRUE(records[0].ok) << records[0].message;
  EXPECT_NEAR(records[0].facing_move, 0.9005, 1e-9);
  expect_failed(records[1], "facing node N_M3_d moved");
}

TEST_F(Evaluate, HeldFacingNodeLimit) {
  ASSERT_EQ(measure(3).kase, Case::held);
  ASSERT_EQ(measure(5).kase, Case::held);
  output.values[names(3).after] = 0.0995 * point.vdd;
  output.values[names(5).after] = 0.1005 * point.vdd;
  auto records = evaluate();
  EXPECT_TRUE(records[2].ok) << records[2].message;
  expect_failed(records[4], "facing node N_M3_d moved");
}

// a held node that falls counts the same as one that rises
TEST_F(Evaluate, HeldMoveIsUnsigned) {
  output.values[names(3).before] = point.vdd;
  output.values[names(3).after] = 0.8995 * point.vdd;
  expect_failed(evaluate()[2], "facing node");
}

// a switching case whose facing node goes the other way than the recipe says is not that history
TEST_F(Evaluate, SwitchingDirectionChecked) {
  ASSERT_EQ(measure(1).moves, Edge::fall);
  output.values[names(1).before] = 0;
  output.values[names(1).after] = point.vdd;
  output.values[names(2).before] = point.vdd;
  output.values[names(2).after] = 0;
  auto records = evaluate();
  expect_failed(records[0], "went up, not down");
  expect_failed(records[1], "went down, not up");
}

// the floating nodes' levels are kept with each record, and a node that was not measured fails the point
TEST_F(Evaluate, FloatingLevelsAreKept) {
  output.values[names(3).floating.at("N_M3_s")] = 0.1995 * point.vdd;
  auto records = evaluate();
  EXPECT_TRUE(records[2].ok) << records[2].message;
  EXPECT_NEAR(records[2].floating.at("N_M3_s"), 0.13965, 1e-9);
  EXPECT_NEAR(records[3].floating.at("N_M11_s"), 0.49, 1e-9);
  EXPECT_TRUE(records[0].floating.empty());

  output.values.erase(names(5).floating.at("N_M3_s"));
  expect_failed(evaluate()[4], "floating node N_M3_s was not measured");
}

TEST(Classify, BothRailsJustPastEachLimit) {
  bool between = false;
  EXPECT_EQ(classify(0.0995, "vss", 1, between), Level::low);
  EXPECT_FALSE(between);
  EXPECT_EQ(classify(0.2005, "vss", 1, between), Level::high);
  EXPECT_FALSE(between);
  classify(0.1005, "vss", 1, between);
  EXPECT_TRUE(between);
  classify(0.1995, "vss", 1, between);
  EXPECT_TRUE(between);
  EXPECT_EQ(classify(0.9005, "vdd", 1, between), Level::high);
  EXPECT_FALSE(between);
  EXPECT_EQ(classify(0.7995, "vdd", 1, between), Level::low);
  EXPECT_FALSE(between);
  classify(0.8995, "vdd", 1, between);
  EXPECT_TRUE(between);
  classify(0.8005, "vdd", 1, between);
  EXPECT_TRUE(between);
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
  validate_point_labels(outputs, written, "session_first.sp");

  // another session's deck in the same folder: the blocks name the other points
  std::swap(written[1], written[2]);
  std::string message = error_of([&] { validate_point_labels(outputs, written, "session_first.sp"); });
  EXPECT_NE(message.find("block 1 of the output names point 'tt 0.7 -40', the session wrote it for 'tt 0.7 125'"),
            std::string::npos)
      << message;
}

TEST(PointLabels, BlockOfNoPointFails) {
  std::map<int, PointOutput> outputs;
  outputs[3].label = "tt 0.7 25";
  std::map<int, Point> written = {{1, Point{"tt", 0.7, 25, ""}}};
  EXPECT_NE(error_of([&] { validate_point_labels(outputs, written, "session_first.sp"); }), "");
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

// the output of ngspice when the netlist's .include names a missing file: no block at all
const char *missing_include_text = R"(Error: Could not find include file /nowhere/models.sp
    While reading /runs/DHLx1.sp

ERROR: fatal error in ngspice, exit(1)

Note: No compatibility mode selected!
)";

// a point of the fixture's values written as ngspice prints them, its charge of measure 1 left out when failing
std::string block_text(const PointOutput &output, int number, const Point &point, const std::string &inside_first,
                       const std::string &left_out = "") {
  std::ostringstream text;
  text << "thrycap point " << number << " " << point_label(point) << "\n" << inside_first;
  for (const auto &[name, value] : output.values)
    if (name != left_out) text << name << " = " << format_number(value, 10) << "\n";
  text << "thrycap end " << number << "\n";
  return text.str();
}

// each complaint outside the blocks belongs to the block after it, with the indented lines that follow it
TEST(ComplaintsBefore, EachBelongsToTheNextBlock) {
  auto before = complaints_before(std::string(missing_include_text) +
                                  "thrycap point 1 tt 0.7 25\nError: measure charge1 out of interval\n"
                                  "thrycap end 1\nError on line 3 or its substitute:\n  m1 d g s b nmos_bad\n"
                                  "  could not find a valid modelname\n\nthrycap point 2 ss 0.7 25\nthrycap end 2\n"
                                  "Error: cannot quit\n");
  ASSERT_EQ(before.size(), 3u);
  ASSERT_EQ(before.at(1).size(), 2u);
  EXPECT_EQ(before.at(1)[0], "Error: Could not find include file /nowhere/models.sp While reading /runs/DHLx1.sp");
  EXPECT_EQ(before.at(1)[1], "ERROR: fatal error in ngspice, exit(1)");
  ASSERT_EQ(before.at(2).size(), 1u);
  EXPECT_EQ(before.at(2)[0], "Error on line 3 or its substitute: m1 d g s b nmos_bad could not find a valid modelname");
  EXPECT_EQ(before.at(3), std::vector<std::string>{"Error: cannot quit"});
}

// a netlist whose .include names a missing file: ngspice stops before any block, and the point did not load
TEST_F(Evaluate, MissingIncludeDidNotLoad) {
  plan.points = {point};
  auto pass = read_pass(plan, timeline, {{1, 0}}, missing_include_text, "run/session_retry.sp");
  ASSERT_EQ(pass.records.at(0).size(), 5u);
  for (const auto &record : pass.records.at(0))
    expect_failed(record, "its circuit did not load; ngspice, before the point began: Error: Could not find include "
                          "file /nowhere/models.sp While reading /runs/DHLx1.sp | ERROR: fatal error in ngspice");
  EXPECT_NE(pass.not_loaded.find("run/session_retry.sp: the circuit of point 'tt 0.7 25' did not load; ngspice, "
                                 "before the point began: Error: Could not find include file /nowhere/models.sp"),
            std::string::npos)
      << pass.not_loaded;
}

// a model file that does not parse: the block runs on no circuit, and every value is missing
TEST_F(Evaluate, UnparsedModelDidNotLoad) {
  plan.points = {point};
  std::string text = "Error on line 1 or its substitute:\n  this is not a spice line\n  unknown parameter (line)\n"
                     "Error: No internal deck available\n    Command 'alterparam' ignored\n"
                     "thrycap point 1 tt 0.7 25\nError: no such vector as v(clk).\nthrycap end 1\n";
  auto pass = read_pass(plan, timeline, {{1, 0}}, text, "run/session_first.sp");
  for (const auto &record : pass.records.at(0)) expect_failed(record, "this is not a spice line");
  EXPECT_NE(pass.not_loaded.find("ngspice, before the point began: Error on line 1 or its substitute: this is not a "
                                 "spice line unknown parameter (line) | Error: No internal deck available"),
            std::string::npos)
      << pass.not_loaded;
}

// an ordinary failed point complains inside its block only: its records fail, the circuit loaded, and a complaint
// after the last block belongs to no point
TEST_F(Evaluate, FailedPointLoaded) {
  plan.points = {point};
  std::string text = "Circuit: * thrycap session dhlx1\n" +
                     block_text(output, 1, point, "doAnalyses: TRAN:  Timestep too small; time = 4e-10\n",
                                names(1).charge) +
                     "Error: after the last block\n";
  auto pass = read_pass(plan, timeline, {{1, 0}}, text, "run/session_retry.sp");
  expect_failed(pass.records.at(0)[0], "Timestep too small");
  for (size_t i = 1; i < pass.records.at(0).size(); ++i) EXPECT_TRUE(pass.records.at(0)[i].ok);
  EXPECT_EQ(pass.not_loaded, "");
}

// the second of two circuits names a missing file: ngspice stops after the first point, which passes, and the
// second point did not load
TEST_F(Evaluate, SecondCircuitDidNotLoad) {
  Point slow{"ss", 0.7, 25, ""};
  plan.points = {point, slow};
  std::string text = block_text(output, 1, point, "") + missing_include_text;
  auto pass = read_pass(plan, timeline, {{1, 0}, {2, 1}}, text, "run/session_first.sp");
  for (const auto &record : pass.records.at(0)) EXPECT_TRUE(record.ok) << record.message;
  for (const auto &record : pass.records.at(1)) expect_failed(record, "its circuit did not load");
  EXPECT_NE(pass.not_loaded.find("the circuit of point 'ss 0.7 25' did not load"), std::string::npos)
      << pass.not_loaded;
}

// the second circuit does not parse: ngspice keeps the first circuit and runs the second point on it, so the point
// has every value, and still fails
TEST_F(Evaluate, PointOnTheLastCircuitThatLoadedFails) {
  Point slow{"ss", 0.7, 25, ""};
  plan.points = {point, slow};
  std::string text = block_text(output, 1, point, "") +
                     "Error on line 1 or its substitute:\n  this is not a spice line\n  unknown parameter (line)\n"
                     "    Simulation interrupted due to error!\nReset re-loads circuit * thrycap dhlx1 tt first\n" +
                     block_text(output, 2, slow, "");
  auto pass = read_pass(plan, timeline, {{1, 0}, {2, 1}}, text, "run/session_first.sp");
  for (const auto &record : pass.records.at(0)) EXPECT_TRUE(record.ok) << record.message;
  for (const auto &record : pass.records.at(1)) expect_failed(record, "this is not a spice line");
  EXPECT_NE(pass.not_loaded.find("the circuit of point 'ss 0.7 25' did not load"), std::string::npos)
      << pass.not_loaded;
}

// the session's ngspice keeps the lock's descriptor, so that the lock holds until ngspice has ended too
TEST(FolderLock, ToolKeepsTheLock) {
  std::string dir = ::testing::TempDir() + "folder_lock_tool";
  std::filesystem::create_directories(dir);
  FolderLock lock(dir);
  std::string fd = "/proc/self/fd/" + std::to_string(lock.descriptor());
  int status = -1;
  std::string kept = run_tool(dir, "readlink", fd, "kept.out", status, lock.descriptor());
  EXPECT_EQ(status, 0);
  EXPECT_EQ(trim(kept), std::filesystem::canonical(dir + "/session.lock").string());

  // any other descriptor of thrycap is closed in the tool
  run_tool(dir, "readlink", fd, "closed.out", status);
  EXPECT_NE(status, 0);
}

namespace {

// a binary raw file as ngspice's write gives it, one row of doubles a time point
std::string raw_bytes(const std::vector<std::string> &names, const std::vector<std::vector<double>> &rows) {
  std::string text = "Title: * thrycap test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: " +
                     std::to_string(names.size()) + "\nNo. Points: " + std::to_string(rows.size()) + "\nVariables:\n";
  for (size_t k = 0; k < names.size(); ++k) text += "\t" + std::to_string(k) + "\t" + names[k] + "\tvoltage\n";
  text += "Binary:\n";
  for (const auto &row : rows)
    for (double value : row) text.append(reinterpret_cast<const char *>(&value), sizeof value);
  return text;
}

// the wave of a source at a time, as its PWL gives it
double wave_at(const std::vector<std::pair<double, double>> &wave, double ps) {
  if (ps <= wave.front().first) return wave.front().second;
  for (size_t k = 1; k < wave.size(); ++k)
    if (ps <= wave[k].first)
      return wave[k - 1].second +
             (wave[k].second - wave[k - 1].second) * (ps - wave[k - 1].first) / (wave[k].first - wave[k - 1].first);
  return wave.back().second;
}

}  // namespace

// the small latch's timeline played into a raw file: each source at its wave, a constant source current of -1 uA,
// facing and floating nodes at 0.35 V; each charge is then -1 uA times the time between the pin's own crossings
TEST_F(Evaluate, RawValuesWorkedOut) {
  std::vector<std::string> names = {"time"};
  for (const auto &name : raw_vectors(timeline)) names.push_back(name);

  std::vector<double> times = {0};
  for (const auto &[pin, wave] : timeline.waves)
    for (const auto &knot : wave) times.push_back(knot.first);
  times.push_back(timeline.stop_ps);
  std::sort(times.begin(), times.end());
  times.erase(std::unique(times.begin(), times.end()), times.end());

  std::vector<std::vector<double>> rows;
  for (double ps : times) {
    std::vector<double> row = {ps * 1e-12};
    for (size_t k = 1; k < names.size(); ++k) {
      const std::string &name = names[k];
      double value = 0.35;
      if (name == point_vector) value = 4;
      else if (starts_with(name, "i(")) value = -1e-6;
      else if (name == "v(vdd)") value = point.vdd;
      else
        for (const auto &[pin, wave] : timeline.waves)
          if (name == pin_vector(pin)) value = wave_at(wave, ps) * point.vdd;
      row.push_back(value);
    }
    rows.push_back(row);
  }
  RawPlot plot = parse_raw(raw_bytes(names, rows), "point_4.raw");

  std::vector<std::string> problems;
  auto values = raw_values(timeline, point, 4, plot, problems);
  EXPECT_TRUE(problems.empty()) << problems.front();
  for (const auto &measure : timeline.measures) {
    MeasureNames names = names_of(measure);
    EXPECT_NEAR(values.at(names.charge), -1e-6 * (measure.to_ps - measure.from_ps) * 1e-12, 1e-24) << names.charge;
    EXPECT_NEAR(values.at(names.before), 0.35, 1e-12);
    for (const auto &[net, name] : names.levels) EXPECT_NEAR(values.at(name), measure.levels.at(net) * 0.7, 1e-12);
  }

  // the same file read as block 5 is another block's
  std::string message = error_of([&] { raw_values(timeline, point, 5, plot, problems); });
  EXPECT_NE(message.find("point_4.raw holds block 4, not block 5"), std::string::npos) << message;
}

// a block whose raw file is missing fails every case of its point, naming the file
TEST_F(Evaluate, MissingRawFileFailsThePoint) {
  std::string dir = ::testing::TempDir() + "raw_missing";
  std::filesystem::create_directories(dir);
  std::filesystem::remove(dir + "/point_1.raw");
  plan.points = {point};
  std::string text = "thrycap point 1 " + point_label(point) + "\nthrycap end 1\n";
  PassOutput pass = read_pass(plan, timeline, {{1, 0}}, text, "session_first.sp", dir);
  ASSERT_EQ(pass.records.at(0).size(), timeline.measures.size());
  for (const auto &record : pass.records.at(0)) expect_failed(record, "cannot read the raw file " + dir + "/point_1.raw");
}

// a raw file that lacks a vector fails the point, naming the vector, and is deleted once read
TEST_F(Evaluate, RawFileWithoutAVectorFailsThePoint) {
  std::string dir = ::testing::TempDir() + "raw_short";
  std::filesystem::create_directories(dir);
  write_text(dir + "/point_1.raw", raw_bytes({"time", "thrycap_point"}, {{0, 1}, {1e-9, 1}}));
  plan.points = {point};
  std::string text = "thrycap point 1 " + point_label(point) + "\nthrycap end 1\n";
  PassOutput pass = read_pass(plan, timeline, {{1, 0}}, text, "session_first.sp", dir);
  for (const auto &record : pass.records.at(0)) expect_failed(record, "has no vector v(");
  EXPECT_FALSE(std::filesystem::exists(dir + "/point_1.raw"));
}
