#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/deck.h"
#include "deck/recipe.h"
#include "types.h"

namespace thrycap {

struct SessionPlan {
  Recipe recipe;
  std::vector<std::string> ports;
  Thresholds thresholds;
  double transition_ps = input_transition_ps;
  std::string osdi;
  std::string netlist;
  std::map<std::string, std::string> models;  // process -> model file
  std::string header;  // a deck header with model, .temp and vdd; used instead of models when set
  std::vector<Point> points;
  double idle_ps = 0;  // 0: a point of short histories; otherwise the settled cases after this idle
  bool alone = false;  // every point in a deck of its own, with .temp and .param vdd
  std::string run_dir;
  std::string cache_dir;  // records of each point by the digest of its deck run alone; empty for none
  std::string template_dir = "decks";
  OptionSet first = first_options();
  OptionSet retry = retry_options();
};

// points of a session and those of them that the cache held
struct SessionTally {
  size_t points = 0;
  size_t cached = 0;
  long iterations = 0;  // Newton iterations of the transients that ran, retries included
  long timepoints = 0;
};

// every point of the plan, retried once with the second option set where it fails;
// a point that fails twice is returned as failed records, never with a value. A retry in which a circuit did not
// load (see read_pass) is a CircuitNotLoaded, after the points that passed are stored in the cache.
std::vector<Record> run_session(const SessionPlan &plan, SessionTally *tally = nullptr);

// a session whose circuit did not load: its message gives the words of ngspice, and it carries the session's
// records, the failed ones among them, for the caller to write
struct CircuitNotLoaded : Error {
  CircuitNotLoaded(const std::string &message, std::vector<Record> records);
  std::vector<Record> records;
};

// .param, .include and .temp lines of a point's circuit; alone: the circuit carries supply and temperature
std::vector<std::string> circuit_includes(const SessionPlan &plan, const Point &point, bool alone);

// the values that ngspice printed for each point, and its complaints
struct PointOutput {
  std::string label;  // the point that the block names
  std::map<std::string, double> values;
  std::vector<std::string> messages;
  bool ended = false;
  long iterations = -1, timepoints = -1;  // as ngspice's rusage gives them
};
std::map<int, PointOutput> parse_output(const std::string &text);

// ngspice's complaints outside every point block, by the number of the block that they come before: those before
// block n came from loading its circuit or setting its supply and temperature, and those after the last block that
// began belong to the next one, which never began. Each has the indented lines that follow it, where ngspice names
// the file, line or reason.
std::map<int, std::vector<std::string>> complaints_before(const std::string &text);

// what one deck of ngspice gave
struct PassOutput {
  std::map<size_t, std::vector<Record>> records;  // by the place of the point in the plan
  std::vector<std::string> outside;               // complaints outside every point block
  long iterations = 0, timepoints = 0;
  // the deck and the words of ngspice when a circuit did not load, otherwise empty
  std::string not_loaded;
};

// the records of the points of a deck from its output; written gives the point of the plan at each block number,
// and source names the deck. A point that ngspice complained before, outside every block, did not load its circuit
// (or its supply and temperature): its records fail, whatever values it has, since ngspice runs a point on the last
// circuit that loaded, and the pass is not_loaded. An ordinary failed point complains inside its block only.
PassOutput read_pass(const SessionPlan &plan, const Timeline &timeline, const std::map<int, size_t> &written,
                     const std::string &text, const std::string &source);

// a block that names another point than the one written at its place means that the folder's
// files were not this session's own
void validate_point_labels(const std::map<int, PointOutput> &outputs, const std::map<int, Point> &written,
                        const std::string &source);

// one session a folder: a second session into the same folder would overwrite the decks that the
// first one's ngspice reads; the kernel drops the lock when the process ends, however it ends, and the session's
// ngspice, which keeps the descriptor, has ended too
class FolderLock {
 public:
  explicit FolderLock(const std::string &dir);
  ~FolderLock();
  FolderLock(const FolderLock &) = delete;
  FolderLock &operator=(const FolderLock &) = delete;
  int descriptor() const { return descriptor_; }

 private:
  int descriptor_ = -1;
};

// level class of a floating stack node: one on the vss rail is low below 10 % of vdd and high above 20 %,
// one on the vdd rail high above 90 % and low below 80 %; between is neither
constexpr double rail_share = 0.1;
constexpr double off_rail_share = 0.2;
Level classify(double volts, const std::string &rail, double vdd, bool &between);

// one point's records from its output; the checks of level, facing node and sign apply
std::vector<Record> evaluate_point(const SessionPlan &plan, const Timeline &timeline, const Point &point,
                                   const PointOutput &output, const std::vector<std::string> &global_messages);

}  // namespace thrycap
