#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "kit.h"
#include "session/sweep.h"
#include "session/sweep_report.h"
#include "types.h"

namespace thrycap {


// sweep decks as built now
std::vector<DeckResult> built_decks(const SessionPlan &cell, const std::string &ngspice);

// one for each measure, none failed
std::vector<Record> deck_records(const SessionPlan &cell, const SweepDeck &deck);

// judged at each kit corner that the session ran, and elsewhere only for a predicted cell. every_point adds the
// other points unjudged.
std::vector<SweepVerdict> sweep_verdicts(const Kit &kit, const std::string &name, const SweepReport &report,
                                         bool predicted, bool every_point);

// a folder for each corner, because make runs the corners of one cell side by side
std::string liberty_run_dir(const std::string &name, const std::string &corner);

// digests that differ from the decks as built and extremes outside the written range, empty when the cell may be
// written
std::vector<std::string> sweep_problems(const Kit &kit, const std::string &name, const std::string &corner,
                                        bool predicted);

// a cell with a failed point, or one that its sweep report leaves out, becomes a Liberty comment that says why,
// and each reason goes to err
std::string cell_library(const Kit &kit, const std::string &name, const Point &corner, bool predicted,
                         std::ostream &err);

}  // namespace thrycap
