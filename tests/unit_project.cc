#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "kit.h"
#include "netlist/prepare.h"
#include "project.h"
#include "test_support.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

std::string latch_netlist() {
  std::string path = ::testing::TempDir() + "project_DHLx1.sp";
  write_text(path, prepare_netlist(read_text(asap7_kit().netlist), "DHLx1_ASAP7_75t_R"));
  return path;
}

}  // namespace

TEST(SessionPlan, RecipeFacingNodesAreNetsOfTheCell) {
  Recipe recipe = load_recipe("DHLx1");
  SessionPlan plan = session_plan(asap7_kit(), recipe, latch_netlist(), {Point{"tt", 0.7, 25, ""}}, "unused");
  EXPECT_EQ(plan.recipe.name, "DHLx1");
}

// a misspelt facing node is refused before any simulation, naming the node and the recipe
TEST(SessionPlan, MisspeltFacingNodeRefused) {
  Recipe recipe = load_recipe("DHLx1");
  recipe.facing["D"][Edge::rise] = "N_M3_x";
  std::string dir = ::testing::TempDir() + "project_typo";
  std::string message =
      error_of([&] { session_plan(asap7_kit(), recipe, latch_netlist(), {Point{"tt", 0.7, 25, ""}}, dir); });
  EXPECT_NE(message.find("cells/DHLx1.toml: facing node N_M3_x of D rise is not a net of DHLx1_ASAP7_75t_R"),
            std::string::npos)
      << message;
  EXPECT_FALSE(std::filesystem::exists(dir));
}
