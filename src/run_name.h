#pragma once

#include <string>

namespace thrycap {

// the make target and commit that a generated file names
std::string run_name(const std::string &target);

// the short commit of a checkout, empty outside git
std::string commit_of(const std::string &checkout);

}  // namespace thrycap
