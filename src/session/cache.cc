#include "session/cache.h"

#include <filesystem>
#include <map>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>
#include <openssl/evp.h>

#include "deck/deck.h"
#include "session/records.h"
#include "util.h"

namespace thrycap {

namespace {

using nlohmann::json;

// raise this when the same ngspice output would give other records or the entry is written differently, so that
// older entries miss (format 3 carries the SHA-256 of the records)
constexpr int entry_format = 4;

std::string exact(double value) { return format_number(value, 17); }

class Digest {
 public:
  Digest() : context_(EVP_MD_CTX_new()) {
    if (!context_ || EVP_DigestInit_ex(context_, EVP_sha256(), nullptr) != 1) {
      EVP_MD_CTX_free(context_);
      throw Error("libcrypto gives no SHA-256");
    }
  }
  ~Digest() { EVP_MD_CTX_free(context_); }
  Digest(const Digest &) = delete;
  Digest &operator=(const Digest &) = delete;

  void add(const std::string &text) {
    if (EVP_DigestUpdate(context_, text.data(), text.size()) != 1) throw Error("SHA-256 update failed");
  }

  // name and length before each field, so that no two keys run together into the same bytes
  void field(const std::string &name, const std::string &text) {
    add(name + " " + std::to_string(text.size()) + "\n");
    add(text);
    add("\n");
  }

  std::string hex() {
    unsigned char bytes[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (EVP_DigestFinal_ex(context_, bytes, &length) != 1) throw Error("SHA-256 final failed");
    static const char digits[] = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < length; ++i) {
      text += digits[bytes[i] >> 4];
      text += digits[bytes[i] & 15];
    }
    return text;
  }

 private:
  EVP_MD_CTX *context_;
};

// included paths, resolved against folder
std::vector<std::string> included_paths(const std::string &text, const std::string &folder) {
  static const std::regex include(R"(^\s*\.(include|inc|lib)\s+(\S+))", std::regex::icase);
  std::vector<std::string> paths;
  std::istringstream in(text);
  std::string line;
  std::smatch match;
  while (std::getline(in, line)) {
    if (!std::regex_search(line, match, include)) continue;
    std::string path = match[2];
    if (path.size() >= 2 && (path.front() == '"' || path.front() == '\'') && path.back() == path.front())
      path = path.substr(1, path.size() - 2);
    std::filesystem::path resolved(path);
    if (resolved.is_relative()) resolved = std::filesystem::path(folder) / resolved;
    paths.push_back(resolved.string());
  }
  return paths;
}

// files read once per session
class Files {
 public:
  const std::string &text(const std::string &path) {
    auto found = texts_.find(path);
    if (found == texts_.end()) found = texts_.insert({path, read_text(path)}).first;
    return found->second;
  }

  // depth first, place counted from 1
  size_t gather(const std::string &path, std::vector<std::string> &contents, std::map<std::string, size_t> &places) {
    std::error_code error;
    std::string canonical = std::filesystem::weakly_canonical(path, error).string();
    if (error) canonical = path;
    auto found = places.find(canonical);
    if (found != places.end()) return found->second;

    contents.push_back(text(path));
    size_t place = contents.size();
    places[canonical] = place;
    for (const auto &nested : includes(path))
      if (std::filesystem::is_regular_file(nested)) gather(nested, contents, places);
    return place;
  }

 private:
  const std::vector<std::string> &includes(const std::string &path) {
    auto found = includes_.find(path);
    if (found == includes_.end())
      found = includes_.insert({path, included_paths(text(path), std::filesystem::path(path).parent_path().string())}).first;
    return found->second;
  }

  std::map<std::string, std::string> texts_;
  std::map<std::string, std::vector<std::string>> includes_;
};

std::string options_text(const OptionSet &options) {
  return options.name + " " + options.method + " " + exact(options.reltol) + " " + exact(options.chgtol) + " " +
         std::to_string(options.ramp_segments) + " " + exact(options.max_step_ps) + "\n";
}

std::string evaluation_text(const SessionPlan &plan, const Timeline &timeline) {
  std::ostringstream text;
  text << "format " << entry_format << "\ncell " << plan.recipe.name << "\n";
  const Thresholds &t = plan.thresholds;
  for (double value : {t.slew_lower_rise, t.slew_upper_rise, t.slew_lower_fall, t.slew_upper_fall, t.input_rise,
                       t.input_fall, t.output_rise, t.output_fall})
    text << exact(value) << " ";
  text << "\n";
  for (const auto &measure : timeline.measures) {
    text << measure.index << " | " << measure.pin << " | " << to_string(measure.edge) << " | "
         << to_string(measure.kase) << " | " << measure.history << " | " << to_string(measure.state) << " | "
         << exact(measure.idle_ps) << " | " << (measure.moves ? to_string(*measure.moves) : "-") << " | " << measure.facing
         << " | " << exact(measure.swing_share) << " |";
    for (const auto &[node, level] : measure.floating_levels)
      text << " " << node << "=" << to_string(level) << "@" << measure.rails.at(node);
    text << " |";
    for (const auto &[net, share] : measure.levels) text << " " << net << "=" << exact(share);
    text << "\n";
  }
  return text.str();
}

PointKey make_key(const SessionPlan &plan, const Timeline &timeline, const Point &point, const std::string &ngspice,
                  Files &files) {
  if (trim(ngspice).empty()) throw Error("the cache needs the ngspice version line");
  PointKey key;
  std::map<std::string, size_t> places;
  auto place = [&](const std::string &path) {
    return "file" + std::to_string(files.gather(path, key.files, places));
  };

  // files named by place
  SessionPlan keyed = plan;
  keyed.osdi = place(plan.osdi);
  if (!plan.header.empty()) {
    keyed.header = place(plan.header);
  } else {
    auto model = plan.models.find(point.process);
    if (model == plan.models.end()) throw Error("no model file for process " + point.process);
    keyed.models = {{point.process, place(model->second)}};
  }
  keyed.netlist = place(plan.netlist);

  // decks of the point alone
  std::string circuit_file = "circuit_" + plan.first.name + "_0.sp";
  CircuitDeck circuit{point.name.empty() ? point.process : point.name, circuit_includes(keyed, point, true),
                      plan.ports};
  std::string body = "source " + circuit_file + "\n" +
                     point_block(plan.template_dir, timeline, plan.first, point, 1, true) + "\n";
  key.deck = session_deck(plan.template_dir, plan.recipe.name, keyed.osdi, body) + "\n" + circuit_file + "\n" +
             circuit_deck(plan.template_dir, plan.recipe, timeline, plan.first, circuit);

  // point, options and evaluation
  key.point = point.process + " " + exact(point.vdd) + " " + exact(point.temp) + " " + point.name;
  key.options = options_text(plan.first) + options_text(plan.retry);
  key.evaluation = evaluation_text(plan, timeline);
  key.ngspice = ngspice;
  return key;
}

Timeline first_timeline(const SessionPlan &plan) {
  return make_timeline(plan.recipe, plan.thresholds, plan.transition_ps, plan.first.ramp_segments, plan.idle_ps);
}

// compact JSON, which a parse and a dump reproduce
std::string entry_content(const json &records) { return records.dump(); }

// records after the digest check
std::string checked_records(const std::string &text, const std::string &path) {
  json entry;
  try {
    entry = json::parse(text);
  } catch (const json::exception &error) {
    throw Error(path + ": " + error.what());
  }
  if (!entry.is_object()) throw Error(path + ": not a cache entry, which is an object of records and their sha256");
  for (const auto &item : entry.items())
    if (item.key() != "records" && item.key() != "sha256")
      throw Error(path + ": unknown key " + item.key() + " in a cache entry");
  if (!entry.contains("sha256")) throw Error(path + ": the entry carries no digest (sha256) of its content");
  const json &digest = entry.at("sha256");
  if (!digest.is_string() || !is_sha256(digest.get<std::string>()))
    throw Error(path + ": its digest (sha256) is not 64 lowercase hexadecimal digits");
  if (!entry.contains("records")) throw Error(path + ": the entry holds no records");
  if (sha256_hex(entry_content(entry.at("records"))) != digest.get<std::string>())
    throw Error(path + ": its content does not match its digest (sha256)");
  return entry.at("records").dump();
}

bool same_point(const Point &a, const Point &b) {
  return a.process == b.process && a.vdd == b.vdd && a.temp == b.temp && a.name == b.name;
}

}  // namespace

bool is_sha256(const std::string &text) {
  return text.size() == 64 && text.find_first_not_of("0123456789abcdef") == std::string::npos;
}

std::string sha256_hex(const std::string &text) {
  Digest digest;
  digest.add(text);
  return digest.hex();
}

std::string cache_digest(const PointKey &key) {
  Digest digest;
  digest.field("deck", key.deck);
  digest.field("files", std::to_string(key.files.size()));
  for (const auto &content : key.files) digest.field("file", content);
  digest.field("point", key.point);
  digest.field("options", key.options);
  digest.field("evaluation", key.evaluation);
  digest.field("ngspice", key.ngspice);
  return digest.hex();
}

PointKey point_key(const SessionPlan &plan, const Point &point, const std::string &ngspice) {
  Files files;
  return make_key(plan, first_timeline(plan), point, ngspice, files);
}

std::vector<std::string> point_digests(const std::vector<SessionPlan> &plans, const std::string &ngspice) {
  Files files;
  std::vector<std::string> digests;
  for (const auto &plan : plans) {
    if (plan.points.empty()) throw Error(plan.recipe.name + ": a plan to digest has no point");
    digests.push_back(cache_digest(make_key(plan, first_timeline(plan), plan.points.front(), ngspice, files)));
  }
  return digests;
}

std::vector<std::string> cache_files(const SessionPlan &plan, const std::string &ngspice) {
  if (plan.cache_dir.empty()) throw Error(plan.recipe.name + ": the session has no cache folder");
  Files files;
  Timeline timeline = first_timeline(plan);
  std::vector<std::string> paths;
  for (const auto &point : plan.points)
    paths.push_back(plan.cache_dir + "/" + cache_digest(make_key(plan, timeline, point, ngspice, files)) + ".json");
  return paths;
}

std::string version_line(const std::string &output, const std::string &source) {
  static const std::regex version(R"(ngspice-[0-9])");
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line))
    if (std::regex_search(line, version)) return trim(line);
  std::string first = trim(output.substr(0, output.find('\n')));
  throw Error(source + " names no ngspice version" + (first.empty() ? " and is empty" : ", it begins '" + first + "'"));
}

std::string ngspice_version(const std::string &dir) {
  int status = 0;
  std::string output = run_tool(dir, "ngspice", "-v", "ngspice_version.out", status);
  if (status != 0) throw Error("ngspice -v ended with status " + std::to_string(status) + " in " + dir);
  return version_line(output, dir + "/ngspice_version.out");
}

std::string cache_entry_text(const std::vector<Record> &records) {
  json list = json::parse(records_to_json(records));
  json entry = json::object();
  entry["records"] = list;
  entry["sha256"] = sha256_hex(entry_content(list));
  return entry.dump(1) + "\n";
}

void write_cache_entry(const std::string &path, const std::vector<Record> &records) {
  write_text(path, cache_entry_text(records));
}

std::vector<Record> read_cache_entry(const std::string &path, const SessionPlan &plan, const Point &point) {
  std::vector<Record> records = records_from_json(checked_records(read_text(path), path), path);
  const auto cases = first_timeline(plan).measures;
  if (records.size() != cases.size())
    throw Error(path + ": " + std::to_string(records.size()) + " records where " + plan.recipe.name + " measures " +
                std::to_string(cases.size()) + " cases at a point");

  // each record against its case
  for (size_t k = 0; k < records.size(); ++k) {
    const Record &record = records[k];
    const Measure &kase = cases[k];
    if (record.cell != plan.recipe.name || record.pin != kase.pin || record.edge != kase.edge ||
        record.kase != kase.kase || record.history != kase.history || record.state != kase.state ||
        record.idle_ps != kase.idle_ps)
      throw Error(path + ": record " + std::to_string(k + 1) + " is " + describe(record) + ", not " + plan.recipe.name +
                  " " + kase.pin + " " + to_string(kase.edge) + " " + to_string(kase.kase) + " (" + kase.history +
                  ", " + to_string(kase.state) + ")");
    if (!same_point(record.point, point))
      throw Error(path + ": " + describe(record) + " is not of the point " + point_label(point) +
                  (point.name.empty() ? "" : " (" + point.name + ")"));
    if (!record.ok) throw Error(path + ": " + describe(record) + " is a failed point, which is never stored");
    if (record.thresholds != plan.thresholds)
      throw Error(path + ": " + describe(record) + " was measured at other thresholds than the session's");
    if (record.transients < 1) throw Error(path + ": " + describe(record) + " names no transient");
  }
  return records;
}

}  // namespace thrycap
