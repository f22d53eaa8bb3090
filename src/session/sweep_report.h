#pragma once

#include <string>
#include <vector>

#include "session/sweep.h"

namespace thrycap {

// one deck's digest and extremes
struct DeckResult {
  std::string id;
  std::string digest;
  std::vector<EdgeExtremes> edges;
};

struct SweepReport {
  std::string cell;
  std::vector<DeckResult> decks;  // in sweep_decks() order
};

struct SweepVerdict {
  std::string deck, pin;
  Edge edge = Edge::rise;
  std::string source;  // measured, model, or model and not written
  bool judged = false; // where the cell is written
  double low = 0, high = 0, least = 0, greatest = 0;
  double ratio() const;
};

struct SweepReportText {
  std::string run;      // make target and commit
  std::string ngspice;  // version line
  double period_ps = 0;  // spacing of the walk's events
  double idle_step_ps = 0;
  std::vector<std::string> step_notes;  // idle step trials
};

std::string write_sweep_report(const SweepReport &report, const std::vector<SweepVerdict> &verdicts,
                               const SweepReportText &text);

SweepReport read_sweep_report(const std::string &text, const std::string &source);

// in ps
double chosen_idle_step_ps(const std::string &text, const std::string &source);

std::vector<std::string> digest_differences(const SweepReport &report, const std::vector<DeckResult> &built);

std::vector<std::string> rerun_differences(const DeckResult &reported, const DeckResult &rerun, double share);

}  // namespace thrycap
