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

// an Error unless one record for each case
std::vector<Record> cell_records(const Recipe &recipe, const std::vector<Record> &records, const std::string &corner,
                                 const Thresholds &thresholds, const std::string &source);

// line per failed record
std::vector<std::string> failures(const std::vector<Record> &records);

// range over each input's cases
std::vector<PinCapacitance> pin_figures(const std::vector<Record> &records, const std::vector<std::string> &inputs);

std::string describe(const Record &record);

}  // namespace thrycap
