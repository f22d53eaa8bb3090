#include "session/raw.h"

#include <algorithm>
#include <cmath>
#include <cstring>
#include <fstream>
#include <iterator>
#include <sstream>

#include "util.h"

namespace thrycap {

namespace {

// the text after "Key:" of a header line, or nothing when the line has another key
bool header_value(const std::string &line, const std::string &key, std::string &value) {
  if (!starts_with(line, key + ":")) return false;
  value = trim(line.substr(key.size() + 1));
  return true;
}

size_t count_of(const std::string &text, const std::string &what) {
  double value = parse_number(text, what);
  if (value < 1 || value != std::floor(value) || value > 1e9) throw Error(what + " is not a positive count: " + text);
  return static_cast<size_t>(value);
}

// index of the step [k, k + 1] that holds the time, the last step for the final time point
size_t step_of(const std::vector<double> &time, double at) {
  auto upper = std::upper_bound(time.begin(), time.end(), at);
  size_t k = static_cast<size_t>(upper - time.begin());
  if (k == 0) return 0;
  return std::min(k - 1, time.size() - 2);
}

double between(const std::vector<double> &time, const std::vector<double> &values, size_t k, double at) {
  double span = time[k + 1] - time[k];
  return values[k] + (values[k + 1] - values[k]) * (at - time[k]) / span;
}

void require_inside(const RawPlot &plot, double at, const std::string &what) {
  const auto &time = plot.time();
  if (!(at >= time.front() && at <= time.back()))
    throw Error(plot.source + ": " + what + " at " + format_number(at * 1e12) + " ps lies outside the transient, " +
                format_number(time.front() * 1e12) + " to " + format_number(time.back() * 1e12) + " ps");
}

}  // namespace

const std::vector<double> &RawPlot::vector(const std::string &name) const {
  for (size_t k = 0; k < names.size(); ++k)
    if (names[k] == name) return columns[k];
  throw Error(source + " has no vector " + name);
}

RawPlot parse_raw(const std::string &bytes, const std::string &source) {
  RawPlot plot;
  plot.source = source;

  // header
  static const std::string marker = "Binary:\n";
  size_t end = bytes.find(marker);
  if (end == std::string::npos) throw Error(source + " is not an ngspice binary raw file (no 'Binary:' line)");
  std::istringstream header(bytes.substr(0, end));
  std::string line, value, flags;
  size_t variables = 0, points = 0;
  bool listing = false;
  while (std::getline(header, line)) {
    if (listing) {
      auto words = split(line);
      if (words.size() < 3 || words[0] != std::to_string(plot.names.size()))
        throw Error(source + ": variable line '" + trim(line) + "' is not 'index name type'");
      plot.names.push_back(words[1]);
      continue;
    }
    if (header_value(line, "Title", value)) plot.title = value;
    else if (header_value(line, "Flags", value)) flags = value;
    else if (header_value(line, "No. Variables", value)) variables = count_of(value, source + ": No. Variables");
    else if (header_value(line, "No. Points", value)) points = count_of(value, source + ": No. Points");
    else if (trim(line) == "Variables:") listing = true;
  }
  if (!variables || !points) throw Error(source + ": the header gives no count of variables or of points");
  if (flags != "real") throw Error(source + ": the plot is '" + flags + "', not real");
  if (plot.names.size() != variables)
    throw Error(source + ": the header lists " + std::to_string(plot.names.size()) + " variables of " +
                std::to_string(variables));
  if (plot.names.front() != "time") throw Error(source + ": the first vector is " + plot.names.front() + ", not time");
  if (points < 2) throw Error(source + ": a transient of one time point");

  // values, point by point, little-endian doubles
  size_t start = end + marker.size();
  size_t needed = variables * points * sizeof(double);
  if (bytes.size() - start < needed)
    throw Error(source + " is truncated: " + std::to_string(bytes.size() - start) + " bytes of values where the header "
                "gives " + std::to_string(needed));
  plot.columns.assign(variables, std::vector<double>(points));
  const char *data = bytes.data() + start;
  for (size_t point = 0; point < points; ++point)
    for (size_t k = 0; k < variables; ++k) {
      double number;
      std::memcpy(&number, data + (point * variables + k) * sizeof(double), sizeof number);
      if (!std::isfinite(number))
        throw Error(source + ": " + plot.names[k] + " is not finite at time point " + std::to_string(point));
      plot.columns[k][point] = number;
    }
  const auto &time = plot.time();
  for (size_t point = 1; point < points; ++point)
    if (!(time[point] > time[point - 1]))
      throw Error(source + ": time does not increase at time point " + std::to_string(point));
  return plot;
}

RawPlot read_raw(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read the raw file " + path);
  std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  return parse_raw(bytes, path);
}

double value_at(const RawPlot &plot, const std::string &name, double time_s) {
  const auto &values = plot.vector(name);
  require_inside(plot, time_s, name);
  return between(plot.time(), values, step_of(plot.time(), time_s), time_s);
}

double crossing_time(const RawPlot &plot, const std::string &name, double level, Edge edge, double from_s,
                     double until_s) {
  const auto &values = plot.vector(name);
  const auto &time = plot.time();
  require_inside(plot, from_s, name);
  for (size_t k = step_of(time, from_s); k + 1 < time.size() && time[k] < until_s; ++k) {
    double low = values[k], high = values[k + 1];
    bool crosses = edge == Edge::rise ? (low < level && high >= level) : (low > level && high <= level);
    if (!crosses) continue;
    double at = time[k] + (level - low) * (time[k + 1] - time[k]) / (high - low);
    if (at >= from_s && at < until_s) return at;
  }
  throw Error(plot.source + ": " + name + " does not " + (edge == Edge::rise ? "rise" : "fall") + " through " +
              format_number(level) + " V between " + format_number(from_s * 1e12) + " and " +
              format_number(until_s * 1e12) + " ps");
}

double integral(const RawPlot &plot, const std::string &name, double from_s, double to_s) {
  const auto &values = plot.vector(name);
  const auto &time = plot.time();
  require_inside(plot, from_s, name + " integral");
  require_inside(plot, to_s, name + " integral");
  if (!(to_s > from_s)) throw Error(plot.source + ": integral of " + name + " over an empty interval");

  size_t first = step_of(time, from_s), last = step_of(time, to_s);
  double start = between(time, values, first, from_s);
  double stop = between(time, values, last, to_s);
  if (first == last) return (start + stop) / 2 * (to_s - from_s);

  double sum = (start + values[first + 1]) / 2 * (time[first + 1] - from_s);
  for (size_t k = first + 1; k < last; ++k) sum += (values[k] + values[k + 1]) / 2 * (time[k + 1] - time[k]);
  sum += (values[last] + stop) / 2 * (to_s - time[last]);
  return sum;
}

}  // namespace thrycap
