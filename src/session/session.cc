#include "session/session.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <regex>
#include <sstream>
#include <tuple>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include "session/cache.h"
#include "session/raw.h"
#include "session/records.h"
#include "util.h"

namespace thrycap {

namespace {

constexpr double level_tolerance = 1e-3;  // V
constexpr double switching_share = 0.9;
constexpr double held_share = 0.1;

// ngspice holds the folder's lock while it lives and dies with thrycap
std::string run_ngspice(const std::string &dir, const std::string &deck, const FolderLock &lock) {
  int status = 0;
  return run_tool(dir, "ngspice", "-b " + shell_quote(deck), deck.substr(0, deck.rfind('.')) + ".out", status,
                  lock.descriptor());
}

bool point_ok(const std::vector<Record> &records) {
  return std::all_of(records.begin(), records.end(), [](const Record &record) { return record.ok; });
}

std::string first_lines(const std::vector<std::string> &lines, size_t count) {
  std::string text;
  for (size_t i = 0; i < lines.size() && i < count; ++i) text += (i ? " | " : "") + lines[i];
  return text;
}

}  // namespace

std::map<int, PointOutput> parse_output(const std::string &text) {
  static const std::regex begin(R"(^thrycap point (\d+)\s*(.*?)\s*$)");
  static const std::regex end(R"(^thrycap end (\d+)\s*$)");
  static const std::regex value(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+))");
  static const std::regex usage(R"(^Transient (iterations|timepoints) = (\d+)\s*$)");

  std::map<int, PointOutput> points;
  std::istringstream in(text);
  std::string line;
  int current = -1;
  std::smatch match;
  while (std::getline(in, line)) {
    if (std::regex_match(line, match, begin)) {
      current = std::stoi(match[1]);
      points[current].label = match[2];
      continue;
    }
    if (std::regex_match(line, match, end)) {
      if (std::stoi(match[1]) == current) points[current].ended = true;
      current = -1;
      continue;
    }
    if (current < 0) continue;
    if (std::regex_match(line, match, usage)) {
      (match[1] == "iterations" ? points[current].iterations : points[current].timepoints) = std::stol(match[2]);
      continue;
    }
    if (std::regex_search(line, match, value)) {
      char *stop = nullptr;
      std::string number = match[2];
      double parsed = std::strtod(number.c_str(), &stop);
      if (stop != number.c_str() && *stop == '\0') {
        points[current].values[match[1]] = parsed;
        continue;
      }
    }
    if (is_complaint(line)) points[current].messages.push_back(trim(line));
  }
  return points;
}

Level classify(double volts, const std::string &rail, double vdd, bool &between) {
  between = false;
  double share = volts / vdd;
  if (rail == "vss") {
    if (share < rail_share) return Level::low;
    if (share > off_rail_share) return Level::high;
  } else {
    if (share > 1 - rail_share) return Level::high;
    if (share < 1 - off_rail_share) return Level::low;
  }
  between = true;
  return Level::low;
}

namespace {

Record evaluate_measure(const SessionPlan &plan, const Measure &measure, const Point &point,
                        const PointOutput &output, const std::string &ngspice_words) {
  Record record;
  record.cell = plan.recipe.name;
  record.pin = measure.pin;
  record.edge = measure.edge;
  record.kase = measure.kase;
  record.history = measure.history;
  record.state = measure.state;
  record.point = point;
  record.transients = 1;
  record.thresholds = plan.thresholds;
  record.idle_ps = measure.idle_ps;

  MeasureNames names = names_of(measure);
  auto value = [&](const std::string &name, double &into) {
    auto found = output.values.find(name);
    if (found == output.values.end() || !std::isfinite(found->second)) return false;
    into = found->second;
    return true;
  };

  std::vector<std::string> problems;
  if (!output.ended) problems.push_back("the transient did not finish");

  // levels before the ramp
  for (const auto &[net, name] : names.levels) {
    double level = 0;
    double intended = measure.levels.at(net) * point.vdd;
    if (!value(name, level))
      problems.push_back("v(" + net + ") was not measured");
    else if (std::fabs(level - intended) > level_tolerance)
      problems.push_back("v(" + net + ") = " + format_number(level) + " V where " + format_number(intended) +
                         " V was meant");
  }

  // facing node move
  double before = 0, after = 0;
  if (value(names.before, before) && value(names.after, after)) {
    record.facing_move = std::fabs(after - before) / point.vdd;
    bool switching = measure.kase == Case::switching;
    bool judged = measure.kase != Case::swept;
    if (judged && (switching ? !(record.facing_move > switching_share) : !(record.facing_move < held_share)))
      problems.push_back("facing node " + measure.facing + " moved " + format_number(100 * record.facing_move, 3) +
                         " % of the supply, not " + (switching ? "over 90 %" : "under 10 %"));
    else if (switching && measure.moves && (after > before ? Edge::rise : Edge::fall) != *measure.moves)
      problems.push_back("facing node " + measure.facing + " went " + (after > before ? "up" : "down") + ", not " +
                         (*measure.moves == Edge::rise ? "up" : "down"));
  } else {
    problems.push_back("facing node " + measure.facing + " was not measured");
  }

  // floating nodes are only recorded here, because the level that a history leaves depends on the point (the
  // recipe test checks their class at TT)
  for (const auto &[node, name] : names.floating) {
    double volts = 0;
    if (!value(name, volts)) {
      problems.push_back("floating node " + node + " was not measured");
      continue;
    }
    record.floating[node] = volts;
  }

  // charge over swing
  double charge = 0;
  if (!value(names.charge, charge)) {
    problems.push_back("charge was not measured");
  } else {
    record.value_ff = -charge / (measure.swing_share * point.vdd) * 1e15;
    if (!(record.value_ff > 0)) problems.push_back("capacitance " + format_number(record.value_ff) + " fF is not positive");
  }

  record.ok = problems.empty();
  if (!record.ok) {
    record.value_ff = 0;
    record.message = first_lines(problems, problems.size());
    if (!ngspice_words.empty()) record.message += "; ngspice: " + ngspice_words;
  }
  return record;
}

}  // namespace

std::vector<Record> evaluate_point(const SessionPlan &plan, const Timeline &timeline, const Point &point,
                                   const PointOutput &output, const std::vector<std::string> &global_messages) {
  std::vector<Record> records;
  std::string ngspice_words = first_lines(output.messages.empty() ? global_messages : output.messages, 3);
  for (const auto &measure : timeline.measures)
    records.push_back(evaluate_measure(plan, measure, point, output, ngspice_words));
  return records;
}

std::map<int, std::vector<std::string>> complaints_before(const std::string &text) {
  static const std::regex begin(R"(^thrycap point (\d+))");
  std::map<int, std::vector<std::string>> complaints;
  std::istringstream in(text);
  std::string line;
  std::smatch match;
  int last = 0;  // last block that began
  bool inside = false, follows = false;
  size_t continued = 0;
  while (std::getline(in, line)) {
    if (std::regex_search(line, match, begin)) {
      inside = true;
      last = std::stoi(match[1]);
    } else if (starts_with(line, "thrycap end ")) {
      inside = false;
    } else if (!inside && is_complaint(line)) {
      complaints[last + 1].push_back(trim(line));
      follows = true;
      continued = 0;
      continue;
    } else if (!inside && follows && !trim(line).empty() && std::isspace(static_cast<unsigned char>(line[0])) &&
               continued < 3) {
      // ngspice names the file, line or reason on indented lines after a complaint
      complaints[last + 1].back() += " " + trim(line);
      ++continued;
      continue;
    }
    follows = false;
  }
  return complaints;
}

std::map<std::string, double> raw_values(const Timeline &timeline, const Point &point, int index,
                                         const RawPlot &plot, std::vector<std::string> &problems) {
  for (double number : plot.vector(point_vector))
    if (number != index)
      throw Error(plot.source + " holds block " + format_number(number) + ", not block " + std::to_string(index));

  std::map<std::string, double> values;
  for (const auto &measure : timeline.measures) {
    MeasureNames names = names_of(measure);
    try {
      // charge between the pin's own threshold crossings
      double start = measure.start_ps * 1e-12, stop = measure.after_ps * 1e-12;
      std::string pin = pin_vector(measure.pin);
      double from = crossing_time(plot, pin, measure.from_share * point.vdd, measure.edge, start, stop);
      double to = crossing_time(plot, pin, measure.to_share * point.vdd, measure.edge, start, stop);
      values[names.charge] = integral(plot, current_vector(measure.pin), from, to);

      // levels and nodes
      double before = measure.before_ps * 1e-12;
      for (const auto &[net, name] : names.levels) values[name] = value_at(plot, pin_vector(net), before);
      values[names.before] = value_at(plot, node_vector(measure.facing), before);
      values[names.after] = value_at(plot, node_vector(measure.facing), measure.after_ps * 1e-12);
      for (const auto &[node, name] : names.floating) values[name] = value_at(plot, node_vector(node), before);
    } catch (const Error &error) {
      problems.push_back(error.what());
    }
  }
  return values;
}

PassOutput read_pass(const SessionPlan &plan, const Timeline &timeline, const std::map<int, size_t> &written,
                     const std::string &text, const std::string &source, const std::string &raw_dir) {
  PassOutput pass;
  auto before = complaints_before(text);
  for (const auto &[number, lines] : before) pass.outside.insert(pass.outside.end(), lines.begin(), lines.end());

  auto outputs = parse_output(text);
  std::map<int, Point> points;
  for (const auto &[number, k] : written) points[number] = plan.points.at(k);
  validate_point_labels(outputs, points, source);

  // figures from each block's raw file, which goes once read
  if (!raw_dir.empty())
    for (const auto &[number, k] : written) {
      auto output = outputs.find(number);
      if (output == outputs.end()) continue;
      std::string path = raw_dir + "/" + raw_file_name(number);
      std::vector<std::string> problems;
      try {
        auto values = raw_values(timeline, plan.points[k], number, read_raw(path), problems);
        output->second.values.insert(values.begin(), values.end());
      } catch (const Error &error) {
        problems.push_back(error.what());
      }
      for (const auto &problem : problems) output->second.messages.push_back("raw file: " + problem);
      std::error_code ignored;
      std::filesystem::remove(path, ignored);
    }

  size_t unloaded = 0;
  for (const auto &[number, k] : written) {
    const Point &point = plan.points[k];
    const PointOutput &output = outputs[number];
    auto &records = pass.records[k] = evaluate_point(plan, timeline, point, output, pass.outside);
    pass.iterations += std::max(0L, output.iterations);
    pass.timepoints += std::max(0L, output.timepoints);

    // a complaint before the block means that its circuit, supply or temperature did not load, and ngspice then
    // runs the point on the last circuit that did
    auto complained = before.find(number);
    if (complained == before.end()) continue;
    std::string words = first_lines(complained->second, 3);
    for (auto &record : records) {
      record.ok = false;
      record.value_ff = 0;
      record.message = "its circuit did not load; ngspice, before the point began: " + words;
    }
    if (unloaded++ == 0)
      pass.not_loaded = source + ": the circuit of point '" + point_label(point) +
                        "' did not load; ngspice, before the point began: " + words;
  }
  if (unloaded > 1) pass.not_loaded += " (and " + std::to_string(unloaded - 1) + " more point(s) the same)";
  return pass;
}

CircuitNotLoaded::CircuitNotLoaded(const std::string &message, std::vector<Record> records)
    : Error(message), records(std::move(records)) {}

FolderLock::FolderLock(const std::string &dir) {
  std::string path = dir + "/session.lock";
  descriptor_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (descriptor_ < 0) throw Error("cannot open " + path + ": " + std::strerror(errno));
  if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
    ::close(descriptor_);
    throw Error("run folder " + dir + " is in use by another session");
  }
}

FolderLock::~FolderLock() { ::close(descriptor_); }

void validate_point_labels(const std::map<int, PointOutput> &outputs, const std::map<int, Point> &written,
                        const std::string &source) {
  for (const auto &[number, output] : outputs) {
    auto point = written.find(number);
    if (point == written.end())
      throw Error(source + ": block " + std::to_string(number) + " of the output is not a point of this session");
    if (output.label != point_label(point->second))
      throw Error(source + ": block " + std::to_string(number) + " of the output names point '" + output.label +
                  "', the session wrote it for '" + point_label(point->second) + "'");
  }
}

std::vector<std::string> circuit_includes(const SessionPlan &plan, const Point &point, bool alone) {
  if (!plan.header.empty()) return {".include " + plan.header, ".include " + plan.netlist};
  auto model = plan.models.find(point.process);
  if (model == plan.models.end()) throw Error("no model file for process " + point.process);
  std::vector<std::string> lines = {".param vdd=" + format_number(point.vdd, 10), ".include " + model->second,
                                    ".include " + plan.netlist};
  if (alone) lines.push_back(".temp " + format_number(point.temp, 10));
  return lines;
}

namespace {

// one deck of points
PassOutput run_pass(const SessionPlan &plan, const OptionSet &options, const std::vector<size_t> &which,
                    const FolderLock &lock, SessionTally &tally) {
  Timeline timeline =
      make_timeline(plan.recipe, plan.thresholds, plan.transition_ps, options.ramp_segments, plan.idle_ps);
  std::ostringstream body;
  std::map<int, size_t> index_of;
  int index = 0;

  auto add_circuit = [&](const std::string &file, const Point &point, const std::string &label) {
    CircuitDeck circuit{label, circuit_includes(plan, point, plan.alone), plan.ports};
    write_text(plan.run_dir + "/" + file, circuit_deck(plan.template_dir, plan.recipe, timeline, options, circuit));
    body << "source " << file << "\n";
  };

  if (plan.alone) {
    for (size_t k : which) {
      const Point &point = plan.points[k];
      add_circuit("circuit_" + options.name + "_" + std::to_string(k) + ".sp", point,
                  point.name.empty() ? point.process : point.name);
      body << point_block(plan.template_dir, timeline, options, point, ++index, true) << "\n";
      index_of[index] = k;
    }
  } else {
    std::vector<std::string> processes;
    for (size_t k : which)
      if (std::find(processes.begin(), processes.end(), plan.points[k].process) == processes.end())
        processes.push_back(plan.points[k].process);
    for (const auto &process : processes) {
      bool loaded = false;
      for (size_t k : which) {
        const Point &point = plan.points[k];
        if (point.process != process) continue;
        if (!loaded) add_circuit("circuit_" + options.name + "_" + process + ".sp", point, process);
        loaded = true;
        body << point_block(plan.template_dir, timeline, options, point, ++index, false) << "\n";
        index_of[index] = k;
      }
    }
  }

  // session deck
  std::string deck = "session_" + options.name + ".sp";
  write_text(plan.run_dir + "/" + deck, session_deck(plan.template_dir, plan.recipe.name, plan.osdi, body.str()));
  for (const auto &[number, k] : index_of) std::filesystem::remove(plan.run_dir + "/" + raw_file_name(number));
  std::string text = run_ngspice(plan.run_dir, deck, lock);

  PassOutput pass = read_pass(plan, timeline, index_of, text, plan.run_dir + "/" + deck, plan.run_dir);
  tally.iterations += pass.iterations;
  tally.timepoints += pass.timepoints;
  return pass;
}

}  // namespace

std::vector<Record> run_session(const SessionPlan &plan, SessionTally *tally) {
  if (plan.points.empty()) throw Error(plan.recipe.name + ": a session needs at least one point");
  std::filesystem::create_directories(plan.run_dir);
  FolderLock lock(plan.run_dir);

  // cached points
  std::vector<std::vector<Record>> results(plan.points.size());
  std::vector<std::string> entries;
  if (!plan.cache_dir.empty()) entries = cache_files(plan, ngspice_version(plan.run_dir));
  std::vector<size_t> missed;
  for (size_t k = 0; k < plan.points.size(); ++k) {
    if (entries.empty()) {
      missed.push_back(k);
      continue;
    }
    std::error_code error;
    bool stored = std::filesystem::exists(entries[k], error);
    if (error) throw Error("cannot read cache entry " + entries[k] + ": " + error.message());
    if (stored)
      results[k] = read_cache_entry(entries[k], plan, plan.points[k]);
    else
      missed.push_back(k);
  }
  SessionTally counted{plan.points.size(), plan.points.size() - missed.size()};

  // first pass
  if (!missed.empty()) {
    auto ran = run_pass(plan, plan.first, missed, lock, counted);
    for (size_t k : missed) results[k] = ran.records.at(k);
  }

  // retry of failed points
  std::vector<size_t> failed;
  for (size_t k : missed)
    if (!point_ok(results[k])) failed.push_back(k);

  std::string not_loaded;
  if (!failed.empty()) {
    auto retried = run_pass(plan, plan.retry, failed, lock, counted);
    not_loaded = retried.not_loaded;
    for (size_t k : failed) {
      std::string first_message;
      for (const auto &record : results[k])
        if (!record.ok && first_message.empty()) first_message = record.message;
      results[k] = retried.records.at(k);
      for (auto &record : results[k]) {
        record.transients = 2;
        if (!record.ok) record.message = "failed twice; first run: " + first_message + "; retry: " + record.message;
      }
      // a point that fails twice gives no value to any of its cases
      if (!point_ok(results[k]))
        for (auto &record : results[k])
          if (record.ok) {
            record.ok = false;
            record.value_ff = 0;
            record.message = "another case of this transient failed twice";
          }
    }
  }

  if (tally) *tally = counted;

  // a failed point is not stored, so that it runs again
  if (!entries.empty())
    for (size_t k : missed)
      if (point_ok(results[k])) write_cache_entry(entries[k], results[k]);

  std::vector<Record> records;
  for (auto &point : results) records.insert(records.end(), point.begin(), point.end());

  // circuit that did not load
  if (!not_loaded.empty()) {
    size_t failed_twice = std::count_if(failed.begin(), failed.end(), [&](size_t k) { return !point_ok(results[k]); });
    throw CircuitNotLoaded(plan.recipe.name + ": " + not_loaded + "; " + std::to_string(failed_twice) + " of " +
                               std::to_string(plan.points.size()) + " points failed",
                           std::move(records));
  }
  return records;
}

}  // namespace thrycap
