#include "deck/recipe.h"

#include <algorithm>
#include <functional>
#include <set>
#include <tuple>

#include <toml++/toml.hpp>

#include "util.h"

namespace thrycap {

namespace {

std::string text_of(const toml::node_view<const toml::node> &node, const std::string &what) {
  auto value = node.value<std::string>();
  if (!value) throw Error(what + " is missing or not a string");
  return *value;
}

std::vector<std::string> list_of(const toml::node_view<const toml::node> &node, const std::string &what) {
  const toml::array *array = node.as_array();
  if (!array) throw Error(what + " is missing or not a list");
  std::vector<std::string> items;
  for (const auto &item : *array) {
    auto value = item.value<std::string>();
    if (!value) throw Error(what + " holds a value that is not a string");
    items.push_back(*value);
  }
  return items;
}

std::map<std::string, std::string> strings_of(const toml::node_view<const toml::node> &node, const std::string &what) {
  const toml::table *table = node.as_table();
  if (!table) throw Error(what + " is missing or not a table");
  std::map<std::string, std::string> items;
  for (const auto &[key, value] : *table) {
    auto text = value.value<std::string>();
    if (!text) throw Error(what + "." + std::string(key.str()) + " is not a string");
    items[std::string(key.str())] = *text;
  }
  return items;
}

bool contains(const std::vector<std::string> &items, const std::string &item) {
  return std::find(items.begin(), items.end(), item) != items.end();
}

// unknown keys are refused so that a misspelt key is never dropped. The where argument is the table's dotted name
// (empty at the top) and entry is the place in a list of tables.
void only_keys(const toml::node_view<const toml::node> &node, const std::set<std::string> &known,
               const std::string &path, const std::string &where, const std::string &entry = "") {
  const toml::table *table = node.as_table();
  if (!table) return;  // left to its reader
  for (const auto &[key, value] : *table) {
    std::string name(key.str());
    if (!known.count(name))
      throw Error(path + ": unknown key " + (where.empty() ? "" : where + ".") + name +
                  (entry.empty() ? "" : ", in " + entry));
  }
}

// [[name]] tables, null when absent
const toml::array *tables_of(const toml::node_view<const toml::node> &root, const std::string &name,
                             const std::string &path) {
  if (!root[name]) return nullptr;
  const toml::array *array = root[name].as_array();
  if (!array || (!array->empty() && !array->is_array_of_tables()))
    throw Error(path + ": " + name + " is not a list of tables ([[" + name + "]])");
  return array;
}

const std::set<std::string> step_keys = {"pin", "case", "history", "moves", "levels", "idle"};

Step read_step(const toml::node_view<const toml::node> &item, const std::string &where) {
  Step step;
  step.pin = text_of(item["pin"], where + ".pin");
  if (item["case"]) step.kase = case_from(text_of(item["case"], where + ".case"));
  if (step.kase == Case::swept) throw Error(where + ".case: swept edges come from the history sweep, not a recipe");
  if (item["history"]) step.history = text_of(item["history"], where + ".history");
  if (item["moves"]) step.moves = edge_from(text_of(item["moves"], where + ".moves"));
  if (item["levels"])
    for (const auto &[node, level] : strings_of(item["levels"], where + ".levels")) step.levels[node] = level_from(level);
  if (item["idle"]) {
    auto idle = item["idle"].value<bool>();
    if (!idle) throw Error(where + ".idle is not true or false");
    step.idle = *idle;
  }
  return step;
}

void check_section(const Recipe &recipe, const std::vector<Step> &steps, const std::string &section,
                   const std::string &where, std::map<std::pair<std::string, Edge>, std::set<Case>> &measured) {
  std::map<std::string, bool> high;
  for (const auto &pin : recipe.inputs) high[pin] = false;
  std::set<std::tuple<std::string, Edge, Case, std::string>> histories;
  bool after_idle = false;

  for (const auto &step : steps) {
    std::string at = where + ": " + section + " step on " + step.pin;
    if (!high.count(step.pin)) throw Error(at + ", which is not an input");
    std::vector<bool> before;
    for (const auto &pin : recipe.inputs) before.push_back(high[pin]);
    high[step.pin] = !high[step.pin];
    Edge edge = high[step.pin] ? Edge::rise : Edge::fall;
    at += " " + std::string(to_string(edge));
    after_idle = after_idle || step.idle;
    if (step.idle && section == "step") throw Error(at + ": an idle belongs to the settle section");
    if (!step.kase) {
      if (!step.history.empty() || step.moves || !step.levels.empty())
        throw Error(at + " is not measured but gives a history, moves or levels");
      continue;
    }

    bool single = recipe.is_single(step.pin, edge);
    if (single != (*step.kase == Case::single))
      throw Error(at + " is measured as " + to_string(*step.kase) +
                  (single ? ", but the edge has a single case" : ", but the edge is not listed as single"));
    if (step.history.empty()) throw Error(at + " " + to_string(*step.kase) + " names no history");
    if (const NotMeasured *entry = recipe.excluded(before, step.pin))
      throw Error(at + " " + to_string(*step.kase) + ", history '" + step.history + "', is measured in levels that " +
                  "not_measured excludes: " + entry->reason);
    if (!histories.insert({step.pin, edge, *step.kase, step.history}).second)
      throw Error(at + " " + to_string(*step.kase) + ": history '" + step.history + "' is given twice");
    if (section == "settle" && !after_idle) throw Error(at + " is measured before any idle");
    measured[{step.pin, edge}].insert(*step.kase);

    // moves or floating levels
    if (*step.kase == Case::switching) {
      if (!step.moves) throw Error(at + " switching does not say which way the facing node moves");
      if (!step.levels.empty()) throw Error(at + " switching gives floating levels, which only held cases check");
    } else {
      if (step.moves) throw Error(at + " " + to_string(*step.kase) + " gives moves, which only switching cases check");
      const auto &nodes = recipe.floating_nodes(step.pin, edge);
      for (const auto &[node, level] : step.levels)
        if (std::find(nodes.begin(), nodes.end(), node) == nodes.end())
          throw Error(at + ": " + node + " is not a floating node of " + step.pin + " " + to_string(edge));
    }
  }

  for (const auto &[pin, level] : high)
    if (level) throw Error(where + ": the " + section + " section leaves " + pin + " high");
}

// measured or declared unreachable
void check_histories(const Recipe &recipe, const std::string &where) {
  auto declared = [&](const std::string &pin, Edge edge, Case kase, const std::function<bool(const Unreachable &)> &what) {
    return std::any_of(recipe.unreachable.begin(), recipe.unreachable.end(), [&](const Unreachable &entry) {
      return entry.pin == pin && entry.edge == edge && entry.kase == kase && what(entry);
    });
  };
  auto edges = step_edges(recipe.inputs, recipe.steps);

  for (const auto &pin : recipe.inputs) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
      std::string name = pin + " " + to_string(edge);
      for (Case kase : {Case::switching, Case::held, Case::single}) {
        std::vector<const Step *> cases;
        for (size_t k = 0; k < recipe.steps.size(); ++k)
          if (recipe.steps[k].pin == pin && edges[k] == edge && recipe.steps[k].kase == kase)
            cases.push_back(&recipe.steps[k]);
        if (cases.empty()) continue;

        if (kase == Case::switching) {
          for (Edge moves : {Edge::rise, Edge::fall}) {
            bool seen = std::any_of(cases.begin(), cases.end(), [&](const Step *step) { return step->moves == moves; });
            if (!seen && !declared(pin, edge, kase, [&](const Unreachable &entry) { return entry.moves == moves; }))
              throw Error(where + ": " + name + " switching with the facing node going " + to_string(moves) +
                          " is neither measured nor declared unreachable");
          }
          continue;
        }
        for (const auto &node : recipe.floating_nodes(pin, edge)) {
          for (Level level : {Level::low, Level::high}) {
            bool seen = std::any_of(cases.begin(), cases.end(), [&](const Step *step) {
              auto found = step->levels.find(node);
              return found != step->levels.end() && found->second == level;
            });
            if (!seen && !declared(pin, edge, kase, [&](const Unreachable &entry) {
                  return entry.node == node && entry.level == level;
                }))
              throw Error(where + ": " + name + " " + to_string(kase) + " with " + node + " " + to_string(level) +
                          " is neither measured nor declared unreachable");
          }
        }
      }
    }
  }
}

// a history declared unreachable is never measured, in either section
void check_unreachable_unmeasured(const Recipe &recipe, const std::vector<Step> &steps, const std::string &where) {
  auto edges = step_edges(recipe.inputs, steps);
  for (const auto &entry : recipe.unreachable) {
    for (size_t k = 0; k < steps.size(); ++k) {
      const Step &step = steps[k];
      if (step.pin != entry.pin || edges[k] != entry.edge || step.kase != entry.kase) continue;
      std::string what;
      if (entry.moves && step.moves == entry.moves) {
        what = "with the facing node going " + std::string(to_string(*entry.moves));
      } else if (!entry.node.empty()) {
        auto found = step.levels.find(entry.node);
        if (found != step.levels.end() && found->second == entry.level)
          what = "with " + entry.node + " " + to_string(entry.level);
      }
      if (!what.empty())
        throw Error(where + ": " + entry.pin + " " + to_string(entry.edge) + " " + to_string(entry.kase) + " " + what +
                    " is declared unreachable but measured, history '" + step.history + "'");
    }
  }
}

void check_cases(const Recipe &recipe, const std::string &where) {
  std::map<std::pair<std::string, Edge>, std::set<Case>> short_cases, settled_cases;
  check_section(recipe, recipe.steps, "step", where, short_cases);
  check_section(recipe, recipe.settle, "settle", where, settled_cases);

  // settle section, which only a test circuit may leave out
  bool cell = !recipe.group.empty();
  if (cell && recipe.settle.empty()) throw Error(where + ": no settle section");

  for (const auto &pin : recipe.inputs) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
      std::set<Case> wanted = recipe.is_single(pin, edge) ? std::set<Case>{Case::single}
                                                          : std::set<Case>{Case::switching, Case::held};
      if (short_cases[{pin, edge}] != wanted)
        throw Error(where + ": " + pin + " " + to_string(edge) + " lacks a measured case");
      if (!recipe.settle.empty() && settled_cases[{pin, edge}] != wanted)
        throw Error(where + ": " + pin + " " + to_string(edge) + " lacks a case in the settle section");
      recipe.facing_node(pin, edge);
      if (cell && !(recipe.floating.count(pin) && recipe.floating.at(pin).count(edge)))
        throw Error(where + ": no floating nodes are listed for " + pin + " " + to_string(edge));
    }
  }

  for (const auto &[pin, edges] : recipe.floating)
    for (const auto &[edge, nodes] : edges)
      for (const auto &node : nodes)
        if (!recipe.rails.count(node)) throw Error(where + ": floating node " + node + " has no rail");
  for (const auto &entry : recipe.unreachable)
    if (entry.reason.empty()) throw Error(where + ": an unreachable " + entry.pin + " history gives no reason");
  check_histories(recipe, where);
  check_unreachable_unmeasured(recipe, recipe.steps, where);
  check_unreachable_unmeasured(recipe, recipe.settle, where);
}

}  // namespace

const char *to_string(Level level) { return level == Level::low ? "low" : "high"; }

Level level_from(const std::string &text) {
  if (text == "low") return Level::low;
  if (text == "high") return Level::high;
  throw Error("unknown level '" + text + "'");
}

std::vector<Edge> step_edges(const std::vector<std::string> &inputs, const std::vector<Step> &steps) {
  std::map<std::string, bool> high;
  for (const auto &pin : inputs) high[pin] = false;
  std::vector<Edge> edges;
  for (const auto &step : steps) {
    high[step.pin] = !high[step.pin];
    edges.push_back(high[step.pin] ? Edge::rise : Edge::fall);
  }
  return edges;
}

const std::vector<std::string> &Recipe::floating_nodes(const std::string &pin, Edge edge) const {
  static const std::vector<std::string> none;
  auto pin_entry = floating.find(pin);
  if (pin_entry == floating.end()) return none;
  auto edge_entry = pin_entry->second.find(edge);
  return edge_entry == pin_entry->second.end() ? none : edge_entry->second;
}

const NotMeasured *Recipe::excluded(const std::vector<bool> &before, const std::string &pin) const {
  if (before.size() != inputs.size())
    throw Error(name + ": " + std::to_string(before.size()) + " levels for " + std::to_string(inputs.size()) + " inputs");
  auto at = std::find(inputs.begin(), inputs.end(), pin);
  if (at == inputs.end()) throw Error(name + ": " + pin + " is not an input");
  std::vector<bool> after = before;
  after[static_cast<size_t>(at - inputs.begin())] = !after[static_cast<size_t>(at - inputs.begin())];
  auto matches = [&](const NotMeasured &entry, const std::vector<bool> &levels) {
    for (const auto &[input, level] : entry.levels) {
      size_t i = static_cast<size_t>(std::find(inputs.begin(), inputs.end(), input) - inputs.begin());
      if (i == inputs.size() || levels[i] != (level == Level::high)) return false;
    }
    return true;
  };
  for (const auto &entry : not_measured)
    if (matches(entry, before) || matches(entry, after)) return &entry;
  return nullptr;
}

bool Recipe::is_single(const std::string &pin, Edge edge) const {
  return std::any_of(single.begin(), single.end(),
                     [&](const SingleEdge &entry) { return entry.pin == pin && entry.edge == edge; });
}

const std::string &Recipe::facing_node(const std::string &pin, Edge edge) const {
  auto pin_entry = facing.find(pin);
  if (pin_entry == facing.end()) throw Error(name + ": no facing node for " + pin);
  auto edge_entry = pin_entry->second.find(edge);
  if (edge_entry == pin_entry->second.end())
    throw Error(name + ": no facing node for " + pin + " " + to_string(edge));
  return edge_entry->second;
}

namespace {

std::vector<MeasuredCase> cases_of(const std::vector<std::string> &inputs, const std::vector<Step> &section,
                                   State state) {
  std::vector<MeasuredCase> cases;
  auto edges = step_edges(inputs, section);
  for (size_t k = 0; k < section.size(); ++k)
    if (section[k].kase) cases.push_back({section[k].pin, edges[k], *section[k].kase, section[k].history, state});
  return cases;
}

}  // namespace

std::vector<MeasuredCase> Recipe::measured_cases() const { return cases_of(inputs, steps, State::short_spacing); }

std::vector<MeasuredCase> Recipe::settled_cases() const { return cases_of(inputs, settle, State::settled); }

Recipe read_recipe(const std::string &path) {
  toml::table table;
  try {
    table = toml::parse_file(path);
  } catch (const toml::parse_error &error) {
    throw Error(path + ": " + std::string(error.description()));
  }
  const toml::node_view<const toml::node> root{static_cast<const toml::node &>(table)};

  only_keys(root,
            {"name", "cell", "inputs", "outputs", "clocks", "period_ps", "idle_step_ns", "walk_piece_windows", "liberty",
             "facing", "single", "floating", "rails", "unreachable", "not_measured", "step", "settle"},
            path, "");

  Recipe recipe;
  recipe.source = path;
  recipe.name = text_of(root["name"], path + ": name");
  recipe.cell = text_of(root["cell"], path + ": cell");
  recipe.inputs = list_of(root["inputs"], path + ": inputs");
  recipe.outputs = list_of(root["outputs"], path + ": outputs");
  recipe.clocks = list_of(root["clocks"], path + ": clocks");
  auto period = root["period_ps"].value<double>();
  if (!period || *period <= 0) throw Error(path + ": period_ps is missing or not positive");
  recipe.period_ps = *period;
  if (root["idle_step_ns"]) {
    auto step = root["idle_step_ns"].value<double>();
    if (!step || !(*step > 0)) throw Error(path + ": idle_step_ns is not a positive number");
    recipe.idle_step_ps = *step * 1e3;
  }
  if (root["walk_piece_windows"]) {
    auto windows = root["walk_piece_windows"].value<int64_t>();
    if (!windows || *windows < 1 || *windows > 1 << 20)
      throw Error(path + ": walk_piece_windows is not a positive whole number");
    recipe.walk_piece_windows = static_cast<int>(*windows);
  }

  // Liberty view, cells only
  if (root["liberty"]) {
    if (!root["liberty"].is_table()) throw Error(path + ": liberty is not a table");
    only_keys(root["liberty"],
              {"group", "variables", "attributes", "functions", "state_functions", "internal", "cell_attributes",
               "pin_attributes"},
              path, "liberty");
    recipe.group = text_of(root["liberty"]["group"], path + ": liberty.group");
    recipe.variables = list_of(root["liberty"]["variables"], path + ": liberty.variables");
    if (recipe.variables.size() != 2) throw Error(path + ": liberty.variables must name two variables");
    recipe.group_attributes = strings_of(root["liberty"]["attributes"], path + ": liberty.attributes");
    if (root["liberty"]["functions"])
      recipe.functions = strings_of(root["liberty"]["functions"], path + ": liberty.functions");
    if (root["liberty"]["state_functions"])
      recipe.state_functions = strings_of(root["liberty"]["state_functions"], path + ": liberty.state_functions");
    if (root["liberty"]["internal"]) recipe.internal = list_of(root["liberty"]["internal"], path + ": liberty.internal");
    if (root["liberty"]["cell_attributes"])
      recipe.cell_attributes = strings_of(root["liberty"]["cell_attributes"], path + ": liberty.cell_attributes");
    if (root["liberty"]["pin_attributes"] && !root["liberty"]["pin_attributes"].is_table())
      throw Error(path + ": liberty.pin_attributes is not a table");
    if (const toml::table *pins = root["liberty"]["pin_attributes"].as_table())
      for (const auto &[pin, attributes] : *pins) {
        std::string name(pin.str());
        if (!contains(recipe.inputs, name) && !contains(recipe.outputs, name))
          throw Error(path + ": liberty.pin_attributes names " + name + ", which is not a pin");
        recipe.pin_attributes[name] =
            strings_of(root["liberty"]["pin_attributes"][pin.str()], path + ": liberty.pin_attributes." + name);
      }
    // functions of outputs only
    std::set<std::string> outputs(recipe.outputs.begin(), recipe.outputs.end());
    only_keys(root["liberty"]["functions"], outputs, path, "liberty.functions");
    only_keys(root["liberty"]["state_functions"], outputs, path, "liberty.state_functions");
    for (const auto &output : recipe.outputs)
      if (recipe.functions.count(output) + recipe.state_functions.count(output) != 1)
        throw Error(path + ": output " + output + " needs exactly one of function and state_function");
  }

  // facing nodes
  const toml::table *facing = root["facing"].as_table();
  if (!facing) throw Error(path + ": facing is missing");
  for (const auto &[pin, edges] : *facing) {
    std::string pin_name(pin.str());
    if (!contains(recipe.inputs, pin_name)) throw Error(path + ": facing node for " + pin_name + ", which is not an input");
    only_keys(root["facing"][pin.str()], {"rise", "fall"}, path, "facing." + pin_name);
    for (const auto &[edge, node] : strings_of(root["facing"][pin.str()], path + ": facing." + pin_name))
      recipe.facing[pin_name][edge_from(edge)] = node;
  }

  // single edges
  if (const toml::array *singles = tables_of(root, "single", path)) {
    for (size_t k = 0; k < singles->size(); ++k) {
      const toml::node_view<const toml::node> item{(*singles)[k]};
      only_keys(item, {"pin", "edge", "reason"}, path, "single", "single " + std::to_string(k + 1));
      SingleEdge single;
      single.pin = text_of(item["pin"], path + ": single.pin");
      single.edge = edge_from(text_of(item["edge"], path + ": single.edge"));
      single.reason = text_of(item["reason"], path + ": single.reason");
      recipe.single.push_back(single);
    }
  }

  // floating nodes
  if (root["floating"]) {
    const toml::table *floating = root["floating"].as_table();
    if (!floating) throw Error(path + ": floating is not a table");
    for (const auto &[pin, edges] : *floating) {
      std::string pin_name(pin.str());
      if (!contains(recipe.inputs, pin_name)) throw Error(path + ": floating nodes for " + pin_name + ", which is not an input");
      const toml::table *by_edge = edges.as_table();
      if (!by_edge) throw Error(path + ": floating." + pin_name + " is not a table");
      only_keys(root["floating"][pin.str()], {"rise", "fall"}, path, "floating." + pin_name);
      for (const auto &[edge, nodes] : *by_edge)
        recipe.floating[pin_name][edge_from(std::string(edge.str()))] =
            list_of(root["floating"][pin.str()][edge.str()], path + ": floating." + pin_name + "." + std::string(edge.str()));
    }
  }

  // rails of floating nodes only
  std::set<std::string> floating_nodes;
  for (const auto &[pin, edges] : recipe.floating)
    for (const auto &[edge, nodes] : edges) floating_nodes.insert(nodes.begin(), nodes.end());
  only_keys(root["rails"], floating_nodes, path, "rails");
  if (root["rails"])
    for (const auto &[node, rail] : strings_of(root["rails"], path + ": rails")) {
      if (rail != "vss" && rail != "vdd") throw Error(path + ": rail of " + node + " is '" + rail + "', not vss or vdd");
      recipe.rails[node] = rail;
    }

  // unreachable histories
  if (const toml::array *entries = tables_of(root, "unreachable", path)) {
    for (size_t k = 0; k < entries->size(); ++k) {
      const toml::node_view<const toml::node> item{(*entries)[k]};
      only_keys(item, {"pin", "edge", "case", "moves", "node", "level", "reason"}, path, "unreachable",
                "unreachable " + std::to_string(k + 1));
      std::string where = path + ": unreachable";
      Unreachable unreachable;
      unreachable.pin = text_of(item["pin"], where + ".pin");
      unreachable.edge = edge_from(text_of(item["edge"], where + ".edge"));
      unreachable.kase = case_from(text_of(item["case"], where + ".case"));
      if (item["moves"]) unreachable.moves = edge_from(text_of(item["moves"], where + ".moves"));
      if (item["node"]) unreachable.node = text_of(item["node"], where + ".node");
      if (item["level"]) unreachable.level = level_from(text_of(item["level"], where + ".level"));
      unreachable.reason = text_of(item["reason"], where + ".reason");
      if (unreachable.moves.has_value() == !unreachable.node.empty())
        throw Error(where + " for " + unreachable.pin + " must give either moves or a node and level");
      recipe.unreachable.push_back(unreachable);
    }
  }

  // levels in which nothing is measured
  if (const toml::array *entries = tables_of(root, "not_measured", path)) {
    for (size_t k = 0; k < entries->size(); ++k) {
      const toml::node_view<const toml::node> item{(*entries)[k]};
      std::string where = path + ": not_measured " + std::to_string(k + 1);
      only_keys(item, {"levels", "reason"}, path, "not_measured", "not_measured " + std::to_string(k + 1));
      NotMeasured entry;
      if (!item["levels"]) throw Error(where + " gives no levels");
      for (const auto &[pin, level] : strings_of(item["levels"], where + ".levels")) {
        if (!contains(recipe.inputs, pin)) throw Error(where + ".levels: " + pin + " is not an input");
        entry.levels[pin] = level_from(level);
      }
      if (entry.levels.empty()) throw Error(where + " gives no levels");
      entry.reason = text_of(item["reason"], where + ".reason");
      if (entry.reason.empty()) throw Error(where + " gives no reason");
      recipe.not_measured.push_back(entry);
    }
  }

  // step and settle sections
  const toml::array *steps = tables_of(root, "step", path);
  if (!steps || steps->empty()) throw Error(path + ": no step");
  for (size_t k = 0; k < steps->size(); ++k) {
    const toml::node_view<const toml::node> item{(*steps)[k]};
    only_keys(item, step_keys, path, "step", "step " + std::to_string(k + 1));
    recipe.steps.push_back(read_step(item, path + ": step"));
  }
  if (const toml::array *settle = tables_of(root, "settle", path))
    for (size_t k = 0; k < settle->size(); ++k) {
      const toml::node_view<const toml::node> item{(*settle)[k]};
      only_keys(item, step_keys, path, "settle", "settle step " + std::to_string(k + 1));
      recipe.settle.push_back(read_step(item, path + ": settle"));
    }

  for (const auto &clock : recipe.clocks)
    if (!contains(recipe.inputs, clock)) throw Error(path + ": clock " + clock + " is not an input");
  check_cases(recipe, path);
  return recipe;
}

}  // namespace thrycap
