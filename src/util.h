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

// a whole string as a finite number; anything else is an Error naming what
double parse_number(const std::string &text, const std::string &what);

std::string format_number(double value, int digits = 6);
// a fixed number of decimals, for the tables of the reports; a value that rounds to zero is written without a sign
std::string fixed(double value, int decimals);

std::string shell_quote(const std::string &text);

// runs the tool in dir, arguments split as a shell splits them, with standard output and error in dir/output;
// status is its exit status, or 128 plus the signal that ended it, and a tool that cannot be started is an Error.
// On Linux the tool is killed when the calling thread ends, however it ends. keep_descriptor, when given, stays
// open in the tool, so that a lock on it holds until the tool has ended too.
std::string run_tool(const std::string &dir, const std::string &tool, const std::string &arguments,
                     const std::string &output, int &status, int keep_descriptor = -1);

// a line in which ngspice or OpenSTA reports a failure
bool is_complaint(const std::string &line);
std::string environment(const std::string &name);  // empty when unset

}  // namespace thrycap
