#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "kit.h"
#include "session/sweep.h"
#include "session/sweep_report.h"
#include "types.h"

namespace thrycap {

std::string sweep_report_path(const std::string &name);
std::string sweep_deck_path(const std::string &name, const std::string &deck);
std::string idle_steps_path(const std::string &name);

// the id and digest of every deck of a cell's sweep as it would be built from the cell's plan (its recipe,
// netlist, models and deck templates) under the given ngspice version line
std::vector<DeckResult> built_decks(const SessionPlan &cell, const std::string &ngspice);

// one deck's records as make sweep left them: one for each measure of the deck, none failed
std::vector<Record> deck_records(const SessionPlan &cell, const SweepDeck &deck);

// every deck's extremes against the range at its point: at each kit corner that the session ran, and at the
// other points for a cell written from its model; with every_point the other points of a cell that is not
// are given too, as not judged
std::vector<SweepVerdict> sweep_verdicts(const Kit &kit, const std::string &name, const SweepReport &report,
                                         bool predicted, bool every_point);

// the folder in which thrycap liberty builds a cell's sweep decks at one corner; make runs the corners of one
// cell side by side, so each has its own
std::string liberty_run_dir(const std::string &name, const std::string &corner);

// why a cell must be left out of every library for its committed sweep report: digests that differ
// from the decks as built, and extremes outside the written range; empty when it may be written
std::vector<std::string> sweep_problems(const Kit &kit, const std::string &name, const std::string &corner,
                                        bool predicted);

// the Liberty text of one cell at one corner: measured at a kit corner and predicted by the cell's model
// elsewhere; a cell with a failed point, or one that its sweep report leaves out, becomes a comment that says why,
// and each reason is printed to err
std::string cell_library(const Kit &kit, const std::string &name, const Point &corner, bool predicted,
                         std::ostream &err);

}  // namespace thrycap
