#pragma once

#include <string>
#include <vector>

namespace thrycap {

std::string read_text(const std::string &path);
void write_text(const std::string &path, const std::string &text);
std::string lower(std::string text);
std::string trim(const std::string &text);
std::vector<std::string> split(const std::string &text);  // on white space
bool starts_with(const std::string &text, const std::string &prefix);
bool ends_with(const std::string &text, const std::string &suffix);

// whole text, finite, or an Error
double parse_number(const std::string &text, const std::string &what);

std::string format_number(double value, int digits = 6);
// rounded zero has no sign
std::string fixed(double value, int decimals);

std::string shell_quote(const std::string &text);

// standard output and error go to dir/output, and status is the exit status or 128 plus the signal. On Linux the
// tool is killed when the calling thread ends. keep_descriptor stays open in the tool so that a lock on it holds
// until the tool has ended.
std::string run_tool(const std::string &dir, const std::string &tool, const std::string &arguments,
                     const std::string &output, int &status, int keep_descriptor = -1);

// ngspice or OpenSTA failure line
bool is_complaint(const std::string &line);
std::string environment(const std::string &name);  // empty when unset

}  // namespace thrycap
