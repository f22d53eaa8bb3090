#pragma once

#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

// one real plot of an ngspice binary raw file, its vectors by column, time first
struct RawPlot {
  std::string source;
  std::string title;
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;

  // a vector by its name as ngspice writes it (v(d), i(vd)); a missing one is an Error naming the file
  const std::vector<double> &vector(const std::string &name) const;
  const std::vector<double> &time() const { return columns.front(); }
};

// the first plot of a raw file; a garbled header, a complex plot, a time that does not increase, a value that is
// not finite, or fewer bytes than the header promises is an Error naming the file
RawPlot parse_raw(const std::string &bytes, const std::string &source);
RawPlot read_raw(const std::string &path);

// linear between the simulator's time points, as ngspice's meas find does
double value_at(const RawPlot &plot, const std::string &name, double time_s);

// the first time at or after from_s and before until_s at which the vector reaches level on the given edge, found
// within its step by linear interpolation; a vector that does not reach it in that window is an Error
double crossing_time(const RawPlot &plot, const std::string &name, double level, Edge edge, double from_s,
                     double until_s);

// trapezoidal integral of a vector from from_s to to_s, on the simulator's own time points, the two ends
// interpolated within their steps, as ngspice's meas integ does
double integral(const RawPlot &plot, const std::string &name, double from_s, double to_s);

}  // namespace thrycap
