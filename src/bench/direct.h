#pragma once

#include <ostream>
#include <string>

#include "figures.h"
#include "kit.h"
#include "liberty/reader.h"

namespace thrycap {

// signoff's direct bench: one fresh run at the signoff corner on signoff's own header and
// netlist, every pin, edge and case, against the written library of that corner
// the seven capacitance figures of one input pin of a written cell group
WrittenPin written_pin(const LibertyGroup &cell, const std::string &pin, const std::string &where);

int run_direct(const Kit &kit, const std::string &name, std::ostream &out, std::ostream &err);

}  // namespace thrycap
