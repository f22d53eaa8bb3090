#pragma once

#include <string>
#include <vector>

#include "types.h"

namespace thrycap {

std::string records_to_json(const std::vector<Record> &records);
std::vector<Record> records_from_json(const std::string &text, const std::string &source);
std::vector<Record> read_records(const std::string &path);
void write_records(const std::string &path, const std::vector<Record> &records);

// the records of one cell at one named corner; an absent corner is an error
std::vector<Record> records_at(const std::vector<Record> &records, const std::string &corner);

// failed records as lines naming cell, pin, edge, case and corner
std::vector<std::string> failures(const std::vector<Record> &records);

// Liberty figures of each input from its cases; a failed or missing case is an error
std::vector<PinCapacitance> pin_figures(const std::vector<Record> &records, const std::vector<std::string> &inputs);

std::string describe(const Record &record);

}  // namespace thrycap
