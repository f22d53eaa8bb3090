#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iomanip>
#include <sstream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "deck/recipe.h"
#include "session/cache.h"
#include "session/records.h"
#include "session/session.h"
#include "test_support.h"
#include "types.h"
#include "util.h"

using namespace thrycap;
using thrycap::testing::error_of;
using thrycap::testing::header_thresholds;

namespace {

const std::string version = "** ngspice-45 : Circuit level simulation program";

const char *version_output = R"(******
** ngspice-45 : Circuit level simulation program
** Compiled with KLU Direct Linear Solver
** Creation Date: Thu Jan  1 00:00:01 UTC 1970
******
)";

// the small latch recipe over stand-in kit files, which no test here simulates
class CacheKey : public ::testing::Test {
 protected:
  void SetUp() override {
    dir = ::testing::TempDir() + "cache_" + ::testing::UnitTest::GetInstance()->current_test_info()->name();
    std::filesystem::remove_all(dir);
    write_text(dir + "/kit/bsimcmg.osdi", std::string("\x7f" "ELF osdi\0bytes", 15));
    write_text(dir + "/kit/7nm_TT.pm", "* typical\n.model nmos_rvt nmos level=72\n");
    write_text(dir + "/kit/7nm_SS.pm", "* slow\n.model nmos_rvt nmos level=72\n");
    write_text(dir + "/netlist/DHLx1.sp", ".subckt DHLx1_ASAP7_75t_R VDD VSS CLK D Q\n.ends\n");

    plan.recipe = read_recipe("tests/cases/unit/recipe_good.toml");
    plan.ports = {"VDD", "VSS", "CLK", "D", "Q"};
    plan.thresholds = header_thresholds();
    plan.osdi = dir + "/kit/bsimcmg.osdi";
    plan.netlist = dir + "/netlist/DHLx1.sp";
    plan.models = {{"tt", dir + "/kit/7nm_TT.pm"}, {"ss", dir + "/kit/7nm_SS.pm"}};
    plan.points = {point};
    plan.run_dir = dir + "/run";
    plan.cache_dir = dir + "/cache";
  }

  std::string digest(const SessionPlan &of) const { return cache_digest(point_key(of, of.points.front(), version)); }
  std::string digest() const { return digest(plan); }

  // the plan's digest after the change differs from the one before it
  void expect_miss(const std::function<void(SessionPlan &)> &change, const std::string &what) {
    std::string before = digest();
    SessionPlan changed = plan;
    change(changed);
    EXPECT_NE(digest(changed), before) << what;
  }

  std::string dir;
  Point point{"tt", 0.7, 25, "tt_0p70v_25c"};
  SessionPlan plan;
};

// one record for each case of the small recipe, as a point that passed on its retry leaves them
std::vector<Record> stored_records(const SessionPlan &plan, const Point &point) {
  std::vector<Record> records;
  double value = 0.5;
  for (const auto &kase : plan.recipe.measured_cases()) {
    Record record;
    record.cell = plan.recipe.name;
    record.pin = kase.pin;
    record.edge = kase.edge;
    record.kase = kase.kase;
    record.history = kase.history;
    record.state = kase.state;
    record.point = point;
    record.ok = true;
    record.value_ff = value += 0.0123456789;
    record.facing_move = kase.kase == Case::switching ? 0.97 : 0.02;
    record.transients = 2;
    record.thresholds = plan.thresholds;
    record.floating = {{"N_M3_s", 0.61}};
    records.push_back(record);
  }
  return records;
}

}  // namespace

TEST(Sha256, KnownDigests) {
  EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

// every field of the key counts, and a byte moved from one field to the next is another key
TEST(Sha256, EachFieldOfTheKeyCounts) {
  PointKey key{"deck", {"osdi", "model", "netlist"}, "tt 0.7 25", "first", "cases", version};
  std::string base = cache_digest(key);
  EXPECT_EQ(base.size(), 64u);
  EXPECT_EQ(base.find_first_not_of("0123456789abcdef"), std::string::npos) << base;
  EXPECT_EQ(cache_digest(key), base);

  std::vector<std::function<void(PointKey &)>> changes = {
      [](PointKey &k) { k.deck += " "; },
      [](PointKey &k) { k.files[1] += " "; },
      [](PointKey &k) { k.files.push_back(""); },
      [](PointKey &k) { k.point = "tt 0.7 26"; },
      [](PointKey &k) { k.options += "x"; },
      [](PointKey &k) { k.evaluation += "x"; },
      [](PointKey &k) { k.ngspice = "** ngspice-46 : Circuit level simulation program"; },
      [](PointKey &k) { k.deck = "dec"; k.files[0] = "kosdi"; },
  };
  for (size_t k = 0; k < changes.size(); ++k) {
    PointKey changed = key;
    changes[k](changed);
    EXPECT_NE(cache_digest(changed), base) << "change " << k;
  }
}

TEST_F(CacheKey, DeckOfThePointAloneNamesNoPath) {
  PointKey key = point_key(plan, point, version);
  EXPECT_EQ(key.deck.find(dir), std::string::npos) << key.deck;
  EXPECT_NE(key.deck.find("osdi file1\n"), std::string::npos) << key.deck;
  EXPECT_NE(key.deck.find(".param vdd=0.7\n.include file2\n.include file3\n.temp 25\n"), std::string::npos) << key.deck;
  EXPECT_NE(key.deck.find("source circuit_first_0.sp\n"), std::string::npos) << key.deck;
  EXPECT_NE(key.deck.find("echo thrycap point 1 tt 0.7 25"), std::string::npos) << key.deck;
  EXPECT_EQ(key.deck.find("alterparam"), std::string::npos) << key.deck;
  ASSERT_EQ(key.files.size(), 3u);
  EXPECT_EQ(key.files[0].size(), 15u);
  EXPECT_EQ(key.files[1], read_text(plan.models.at("tt")));
  EXPECT_EQ(key.files[2], read_text(plan.netlist));
  EXPECT_EQ(key.ngspice, version);
}

// the same texts in another folder, another run folder and another cache folder give the same key
TEST_F(CacheKey, SameTextsElsewhereHit) {
  std::string before = digest();
  std::filesystem::create_directories(dir + "/elsewhere");
  std::filesystem::copy(dir + "/kit", dir + "/elsewhere/kit", std::filesystem::copy_options::recursive);
  std::filesystem::copy(dir + "/netlist", dir + "/elsewhere/netlist", std::filesystem::copy_options::recursive);
  SessionPlan moved = plan;
  moved.osdi = dir + "/elsewhere/kit/bsimcmg.osdi";
  moved.netlist = dir + "/elsewhere/netlist/DHLx1.sp";
  moved.models = {{"tt", dir + "/elsewhere/kit/7nm_TT.pm"}};
  moved.run_dir = dir + "/another_run";
  moved.cache_dir = dir + "/another_cache";
  EXPECT_EQ(digest(moved), before);

  // a session of several points runs them otherwise, and each keeps the key of its deck alone
  moved.points = {Point{"ss", 0.55, -40, ""}, point};
  moved.models["ss"] = plan.models.at("ss");
  moved.alone = true;
  EXPECT_EQ(cache_digest(point_key(moved, point, version)), before);
}

TEST_F(CacheKey, ChangedModelMisses) {
  std::string before = digest();
  write_text(plan.models.at("tt"), read_text(plan.models.at("tt")) + "+ phig=4.3\n");
  EXPECT_NE(digest(), before);
}

TEST_F(CacheKey, ChangedNetlistMisses) {
  std::string before = digest();
  write_text(plan.netlist, ".subckt DHLx1_ASAP7_75t_R VDD VSS CLK D Q\nC1 D 0 1f\n.ends\n");
  EXPECT_NE(digest(), before);
}

TEST_F(CacheKey, ChangedOsdiMisses) {
  std::string before = digest();
  write_text(plan.osdi, std::string("\x7f" "ELF osdi\0bytez", 15));
  EXPECT_NE(digest(), before);
}

// a file that the model includes by a relative path counts, and a path that does not exist is passed over
TEST_F(CacheKey, FileIncludedByTheModelCounts) {
  write_text(dir + "/kit/corner.inc", ".param lint=1n\n");
  write_text(plan.models.at("tt"), "* typical\n.include 'corner.inc'\n.lib nokit.lib tt\n.lib tt\n");
  PointKey key = point_key(plan, point, version);
  ASSERT_EQ(key.files.size(), 4u);
  EXPECT_EQ(key.files[2], ".param lint=1n\n");

  std::string before = cache_digest(key);
  write_text(dir + "/kit/corner.inc", ".param lint=2n\n");
  EXPECT_NE(digest(), before);
}

TEST_F(CacheKey, ChangedRecipeMisses) {
  expect_miss([](SessionPlan &p) { p.recipe.period_ps = 250; }, "period");
  expect_miss([](SessionPlan &p) { p.recipe.steps.pop_back(); }, "one step fewer");
  expect_miss([](SessionPlan &p) { p.idle_ps = 1e3; }, "the settled cases after an idle");
  expect_miss([](SessionPlan &p) { p.recipe.facing["D"][Edge::rise] = "N_M4_d"; }, "facing node");
  expect_miss([](SessionPlan &p) { p.transition_ps = 20; }, "input transition");
  expect_miss([](SessionPlan &p) { p.ports = {"VDD", "VSS", "D", "CLK", "Q"}; }, "port order");

  // the deck stays the same, and the records would name other cases
  expect_miss([](SessionPlan &p) { p.recipe.steps.at(0).history = "renamed"; }, "history name");
  expect_miss([](SessionPlan &p) { p.recipe.steps.at(0).moves = Edge::rise; }, "facing direction");
  expect_miss([](SessionPlan &p) { p.recipe.name = "DLLx1"; }, "cell name");
  expect_miss([](SessionPlan &p) { p.thresholds.input_rise = 40; }, "delay threshold");
}

// a point runs no settle section, so its key holds none; a deck of settled cases holds it and its idle
TEST_F(CacheKey, SettleSectionCountsOnlyWithAnIdle) {
  SessionPlan moved = plan;
  moved.recipe.settle.at(1).idle = !moved.recipe.settle.at(1).idle;
  EXPECT_EQ(digest(moved), digest());

  plan.idle_ps = 1e5;
  expect_miss([](SessionPlan &p) { p.recipe.settle.at(1).idle = !p.recipe.settle.at(1).idle; }, "an idle moved");
  expect_miss([](SessionPlan &p) { p.idle_ps = 1e3; }, "a shorter idle");
  expect_miss([](SessionPlan &p) { p.recipe.settle.at(0).history = "renamed"; }, "settled history name");
}

TEST_F(CacheKey, ChangedTemplateMisses) {
  std::string before = digest();
  std::filesystem::copy("decks", dir + "/decks");
  SessionPlan copied = plan;
  copied.template_dir = dir + "/decks";
  EXPECT_EQ(digest(copied), before);
  write_text(dir + "/decks/point.sp", read_text("decks/point.sp") + "echo more\n");
  EXPECT_NE(digest(copied), before);
}

TEST_F(CacheKey, ChangedPointMisses) {
  auto at = [&](const Point &other) {
    SessionPlan changed = plan;
    changed.points = {other};
    return digest(changed);
  };
  std::string before = digest();
  EXPECT_NE(at({"tt", 0.71, 25, "tt_0p70v_25c"}), before);
  EXPECT_NE(at({"tt", 0.7, 26, "tt_0p70v_25c"}), before);
  EXPECT_NE(at({"ss", 0.7, 25, "tt_0p70v_25c"}), before);
  EXPECT_NE(at({"tt", 0.7, 25, ""}), before);
  EXPECT_NE(at({"tt", 0.7 + 1e-12, 25, "tt_0p70v_25c"}), before);
}

TEST_F(CacheKey, ChangedOptionsMiss) {
  expect_miss([](SessionPlan &p) { p.first.reltol /= 2; }, "first reltol");
  expect_miss([](SessionPlan &p) { p.first.max_step_ps /= 2; }, "first largest step");
  expect_miss([](SessionPlan &p) { p.retry.max_step_ps /= 2; }, "retry largest step");
  expect_miss([](SessionPlan &p) { p.retry.method = "trap"; }, "retry method");
}

TEST_F(CacheKey, ChangedNgspiceMisses) {
  std::string before = digest();
  EXPECT_NE(cache_digest(point_key(plan, point, "** ngspice-46 : Circuit level simulation program")), before);
  EXPECT_NE(error_of([&] { point_key(plan, point, ""); }), "");
}

// each point has a file of its own in the cache folder, the same wherever it stands in the plan
// digests of several plans that share their files are each the digest of its own key, in either order
TEST_F(CacheKey, DigestsOfPlansSharingTheirFiles) {
  SessionPlan slow = plan;
  slow.points = {{"ss", 0.55, 125, ""}};
  slow.idle_ps = 1e5;
  std::vector<SessionPlan> plans = {plan, slow};
  for (int order = 0; order < 2; ++order) {
    auto digests = point_digests(plans, version);
    ASSERT_EQ(digests.size(), 2u);
    for (size_t k = 0; k < plans.size(); ++k)
      EXPECT_EQ(digests[k], cache_digest(point_key(plans[k], plans[k].points.front(), version))) << k;
    EXPECT_NE(digests[0], digests[1]);
    std::swap(plans[0], plans[1]);
  }
  SessionPlan none = plan;
  none.points.clear();
  EXPECT_NE(error_of([&] { point_digests({plan, none}, version); }).find("has no point"), std::string::npos);
}

TEST_F(CacheKey, FileOfEachPoint) {
  Point slow{"ss", 0.55, 125, ""};
  plan.points = {point, slow};
  auto files = cache_files(plan, version);
  ASSERT_EQ(files.size(), 2u);
  EXPECT_NE(files[0], files[1]);
  EXPECT_EQ(files[0], plan.cache_dir + "/" + digest() + ".json");

  plan.points = {slow, point};
  auto swapped = cache_files(plan, version);
  EXPECT_EQ(swapped[0], files[1]);
  EXPECT_EQ(swapped[1], files[0]);
}

TEST_F(CacheKey, MissingFileIsAnError) {
  std::filesystem::remove(plan.netlist);
  EXPECT_NE(error_of([&] { digest(); }).find("cannot read " + plan.netlist), std::string::npos);
}

TEST(NgspiceVersion, LineThatNamesTheVersion) {
  EXPECT_EQ(version_line(version_output, "ngspice_version.out"), version);
  std::string message = error_of([] { version_line("******\n** Circuit level simulation program\n", "v.out"); });
  EXPECT_NE(message.find("v.out names no ngspice version, it begins '******'"), std::string::npos) << message;
  message = error_of([] { version_line("", "v.out"); });
  EXPECT_NE(message.find("v.out names no ngspice version and is empty"), std::string::npos) << message;
}

// an entry is JSON: the records and the SHA-256 of their compact text
TEST_F(CacheKey, HitReturnsTheStoredRecords) {
  auto records = stored_records(plan, point);
  std::string path = cache_files(plan, version).front();
  write_cache_entry(path, records);
  auto found = read_cache_entry(path, plan, point);
  EXPECT_EQ(records_to_json(found), records_to_json(records));
  ASSERT_EQ(found.size(), 5u);
  EXPECT_EQ(found[0].transients, 2);
  EXPECT_EQ(found[3].value_ff, records[3].value_ff);

  auto entry = nlohmann::json::parse(read_text(path));
  ASSERT_TRUE(entry.is_object());
  EXPECT_EQ(entry.size(), 2u);
  EXPECT_EQ(entry.at("records"), nlohmann::json::parse(records_to_json(records)));
  EXPECT_EQ(entry.at("sha256"), sha256_hex(entry.at("records").dump()));
  EXPECT_EQ(read_text(path), cache_entry_text(records));
  for (const auto &file : std::filesystem::directory_iterator(plan.cache_dir))
    EXPECT_EQ(file.path().string(), path) << "a file left beside the entry";
}

// a garbled or unreadable entry is an error naming its file, never a miss or a zero
TEST_F(CacheKey, GarbledEntryIsAnError) {
  auto records = stored_records(plan, point);
  std::string path = cache_files(plan, version).front();
  std::string good = cache_entry_text(records);

  auto garbled = [&](const std::string &text, const std::string &words) {
    write_text(path, text);
    std::string message = error_of([&] { read_cache_entry(path, plan, point); });
    EXPECT_EQ(message.rfind(path, 0), 0u) << "'" << words << "': " << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  };
  auto with = [&](const std::function<void(std::vector<Record> &)> &change) {
    auto changed = records;
    change(changed);
    return cache_entry_text(changed);
  };
  // records text with its own digest, as a session would store it if it wrote such records
  auto signed_entry = [](const std::string &records_text) {
    auto list = nlohmann::json::parse(records_text);
    return nlohmann::json{{"records", list}, {"sha256", sha256_hex(list.dump())}}.dump(1);
  };

  garbled("", "parse error");
  garbled(good.substr(0, good.size() / 2), "parse error");
  garbled(records_to_json(records), "not a cache entry");
  garbled(signed_entry("{}"), "not a list of records");
  garbled(signed_entry("[]"), "0 records where DHLx1 measures 5 cases");
  garbled(with([](auto &r) { r.pop_back(); }), "4 records where DHLx1 measures 5 cases");
  garbled(with([](auto &r) { std::swap(r[0], r[1]); }), "record 1 is DHLx1 D fall");
  garbled(with([](auto &r) { r[2].point.vdd = 0.71; }), "is not of the point tt 0.7 25 (tt_0p70v_25c)");
  garbled(with([](auto &r) { r[2].point.name = "ff_0p77v_0c"; }), "is not of the point");
  garbled(with([](auto &r) { r[4].ok = false; }), "is a failed point");
  garbled(with([](auto &r) { r[4].value_ff = 0; }), "has a value that is not a positive number");
  garbled(with([](auto &r) { r[3].thresholds.slew_lower_rise = 20; }), "other thresholds");
  garbled(with([](auto &r) { r[1].transients = 0; }), "names no transient");
  garbled(with([](auto &r) { r[2].idle_ps = 1e3; }), "record 3 is");

  std::string unset = records_to_json(records);
  unset.replace(unset.find("\"value_ff\""), 10, "\"value_fF\"");
  garbled(signed_entry(unset), "value_ff");

  std::filesystem::remove(path);
  std::filesystem::create_directories(path);
  EXPECT_NE(error_of([&] { read_cache_entry(path, plan, point); }).find(path), std::string::npos);
}

namespace {

// the entry's text with the n-th value_ff (from 0) moved by the given fF, as an edit by hand would leave it
std::string with_value_moved(const std::string &text, size_t n, double by) {
  size_t at = 0;
  for (size_t k = 0; k <= n; ++k) {
    at = text.find("\"value_ff\": ", at);
    if (at == std::string::npos) return "";
    at += 12;
  }
  size_t end = text.find_first_of(",\n}", at);
  std::ostringstream value;
  value << std::setprecision(15) << std::stod(text.substr(at, end - at)) + by;
  return text.substr(0, at) + value.str() + text.substr(end);
}

}  // namespace

// an entry is taken only when its records match the digest stored with them
TEST_F(CacheKey, EntryMustMatchItsDigest) {
  auto records = stored_records(plan, point);
  std::string path = cache_files(plan, version).front();
  write_cache_entry(path, records);
  std::string good = read_text(path);
  EXPECT_EQ(records_to_json(read_cache_entry(path, plan, point)), records_to_json(records));

  auto refused = [&](const std::string &text, const std::string &words) {
    write_text(path, text);
    std::string message = error_of([&] { read_cache_entry(path, plan, point); });
    EXPECT_EQ(message.rfind(path + ": ", 0), 0u) << "'" << words << "': " << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  };

  // one value edited by 1e-6 fF, in the text as a hand would do it
  std::string edited = with_value_moved(good, 3, 1e-6);
  ASSERT_NE(edited, good);
  ASSERT_NE(edited, "");
  auto parsed = nlohmann::json::parse(edited);
  ASSERT_NEAR(parsed.at("records").at(3).at("value_ff").get<double>(), records[3].value_ff + 1e-6, 1e-12);
  refused(edited, "its content does not match its digest");

  // the digest removed, garbled or of other content
  auto entry = nlohmann::json::parse(good);
  auto without = entry;
  without.erase("sha256");
  refused(without.dump(1), "carries no digest");
  auto garbled = entry;
  garbled["sha256"] = "not a digest";
  refused(garbled.dump(1), "is not 64 lowercase hexadecimal digits");
  garbled["sha256"] = 42;
  refused(garbled.dump(1), "is not 64 lowercase hexadecimal digits");
  std::string digest = entry.at("sha256");
  garbled["sha256"] = std::string(digest.rbegin(), digest.rend());
  refused(garbled.dump(1), "its content does not match its digest");
  garbled["sha256"] = sha256_hex(records_to_json(records));
  refused(garbled.dump(1), "its content does not match its digest");

  // the records taken away or a key added beside them
  auto bare = entry;
  bare.erase("records");
  refused(bare.dump(1), "holds no records");
  auto more = entry;
  more["note"] = "edited";
  refused(more.dump(1), "unknown key note");

  // the digest is of the records, not of their layout
  write_text(path, entry.dump());
  EXPECT_EQ(records_to_json(read_cache_entry(path, plan, point)), records_to_json(records));
}

// a session stops at an edited entry rather than taking its value or simulating the point again; ngspice here
// is a stand-in that gives the version line and fails for a deck
TEST_F(CacheKey, SessionStopsAtAnEditedEntry) {
  std::string path_variable = environment("PATH");
  write_text(dir + "/bin/ngspice", "#!/bin/sh\n[ \"$1\" = -v ] || exit 3\necho '" + version + "'\n");
  std::filesystem::permissions(dir + "/bin/ngspice", std::filesystem::perms::owner_all);
  auto session = [&](SessionTally &tally) {
    setenv("PATH", (dir + "/bin:" + path_variable).c_str(), 1);
    std::string message = error_of([&] {
      auto found = run_session(plan, &tally);
      EXPECT_EQ(records_to_json(found), records_to_json(stored_records(plan, point)));
    });
    setenv("PATH", path_variable.c_str(), 1);
    return message;
  };

  std::string path = cache_files(plan, version).front();
  write_cache_entry(path, stored_records(plan, point));
  SessionTally tally;
  EXPECT_EQ(session(tally), "");
  EXPECT_EQ(tally.cached, 1u);

  write_text(path, with_value_moved(read_text(path), 0, 1e-6));
  std::string message = session(tally);
  EXPECT_EQ(message.rfind(path + ": its content does not match its digest", 0), 0u) << message;
}

// ngspice that cannot be run, that fails or that names no version stops the session
TEST(NgspiceVersion, ReadFailureIsAnError) {
  std::string dir = ::testing::TempDir() + "ngspice_version";
  std::filesystem::remove_all(dir);
  std::filesystem::create_directories(dir + "/bin");
  std::string path = environment("PATH");
  auto with_path = [&](const std::string &value) {
    setenv("PATH", value.c_str(), 1);
    std::string message = error_of([&] { ngspice_version(dir); });
    setenv("PATH", path.c_str(), 1);
    return message;
  };
  auto stand_in = [&](const std::string &body) {
    write_text(dir + "/bin/ngspice", "#!/bin/sh\n" + body + "\n");
    std::filesystem::permissions(dir + "/bin/ngspice", std::filesystem::perms::owner_all);
  };

  EXPECT_NE(with_path(dir + "/none").find("ngspice could not be run"), std::string::npos);
  stand_in("echo '** ngspice-45 : Circuit level simulation program'; exit 1");
  EXPECT_NE(with_path(dir + "/bin").find("ngspice -v ended with status 1"), std::string::npos);
  stand_in("echo '******'");
  EXPECT_NE(with_path(dir + "/bin").find("names no ngspice version, it begins '******'"), std::string::npos);
  stand_in("printf '******\\n** ngspice-45 : Circuit level simulation program\\n'");
  setenv("PATH", (dir + "/bin").c_str(), 1);
  std::string line = ngspice_version(dir);
  setenv("PATH", path.c_str(), 1);
  EXPECT_EQ(line, version);
}
