#include "run_name.h"

#include <cstdio>

#include "util.h"

namespace thrycap {

namespace {

std::string command_output(const std::string &command) {
  std::string text;
  FILE *pipe = popen(command.c_str(), "r");
  if (!pipe) return text;
  char buffer[256];
  while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
  pclose(pipe);
  return trim(text);
}

}  // namespace

std::string commit_of(const std::string &checkout) {
  return command_output("git -C " + shell_quote(checkout) + " rev-parse --short=12 HEAD 2>/dev/null");
}

std::string run_name(const std::string &target) {
  std::string commit = command_output("git rev-parse --short=12 HEAD 2>/dev/null");
  if (commit.empty()) return "`make " + target + "` outside a git checkout";
  std::string changes =
      command_output("git status --porcelain -- src cells decks Makefile CMakeLists.txt 2>/dev/null");
  return "`make " + target + "` at commit " + commit + (changes.empty() ? "" : " with uncommitted source changes");
}

}  // namespace thrycap
