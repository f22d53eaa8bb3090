#pragma once

#include <string>
#include <vector>

#include "session/sweep.h"

namespace thrycap {

// one deck of a committed sweep report: the digest of the deck that ran and the extremes it found
struct DeckResult {
  std::string id;
  std::string digest;
  std::vector<EdgeExtremes> edges;
};

struct SweepReport {
  std::string cell;
  std::vector<DeckResult> decks;  // in the order of sweep_decks()
};

// a deck's extremes against the range at its point; judged where the cell is written there
struct SweepVerdict {
  std::string deck, pin;
  Edge edge = Edge::rise;
  std::string source;  // measured, model, or model and not written
  bool judged = false;
  double low = 0, high = 0, least = 0, greatest = 0;
  double ratio() const;
};

struct SweepReportText {
  std::string run;      // the make target and commit
  std::string ngspice;  // version line
  double idle_step_ps = 0;
  std::vector<std::string> step_notes;  // the measured choice of the idle step, one line each
};

std::string write_sweep_report(const SweepReport &report, const std::vector<SweepVerdict> &verdicts,
                               const SweepReportText &text);

// the decks and extremes of a committed report; a missing section, an unparsed row or a deck given twice
// is an error naming the line
SweepReport read_sweep_report(const std::string &text, const std::string &source);

// the largest idle step, in ps, that a committed report of the idle-step trials chose; a report that names
// none, or names it twice, is an error
double chosen_idle_step_ps(const std::string &text, const std::string &source);

// what differs between the report's decks and digests and those of the decks as built, one line each
std::vector<std::string> digest_differences(const SweepReport &report, const std::vector<DeckResult> &built);

// what differs between a deck run afresh and the report, beyond the given share, one line each
std::vector<std::string> rerun_differences(const DeckResult &reported, const DeckResult &rerun, double share);

}  // namespace thrycap
