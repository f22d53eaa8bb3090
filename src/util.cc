#include "util.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <regex>
#include <sstream>

#include <cerrno>
#include <csignal>
#include <cstring>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>
#ifdef __linux__
#include <sys/prctl.h>
#endif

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

bool ends_with(const std::string &text, const std::string &suffix) {
  return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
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

namespace {

// failures before the tool starts
const char *const start_steps[] = {"cannot tie it to this process", "cannot enter the folder", "cannot open its output",
                                   "cannot keep the folder's lock", "cannot start a shell"};

}  // namespace

std::string run_tool(const std::string &dir, const std::string &tool, const std::string &arguments,
                     const std::string &output, int &status, int keep_descriptor) {
  // the shell only splits the arguments and then execs the tool, so that the parent-death signal reaches the tool
  // itself
  std::string command = "exec " + tool + " " + arguments;
  int report[2];
  if (::pipe2(report, O_CLOEXEC) != 0) throw Error(tool + " could not be run in " + dir + ": " + std::strerror(errno));
  [[maybe_unused]] pid_t parent = ::getpid();
  pid_t child = ::fork();
  if (child < 0) {
    int error = errno;
    ::close(report[0]);
    ::close(report[1]);
    throw Error(tool + " could not be run in " + dir + ": " + std::strerror(error));
  }

  if (child == 0) {
    // only fork-safe calls below
    auto fail = [&](int step) {
      int words[2] = {step, errno};
      ssize_t written = ::write(report[1], words, sizeof words);
      (void)written;
      ::_exit(127);
    };
#ifdef __linux__
    // the tool is killed when thrycap ends, however it ends. A parent that ended before prctl is caught by getppid.
    if (::prctl(PR_SET_PDEATHSIG, SIGKILL) != 0) fail(0);
    if (::getppid() != parent) ::_exit(127);
#endif
    if (::chdir(dir.c_str()) != 0) fail(1);
    int out = ::open(output.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (out < 0) fail(2);
    if (::dup2(out, STDOUT_FILENO) < 0 || ::dup2(out, STDERR_FILENO) < 0) fail(2);
    if (out > STDERR_FILENO) ::close(out);
    // kept open across exec, because the descriptor holds the run folder's lock while the tool lives
    if (keep_descriptor >= 0 && ::fcntl(keep_descriptor, F_SETFD, 0) != 0) fail(3);
    ::execl("/bin/sh", "sh", "-c", command.c_str(), static_cast<char *>(nullptr));
    fail(4);
  }

  // start failures
  ::close(report[1]);
  int words[2] = {0, 0};
  ssize_t got = 0;
  while ((got = ::read(report[0], words, sizeof words)) < 0 && errno == EINTR) {
  }
  ::close(report[0]);
  int raw = 0;
  while (::waitpid(child, &raw, 0) < 0)
    if (errno != EINTR) throw Error("cannot wait for " + tool + " in " + dir + ": " + std::strerror(errno));
  if (got == static_cast<ssize_t>(sizeof words) && words[0] >= 0 &&
      words[0] < static_cast<int>(std::size(start_steps)))
    throw Error(tool + " could not be run in " + dir + ": " + start_steps[words[0]] + ": " + std::strerror(words[1]));

  // shell-style exit status
  status = WIFSIGNALED(raw) ? 128 + WTERMSIG(raw) : WEXITSTATUS(raw);
  if (WIFEXITED(raw) && status == 127) throw Error(tool + " could not be run in " + dir);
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
