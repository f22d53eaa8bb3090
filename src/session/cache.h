#pragma once

#include <string>
#include <vector>

#include "session/session.h"
#include "types.h"

namespace thrycap {

// what decides the records of one point: the deck of the point run alone, in which every file that it
// names is replaced by its place in files, so that neither a run folder nor a checkout enters the key
struct PointKey {
  std::string deck;                // session deck followed by circuit deck
  std::vector<std::string> files;  // contents of the OSDI, model or header, netlist and what they include
  std::string point;
  std::string options;     // first and retry sets
  std::string evaluation;  // cases, histories and thresholds that turn the output into records
  std::string ngspice;     // version line
};

std::string sha256_hex(const std::string &text);
bool is_sha256(const std::string &text);  // 64 lowercase hexadecimal digits
std::string cache_digest(const PointKey &key);

PointKey point_key(const SessionPlan &plan, const Point &point, const std::string &ngspice);

// the digest of the first point of each plan, as point_key gives it, with each file read once for them all
std::vector<std::string> point_digests(const std::vector<SessionPlan> &plans, const std::string &ngspice);

// the cache file of every point of the plan, in plan order
std::vector<std::string> cache_files(const SessionPlan &plan, const std::string &ngspice);

// the line of ngspice -v that gives its version; ngspice that cannot be run or names none is an error
std::string ngspice_version(const std::string &dir);
std::string version_line(const std::string &output, const std::string &source);

// a cache entry: a JSON object of the point's records and the SHA-256 of their content, written when the
// entry is stored; the content is the records list as compact JSON (keys in order, numbers in shortest form)
std::string cache_entry_text(const std::vector<Record> &records);
// written beside the final name, then renamed
void write_cache_entry(const std::string &path, const std::vector<Record> &records);

// the stored records of a point, one for each case of the plan's recipe; a file that cannot be read, carries
// no digest or one that its records do not match, is not a list of records or holds other cases, another
// point or a failure is an error naming it
std::vector<Record> read_cache_entry(const std::string &path, const SessionPlan &plan, const Point &point);

}  // namespace thrycap
