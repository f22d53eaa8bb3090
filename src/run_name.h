#pragma once

#include <string>

namespace thrycap {

// make target and commit
std::string run_name(const std::string &target);

// short commit, empty outside git
std::string commit_of(const std::string &checkout);

}  // namespace thrycap
