#include "report/capacitance.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>

#include "bench/accuracy.h"
#include "deck/recipe.h"
#include "deck/walk.h"
#include "project.h"
#include "report/point_cost.h"
#include "run_name.h"
#include "session/sweep.h"
#include "session/sweep_report.h"
#include "session/records.h"
#include "util.h"

namespace thrycap {

namespace {

double value_of(const Record &record) {
  if (!record.ok) throw Error(describe(record) + " failed: " + record.message);
  return record.value_ff;
}

// NaN when the edge lacks the case
double largest(const std::vector<Record> &records, const std::string &pin, Edge edge, Case kase) {
  double most = std::nan("");
  for (const auto &record : records)
    if (record.pin == pin && record.edge == edge && record.kase == kase)
      most = std::isnan(most) ? value_of(record) : std::max(most, value_of(record));
  return most;
}

void cell_section(std::ostringstream &out, const Kit &kit, const std::string &name) {
  // records at each kit corner
  Recipe recipe = load_recipe(name);
  auto records = read_records(records_path(name));
  Thresholds thresholds = kit_thresholds(kit);
  std::map<std::string, std::vector<Record>> at;
  for (const auto &corner : kit_corners())
    at[corner.name] = cell_records(recipe, records, corner.name, thresholds, records_path(name));

  // largest case at each corner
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

}  // namespace

// the sweep's cost from the decks' own times; the walk at a corner is the sum of its pieces, and the CI sample is
// laid out on two workers as make -j 2 would run it
void sweep_cost_section(std::ostringstream &out, const std::vector<std::string> &cells, const std::string &commit,
                        const std::string &earlier) {
  out << "## Cost of the sweep\n\n";
  out << "Wall time of each deck of `make sweep`, one ngspice thread a deck, as the deck's own run recorded it. The "
      << "walk at a corner is the sum of its pieces, which make runs side by side.";
  if (!earlier.empty())
    out << " The earlier column is the whole walk at the same corner run as one deck by the program, recipe and "
        << "deck templates of commit " << commit << ", the median of " << timed_walk_runs << " runs.";
  out << "\n\n| cell | corner | pieces | windows |" << (earlier.empty() ? "" : " earlier (s) |") << " walk (s) |\n"
      << "|---|---|---:|---:|" << (earlier.empty() ? "" : "---:|") << "---:|\n";

  std::vector<double> sample;
  double sample_walks = 0, sample_idles = 0;
  std::string costliest;
  double costliest_seconds = 0;
  for (const auto &name : cells) {
    Recipe recipe = load_recipe(name);
    auto decks = sweep_decks(recipe);
    std::string path = sweep_report_path(name);
    SweepReport report = read_sweep_report(read_text(path), path);
    auto digest = [&](const std::string &id) {
      for (const auto &deck : report.decks)
        if (deck.id == id) return deck.digest;
      throw Error(path + " has no deck " + id);
    };
    size_t windows = history_walk(recipe.inputs, sweep_depth).windows.size();
    double cell_sample = 0;
    for (const auto &corner : kit_corners()) {
      double walk = 0;
      for (const auto &deck : decks)
        if (deck.idle_ps == 0 && deck.point.name == corner.name) walk += deck_seconds(name, deck.id, digest(deck.id));
      out << "| " << name << " | " << corner.name << " | " << walk_pieces(recipe) << " | " << windows << " |";
      if (!earlier.empty()) {
        // the earlier program ran each whole walk as the deck walk_CORNER, for the cells whose sweep it reported
        if (!std::filesystem::exists(earlier + "/" + sweep_report_path(name)))
          out << " not swept |";
        else
          out << " " << fixed(earlier_walk_seconds(earlier, name, corner.name), 1) << " |";
      }
      out << " " << fixed(walk, 1) << " |\n";
    }
    for (const auto &deck : decks) {
      bool sampled = deck.idle_ps == 0 ? deck.piece % sample_piece_stride == 0 : deck.point.name == "tt_0p70v_25c";
      if (!sampled) continue;
      double seconds = deck_seconds(name, deck.id, digest(deck.id));
      sample.push_back(seconds);
      (deck.idle_ps == 0 ? sample_walks : sample_idles) += seconds;
      cell_sample += seconds;
    }
    if (cell_sample > costliest_seconds) {
      costliest_seconds = cell_sample;
      costliest = name;
    }
  }

  double total = sample_walks + sample_idles;
  double two = workers_seconds(sample, 2);
  out << "\nThe CI sample of these " << cells.size() << " cells (the first piece of each walk and every "
      << sample_piece_stride << "th after it, and every idle deck at tt_0p70v_25c) is " << sample.size()
      << " decks of " << fixed(total / 60, 1) << " CPU minutes, " << fixed(sample_walks / 60, 1)
      << " of them in pieces of the walks and " << fixed(sample_idles / 60, 1) << " in idles. On two workers, each "
      << "taking the longest deck left, they take " << fixed(two / 60, 1) << " minutes. The budget is "
      << format_number(sample_budget_minutes) << " minutes for six cells";
  if (two / 60 > sample_budget_minutes)
    out << ", so the sample is over it; " << costliest << " takes the largest share, "
        << fixed(costliest_seconds / 60, 1) << " CPU minutes";
  out << ".\n\n";
}

// the recipes' periods, the most common first and each other with its cells
std::string spacing_text(const std::vector<std::string> &names) {
  std::map<double, std::vector<std::string>> cells;
  for (const auto &name : names) cells[load_recipe(name).period_ps].push_back(name);
  if (cells.empty()) return "";
  auto common = std::max_element(cells.begin(), cells.end(),
                                 [](const auto &a, const auto &b) { return a.second.size() < b.second.size(); });
  std::string text = format_number(common->first) + " ps apart", others;
  for (const auto &[period, group] : cells) {
    if (period == common->first) continue;
    others += (others.empty() ? "" : "; ") + format_number(period) + " ps for";
    for (size_t k = 0; k < group.size(); ++k) others += (k ? ", " : " ") + group[k];
  }
  if (!others.empty()) text += " (" + others + ", `period_ps` of the recipe)";
  return text;
}

std::string capacitance_report(const Kit &kit, const std::vector<std::string> &names,
                               const std::vector<std::string> &swept, const std::string &earlier) {
  std::ostringstream out;
  out << "# Input capacitance at the kit's corners\n\n";
  out << "Generated by " << run_name("report") << ", from the session records of `make liberty`. "
      << "Values are in fF, measured by charge over swing between the slew thresholds of the kit's header "
      << "with a " << format_number(input_transition_ps) << " ps input transition, each after its history of "
      << "events " << spacing_text(names) << ". The Miller part is the largest switching case less the largest held case, and the "
      << "Liberty range runs from the smallest to the largest value of every case and history. The settled state "
      << "after an idle is checked against that range in the sweep reports (`reports/sweep/`).\n\n";

  for (const auto &name : names) cell_section(out, kit, name);

  // cost of a point
  out << "## Cost of a point\n\n";
  out << "Wall time of one point at tt_0p70v_25c with every case and history, on one core, the median of "
      << timed_runs << " runs. The budget is " << format_number(point_budget_s) << " s for " << budget_cell << ".";
  std::string commit;
  if (!earlier.empty()) {
    commit = commit_of(earlier);
    if (commit.empty()) throw Error(earlier + " is not a git checkout");
    out << " The earlier column is the same point run in the same way by the program, recipes and deck templates "
        << "of commit " << commit << ", built in a checkout of its own.";
  }
  out << "\n\n| cell | ramps |" << (earlier.empty() ? "" : " earlier (s) |") << " seconds |\n|---|---:|"
      << (earlier.empty() ? "" : "---:|") << "---:|\n";
  for (const auto &name : names) {
    out << "| " << name << " | " << load_recipe(name).steps.size() << " |";
    // a cell that the earlier checkout has no recipe for has no earlier cost
    if (!earlier.empty())
      out << " " << (std::filesystem::exists(earlier + "/" + recipe_path(name)) ? fixed(earlier_point_seconds(earlier, name), 1)
                                                                             : std::string("no recipe"))
          << " |";
    out << " " << fixed(point_seconds(kit, name), 1) << " |\n";
  }
  out << "\n";

  if (!swept.empty()) sweep_cost_section(out, swept, commit, earlier);

  // against the kit's Liberty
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
