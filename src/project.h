#pragma once

#include <string>
#include <vector>

#include "deck/recipe.h"
#include "kit.h"
#include "session/session.h"
#include "types.h"

namespace thrycap {

// where the project keeps each cell's files, relative to its root
std::string recipe_path(const std::string &name);
std::string netlist_path(const std::string &name);
std::string records_path(const std::string &name);
std::string corner_library_path(const std::string &corner);
std::string sweep_report_path(const std::string &name);
std::string idle_steps_path(const std::string &name);
std::string sweep_deck_path(const std::string &name, const std::string &deck);
// set: a sampling plan's name, or heldout
std::string study_records_path(const std::string &cell, const std::string &set);
// the direct session of a cell at the predicted corners, kept apart from make liberty
std::string corners_records_path(const std::string &cell);

// the cells that the library writes, by brief name (DHLx1), in the order of [library] cells of
// signoff/thrycap.toml, whose names carry the kit's suffix _ASAP7_75t_R
std::vector<std::string> library_cells();

// the library's cells, then every other cell whose sweep report is committed (reports/sweep/CELL.md), by name;
// these are the cells whose sweeps CI checks
std::vector<std::string> swept_cells();
std::vector<std::string> library_cells(const std::string &text, const std::string &source);

Recipe load_recipe(const std::string &name);
Thresholds kit_thresholds(const Kit &kit);

// a session of a recipe over a netlist; the inputs must be ports of its cell
SessionPlan session_plan(const Kit &kit, const Recipe &recipe, const std::string &netlist,
                         const std::vector<Point> &points, const std::string &run_dir);

// a session over the prepared netlist of a cell
SessionPlan cell_plan(const Kit &kit, const std::string &name, const std::string &netlist,
                      const std::vector<Point> &points, const std::string &run_dir);

}  // namespace thrycap
