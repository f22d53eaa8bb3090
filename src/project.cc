#include "project.h"

#include <algorithm>
#include <filesystem>
#include <sstream>

#include <toml++/toml.hpp>

#include "liberty/reader.h"
#include "netlist/prepare.h"
#include "util.h"

namespace thrycap {

namespace {

const std::string library_config = "signoff/thrycap.toml";
const std::string kit_suffix = "_ASAP7_75t_R";

}  // namespace

std::string recipe_path(const std::string &name) { return "cells/" + name + ".toml"; }
std::string netlist_path(const std::string &name) { return "build/netlist/" + name + ".sp"; }
std::string records_path(const std::string &name) { return "build/runs/" + name + "/records.json"; }
std::string study_records_path(const std::string &cell, const std::string &set) {
  return "build/study/" + cell + "/" + set + "/records.json";
}

std::string corners_records_path(const std::string &cell) { return "build/corners/" + cell + "/records.json"; }

std::string sweep_report_path(const std::string &name) { return "reports/sweep/" + name + ".md"; }
std::string idle_steps_path(const std::string &name) { return "reports/sweep/" + name + "_idle_steps.md"; }
std::string sweep_deck_path(const std::string &name, const std::string &deck) {
  return "build/sweep/" + name + "/" + deck + "/records.json";
}

std::string corner_library_path(const std::string &corner) { return "build/liberty/thrycap_" + corner + ".lib"; }

std::vector<std::string> library_cells(const std::string &text, const std::string &source) {
  toml::table table;
  try {
    table = toml::parse(text, source);
  } catch (const toml::parse_error &error) {
    std::ostringstream message;
    message << source << ":" << error.source().begin.line << ": " << error.description();
    throw Error(message.str());
  }

  const toml::array *list = table["library"]["cells"].as_array();
  if (!list) throw Error(source + ": [library] cells is missing or not a list");
  if (list->empty()) throw Error(source + ": [library] cells names no cell");
  std::vector<std::string> names;
  for (const auto &item : *list) {
    auto cell = item.value<std::string>();
    if (!cell) throw Error(source + ": [library] cells holds an entry that is not a cell name");
    size_t stem = cell->size() > kit_suffix.size() ? cell->size() - kit_suffix.size() : 0;
    if (stem == 0 || cell->compare(stem, kit_suffix.size(), kit_suffix) != 0)
      throw Error(source + ": [library] cells names " + *cell + ", which lacks the kit's suffix " + kit_suffix);
    std::string name = cell->substr(0, stem);
    if (std::find(names.begin(), names.end(), name) != names.end())
      throw Error(source + ": [library] cells names " + *cell + " twice");
    names.push_back(name);
  }
  return names;
}

std::vector<std::string> library_cells() { return library_cells(read_text(library_config), library_config); }

std::vector<std::string> swept_cells() {
  std::vector<std::string> cells = library_cells();
  std::vector<std::string> others;
  for (const auto &entry : std::filesystem::directory_iterator("cells")) {
    std::string name = entry.path().stem().string();
    if (entry.path().extension() != ".toml") continue;
    if (std::find(cells.begin(), cells.end(), name) != cells.end()) continue;
    if (std::filesystem::exists(sweep_report_path(name))) others.push_back(name);
  }
  std::sort(others.begin(), others.end());
  cells.insert(cells.end(), others.begin(), others.end());
  return cells;
}

Recipe load_recipe(const std::string &name) {
  Recipe recipe = read_recipe(recipe_path(name));
  if (recipe.name != name) throw Error(recipe_path(name) + " names the cell " + recipe.name);
  return recipe;
}

Thresholds kit_thresholds(const Kit &kit) { return read_thresholds(read_liberty(kit.liberty("tt"))); }

SessionPlan session_plan(const Kit &kit, const Recipe &recipe, const std::string &netlist,
                         const std::vector<Point> &points, const std::string &run_dir) {
  SessionPlan plan;
  plan.recipe = recipe;
  std::string text = read_text(netlist);
  plan.ports = subckt_ports(text, plan.recipe.cell);
  for (const auto &pin : plan.recipe.inputs)
    if (std::find(plan.ports.begin(), plan.ports.end(), pin) == plan.ports.end())
      throw Error(recipe.name + ": input " + pin + " is not a port of " + plan.recipe.cell);

  // a misspelt facing node would only show as a failed point after the whole session
  auto nets = subckt_nets(text, plan.recipe.cell);
  for (const auto &[pin, edges] : plan.recipe.facing)
    for (const auto &[edge, node] : edges)
      if (!nets.count(lower(node)))
        throw Error(recipe.source + ": facing node " + node + " of " + pin + " " + to_string(edge) +
                    " is not a net of " + plan.recipe.cell + " in " + netlist);
  for (const auto &[pin, edges] : plan.recipe.floating)
    for (const auto &[edge, nodes] : edges)
      for (const auto &node : nodes)
        if (!nets.count(lower(node)))
          throw Error(recipe.source + ": floating node " + node + " of " + pin + " " + to_string(edge) +
                      " is not a net of " + plan.recipe.cell + " in " + netlist);
  plan.thresholds = kit_thresholds(kit);
  plan.osdi = kit.osdi;
  plan.netlist = std::filesystem::absolute(netlist).string();
  for (const auto &process : {"tt", "ff", "ss"}) plan.models[process] = kit.model(process);
  plan.points = points;
  plan.run_dir = run_dir;
  return plan;
}

SessionPlan cell_plan(const Kit &kit, const std::string &name, const std::string &netlist,
                      const std::vector<Point> &points, const std::string &run_dir) {
  return session_plan(kit, load_recipe(name), netlist, points, run_dir);
}

}  // namespace thrycap
