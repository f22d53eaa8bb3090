#include <algorithm>
#include <chrono>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "bench/accuracy.h"
#include "bench/direct.h"
#include "bench/timed_path.h"
#include "figures.h"
#include "kit.h"
#include "lef.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "library.h"
#include "netlist/prepare.h"
#include "project.h"
#include "report/capacitance.h"
#include "report/corners.h"
#include "report/surrogate.h"
#include "run_name.h"
#include "sampling/sampling.h"
#include "session/cache.h"
#include "session/records.h"
#include "session/session.h"
#include "session/sweep.h"
#include "session/sweep_report.h"
#include "surrogate/study.h"
#include "util.h"

using namespace thrycap;

namespace {

const char *usage =
    "usage: thrycap netlist CELL OUT\n"
    "       thrycap session CELL --out DIR [--corner NAME]... [--point PROCESS:VDD:TEMP]... [--alone] [--netlist FILE]\n"
    "                       [--cache DIR]\n"
    "       thrycap sweep CELL --deck ID --out DIR [--cache DIR]\n"
    "       thrycap sweep-decks CELL...\n"
    "       thrycap idle-steps CELL OUT\n"
    "       thrycap sweep-report CELL OUT [--predicted]\n"
    "       thrycap train CELL PLAN --seed N --out DIR [--cache DIR]\n"
    "       thrycap heldout CELL --seed N --out DIR\n"
    "       thrycap study OUT CELL...\n"
    "       thrycap corners OUT CELL...\n"
    "       thrycap liberty CELL CORNER OUT [--predicted]\n"
    "       thrycap report OUT CELL... [--swept CELL]... [--earlier CHECKOUT]\n"
    "       thrycap accuracy [CELL...] [--predicted CELL]...\n"
    "       thrycap direct CELL\n"
    "       thrycap paths [CORNER]\n"
    "       thrycap kit\n";

struct Arguments {
  std::vector<std::string> words;
  std::multimap<std::string, std::string> options;
  std::vector<std::string> flags;

  std::vector<std::string> all(const std::string &name) const {
    std::vector<std::string> values;
    auto range = options.equal_range(name);
    for (auto it = range.first; it != range.second; ++it) values.push_back(it->second);
    return values;
  }
  bool flag(const std::string &name) const { return std::find(flags.begin(), flags.end(), name) != flags.end(); }
};

// options that take a value and flags that take none, per command; anything else is refused
struct Command {
  std::vector<std::string> with_value;
  std::vector<std::string> flags;
};

const std::map<std::string, Command> commands = {
    {"netlist", {}},
    {"session", {{"--corner", "--point", "--out", "--netlist", "--cache"}, {"--alone"}}},
    {"sweep", {{"--deck", "--out", "--cache"}, {}}},
    {"sweep-decks", {}},
    {"idle-steps", {}},
    {"sweep-report", {{}, {"--predicted"}}},
    {"train", {{"--seed", "--out", "--cache"}, {}}},
    {"heldout", {{"--seed", "--out"}, {}}},
    {"study", {}},
    {"corners", {}},
    {"liberty", {{}, {"--predicted"}}},
    {"report", {{"--earlier", "--swept"}, {}}},
    {"accuracy", {{"--predicted"}, {}}},
    {"direct", {}},
    {"paths", {}},
    {"kit", {}},
};

Arguments parse_arguments(int argc, char **argv, const Command &command) {
  Arguments arguments;
  auto listed = [](const std::vector<std::string> &names, const std::string &name) {
    return std::find(names.begin(), names.end(), name) != names.end();
  };
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    if (!starts_with(word, "-") || word == "-") {
      arguments.words.push_back(word);
    } else if (listed(command.with_value, word)) {
      if (i + 1 >= argc) throw Error(word + " needs a value");
      arguments.options.insert({word, argv[++i]});
    } else if (listed(command.flags, word)) {
      arguments.flags.push_back(word);
    } else {
      throw Error("unknown option " + word);
    }
  }
  return arguments;
}

// tt:0.7:25; the temperature may be spelt m40 as in a corner name
Point point_from_text(const std::string &text) {
  auto first = text.find(':');
  auto second = text.find(':', first == std::string::npos ? first : first + 1);
  if (first == std::string::npos || second == std::string::npos || text.find(':', second + 1) != std::string::npos)
    throw Error("point '" + text + "' is not PROCESS:VDD:TEMP");
  Point point;
  point.process = text.substr(0, first);
  point.vdd = parse_number(text.substr(first + 1, second - first - 1), "supply of point " + text);
  point.temp = parse_temperature(text.substr(second + 1), "temperature of point " + text);
  validate_point(point);
  return point;
}

void print_failures(const std::vector<Record> &records) {
  for (const auto &line : failures(records)) std::cerr << "thrycap: failed point: " << line << "\n";
}

int command_netlist(const Arguments &arguments) {
  if (arguments.words.size() != 2) throw Error(usage);
  Kit kit = asap7_kit();
  Recipe recipe = load_recipe(arguments.words[0]);
  write_text(arguments.words[1], prepare_netlist(read_text(kit.netlist), recipe.cell));
  return 0;
}

std::string single(const Arguments &arguments, const std::string &name, const std::string &what) {
  if (arguments.all(name).size() != 1 || arguments.all(name).front().empty())
    throw Error("give the " + what + " once with " + name);
  return arguments.all(name).front();
}

std::string at_most_one(const Arguments &arguments, const std::string &name, const std::string &what) {
  if (arguments.all(name).size() > 1) throw Error("give " + name + " at most once");
  if (!arguments.all(name).empty() && arguments.all(name).front().empty()) throw Error(name + " needs a " + what);
  return arguments.all(name).empty() ? "" : arguments.all(name).front();
}

// the records of a session and the file of its failed cases, which makes Make run the session again while it is there
void write_session(const std::string &out, const std::vector<Record> &records) {
  write_records(out + "/records.json", records);
  std::string failed_path = out + "/failed";
  auto failed = failures(records);
  if (failed.empty()) {
    std::filesystem::remove(failed_path);
  } else {
    std::string text;
    for (const auto &line : failed) text += line + "\n";
    write_text(failed_path, text);
  }
}

// a session of one cell at the given points into a run folder of its own, named by its caller; a point that failed
// twice is written as failed records and the session ends 0, but a circuit that did not load ends it with an error,
// after its records and failed file are written
int run_plan(const SessionPlan &plan, const std::string &what, const std::string &out, SessionTally *counted = nullptr) {
  SessionTally tally;
  std::vector<Record> records;
  try {
    records = run_session(plan, &tally);
  } catch (const CircuitNotLoaded &error) {
    write_session(out, error.records);
    throw Error(std::string(error.what()) + "; the failed cases are in " + out + "/failed");
  }
  write_session(out, records);
  if (!plan.cache_dir.empty())
    std::cerr << "thrycap " << what << ": " << tally.cached << " of " << tally.points << " points from "
              << plan.cache_dir << "\n";
  print_failures(records);
  if (counted) *counted = tally;
  return 0;
}

int run_points(const std::string &name, const std::vector<Point> &points, const std::string &out,
               const std::string &netlist, const std::string &cache, bool alone) {
  if (points.empty()) throw Error("no point: give --corner or --point");
  SessionPlan plan = cell_plan(asap7_kit(), name, netlist.empty() ? netlist_path(name) : netlist, points, out);
  plan.alone = alone;
  plan.cache_dir = cache;
  return run_plan(plan, "session " + name, out);
}

int command_session(const Arguments &arguments) {
  if (arguments.words.size() != 1) throw Error(usage);
  std::vector<Point> points;
  for (const auto &corner : arguments.all("--corner")) points.push_back(corner_from_name(corner));
  for (const auto &text : arguments.all("--point")) points.push_back(point_from_text(text));
  std::string out = single(arguments, "--out", "run folder");
  std::string netlist = at_most_one(arguments, "--netlist", "file");
  std::string cache = at_most_one(arguments, "--cache", "folder");
  return run_points(arguments.words[0], points, out, netlist, cache, arguments.flag("--alone"));
}

std::uint64_t seed_of(const Arguments &arguments) {
  std::string text = single(arguments, "--seed", "seed");
  if (text.find_first_not_of("0123456789") != std::string::npos || text.size() > 19)
    throw Error("seed '" + text + "' is not a whole number");
  return std::stoull(text);
}

std::vector<Point> sampled(const std::vector<UnitPoint> &units) {
  std::vector<Point> points;
  for (const auto &unit : units) points.push_back(sampled_point(unit));
  return points;
}

// the training points of one plan, in one session
int command_train(const Arguments &arguments) {
  if (arguments.words.size() != 2) throw Error(usage);
  Sampling sampling = sampling_from(arguments.words[1]);
  auto points = sampled(sampling_points(sampling, training_count, seed_of(arguments)));
  std::string out = single(arguments, "--out", "run folder");
  std::string cache = at_most_one(arguments, "--cache", "folder");
  return run_points(arguments.words[0], points, out, "", cache, false);
}

// the held-out points, each in a deck of its own and never from the cache
int command_heldout(const Arguments &arguments) {
  if (arguments.words.size() != 1) throw Error(usage);
  auto points = sampled(random_points(heldout_count, seed_of(arguments)));
  return run_points(arguments.words[0], points, single(arguments, "--out", "run folder"), "", "", true);
}

int command_study(const Arguments &arguments) {
  if (arguments.words.size() < 2) throw Error(usage);
  std::vector<std::string> names(arguments.words.begin() + 1, arguments.words.end());
  write_text(arguments.words[0], surrogate_report(names));
  return 0;
}

int command_corners(const Arguments &arguments) {
  if (arguments.words.size() < 2) throw Error(usage);
  std::vector<std::string> names(arguments.words.begin() + 1, arguments.words.end());
  write_text(arguments.words[0], corners_report(asap7_kit(), names));
  return 0;
}

// one deck of a cell's sweep into a run folder of its own
int command_sweep(const Arguments &arguments) {
  if (arguments.words.size() != 1) throw Error(usage);
  std::string name = arguments.words[0];
  SweepDeck deck = sweep_deck(load_recipe(name), single(arguments, "--deck", "deck"));
  std::string out = single(arguments, "--out", "run folder");
  std::string cache = at_most_one(arguments, "--cache", "folder");
  SessionPlan plan = deck_plan(cell_plan(asap7_kit(), name, netlist_path(name), {}, out), deck);
  plan.cache_dir = cache;

  // the deck's wall time and digest, for the report's cost of the sweep; a deck from the cache keeps the time of
  // the run that stored it, if that run left one
  SessionTally tally;
  auto start = std::chrono::steady_clock::now();
  int status = run_plan(plan, "sweep " + name + " " + deck.id, out, &tally);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  if (tally.cached == 0)
    write_text(out + "/seconds",
               format_number(seconds) + " " + cache_digest(point_key(plan, plan.points[0], ngspice_version(out))) + "\n");
  return status;
}

// the decks of each cell's sweep, as Make variables
int command_sweep_decks(const Arguments &arguments) {
  if (arguments.words.empty()) throw Error(usage);
  for (const auto &name : arguments.words) {
    std::cout << "SWEEP_DECKS_" << name << " :=";
    for (const auto &deck : sweep_decks(load_recipe(name))) std::cout << " " << deck.id;
    std::cout << "\n";
  }
  return 0;
}

// the longest idle deck at three points under each candidate largest step, with the Newton iterations that
// each took; the recipe's idle_step_ns must be the candidate of fewest iterations in all
int command_idle_steps(const Arguments &arguments) {
  if (arguments.words.size() != 2) throw Error(usage);
  std::string name = arguments.words[0];
  Kit kit = asap7_kit();
  const std::vector<double> candidates_ns = {3, 10, 30, 100};
  const std::vector<std::string> corners = {"tt_0p70v_25c", "ss_0p55v_125c", "ff_0p85v_m40c"};
  double longest = sweep_idles_ps().back();

  std::ostringstream out;
  out << "# Largest step of the idles of " << name << "\n\n";
  out << "Generated by " << run_name("idle-steps") << ". The 10 us idle deck of the sweep ran at three points under "
      << "each candidate largest step, alone on one core, with no cache. The step of fewest Newton iterations in all "
      << "is the recipe's `idle_step_ns`, which the sweep's idle decks take.\n\n";
  out << "| largest step | point | Newton iterations | time points | seconds | passed |\n";
  out << "|---:|---|---:|---:|---:|---|\n";
  double chosen = 0;
  long fewest = 0;
  for (double step : candidates_ns) {
    long iterations = 0;
    bool passed = true;
    for (const auto &corner : corners) {
      std::string dir = "build/sweep/" + name + "/steps/" + format_number(step) + "ns_" + corner;
      SessionPlan plan = cell_plan(kit, name, netlist_path(name), {}, dir);
      plan.recipe.idle_step_ps = step * 1e3;
      plan = deck_plan(plan, sweep_deck(plan.recipe, "idle_" + idle_text(longest) + "_" + corner));
      SessionTally tally;
      auto start = std::chrono::steady_clock::now();
      auto records = run_session(plan, &tally);
      double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
      auto failed = failures(records);
      bool ok = failed.empty();
      passed = passed && ok;
      for (const auto &failure : failed)
        std::cerr << name << ", largest step " << format_number(step) << " ns at " << corner << ": " << failure << "\n";
      iterations += tally.iterations;
      out << "| " << format_number(step) << " ns | " << corner << " | " << tally.iterations << " | " << tally.timepoints
          << " | " << fixed(seconds, 1) << " | " << (ok ? "yes" : "no") << " |\n";
    }
    if (passed && (chosen == 0 || iterations < fewest)) {
      chosen = step;
      fewest = iterations;
    }
  }
  if (chosen == 0) throw Error(name + ": no candidate step ran the longest idle at every point");
  out << "\nChosen: " << format_number(chosen) << " ns, with " << fewest << " Newton iterations at the three points.\n";
  write_text(arguments.words[1], out.str());
  return 0;
}

int command_sweep_report(const Arguments &arguments) {
  if (arguments.words.size() != 2) throw Error(usage);
  std::string name = arguments.words[0];
  Kit kit = asap7_kit();
  Recipe recipe = load_recipe(name);
  SweepReport report;
  report.cell = name;
  std::string run_dir = "build/sweep/" + name + "/report";
  std::filesystem::create_directories(run_dir);
  SessionPlan cell = cell_plan(kit, name, netlist_path(name), {}, run_dir);
  auto built = built_decks(cell, ngspice_version(run_dir));
  for (const auto &deck : built)
    report.decks.push_back({deck.id, deck.digest, edge_extremes(deck_records(cell, sweep_deck(recipe, deck.id)))});

  SweepReportText text;
  text.run = run_name("sweep");
  text.ngspice = ngspice_version(run_dir);
  text.period_ps = recipe.period_ps;
  text.idle_step_ps = recipe.idle_step_ps;

  // the recipe's idle step must be the one that the committed trials chose
  std::string trials = idle_steps_path(name);
  double chosen = chosen_idle_step_ps(read_text(trials), trials);
  if (chosen != recipe.idle_step_ps)
    throw Error(recipe.source + " gives idle_step_ns = " + format_number(recipe.idle_step_ps / 1e3) + ", " + trials +
                " chose " + format_number(chosen / 1e3));
  text.step_notes.push_back("The step is the candidate of fewest Newton iterations in the trials of `" + trials + "`.");

  write_text(arguments.words[1],
             write_sweep_report(report, sweep_verdicts(kit, name, report, arguments.flag("--predicted"), true), text));
  return 0;
}

int command_liberty(const Arguments &arguments) {
  if (arguments.words.size() != 3) throw Error(usage);
  Point corner = corner_from_name(arguments.words[1]);
  write_text(arguments.words[2],
             cell_library(asap7_kit(), arguments.words[0], corner, arguments.flag("--predicted"), std::cerr));
  return 0;
}

int command_report(const Arguments &arguments) {
  if (arguments.words.size() < 2) throw Error(usage);
  std::vector<std::string> names(arguments.words.begin() + 1, arguments.words.end());
  write_text(arguments.words[0], capacitance_report(asap7_kit(), names, arguments.all("--swept"),
                                                    at_most_one(arguments, "--earlier", "checkout")));
  return 0;
}

// the library's cells unless cells are named
int command_accuracy(const Arguments &arguments) {
  std::vector<std::string> names = arguments.words.empty() ? library_cells() : arguments.words;
  return run_accuracy(asap7_kit(), names, arguments.all("--predicted"), std::cout, std::cerr);
}

int command_direct(const Arguments &arguments) {
  if (arguments.words.size() != 1) throw Error(usage);
  return run_direct(asap7_kit(), arguments.words[0], std::cout, std::cerr);
}

// the kit files that each stage reads, as Make variables, so that a changed kit file remakes what it feeds
int command_kit(const Arguments &arguments) {
  if (!arguments.words.empty()) throw Error(usage);
  Kit kit = asap7_kit();
  std::cout << "KIT_NETLIST := " << kit.netlist << "\n";
  std::cout << "KIT_SESSION := " << kit.osdi << " " << kit.model("tt") << " " << kit.model("ff") << " "
            << kit.model("ss") << " " << kit.liberty("tt") << "\n";
  std::cout << "KIT_LIBERTY := " << kit.liberty("tt") << " " << kit.lef << "\n";
  return 0;
}

int command_paths(const Arguments &arguments) {
  if (arguments.words.size() > 1) throw Error(usage);
  return run_paths(asap7_kit(), arguments.words.empty() ? "" : arguments.words[0], std::cout, std::cerr);
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) {
    std::cerr << usage;
    return 2;
  }
  std::string command = argv[1];
  auto known = commands.find(command);
  if (known == commands.end()) {
    std::cerr << usage;
    return 2;
  }
  try {
    Arguments arguments = parse_arguments(argc, argv, known->second);
    if (command == "netlist") return command_netlist(arguments);
    if (command == "session") return command_session(arguments);
    if (command == "sweep") return command_sweep(arguments);
    if (command == "sweep-decks") return command_sweep_decks(arguments);
    if (command == "idle-steps") return command_idle_steps(arguments);
    if (command == "sweep-report") return command_sweep_report(arguments);
    if (command == "train") return command_train(arguments);
    if (command == "heldout") return command_heldout(arguments);
    if (command == "study") return command_study(arguments);
    if (command == "corners") return command_corners(arguments);
    if (command == "liberty") return command_liberty(arguments);
    if (command == "report") return command_report(arguments);
    if (command == "accuracy") return command_accuracy(arguments);
    if (command == "direct") return command_direct(arguments);
    if (command == "paths") return command_paths(arguments);
    if (command == "kit") return command_kit(arguments);
    std::cerr << usage;
    return 2;
  } catch (const std::exception &error) {
    std::cerr << "thrycap " << command << ": " << error.what() << "\n";
    return 1;
  }
}
