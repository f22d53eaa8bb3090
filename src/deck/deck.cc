#include "deck/deck.h"

#include <algorithm>
#include <cmath>
#include <regex>
#include <sstream>

#include "util.h"

namespace thrycap {

namespace {

std::string ps(double value) { return format_number(value, 10) + "p"; }

std::string level_expression(double share) {
  if (share == 0) return "0";
  if (share == 1) return "{vdd}";
  return "{" + format_number(share, 10) + "*vdd}";
}

std::string source_name(const std::string &pin) { return "v" + lower(pin); }

std::string template_text(const std::string &dir, const std::string &file) {
  return read_text(dir + "/" + file);
}

}  // namespace

std::string OptionSet::options() const {
  return std::string(klu ? "klu " : "") + "method=" + method + " reltol=" + format_number(reltol) +
         " chgtol=" + format_number(chgtol);
}

// halving the ramp step, the largest step or reltol moves no value by 0.25 %, as the convergence test checks
OptionSet first_options() { return {"first", "trap", 1e-4, 1e-18, 10, 3e4}; }

OptionSet retry_options() { return {"retry", "gear", 1e-4, 1e-18, 40, 1e3}; }

std::string fill(std::string text, const std::map<std::string, std::string> &values) {
  for (const auto &[key, value] : values) {
    std::string mark = "@" + key + "@";
    for (auto at = text.find(mark); at != std::string::npos; at = text.find(mark, at + value.size()))
      text.replace(at, mark.size(), value);
  }
  static const std::regex unfilled("@[A-Z_]+@");
  std::smatch match;
  if (std::regex_search(text, match, unfilled)) throw Error("deck template leaves " + match.str() + " unfilled");
  return text;
}

namespace {

struct Ramp {
  double ramp = 0;
  double low_pct = 0, high_pct = 0;
};

Ramp ramp_of(const Thresholds &thresholds, Edge edge, double transition_ps) {
  Ramp ramp;
  ramp.low_pct = edge == Edge::rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
  ramp.high_pct = edge == Edge::rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
  if (!(ramp.low_pct >= 0 && ramp.low_pct < ramp.high_pct && ramp.high_pct <= 100))
    throw Error("slew thresholds " + format_number(ramp.low_pct) + " and " + format_number(ramp.high_pct) +
                " % of the " + to_string(edge) + " edge are not a lower and an upper threshold");
  ramp.ramp = transition_ps / ((ramp.high_pct - ramp.low_pct) / 100);
  return ramp;
}

}  // namespace

Timeline make_timeline(const Recipe &recipe, const Thresholds &thresholds, double transition_ps,
                       int ramp_segments, double idle_ps) {
  if (ramp_segments < 1) throw Error("a ramp needs at least one segment");
  if (!(idle_ps >= 0) || !std::isfinite(idle_ps)) throw Error("idle of " + format_number(idle_ps) + " ps is not a time");
  if (idle_ps > 0 && recipe.settle.empty()) throw Error(recipe.name + ": an idle needs a settle section");
  if (!(transition_ps > 0) || !std::isfinite(transition_ps))
    throw Error("input transition " + format_number(transition_ps) + " ps is not a positive time");
  Timeline timeline;

  // every input starts low
  std::map<std::string, double> level;
  for (const auto &pin : recipe.inputs) {
    level[pin] = 0;
    timeline.waves[pin].push_back({0, 0});
  }

  int measured = 0;
  double cursor = timeline.first_step_ps;
  auto play = [&](const std::vector<Step> &steps, bool measured_section, State state) {
    for (size_t k = 0; k < steps.size(); ++k) {
      const Step &step = steps[k];
      double from_level = level.at(step.pin);
      double to_level = 1 - from_level;
      Edge edge = to_level > from_level ? Edge::rise : Edge::fall;
      Ramp ramp = ramp_of(thresholds, edge, transition_ps);
      if (ramp.ramp >= recipe.period_ps / 2)
        throw Error(recipe.name + ": a ramp of " + format_number(ramp.ramp) + " ps does not settle within the step");

      if (step.idle && state == State::settled) cursor += idle_ps;
      double start = cursor;

      // measured ramp
      if (step.kase && measured_section) {
        Measure measure;
        measure.index = ++measured;
        measure.pin = step.pin;
        measure.edge = edge;
        measure.kase = *step.kase;
        measure.history = step.history;
        measure.state = state;
        if (state == State::settled) measure.idle_ps = idle_ps;
        measure.moves = step.moves;
        measure.floating_levels = step.levels;
        measure.facing = recipe.facing_node(step.pin, edge);
        measure.start_ps = start;
        if (edge == Edge::rise) {
          measure.from_ps = start + ramp.ramp * ramp.low_pct / 100;
          measure.to_ps = start + ramp.ramp * ramp.high_pct / 100;
          measure.from_share = ramp.low_pct / 100;
          measure.to_share = ramp.high_pct / 100;
          measure.swing_share = (ramp.high_pct - ramp.low_pct) / 100;
        } else {
          measure.from_ps = start + ramp.ramp * (1 - ramp.high_pct / 100);
          measure.to_ps = start + ramp.ramp * (1 - ramp.low_pct / 100);
          measure.from_share = ramp.high_pct / 100;
          measure.to_share = ramp.low_pct / 100;
          measure.swing_share = -(ramp.high_pct - ramp.low_pct) / 100;
        }
        measure.before_ps = start - 1;
        measure.after_ps = start + recipe.period_ps - 1;
        measure.levels["vdd"] = 1;
        for (const auto &[pin, value] : level) measure.levels[lower(pin)] = value;
        for (const auto &[node, value] : measure.floating_levels) measure.rails[node] = recipe.rails.at(node);
        timeline.measures.push_back(measure);
      }

      // input wave
      auto &wave = timeline.waves[step.pin];
      wave.push_back({start, from_level});
      for (int j = 1; j <= ramp_segments; ++j)
        wave.push_back({start + ramp.ramp * j / ramp_segments, from_level + (to_level - from_level) * j / ramp_segments});
      level[step.pin] = to_level;
      cursor += recipe.period_ps;
    }
  };

  if (idle_ps == 0) {
    play(recipe.steps, true, State::short_spacing);
  } else {
    play(recipe.steps, false, State::short_spacing);
    play(recipe.settle, true, State::settled);
  }
  timeline.stop_ps = cursor;
  return timeline;
}

std::string circuit_deck(const std::string &template_dir, const Recipe &recipe, const Timeline &timeline,
                         const OptionSet &options, const CircuitDeck &circuit) {
  std::ostringstream includes;
  for (const auto &line : circuit.includes) includes << line << "\n";

  std::ostringstream ports;
  for (size_t i = 0; i < circuit.ports.size(); ++i) ports << (i ? " " : "") << lower(circuit.ports[i]);

  std::ostringstream sources;
  for (const auto &[pin, wave] : timeline.waves) {
    sources << source_name(pin) << " " << lower(pin) << " 0 pwl(";
    for (size_t i = 0; i < wave.size(); ++i)
      sources << (i ? " " : "") << ps(wave[i].first) << " " << level_expression(wave[i].second);
    sources << ")\n";
  }

  return fill(template_text(template_dir, "circuit.sp"),
              {{"NAME", recipe.name},
               {"CORNER", circuit.corner},
               {"OPTION_SET", options.name},
               {"INCLUDES", trim(includes.str())},
               {"OPTIONS", options.options()},
               {"PORTS", ports.str()},
               {"CELL", recipe.cell},
               {"SUPPLY_RAMP", ps(timeline.supply_ramp_ps)},
               {"SOURCES", trim(sources.str())}});
}

std::string point_label(const Point &point) {
  return point.process + " " + format_number(point.vdd, 10) + " " + format_number(point.temp, 10);
}

MeasureNames names_of(const Measure &measure) {
  std::string suffix = std::to_string(measure.index);
  MeasureNames names{"charge" + suffix, "before" + suffix, "after" + suffix, {}, {}};
  int k = 0;
  for (const auto &entry : measure.levels) names.levels[entry.first] = "level" + suffix + "_" + std::to_string(k++);
  k = 0;
  for (const auto &entry : measure.floating_levels)
    names.floating[entry.first] = "float" + suffix + "_" + std::to_string(k++);
  return names;
}

std::string raw_file_name(int index) { return "point_" + std::to_string(index) + ".raw"; }

std::string pin_vector(const std::string &pin) { return "v(" + lower(pin) + ")"; }
std::string current_vector(const std::string &pin) { return "i(" + source_name(pin) + ")"; }
std::string node_vector(const std::string &node) { return "v(xdut." + lower(node) + ")"; }

std::vector<std::string> raw_vectors(const Timeline &timeline) {
  std::vector<std::string> vectors;
  auto add = [&](const std::string &name) {
    if (std::find(vectors.begin(), vectors.end(), name) == vectors.end()) vectors.push_back(name);
  };
  for (const auto &measure : timeline.measures) {
    add(pin_vector(measure.pin));
    add(current_vector(measure.pin));
    for (const auto &entry : measure.levels) add(pin_vector(entry.first));
    add(node_vector(measure.facing));
    for (const auto &entry : measure.floating_levels) add(node_vector(entry.first));
  }
  add(point_vector);
  return vectors;
}

std::string point_block(const std::string &template_dir, const Timeline &timeline, const OptionSet &options,
                        const Point &point, int index, bool alone, bool statements) {
  std::ostringstream measures;
  for (const auto &measure : timeline.measures) {
    if (!statements) break;
    MeasureNames names = names_of(measure);
    std::string node = node_vector(measure.facing);
    measures << "meas tran " << names.charge << " integ " << current_vector(measure.pin) << " from=" << ps(measure.from_ps)
             << " to=" << ps(measure.to_ps) << "\n";
    for (const auto &[net, name] : names.levels)
      measures << "meas tran " << name << " find " << pin_vector(net) << " at=" << ps(measure.before_ps) << "\n";
    measures << "meas tran " << names.before << " find " << node << " at=" << ps(measure.before_ps) << "\n";
    measures << "meas tran " << names.after << " find " << node << " at=" << ps(measure.after_ps) << "\n";
    for (const auto &[net, name] : names.floating)
      measures << "meas tran " << name << " find " << node_vector(net) << " at=" << ps(measure.before_ps) << "\n";
  }

  std::string vectors;
  for (const auto &name : raw_vectors(timeline)) vectors += (vectors.empty() ? "" : " ") + name;

  std::string setup;
  if (!alone)
    setup = "alterparam vdd=" + format_number(point.vdd, 10) + "\nreset\noption temp=" +
            format_number(point.temp, 10);

  // the largest step lets an idle pass cheaply, while the ramp knots keep the step fine inside each ramp
  return fill(template_text(template_dir, "point.sp"), {{"SETUP", setup},
                                                        {"INDEX", std::to_string(index)},
                                                        {"LABEL", point_label(point)},
                                                        {"TSTEP", ps(20)},
                                                        {"TSTOP", ps(timeline.stop_ps)},
                                                        {"TMAX", ps(options.max_step_ps)},
                                                        {"POINT_VECTOR", point_vector},
                                                        {"RAW", raw_file_name(index)},
                                                        {"VECTORS", vectors},
                                                        {"MEASURES", trim(measures.str())}});
}

std::string session_deck(const std::string &template_dir, const std::string &name, const std::string &osdi,
                         const std::string &body) {
  return fill(template_text(template_dir, "session.sp"), {{"NAME", name}, {"OSDI", osdi}, {"BODY", trim(body)}});
}

}  // namespace thrycap
