#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "test_support.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;

namespace {

std::string tool_folder(const std::string &name) {
  std::string dir = ::testing::TempDir() + name;
  std::filesystem::remove_all(dir);
  std::filesystem::create_directories(dir);
  return dir;
}

}  // namespace

// the tool runs in the folder, its standard output and error in the output file, and its status is returned
TEST(RunTool, OutputAndStatus) {
  std::string dir = tool_folder("run_tool_output");
  int status = -1;
  std::string text = run_tool(dir, "sh", "-c 'pwd; echo to error >&2; exit 3'", "tool.log", status);
  EXPECT_EQ(status, 3);
  EXPECT_EQ(text, std::filesystem::canonical(dir).string() + "\nto error\n");
  EXPECT_EQ(read_text(dir + "/tool.log"), text);

  text = run_tool(dir, "echo", shell_quote("it's quoted"), "tool.log", status);
  EXPECT_EQ(status, 0);
  EXPECT_EQ(text, "it's quoted\n");
}

// a tool ended by a signal has the status that a shell gives it
TEST(RunTool, SignalStatus) {
  std::string dir = tool_folder("run_tool_signal");
  int status = -1;
  run_tool(dir, "sh", "-c 'kill -9 $$'", "tool.log", status);
  EXPECT_EQ(status, 128 + 9);
}

TEST(RunTool, ToolThatCannotBeRun) {
  std::string dir = tool_folder("run_tool_missing");
  int status = -1;
  std::string message = error_of([&] { run_tool(dir, "thrycap_no_such_tool", "-v", "tool.log", status); });
  EXPECT_NE(message.find("thrycap_no_such_tool could not be run in " + dir), std::string::npos) << message;

  message = error_of([&] { run_tool(dir + "/absent", "echo", "x", "tool.log", status); });
  EXPECT_NE(message.find("echo could not be run in " + dir + "/absent: cannot enter the folder"), std::string::npos)
      << message;
}
