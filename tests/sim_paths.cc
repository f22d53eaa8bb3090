#include <gtest/gtest.h>

#include "sim_support.h"
#include "test_support.h"

#include <regex>

#include "bench/timed_path.h"

using namespace thrycap;
using namespace thrycap::testing;

namespace {

const std::string sample = "liberty/thrycap_tt_0p70v_25c.lib";

// every capacitance figure of one pin of one cell, times a factor
std::string scale_pin(const std::string &text, const std::string &cell, const std::string &pin, double factor) {
  size_t cell_at = text.find("cell (" + cell + ")");
  if (cell_at == std::string::npos) throw Error(sample + " has no cell " + cell);
  size_t pin_at = text.find("pin (" + pin + ")", cell_at);
  size_t end = text.find('}', pin_at);
  if (pin_at == std::string::npos || end == std::string::npos) throw Error(cell + " has no pin " + pin);

  static const std::regex number(R"(\d+\.\d+)");
  std::string group = text.substr(pin_at, end - pin_at), scaled;
  std::istringstream lines(group);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.find("capacitance") != std::string::npos) {
      std::string out;
      std::smatch match;
      while (std::regex_search(line, match, number)) {
        out += match.prefix().str() + format_number(std::stod(match.str()) * factor, 6);
        line = match.suffix().str();
      }
      line = out + line;
    }
    scaled += line + "\n";
  }
  return text.substr(0, pin_at) + scaled.substr(0, scaled.size() - 1) + text.substr(end);
}

}  // namespace

// the committed sample with DHLx1 D doubled times DHLx1's own net past the gate, the other nets within it
TEST(TimedPath, DoubledPinMissesOnItsCellsNet) {
  Kit kit = asap7_kit();
  Point corner = corner_from_name("tt_0p70v_25c");
  std::string dir = run_folder("timed_path_doubled");
  std::string library = dir + "/doubled.lib";
  write_text(library, scale_pin(read_text(sample), "DHLx1_ASAP7_75t_R", "D", 2));
  ASSERT_NE(read_text(library).find("capacitance : 1.03756"), std::string::npos);

  auto edges = run_timed_path(kit, corner, dir, "", library);
  ASSERT_EQ(edges.size(), 2 * library_cells().size());
  for (const auto &edge : edges) {
    SCOPED_TRACE(edge.cell + " " + to_string(edge.edge));
    bool doubled = edge.cell == "DHLx1_ASAP7_75t_R";
    EXPECT_EQ(within_timed_path_limit(edge.error_pct()), !doubled) << edge.error_pct();
  }
}

namespace {

// a stand-in ngspice on PATH that stops every deck whose name holds the given words and runs the real one on
// every other deck
std::string failing_ngspice(const std::string &dir, const std::string &words) {
  std::string real;
  std::istringstream folders(environment("PATH"));
  std::string folder;
  while (real.empty() && std::getline(folders, folder, ':'))
    if (std::filesystem::exists(folder + "/ngspice")) real = folder + "/ngspice";
  if (real.empty()) throw Error("ngspice is not on PATH");
  std::filesystem::create_directories(dir + "/bin");
  write_text(dir + "/bin/ngspice", "#!/usr/bin/env bash\ncase \"$*\" in\n  *" + words +
                                       "*) echo 'doAnalyses: TRAN:  Timestep too small; time = 5e-10'; exit 1 ;;\nesac\n"
                                       "exec " + real + " \"$@\"\n");
  std::filesystem::permissions(dir + "/bin/ngspice", std::filesystem::perms::owner_all);
  return dir + "/bin:" + environment("PATH");
}

}  // namespace

// the transient of DHLx1's driver alone stops on the first option set: it runs again on the retry set, no other
// transient does, and the path is timed
TEST(TimedPath, StoppedTransientRunsAgainOnTheRetrySet) {
  Kit kit = asap7_kit();
  std::string dir = run_folder("timed_path_retried");
  std::string path = environment("PATH");
  setenv("PATH", failing_ngspice(dir, "timed_path_net_dhlx1_rise_first").c_str(), 1);
  std::vector<PathEdge> edges;
  std::string message = error_of([&] { edges = run_timed_path(kit, corner_from_name("tt_0p70v_25c"), dir, "", sample); });
  setenv("PATH", path.c_str(), 1);
  EXPECT_EQ(message, "");
  EXPECT_EQ(edges.size(), 2 * library_cells().size());
  EXPECT_TRUE(std::filesystem::exists(dir + "/timed_path_net_dhlx1_rise_retry_session.out"));
  EXPECT_FALSE(std::filesystem::exists(dir + "/timed_path_cells_retry_session.out"));
}

// a transient that stops on both option sets fails the path, naming it and both runs' words
TEST(TimedPath, TransientThatStopsTwiceFails) {
  Kit kit = asap7_kit();
  std::string dir = run_folder("timed_path_stopped");
  std::string path = environment("PATH");
  setenv("PATH", failing_ngspice(dir, "timed_path_cells_").c_str(), 1);
  std::string message = error_of([&] { run_timed_path(kit, corner_from_name("tt_0p70v_25c"), dir, "", sample); });
  setenv("PATH", path.c_str(), 1);
  EXPECT_NE(message.find("ngspice failed twice on the cells transient; first run: exit 1: "), std::string::npos) << message;
  EXPECT_NE(message.find("; retry: exit 1: doAnalyses: TRAN:  Timestep too small"), std::string::npos) << message;
}
