#include "report/point_cost.h"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <vector>

#include "project.h"
#include "session/records.h"
#include "util.h"

namespace thrycap {

namespace {

// the median keeps one slow or lucky run from moving the figure
double median_seconds(const std::function<double()> &run, int runs = timed_runs) {
  std::vector<double> seconds;
  for (int k = 0; k < runs; ++k) seconds.push_back(run());
  std::sort(seconds.begin(), seconds.end());
  return seconds[runs / 2];
}

}  // namespace

double point_seconds(const Kit &kit, const std::string &name) {
  return median_seconds([&] {
    SessionPlan plan = cell_plan(kit, name, netlist_path(name), {corner_from_name("tt_0p70v_25c")},
                                 "build/benchmark/" + name);
    auto start = std::chrono::steady_clock::now();
    auto records = run_session(plan);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (!failures(records).empty()) throw Error("the timed point of " + name + " failed: " + failures(records).front());
    return seconds;
  });
}

double earlier_point_seconds(const std::string &checkout, const std::string &name) {
  std::string dir = shell_quote(checkout);
  std::string prepare = "cd " + dir + " && build/cmake/thrycap netlist " + name + " build/netlist/" + name + ".sp";
  if (std::system(prepare.c_str()) != 0) throw Error(checkout + " did not prepare the netlist of " + name);
  return median_seconds([&] {
    std::string command = "cd " + dir + " && build/cmake/thrycap session " + name + " --out build/benchmark/" + name +
                          " --corner tt_0p70v_25c > /dev/null 2> build/benchmark_" + name + ".err";
    auto start = std::chrono::steady_clock::now();
    int status = std::system(command.c_str());
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::string failed = read_text(checkout + "/build/benchmark_" + name + ".err");
    if (status != 0 || failed.find("failed point") != std::string::npos)
      throw Error("the timed point of " + name + " in " + checkout + " failed: " + failed);
    return seconds;
  });
}

double earlier_walk_seconds(const std::string &checkout, const std::string &name, const std::string &corner) {
  std::string dir = shell_quote(checkout);
  std::string prepare = "cd " + dir + " && build/cmake/thrycap netlist " + name + " build/netlist/" + name + ".sp";
  if (std::system(prepare.c_str()) != 0) throw Error(checkout + " did not prepare the netlist of " + name);
  return median_seconds(
      [&] {
        std::string out = "build/benchmark/walk_" + name + "_" + corner;
        std::string command = "cd " + dir + " && build/cmake/thrycap sweep " + name + " --deck walk_" + corner +
                              " --out " + out + " > /dev/null 2> " + out + ".err";
        std::filesystem::create_directories(checkout + "/build/benchmark");
        auto start = std::chrono::steady_clock::now();
        int status = std::system(command.c_str());
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        if (status != 0 || std::filesystem::exists(checkout + "/" + out + "/failed"))
          throw Error("the walk of " + name + " at " + corner + " in " + checkout + " failed: " +
                      read_text(checkout + "/" + out + ".err"));
        return seconds;
      },
      timed_walk_runs);
}

std::string deck_seconds_path(const std::string &name, const std::string &deck) {
  return "build/sweep/" + name + "/" + deck + "/seconds";
}

double deck_seconds(const std::string &name, const std::string &deck, const std::string &digest) {
  std::string path = deck_seconds_path(name, deck);
  if (!std::filesystem::exists(path)) throw Error(path + " is missing: deck " + deck + " of " + name + " has no recorded run");
  auto words = split(read_text(path));
  if (words.size() != 2) throw Error(path + " is not 'seconds digest'");
  double seconds = parse_number(words[0], path);
  if (!(seconds > 0)) throw Error(path + " gives no positive time");
  if (words[1] != digest)
    throw Error(path + " was recorded for deck digest " + words[1].substr(0, 12) + ", the deck as built is " +
                digest.substr(0, 12));
  return seconds;
}

double workers_seconds(std::vector<double> decks, int workers) {
  if (workers < 1) throw Error("no worker to run the decks");
  std::sort(decks.rbegin(), decks.rend());
  std::vector<double> busy(static_cast<size_t>(workers), 0);
  for (double deck : decks) *std::min_element(busy.begin(), busy.end()) += deck;
  return *std::max_element(busy.begin(), busy.end());
}

}  // namespace thrycap
