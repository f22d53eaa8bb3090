#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "deck/recipe.h"
#include "kit.h"
#include "liberty/reader.h"
#include "netlist/prepare.h"
#include "project.h"
#include "session/records.h"
#include "session/session.h"
#include "util.h"

namespace thrycap::testing {

inline std::string run_folder(const std::string &name) {
  std::string dir = std::filesystem::absolute("build/tests/" + name).string();
  std::filesystem::remove_all(dir);
  std::filesystem::create_directories(dir);
  return dir;
}

// the kit cell prepared as the product prepares it, into the test's own folder
inline std::string kit_netlist(const Kit &kit, const std::string &cell, const std::string &dir) {
  std::string path = dir + "/" + cell + ".sp";
  write_text(path, prepare_netlist(read_text(kit.netlist), cell));
  return path;
}

inline SessionPlan plan_for(const Kit &kit, const std::string &recipe_file, const std::string &netlist,
                            const std::vector<Point> &points, const std::string &run_dir) {
  return session_plan(kit, read_recipe(recipe_file), netlist, points, run_dir);
}

inline SessionPlan cell_session(const Kit &kit, const std::string &name, const std::vector<Point> &points,
                                const std::string &run_dir) {
  Recipe recipe = load_recipe(name);
  return plan_for(kit, recipe_path(name), kit_netlist(kit, recipe.cell, run_dir), points, run_dir);
}

// point label, pin, edge, case, history, state
using CaseKey = std::tuple<std::string, std::string, Edge, Case, std::string, State>;

inline std::string label(const Point &point) {
  return point.process + "_" + format_number(point.vdd) + "_" + format_number(point.temp);
}

inline std::map<CaseKey, Record> by_case(const std::vector<Record> &records) {
  std::map<CaseKey, Record> cases;
  for (const auto &record : records)
    cases[{label(record.point), record.pin, record.edge, record.kase, record.history, record.state}] = record;
  return cases;
}

inline CaseKey key_of(const Record &record) {
  return {label(record.point), record.pin, record.edge, record.kase, record.history, record.state};
}

}  // namespace thrycap::testing
