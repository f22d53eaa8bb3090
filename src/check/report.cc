#include "check/report.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <sstream>

#include "deck/recipe.h"
#include "project.h"
#include "session/records.h"
#include "util.h"

namespace thrycap {

namespace {

std::string command_output(const std::string &command) {
  std::string text;
  FILE *pipe = popen(command.c_str(), "r");
  if (!pipe) return text;
  char buffer[256];
  while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
  pclose(pipe);
  return trim(text);
}

double value_of(const Record &record) {
  if (!record.ok) throw Error(describe(record) + " failed: " + record.message);
  return record.value_ff;
}

// the largest value of one case over its histories and states, or NaN if the edge has no such case
double largest(const std::vector<Record> &records, const std::string &pin, Edge edge, Case kase) {
  double most = std::nan("");
  for (const auto &record : records)
    if (record.pin == pin && record.edge == edge && record.kase == kase)
      most = std::isnan(most) ? value_of(record) : std::max(most, value_of(record));
  return most;
}

void cell_section(std::ostringstream &out, const Kit &kit, const std::string &name) {
  Recipe recipe = load_recipe(name);
  auto records = read_records(records_path(name));
  Thresholds thresholds = kit_thresholds(kit);
  std::map<std::string, std::vector<Record>> at;
  for (const auto &corner : kit_corners())
    at[corner.name] = cell_records(recipe, records, corner.name, thresholds, records_path(name));

  out << "## " << name << "\n\n";
  out << "Each case is the largest over its histories.\n\n";
  out << "| pin | edge | corner | switching | held | Miller part | Liberty range |\n";
  out << "|---|---|---|---:|---:|---:|---|\n";
  for (const auto &pin : recipe.inputs) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
      for (const auto &corner : kit_corners()) {
        const auto &cases = at.at(corner.name);
        double least = 0, most = 0;
        bool first = true;
        for (const auto &record : cases)
          if (record.pin == pin && record.edge == edge) {
            least = first ? value_of(record) : std::min(least, value_of(record));
            most = first ? value_of(record) : std::max(most, value_of(record));
            first = false;
          }
        out << "| " << pin << " | " << to_string(edge) << " | " << corner.name << " | ";
        if (recipe.is_single(pin, edge)) {
          out << "one case | " << fixed(largest(cases, pin, edge, Case::single), 4) << " | none | ";
        } else {
          double switching = largest(cases, pin, edge, Case::switching);
          double held = largest(cases, pin, edge, Case::held);
          out << fixed(switching, 4) << " | " << fixed(held, 4) << " | " << fixed(switching - held, 4) << " | ";
        }
        out << fixed(least, 4) << " to " << fixed(most, 4) << " |\n";
      }
    }
  }
  out << "\n";
  for (const auto &single : recipe.single)
    out << single.pin << " " << to_string(single.edge) << " has one case, because " << single.reason << ".\n";
  if (!recipe.single.empty()) out << "\n";

  // every case and history
  out << "| pin | edge | case | history |";
  for (const auto &corner : kit_corners()) out << " " << corner.name << " |";
  out << "\n|---|---|---|---|";
  for (size_t k = 0; k < kit_corners().size(); ++k) out << "---:|";
  out << "\n";
  for (const auto &kase : recipe.measured_cases()) {
    out << "| " << kase.pin << " | " << to_string(kase.edge) << " | " << to_string(kase.kase) << " | " << kase.history
        << " |";
    for (const auto &corner : kit_corners())
      for (const auto &record : at.at(corner.name))
        if (record.pin == kase.pin && record.edge == kase.edge && record.kase == kase.kase &&
            record.history == kase.history && record.state == kase.state) {
          out << " " << fixed(value_of(record), 4) << " |";
        }
    out << "\n";
  }
  out << "\n";
}

// wall time of one point of the cell at TT on one core, every case and history: the median of five runs, so
// that one slow or one lucky run does not move it
constexpr int timed_runs = 5;

double median_seconds(const std::function<double()> &run) {
  std::vector<double> seconds;
  for (int k = 0; k < timed_runs; ++k) seconds.push_back(run());
  std::sort(seconds.begin(), seconds.end());
  return seconds[timed_runs / 2];
}

double point_seconds(const Kit &kit, const std::string &name) {
  return median_seconds([&] {
    SessionPlan plan = cell_plan(kit, name, netlist_path(name), {point_of(corner_from_name("tt_0p70v_25c"))},
                                 "build/benchmark/" + name);
    auto start = std::chrono::steady_clock::now();
    auto records = run_session(plan);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (!failures(records).empty()) throw Error("the timed point of " + name + " failed: " + failures(records).front());
    return seconds;
  });
}

// the same point run by an earlier checkout's own program, recipe and deck templates, in that checkout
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

}  // namespace

std::string run_name(const std::string &target) {
  std::string commit = command_output("git rev-parse --short=12 HEAD 2>/dev/null");
  if (commit.empty()) return "`make " + target + "` outside a git checkout";
  std::string changes =
      command_output("git status --porcelain -- src cells decks Makefile CMakeLists.txt 2>/dev/null");
  return "`make " + target + "` at commit " + commit + (changes.empty() ? "" : " with uncommitted source changes");
}

std::string capacitance_report(const Kit &kit, const std::vector<std::string> &names, const std::string &earlier) {
  std::ostringstream out;
  out << "# Input capacitance at the kit's corners\n\n";
  out << "Generated by " << run_name("report") << ", from the session records of `make liberty`. "
      << "Values are in fF, measured by charge over swing between the slew thresholds of the kit's header "
      << "with a " << format_number(input_transition_ps) << " ps input transition, each after its history of "
      << "events 200 ps apart. The Miller part is the largest switching case less the largest held case, and the "
      << "Liberty range runs from the smallest to the largest value of every case and history. The settled state "
      << "after an idle is checked against that range in the sweep reports (`reports/sweep/`).\n\n";

  for (const auto &name : names) cell_section(out, kit, name);

  // cost of a point, measured here because the budget is stated for one
  out << "## Cost of a point\n\n";
  out << "Wall time of one point at tt_0p70v_25c with every case and history, on one core, the median of "
      << timed_runs << " runs. The budget is 5 s for DFFHQNx1.";
  std::string commit;
  if (!earlier.empty()) {
    commit = command_output("git -C " + shell_quote(earlier) + " rev-parse --short=12 HEAD 2>/dev/null");
    if (commit.empty()) throw Error(earlier + " is not a git checkout");
    out << " The earlier column is the same point run in the same way by the program, recipes and deck templates "
        << "of commit " << commit << ", built in a checkout of its own.";
  }
  out << "\n\n| cell | ramps |" << (earlier.empty() ? "" : " earlier (s) |") << " seconds |\n|---|---:|"
      << (earlier.empty() ? "" : "---:|") << "---:|\n";
  for (const auto &name : names) {
    out << "| " << name << " | " << load_recipe(name).steps.size() << " |";
    if (!earlier.empty()) out << " " << fixed(earlier_point_seconds(earlier, name), 1) << " |";
    out << " " << fixed(point_seconds(kit, name), 1) << " |\n";
  }
  out << "\n";

  auto comparisons = kit_comparisons(kit, names);
  out << "## Against the kit's Liberty\n\n";
  out << "Each rise and fall figure is compared with the kit's `rise_capacitance` and `fall_capacitance` of the "
      << "same cell at the same corner.\n\n";
  out << "| cell | pin | edge | corner | Thrycap | kit | error % |\n";
  out << "|---|---|---|---|---:|---:|---:|\n";
  for (const auto &comparison : comparisons)
    out << "| " << comparison.cell << " | " << comparison.pin << " | " << to_string(comparison.edge) << " | "
        << comparison.corner << " | " << fixed(comparison.ours, 4) << " | " << fixed(comparison.kit, 4) << " | "
        << fixed(comparison.error_pct(), 1) << " |\n";

  // histogram in 5 % bins
  std::map<int, int> bins;
  int last = 0;
  for (const auto &comparison : comparisons) {
    int bin = static_cast<int>(comparison.error_pct() / 5);
    ++bins[bin];
    last = std::max(last, bin);
  }
  out << "\n| error % | count | |\n|---|---:|---|\n";
  for (int bin = 0; bin <= last; ++bin)
    out << "| " << bin * 5 << " to " << bin * 5 + 5 << " | " << bins[bin] << " | " << std::string(bins[bin], '#')
        << " |\n";
  out << "\nThe median error is " << fixed(kit_median_error_pct(comparisons), 2) << " % over " << comparisons.size()
      << " figures; the specification allows 25 %.\n";
  return out.str();
}

}  // namespace thrycap
