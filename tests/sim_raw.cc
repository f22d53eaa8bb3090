#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "deck/deck.h"
#include "session/raw.h"
#include "sim_support.h"

using namespace thrycap;
using namespace thrycap::testing;

// the second simulation of the charge: one point of DFFHQNx1 at tt_0p70v_25c read from its raw file and by
// ngspice's own meas statements in the same run, every charge within 0.01 % and every level within 1 uV
TEST(RawCharges, AgreeWithMeasStatements) {
  Kit kit = asap7_kit();
  std::string dir = run_folder("raw_charges");
  Point point = corner_from_name("tt_0p70v_25c");
  SessionPlan plan = cell_session(kit, "DFFHQNx1", {point}, dir);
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
  EXPECT_TRUE(problems.empty()) << problems.front();

  size_t charges = 0;
  double worst = 0;
  for (const auto &measure : timeline.measures) {
    MeasureNames names = names_of(measure);
    ASSERT_EQ(measured.count(names.charge), 1u) << names.charge;
    ASSERT_EQ(read.count(names.charge), 1u) << names.charge;
    double statement = measured.at(names.charge), vectors = read.at(names.charge);
    EXPECT_LT(std::fabs(vectors - statement), 1e-4 * std::fabs(statement))
        << measure.pin << " " << to_string(measure.edge) << " " << measure.history << ": meas " << statement
        << ", raw " << vectors;
    worst = std::max(worst, std::fabs(vectors - statement) / std::fabs(statement));
    ++charges;
    for (const auto &name : {names.before, names.after}) EXPECT_NEAR(read.at(name), measured.at(name), 1e-6) << name;
    for (const auto &[net, name] : names.levels) EXPECT_NEAR(read.at(name), measured.at(name), 1e-6) << name;
    for (const auto &[node, name] : names.floating) EXPECT_NEAR(read.at(name), measured.at(name), 1e-6) << name;
  }
  EXPECT_EQ(charges, timeline.measures.size());
  std::cout << "largest charge difference, raw against meas: " << worst * 100 << " %\n";
}
