#include "util.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include <sys/wait.h>
#include <unistd.h>

#include "types.h"

namespace thrycap {

bool Thresholds::operator==(const Thresholds &other) const {
  return slew_lower_rise == other.slew_lower_rise && slew_upper_rise == other.slew_upper_rise &&
         slew_lower_fall == other.slew_lower_fall && slew_upper_fall == other.slew_upper_fall &&
         input_rise == other.input_rise && input_fall == other.input_fall && output_rise == other.output_rise &&
         output_fall == other.output_fall;
}

const char *to_string(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

const char *to_string(Case kase) {
  switch (kase) {
    case Case::switching: return "switching";
    case Case::held: return "held";
    case Case::single: return "single";
    case Case::swept: return "swept";
  }
  return "?";
}

const char *to_string(State state) { return state == State::short_spacing ? "short" : "settled"; }

State state_from(const std::string &text) {
  if (text == "short") return State::short_spacing;
  if (text == "settled") return State::settled;
  throw Error("unknown state '" + text + "'");
}

Edge edge_from(const std::string &text) {
  if (text == "rise") return Edge::rise;
  if (text == "fall") return Edge::fall;
  throw Error("unknown edge '" + text + "'");
}

Case case_from(const std::string &text) {
  if (text == "switching") return Case::switching;
  if (text == "held") return Case::held;
  if (text == "single") return Case::single;
  if (text == "swept") return Case::swept;
  throw Error("unknown case '" + text + "'");
}

std::string read_text(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_text(const std::string &path, const std::string &text) {
  std::filesystem::path target(path);
  if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());

  // write beside and rename, so a reader never sees half a file
  std::string partial = path + ".partial." + std::to_string(getpid());
  {
    std::ofstream out(partial, std::ios::binary);
    if (!out) throw Error("cannot write " + path);
    out << text;
    if (!out) throw Error("cannot write " + path);
  }
  std::filesystem::rename(partial, target);
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::string trim(const std::string &text) {
  auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  auto last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::vector<std::string> split(const std::string &text) {
  std::istringstream in(text);
  std::vector<std::string> words;
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

bool starts_with(const std::string &text, const std::string &prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

double parse_number(const std::string &text, const std::string &what) {
  std::string clean = trim(text);
  if (clean.empty()) throw Error(what + ": no number");
  char *end = nullptr;
  double value = std::strtod(clean.c_str(), &end);
  if (end != clean.c_str() + clean.size() || !std::isfinite(value))
    throw Error(what + ": '" + clean + "' is not a number");
  return value;
}

std::string format_number(double value, int digits) {
  std::ostringstream out;
  out.precision(digits);
  out << value;
  return out.str();
}

std::string shell_quote(const std::string &text) {
  std::string quoted = "'";
  for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return quoted + "'";
}

std::string run_tool(const std::string &dir, const std::string &tool, const std::string &arguments,
                     const std::string &output, int &status) {
  std::string command = "cd " + shell_quote(dir) + " && " + tool + " " + arguments + " > " + shell_quote(output) +
                        " 2>&1";
  int raw = std::system(command.c_str());
  if (raw == -1 || !WIFEXITED(raw) || WEXITSTATUS(raw) == 127) throw Error(tool + " could not be run in " + dir);
  status = WEXITSTATUS(raw);
  return read_text(dir + "/" + output);
}

bool is_complaint(const std::string &line) {
  static const std::regex complaint(R"(error|fail|abort|too small|singular|not found|no such|cannot)",
                                    std::regex::icase);
  return std::regex_search(line, complaint);
}

std::string environment(const std::string &name) {
  const char *value = std::getenv(name.c_str());
  return value ? value : "";
}

std::string fixed(double value, int decimals) {
  if (std::fabs(value) < 0.5 * std::pow(10.0, -decimals)) value = 0;
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
  return buffer;
}

}  // namespace thrycap
