#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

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

const std::string good_list = "[library]\ncells = [\"DLLx1_ASAP7_75t_R\", \"DFFHQNx1_ASAP7_75t_R\"]\n";

std::string replace(std::string text, const std::string &from, const std::string &to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw Error("test text lacks " + from);
  return text.replace(at, from.size(), to);
}

// the Makefile's reading of the same text: the exit status of its awk, and its output and error
struct MakeReading {
  int status;
  std::string cells, error;
};

MakeReading make_reading(const std::string &text) {
  std::string folder =
      "build/tests/library_cells_" + std::string(::testing::UnitTest::GetInstance()->current_test_info()->name());
  std::filesystem::create_directories(folder);
  write_text(folder + "/thrycap.toml", text);
  std::string command = "awk -f src/library_cells.awk " + folder + "/thrycap.toml > " + folder + "/cells 2> " +
                        folder + "/error";
  int status = std::system(command.c_str());
  return {status, trim(read_text(folder + "/cells")), read_text(folder + "/error")};
}

// thrycap and make both refuse the text, saying the words
void expect_refused(const std::string &text, const std::string &words) {
  std::string message = error_of([&] { library_cells(text, "small.toml"); });
  EXPECT_NE(message.find(words), std::string::npos) << message;
  MakeReading make = make_reading(text);
  EXPECT_NE(make.status, 0) << text;
  EXPECT_EQ(make.cells, "") << text;
  EXPECT_NE(make.error.find(words), std::string::npos) << make.error;
}

}  // namespace

// [library] cells of the signoff configuration, as thrycap and the Makefile read it

TEST(LibraryCells, BriefNamesInTheirOrder) {
  EXPECT_EQ(library_cells(good_list, "small.toml"), (std::vector<std::string>{"DLLx1", "DFFHQNx1"}));
  MakeReading make = make_reading(good_list);
  EXPECT_EQ(make.status, 0) << make.error;
  EXPECT_EQ(make.cells, "DLLx1 DFFHQNx1");
}

TEST(LibraryCells, SignoffConfigurationReadAlikeByMake) {
  std::vector<std::string> names = library_cells();
  ASSERT_FALSE(names.empty());
  std::string joined;
  for (const auto &name : names) {
    joined += (joined.empty() ? "" : " ") + name;
    EXPECT_EQ(load_recipe(name).cell, name + "_ASAP7_75t_R");
  }
  EXPECT_EQ(make_reading(read_text("signoff/thrycap.toml")).cells, joined);
}

TEST(LibraryCells, NoLibraryTableFails) { expect_refused(replace(good_list, "[library]", "[libary]"), "missing"); }

TEST(LibraryCells, EmptyListFails) { expect_refused("[library]\ncells = []\n", "names no cell"); }

TEST(LibraryCells, NameWithoutTheSuffixFails) {
  expect_refused(replace(good_list, "DLLx1_ASAP7_75t_R", "DLLx1"), "DLLx1, which lacks the kit's suffix");
  expect_refused(replace(good_list, "DLLx1_ASAP7_75t_R", "_ASAP7_75t_R"), "lacks the kit's suffix");
}

TEST(LibraryCells, NameTwiceFails) {
  expect_refused(replace(good_list, "DFFHQNx1", "DLLx1"), "names DLLx1_ASAP7_75t_R twice");
}

TEST(LibraryCells, GarbledListFails) {
  expect_refused(replace(good_list, "cells =", "cell ="), "missing");
  expect_refused(replace(good_list, "\"DFFHQNx1_ASAP7_75t_R\"", "7"), "not a cell name");
  EXPECT_NE(error_of([] { library_cells(replace(good_list, "]\n", "\n"), "small.toml"); }), "");
  EXPECT_NE(make_reading(replace(good_list, "]\n", "\n")).status, 0);
  EXPECT_NE(error_of([] { library_cells("", "small.toml"); }), "");
  EXPECT_NE(make_reading("").status, 0);
}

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

// the Makefile's candidate cells are exactly the cells outside the library whose sweep report is committed
TEST(CandidateCells, MakefileAndReportsAgree) {
  FILE *pipe = popen("make -s --no-print-directory candidate-cells 2>&1", "r");
  ASSERT_NE(pipe, nullptr);
  std::string text;
  char buffer[256];
  while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
  ASSERT_EQ(pclose(pipe), 0) << text;
  std::vector<std::string> made = split(text);
  std::sort(made.begin(), made.end());

  std::vector<std::string> library = library_cells();
  std::vector<std::string> reported;
  for (const auto &name : swept_cells())
    if (std::find(library.begin(), library.end(), name) == library.end()) reported.push_back(name);
  EXPECT_EQ(made, reported);
}
