#include "lef.h"

#include <sstream>
#include <vector>

#include "types.h"
#include "util.h"

namespace thrycap {

double lef_area(const std::string &lef_path, const std::string &cell) {
  std::istringstream in(read_text(lef_path));
  std::string line;
  int number = 0;
  int macro_line = 0;

  while (std::getline(in, line)) {
    ++number;
    if (auto hash = line.find('#'); hash != std::string::npos) line.erase(hash);
    std::vector<std::string> words = split(line);
    if (words.empty()) continue;

    if (!macro_line) {
      if (words.size() >= 2 && words[0] == "MACRO" && words[1] == cell) macro_line = number;
      continue;
    }

    std::string where = lef_path + ":" + std::to_string(number);
    if (words[0] == "END" && words.size() >= 2 && words[1] == cell)
      throw Error(lef_path + ":" + std::to_string(macro_line) + ": MACRO " + cell +
                  " has no SIZE");
    if (words[0] != "SIZE") continue;

    if (words.back() == ";") words.pop_back();
    else if (!words.back().empty() && words.back().back() == ';') words.back().pop_back();
    if (words.size() != 4 || words[2] != "BY")
      throw Error(where + ": SIZE of MACRO " + cell + " is not 'SIZE width BY height ;'");
    double width = parse_number(words[1], where + ": SIZE width of " + cell);
    double height = parse_number(words[3], where + ": SIZE height of " + cell);
    if (width <= 0 || height <= 0)
      throw Error(where + ": SIZE of MACRO " + cell + " is not positive");
    return width * height;
  }

  if (macro_line)
    throw Error(lef_path + ":" + std::to_string(macro_line) + ": MACRO " + cell +
                " is never ended");
  throw Error(lef_path + ": no MACRO " + cell);
}

}  // namespace thrycap
