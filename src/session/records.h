#pragma once

#include <string>
#include <vector>

#include "deck/recipe.h"
#include "types.h"

namespace thrycap {

std::string records_to_json(const std::vector<Record> &records);
std::vector<Record> records_from_json(const std::string &text, const std::string &source);
std::vector<Record> read_records(const std::string &path);
void write_records(const std::string &path, const std::vector<Record> &records);

// the records of a cell at a named corner, one for every case of its recipe and measured at the given
// thresholds; a missing, repeated or foreign record is an error naming its case, corner and source
std::vector<Record> cell_records(const Recipe &recipe, const std::vector<Record> &records, const std::string &corner,
                                 const Thresholds &thresholds, const std::string &source);

// failed records as lines naming cell, pin, edge, case and corner
std::vector<std::string> failures(const std::vector<Record> &records);

// Liberty figures of each input from its cases; a failed or missing case is an error
std::vector<PinCapacitance> pin_figures(const std::vector<Record> &records, const std::vector<std::string> &inputs);

std::string describe(const Record &record);

}  // namespace thrycap
