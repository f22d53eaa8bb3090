#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "bench/path_figures.h"
#include "bench/path_loads.h"
#include "bench/path_netlist.h"
#include "bench/path_outputs.h"
#include "kit.h"
#include "types.h"

namespace thrycap {

// the kit's INVBUF library of the flavour and process, which holds the driver BUFx2
std::string driver_liberty(const Kit &kit, const std::string &process);

// OpenSTA and ngspice on every timed net at one corner, both edges; the header, where given,
// brings models, temperature and vdd in place of the kit's model file, and the library, where given,
// is read in place of the corner's merged one
std::vector<PathEdge> run_timed_path(const Kit &kit, const Point &corner, const std::string &run_dir,
                                     const std::string &header = "", const std::string &library_file = "");

// the corner is the argument, or else SIGNOFF_CORNER
int run_paths(const Kit &kit, const std::string &corner_name, std::ostream &out, std::ostream &err);

}  // namespace thrycap
