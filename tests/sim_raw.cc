#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "deck/deck.h"
#include "session/raw.h"
#include "sim_support.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

// points whose raw charges are known to differ from ngspice's meas integ by more than 0.01 %, with the measured
// worst difference in percent; each stands in signoff/pending
std::map<std::string, double> listed_misses() {
  std::map<std::string, double> misses;
  std::istringstream in(read_text("tests/cases/raw_charge_misses.txt"));
  std::string line;
  while (std::getline(in, line)) {
    if (trim(line).empty() || trim(line)[0] == '#') continue;
    auto words = split(line);
    if (words.size() != 3) throw Error("tests/cases/raw_charge_misses.txt: '" + line + "' is not 'cell corner percent'");
    misses[words[0] + " " + words[1]] = parse_number(words[2], "tests/cases/raw_charge_misses.txt: " + line);
  }
  return misses;
}

std::vector<std::tuple<std::string, std::string>> points() {
  std::vector<std::tuple<std::string, std::string>> all;
  for (const auto &name : library_cells())
    for (const auto &corner : kit_corners()) all.push_back({name, corner.name});
  return all;
}

}  // namespace

// the second simulation of the charge: one point read from its raw file and by ngspice's own meas statements in
// the same run, every charge within 0.01 % and every level within 1 uV
class RawCharges : public ::testing::TestWithParam<std::tuple<std::string, std::string>> {};

TEST_P(RawCharges, AgreeWithMeasStatements) {
  auto [name, corner] = GetParam();
  Kit kit = asap7_kit();
  std::string dir = run_folder("raw_charges_" + name + "_" + corner);
  Point point = corner_from_name(corner);
  SessionPlan plan = cell_session(kit, name, {point}, dir);
  const OptionSet &options = plan.first;
  Timeline timeline = make_timeline(plan.recipe, plan.thresholds, plan.transition_ps, options.ramp_segments);

  CircuitDeck circuit{point.name, circuit_includes(plan, point, true), plan.ports};
  write_text(dir + "/circuit.sp", circuit_deck(plan.template_dir, plan.recipe, timeline, options, circuit));
  std::string body = "source circuit.sp\n" + point_block(plan.template_dir, timeline, options, point, 1, true, true);
  write_text(dir + "/both.sp", session_deck(plan.template_dir, plan.recipe.name, plan.osdi, body));
  int status = 0;
  std::string text = run_tool(dir, "ngspice", "-b both.sp", "both.out", status);
  ASSERT_EQ(status, 0) << text;

  auto outputs = parse_output(text);
  ASSERT_EQ(outputs.count(1), 1u) << text;
  const auto &measured = outputs.at(1).values;
  std::vector<std::string> problems;
  auto read = raw_values(timeline, point, 1, read_raw(dir + "/" + raw_file_name(1)), problems);
  ASSERT_TRUE(problems.empty()) << problems.front();

  // levels agree to the printed digits, charges are held below
  double worst = 0;
  std::string worst_case;
  for (const auto &measure : timeline.measures) {
    MeasureNames names = names_of(measure);
    ASSERT_EQ(measured.count(names.charge), 1u) << names.charge;
    ASSERT_EQ(read.count(names.charge), 1u) << names.charge;
    double statement = measured.at(names.charge), vectors = read.at(names.charge);
    double difference = std::fabs(vectors - statement) / std::fabs(statement);
    if (difference > worst) {
      worst = difference;
      worst_case = measure.pin + " " + to_string(measure.edge) + " " + to_string(measure.kase) + " (" +
                   measure.history + "): meas " + format_number(statement) + ", raw " + format_number(vectors);
    }
    for (const auto &name : {names.before, names.after}) EXPECT_NEAR(read.at(name), measured.at(name), 1e-6) << name;
    for (const auto &[net, name] : names.levels) EXPECT_NEAR(read.at(name), measured.at(name), 1e-6) << name;
    for (const auto &[node, name] : names.floating) EXPECT_NEAR(read.at(name), measured.at(name), 1e-6) << name;
  }
  std::cout << name << " " << corner << ": largest charge difference " << worst * 100 << " %, " << worst_case << "\n";

  // a listed miss is printed, and the list holds no point that meets the bar
  auto misses = listed_misses();
  auto listed = misses.find(name + " " + corner);
  if (listed == misses.end()) {
    EXPECT_LT(worst, 1e-4) << worst_case;
  } else {
    std::cout << "listed miss: " << name << " " << corner << " at " << worst * 100 << " % (listed "
              << listed->second << " %)\n";
    EXPECT_GT(worst, 1e-4) << name << " " << corner << " meets 0.01 % and must leave the list";
  }
}

INSTANTIATE_TEST_SUITE_P(Cells, RawCharges, ::testing::ValuesIn(points()),
                         [](const auto &info) { return std::get<0>(info.param) + "_" + std::get<1>(info.param); });
