#include "deck/recipe.h"

#include <algorithm>
#include <set>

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

// every pin and edge has a switching and a held case, or exactly one single case
void check_cases(const Recipe &recipe, const std::string &where) {
  std::map<std::pair<std::string, Edge>, std::set<Case>> measured;
  std::map<std::string, bool> level;
  for (const auto &pin : recipe.inputs) level[pin] = false;

  for (const auto &step : recipe.steps) {
    if (!level.count(step.pin)) throw Error(where + ": step on " + step.pin + ", which is not an input");
    level[step.pin] = !level[step.pin];
    Edge edge = level[step.pin] ? Edge::rise : Edge::fall;
    if (!step.kase) continue;

    bool single = recipe.is_single(step.pin, edge);
    if (single != (*step.kase == Case::single))
      throw Error(where + ": " + step.pin + " " + to_string(edge) + " is measured as " + to_string(*step.kase) +
                  (single ? ", but the edge has a single case" : ", but the edge is not listed as single"));
    if (!measured[{step.pin, edge}].insert(*step.kase).second)
      throw Error(where + ": " + step.pin + " " + to_string(edge) + " " + to_string(*step.kase) + " is measured twice");
  }

  for (const auto &pin : recipe.inputs) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
      const auto &cases = measured[{pin, edge}];
      std::set<Case> wanted = recipe.is_single(pin, edge) ? std::set<Case>{Case::single}
                                                          : std::set<Case>{Case::switching, Case::held};
      if (cases != wanted)
        throw Error(where + ": " + pin + " " + to_string(edge) + " lacks a measured case");
      recipe.facing_node(pin, edge);
    }
  }
}

}  // namespace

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

std::vector<MeasuredCase> Recipe::measured_cases() const {
  std::vector<MeasuredCase> cases;
  std::map<std::string, bool> high;
  for (const auto &step : steps) {
    high[step.pin] = !high[step.pin];
    if (step.kase) cases.push_back({step.pin, high[step.pin] ? Edge::rise : Edge::fall, *step.kase});
  }
  return cases;
}

Recipe read_recipe(const std::string &path) {
  toml::table table;
  try {
    table = toml::parse_file(path);
  } catch (const toml::parse_error &error) {
    throw Error(path + ": " + std::string(error.description()));
  }
  const toml::node_view<const toml::node> root{static_cast<const toml::node &>(table)};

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

  // a test circuit of the method has no Liberty view
  if (root["liberty"]) {
    recipe.group = text_of(root["liberty"]["group"], path + ": liberty.group");
    recipe.variables = list_of(root["liberty"]["variables"], path + ": liberty.variables");
    if (recipe.variables.size() != 2) throw Error(path + ": liberty.variables must name two variables");
    recipe.group_attributes = strings_of(root["liberty"]["attributes"], path + ": liberty.attributes");
    recipe.functions = strings_of(root["liberty"]["functions"], path + ": liberty.functions");
    for (const auto &output : recipe.outputs)
      if (!recipe.functions.count(output)) throw Error(path + ": output " + output + " has no function");
  }

  const toml::table *facing = root["facing"].as_table();
  if (!facing) throw Error(path + ": facing is missing");
  for (const auto &[pin, edges] : *facing) {
    std::string pin_name(pin.str());
    if (!contains(recipe.inputs, pin_name)) throw Error(path + ": facing node for " + pin_name + ", which is not an input");
    for (const auto &[edge, node] : strings_of(root["facing"][pin.str()], path + ": facing." + pin_name))
      recipe.facing[pin_name][edge_from(edge)] = node;
  }

  if (const toml::array *singles = root["single"].as_array()) {
    for (const auto &entry : *singles) {
      const toml::node_view<const toml::node> item{entry};
      SingleEdge single;
      single.pin = text_of(item["pin"], path + ": single.pin");
      single.edge = edge_from(text_of(item["edge"], path + ": single.edge"));
      single.reason = text_of(item["reason"], path + ": single.reason");
      recipe.single.push_back(single);
    }
  }

  const toml::array *steps = root["step"].as_array();
  if (!steps || steps->empty()) throw Error(path + ": no step");
  for (const auto &entry : *steps) {
    const toml::node_view<const toml::node> item{entry};
    Step step;
    step.pin = text_of(item["pin"], path + ": step.pin");
    if (item["case"]) step.kase = case_from(text_of(item["case"], path + ": step.case"));
    recipe.steps.push_back(step);
  }

  for (const auto &clock : recipe.clocks)
    if (!contains(recipe.inputs, clock)) throw Error(path + ": clock " + clock + " is not an input");
  check_cases(recipe, path);
  return recipe;
}

}  // namespace thrycap
