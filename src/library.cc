#include "library.h"

#include <algorithm>
#include <filesystem>
#include <map>

#include "lef.h"
#include "liberty/writer.h"
#include "project.h"
#include "session/cache.h"
#include "session/records.h"
#include "surrogate/study.h"
#include "util.h"

namespace thrycap {


std::vector<DeckResult> built_decks(const SessionPlan &cell, const std::string &ngspice) {
  auto known = sweep_decks(cell.recipe);
  std::vector<SessionPlan> plans;
  for (const auto &deck : known) plans.push_back(deck_plan(cell, deck));
  auto digests = point_digests(plans, ngspice);
  std::vector<DeckResult> decks;
  for (size_t k = 0; k < known.size(); ++k) decks.push_back({known[k].id, digests[k], {}});
  return decks;
}

std::vector<Record> deck_records(const SessionPlan &cell, const SweepDeck &deck) {
  const std::string &name = cell.recipe.name;
  std::string path = sweep_deck_path(name, deck.id);
  auto records = read_records(path);
  auto failed = failures(records);
  if (!failed.empty()) throw Error(path + ": " + std::to_string(failed.size()) + " failed edge(s), first: " + failed.front());

  SessionPlan plan = deck_plan(cell, deck);
  auto measures = make_timeline(plan.recipe, plan.thresholds, plan.transition_ps, plan.first.ramp_segments,
                                plan.idle_ps).measures;
  if (records.size() != measures.size())
    throw Error(path + ": " + std::to_string(records.size()) + " records where the deck measures " +
                std::to_string(measures.size()) + " edges");

  // one record for each measure
  for (size_t k = 0; k < records.size(); ++k) {
    const Record &record = records[k];
    const Measure &measure = measures[k];
    if (record.cell != name || record.pin != measure.pin || record.edge != measure.edge ||
        record.kase != measure.kase || record.history != measure.history || record.idle_ps != measure.idle_ps ||
        record.point.name != deck.point.name)
      throw Error(path + ": record " + std::to_string(k + 1) + " is " + describe(record) + ", not an edge of deck " +
                  deck.id);
    if (record.thresholds != plan.thresholds)
      throw Error(path + ": " + describe(record) + " was measured at other thresholds than the kit's header gives");
  }
  return records;
}

std::vector<SweepVerdict> sweep_verdicts(const Kit &kit, const std::string &name, const SweepReport &report,
                                         bool predicted, bool every_point) {
  if (report.cell != name) throw Error("the sweep report is of " + report.cell + ", not of " + name);

  Recipe recipe = load_recipe(name);
  Thresholds thresholds = kit_thresholds(kit);

  // kit corners the session ran
  auto session = read_records(records_path(name));
  auto ran = [&](const Point &point) {
    return std::any_of(session.begin(), session.end(),
                       [&](const Record &record) { return record.point.name == point.name; });
  };

  // written range at each point
  std::string training_path = study_records_path(name, "lhs");
  std::vector<Record> training;
  std::map<std::string, WrittenRanges> ranges_at;
  auto range_at = [&](const Point &point) -> const WrittenRanges & {
    auto found = ranges_at.find(point.name);
    if (found != ranges_at.end()) return found->second;
    if (is_kit_corner(point.name))
      return ranges_at[point.name] =
                 written_ranges(cell_records(recipe, session, point.name, thresholds, records_path(name)));
    if (training.empty()) training = read_records(training_path);
    return ranges_at[point.name] = written_ranges(cell_records(
               recipe, predicted_records(training, point, training_path), point.name, thresholds, training_path));
  };

  // a verdict for each edge
  std::vector<SweepVerdict> verdicts;
  for (const auto &deck : report.decks) {
    Point point = parse_deck_id(deck.id).point;
    bool judged = is_kit_corner(point.name) ? ran(point) : predicted;
    if (!judged && !every_point) continue;
    if (is_kit_corner(point.name) && !ran(point))
      throw Error(name + " has no session records at " + point.name + " to judge deck " + deck.id + " against");
    bool measured = is_kit_corner(point.name);
    const WrittenRanges &ranges = range_at(point);
    for (const auto &edge : deck.edges) {
      auto found = ranges.find({edge.pin, edge.edge});
      if (found == ranges.end())
        throw Error(deck.id + ": " + name + " has no written range of " + edge.pin + " " + to_string(edge.edge));
      SweepVerdict verdict;
      verdict.deck = deck.id;
      verdict.pin = edge.pin;
      verdict.edge = edge.edge;
      verdict.source = measured ? "measured" : predicted ? "model" : "model, not written";
      verdict.judged = judged;
      verdict.low = found->second.first;
      verdict.high = found->second.second;
      verdict.least = edge.least;
      verdict.greatest = edge.greatest;
      verdicts.push_back(verdict);
    }
  }
  return verdicts;
}

std::string liberty_run_dir(const std::string &name, const std::string &corner) {
  return "build/sweep/" + name + "/liberty_" + corner;
}

std::vector<std::string> sweep_problems(const Kit &kit, const std::string &name, const std::string &corner,
                                        bool predicted) {
  std::string path = sweep_report_path(name);
  SweepReport report = read_sweep_report(read_text(path), path);
  std::vector<std::string> problems;

  // digests
  std::string run_dir = liberty_run_dir(name, corner);
  std::filesystem::create_directories(run_dir);
  auto built = built_decks(cell_plan(kit, name, netlist_path(name), {}, run_dir), ngspice_version(run_dir));
  auto differences = digest_differences(report, built);
  if (!differences.empty())
    problems.push_back(std::to_string(differences.size()) + " deck(s) of " + path +
                       " differ from the decks as built, first: " + differences.front());

  // extremes
  auto verdicts = sweep_verdicts(kit, name, report, predicted, false);
  std::vector<SweepMiss> misses;
  for (const auto &deck : report.decks) {
    WrittenRanges ranges;
    for (const auto &verdict : verdicts)
      if (verdict.deck == deck.id) ranges[{verdict.pin, verdict.edge}] = {verdict.low, verdict.high};
    if (ranges.empty()) continue;
    auto found = sweep_misses(name, deck.id, deck.edges, ranges);
    misses.insert(misses.end(), found.begin(), found.end());
  }
  std::sort(misses.begin(), misses.end(), [](const SweepMiss &a, const SweepMiss &b) { return a.ratio > b.ratio; });
  if (!misses.empty())
    problems.push_back(path + " holds " + std::to_string(misses.size()) +
                       " value(s) outside the written range, worst " + misses.front().describe());
  return problems;
}

std::string cell_library(const Kit &kit, const std::string &name, const Point &corner, bool predicted,
                         std::ostream &err) {
  Recipe recipe = load_recipe(name);
  Thresholds thresholds = kit_thresholds(kit);
  auto all = read_records(records_path(name));

  // measured or predicted
  bool measured = is_kit_corner(corner.name);
  std::string training = study_records_path(name, "lhs");
  auto records = measured ? cell_records(recipe, all, corner.name, thresholds, records_path(name))
                          : cell_records(recipe, predicted_records(read_records(training), corner, training),
                                         corner.name, thresholds, training);

  auto left_out = [&](const std::string &why) {
    return "/* " + name + " is left out at " + corner.name + ": " + why + " */\n";
  };
  // failed points
  auto failed = failures(records);
  if (!failed.empty()) {
    for (const auto &line : failed) err << "thrycap: failed point: " << line << "\n";
    return left_out(std::to_string(failed.size()) + " failed case(s), first: " + failed.front());
  }

  // committed sweep report
  auto problems = sweep_problems(kit, name, corner.name, predicted);
  if (!problems.empty()) {
    for (const auto &problem : problems) err << "thrycap liberty: " << name << ": " << problem << "\n";
    std::string why;
    for (const auto &problem : problems) why += (why.empty() ? "" : "; ") + problem;
    return left_out(why);
  }

  // Liberty text
  LibraryCell cell{&recipe, lef_area(kit.lef, recipe.cell), pin_figures(records, recipe.inputs)};
  return write_library("thrycap_" + corner.name, corner, thresholds, {cell},
                       measured ? "" : "predicted by the quadratic model of the Latin hypercube plan");
}

}  // namespace thrycap
