#pragma once

#include <string>
#include <vector>

#include "session/session.h"
#include "types.h"

namespace thrycap {

// the deck names each file by its place in files, so that neither a run folder nor a checkout enters the key
struct PointKey {
  std::string deck;                // decks of the point alone
  std::vector<std::string> files;  // contents of every file read
  std::string point;
  std::string options;     // first and retry sets
  std::string evaluation;  // cases, histories and thresholds
  std::string ngspice;     // version line
};

std::string sha256_hex(const std::string &text);
bool is_sha256(const std::string &text);  // 64 lowercase hexadecimal digits
std::string cache_digest(const PointKey &key);

PointKey point_key(const SessionPlan &plan, const Point &point, const std::string &ngspice);

// of each plan's first point
std::vector<std::string> point_digests(const std::vector<SessionPlan> &plans, const std::string &ngspice);

// in plan order
std::vector<std::string> cache_files(const SessionPlan &plan, const std::string &ngspice);

// version line of ngspice -v
std::string ngspice_version(const std::string &dir);
std::string version_line(const std::string &output, const std::string &source);

// the records and the SHA-256 of their compact JSON (keys in order, numbers in shortest form)
std::string cache_entry_text(const std::vector<Record> &records);
void write_cache_entry(const std::string &path, const std::vector<Record> &records);

// an Error for any mismatch
std::vector<Record> read_cache_entry(const std::string &path, const SessionPlan &plan, const Point &point);

}  // namespace thrycap
