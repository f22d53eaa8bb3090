#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/deck.h"
#include "deck/recipe.h"
#include "session/raw.h"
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
  std::string header;  // replaces models when set
  std::vector<Point> points;
  double idle_ps = 0;  // 0 for short histories
  bool alone = false;  // a deck for each point
  std::string run_dir;
  std::string cache_dir;  // empty for no cache
  std::string template_dir = "decks";
  OptionSet first = first_options();
  OptionSet retry = retry_options();
};

struct SessionTally {
  size_t points = 0;
  size_t cached = 0;
  long iterations = 0;  // Newton iterations, retries included
  long timepoints = 0;
};

// a failed point is retried once with the retry set and fails its records if it fails again. A circuit that did
// not load throws CircuitNotLoaded after the points that passed are cached.
std::vector<Record> run_session(const SessionPlan &plan, SessionTally *tally = nullptr);

// session records, failed included
struct CircuitNotLoaded : Error {
  CircuitNotLoaded(const std::string &message, std::vector<Record> records);
  std::vector<Record> records;
};

// .param, .include and .temp lines
std::vector<std::string> circuit_includes(const SessionPlan &plan, const Point &point, bool alone);

// one point block
struct PointOutput {
  std::string label;  // point the block names
  std::map<std::string, double> values;
  std::vector<std::string> messages;
  bool ended = false;
  long iterations = -1, timepoints = -1;  // as ngspice's rusage gives them
};
std::map<int, PointOutput> parse_output(const std::string &text);

// complaints outside the point blocks, by the block that they come before. Those before block n came from loading
// its circuit or setting its supply and temperature, and those after the last block that began belong to the next.
std::map<int, std::vector<std::string>> complaints_before(const std::string &text);

struct PassOutput {
  std::map<size_t, std::vector<Record>> records;  // by place in the plan
  std::vector<std::string> outside;               // complaints outside every point block
  long iterations = 0, timepoints = 0;
  std::string not_loaded;                         // empty when the circuit loaded
};

// written gives the plan's point at each block number. A point with a complaint before its block fails whatever
// values it has, because ngspice runs it on the last circuit that loaded, and the pass is then not_loaded. With
// raw_dir, each block's figures come from its raw file there; a file that is missing, truncated, of another block or
// short of a vector fails that point, naming the file.
PassOutput read_pass(const SessionPlan &plan, const Timeline &timeline, const std::map<int, size_t> &written,
                     const std::string &text, const std::string &source, const std::string &raw_dir = "");

// one point block's figures from its raw file, under the names that its meas statements would give them; the
// charge is integrated between the pin's own crossings of its thresholds. A raw file of another block is an Error,
// and a measure whose vectors do not serve leaves its figures out and says why in problems.
std::map<std::string, double> raw_values(const Timeline &timeline, const Point &point, int index,
                                         const RawPlot &plot, std::vector<std::string> &problems);

// a block naming another point than the one written there means the folder held another session's files
void validate_point_labels(const std::map<int, PointOutput> &outputs, const std::map<int, Point> &written,
                        const std::string &source);

// one session a folder, because a second would overwrite the decks that the first one's ngspice reads. The kernel
// drops the lock only when thrycap and its ngspice, which keeps the descriptor, have both ended.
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

// a node on the vss rail is low below 10 % of vdd and high above 20 %, one on the vdd rail is high above 90 % and
// low below 80 %, and between is neither
constexpr double rail_share = 0.1;
constexpr double off_rail_share = 0.2;
Level classify(double volts, const std::string &rail, double vdd, bool &between);

// level, facing and sign checks
std::vector<Record> evaluate_point(const SessionPlan &plan, const Timeline &timeline, const Point &point,
                                   const PointOutput &output, const std::vector<std::string> &global_messages);

}  // namespace thrycap
