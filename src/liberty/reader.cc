#include "liberty/reader.h"

#include <cstring>
#include <sstream>
#include <tuple>

#include "util.h"

namespace thrycap {

const std::string *LibertyGroup::attribute(const std::string &name) const {
  for (const auto &[key, value] : simple)
    if (key == name) return &value;
  return nullptr;
}

const std::vector<std::string> *LibertyGroup::complex_attribute(const std::string &name) const {
  for (const auto &[key, values] : complex)
    if (key == name) return &values;
  return nullptr;
}

std::vector<const LibertyGroup *> LibertyGroup::children(const std::string &kind) const {
  std::vector<const LibertyGroup *> found;
  for (const auto &group : groups)
    if (group.type == kind) found.push_back(&group);
  return found;
}

const LibertyGroup *LibertyGroup::child(const std::string &kind, const std::string &arg) const {
  for (const auto &group : groups) {
    if (group.type != kind) continue;
    for (const auto &name : group.args)
      if (name == arg) return &group;
  }
  return nullptr;
}

std::string LibertyGroup::where(const std::string &name) const {
  auto at = [&](const auto &attributes, const std::vector<int> &lines) {
    for (size_t i = 0; i < attributes.size() && i < lines.size(); ++i)
      if (attributes[i].first == name) return lines[i];
    return 0;
  };
  int found = name.empty() ? 0 : at(simple, simple_lines);
  if (!found && !name.empty()) found = at(complex, complex_lines);
  return source + ":" + std::to_string(found ? found : line);
}

namespace {

struct Token {
  enum Kind { word, string, punct, end } kind = end;
  std::string text;
  int line = 0;
  bool after_newline = false;
};

class Lexer {
 public:
  Lexer(const std::string &text, const std::string &source) : text_(text), source_(source) {}

  [[noreturn]] void fail(int line, const std::string &message) const {
    throw Error(source_ + ":" + std::to_string(line) + ": " + message);
  }

  const Token &peek() {
    if (!ready_) {
      next_ = scan();
      ready_ = true;
    }
    return next_;
  }

  Token take() {
    peek();
    ready_ = false;
    return std::move(next_);
  }

  const std::string &source() const { return source_; }

 private:
  static bool is_punct(char c) { return std::strchr("(){}:;,\"", c) != nullptr; }

  // backslash, optional blanks, then a newline
  size_t continuation(size_t at) const {
    if (at >= text_.size() || text_[at] != '\\') return 0;
    size_t end = at + 1;
    while (end < text_.size() && (text_[end] == ' ' || text_[end] == '\t' || text_[end] == '\r'))
      ++end;
    if (end < text_.size() && text_[end] == '\n') return end + 1 - at;
    if (end == text_.size()) return end - at;
    return 0;
  }

  bool skip_space() {
    bool newline = false;
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        newline = true;
        ++pos_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++pos_;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start = line_;
        size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) fail(start, "comment is never closed");
        for (size_t i = pos_; i < close; ++i)
          if (text_[i] == '\n') {
            ++line_;
            newline = true;
          }
        pos_ = close + 2;
      } else if (size_t length = continuation(pos_)) {
        if (text_[pos_ + length - 1] == '\n') ++line_;
        pos_ += length;
      } else {
        break;
      }
    }
    return newline;
  }

  Token scan() {
    Token token;
    token.after_newline = skip_space();
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    char c = text_[pos_];
    if (c == '"') {
      token.kind = Token::string;
      ++pos_;
      while (true) {
        if (pos_ >= text_.size()) fail(token.line, "string is never closed");
        char s = text_[pos_];
        if (s == '"') {
          ++pos_;
          break;
        }
        if (size_t length = continuation(pos_)) {
          if (text_[pos_ + length - 1] == '\n') ++line_;
          pos_ += length;
          continue;
        }
        if (s == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '"') {
          token.text += "\\\"";
          pos_ += 2;
          continue;
        }
        if (s == '\n') ++line_;
        token.text += s;
        ++pos_;
      }
      return token;
    }

    if (is_punct(c)) {
      token.kind = Token::punct;
      token.text = c;
      ++pos_;
      return token;
    }

    token.kind = Token::word;
    size_t start = pos_;
    while (pos_ < text_.size()) {
      char w = text_[pos_];
      if (w == ' ' || w == '\t' || w == '\r' || w == '\n' || w == '\f' || w == '\v') break;
      if (is_punct(w)) break;
      if (w == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
      if (continuation(pos_)) break;
      ++pos_;
    }
    token.text = text_.substr(start, pos_ - start);
    return token;
  }

  const std::string &text_;
  std::string source_;
  size_t pos_ = 0;
  int line_ = 1;
  Token next_;
  bool ready_ = false;
};

class Parser {
 public:
  Parser(const std::string &text, const std::string &source) : lexer_(text, source) {}

  LibertyGroup library() {
    const Token &first = lexer_.peek();
    if (first.kind == Token::end) lexer_.fail(first.line, "no library group");
    LibertyGroup top;
    top.source = lexer_.source();
    top.line = first.line;
    statement(top);
    if (top.groups.size() != 1 || !top.simple.empty() || !top.complex.empty())
      lexer_.fail(top.line, "expected a single group at the top of the file");
    const Token &rest = lexer_.peek();
    if (rest.kind != Token::end) lexer_.fail(rest.line, "text after the end of the library");
    return std::move(top.groups.front());
  }

 private:
  static bool is_value(const Token &token) {
    return token.kind == Token::word || token.kind == Token::string;
  }

  bool is(const Token &token, char c) const {
    return token.kind == Token::punct && token.text[0] == c;
  }

  std::string describe(const Token &token) const {
    if (token.kind == Token::end) return "end of file";
    if (token.kind == Token::string) return "\"" + token.text + "\"";
    return "'" + token.text + "'";
  }

  Token expect(char c) {
    Token token = lexer_.take();
    if (!is(token, c))
      lexer_.fail(token.line, std::string("expected '") + c + "' but found " + describe(token));
    return token;
  }

  // a semicolon may be left out at the end of a line or before a closing brace
  void end_of_statement() {
    const Token &next = lexer_.peek();
    if (is(next, ';')) {
      lexer_.take();
      return;
    }
    if (next.after_newline || is(next, '}') || next.kind == Token::end) return;
    lexer_.fail(next.line, "expected ';' but found " + describe(next));
  }

  void body(LibertyGroup &group) {
    while (true) {
      const Token &next = lexer_.peek();
      if (is(next, '}')) {
        lexer_.take();
        return;
      }
      if (next.kind == Token::end)
        lexer_.fail(group.line, "group " + group.type + " is never closed");
      statement(group);
    }
  }

  void statement(LibertyGroup &parent) {
    Token name = lexer_.take();
    if (is(name, ';')) return;
    if (name.kind != Token::word)
      lexer_.fail(name.line, "expected an attribute or group name but found " + describe(name));

    Token mark = lexer_.take();
    if (is(mark, ':')) {
      std::string value;
      bool any = false;
      while (is_value(lexer_.peek()) && !(any && lexer_.peek().after_newline)) {
        Token part = lexer_.take();
        if (any) value += ' ';
        value += part.text;
        any = true;
      }
      if (!any)
        lexer_.fail(mark.line, name.text + " has no value, found " + describe(lexer_.peek()));
      end_of_statement();
      parent.simple.emplace_back(name.text, std::move(value));
      parent.simple_lines.push_back(name.line);
      return;
    }

    if (!is(mark, '('))
      lexer_.fail(mark.line,
                  "expected ':' or '(' after " + name.text + " but found " + describe(mark));

    std::vector<std::string> args;
    while (true) {
      Token token = lexer_.take();
      if (is(token, ')')) break;
      if (is(token, ',')) {
        if (args.empty()) lexer_.fail(token.line, "empty argument in " + name.text);
        continue;
      }
      if (!is_value(token))
        lexer_.fail(token.line, "unexpected " + describe(token) + " in arguments of " + name.text);
      args.push_back(std::move(token.text));
    }

    if (is(lexer_.peek(), '{')) {
      lexer_.take();
      LibertyGroup group;
      group.type = name.text;
      group.args = std::move(args);
      group.line = name.line;
      group.source = lexer_.source();
      body(group);
      parent.groups.push_back(std::move(group));
      return;
    }

    end_of_statement();
    parent.complex.emplace_back(name.text, std::move(args));
    parent.complex_lines.push_back(name.line);
  }

  Lexer lexer_;
};

std::string group_name(const LibertyGroup &group) {
  std::string name = group.type + " (";
  for (size_t i = 0; i < group.args.size(); ++i) name += (i ? ", " : "") + group.args[i];
  return name + ")";
}

double required_number(const LibertyGroup &group, const std::string &name) {
  const std::string *value = group.attribute(name);
  if (!value) throw Error(group.where() + ": " + group_name(group) + " has no " + name);
  return parse_number(*value, group.where(name) + ": " + name);
}

double threshold(const LibertyGroup &library, const std::string &name) {
  double value = required_number(library, name);
  if (value < 0 || value > 100)
    throw Error(library.where(name) + ": " + name + " is " + format_number(value) +
                ", outside 0 to 100 percent");
  return value;
}

void check_slew_pair(const LibertyGroup &library, const std::string &lower_name, double lower,
                     const std::string &upper_name, double upper) {
  if (lower >= upper)
    throw Error(library.where(lower_name) + ": " + lower_name + " (" + format_number(lower) +
                ") is not below " + upper_name + " (" + format_number(upper) + ")");
}

double pin_figure(const LibertyGroup &pin, const std::string &name, const std::string &what) {
  const std::string *text = pin.attribute(name);
  if (!text) throw Error(pin.where() + ": " + what + " has no " + name);
  double value = parse_number(*text, pin.where(name) + ": " + name + " of " + what);
  if (value < 0)
    throw Error(pin.where(name) + ": " + name + " of " + what + " is negative (" + format_number(value) + ")");
  return value;
}

// two figures, or one string "low, high"
std::pair<double, double> pin_range(const LibertyGroup &pin, const std::string &name, const std::string &what) {
  const auto *range = pin.complex_attribute(name);
  if (!range) throw Error(pin.where() + ": " + what + " has no " + name);
  std::vector<std::string> ends = *range;
  if (ends.size() == 1) {
    std::string flat = ends.front();
    for (char &c : flat)
      if (c == ',') c = ' ';
    ends = split(flat);
  }

  std::string at = pin.where(name) + ": " + name + " of " + what;
  if (ends.size() != 2) throw Error(at + " needs two values");
  double low = parse_number(ends[0], at);
  double high = parse_number(ends[1], at);
  if (low < 0 || high < 0)
    throw Error(at + " is negative (" + format_number(low) + ", " + format_number(high) + ")");
  if (low > high)
    throw Error(at + ": low end " + format_number(low) + " is above high end " + format_number(high));
  return {low, high};
}

PinCapacitance input_pin(const LibertyGroup &pin, const std::string &name, const std::string &cell) {
  std::string what = "pin " + name + " of cell " + cell;
  PinCapacitance figures;
  figures.pin = name;
  figures.capacitance = pin_figure(pin, "capacitance", what);
  figures.rise = pin_figure(pin, "rise_capacitance", what);
  figures.fall = pin_figure(pin, "fall_capacitance", what);
  std::tie(figures.rise_min, figures.rise_max) = pin_range(pin, "rise_capacitance_range", what);
  std::tie(figures.fall_min, figures.fall_max) = pin_range(pin, "fall_capacitance_range", what);
  return figures;
}

}  // namespace

LibertyGroup parse_liberty(const std::string &text, const std::string &source) {
  return Parser(text, source).library();
}

LibertyGroup read_liberty(const std::string &path) { return parse_liberty(read_text(path), path); }

Thresholds read_thresholds(const LibertyGroup &library) {
  Thresholds result;
  result.slew_lower_rise = threshold(library, "slew_lower_threshold_pct_rise");
  result.slew_upper_rise = threshold(library, "slew_upper_threshold_pct_rise");
  result.slew_lower_fall = threshold(library, "slew_lower_threshold_pct_fall");
  result.slew_upper_fall = threshold(library, "slew_upper_threshold_pct_fall");
  result.input_rise = threshold(library, "input_threshold_pct_rise");
  result.input_fall = threshold(library, "input_threshold_pct_fall");
  result.output_rise = threshold(library, "output_threshold_pct_rise");
  result.output_fall = threshold(library, "output_threshold_pct_fall");

  check_slew_pair(library, "slew_lower_threshold_pct_rise", result.slew_lower_rise,
                  "slew_upper_threshold_pct_rise", result.slew_upper_rise);
  check_slew_pair(library, "slew_lower_threshold_pct_fall", result.slew_lower_fall,
                  "slew_upper_threshold_pct_fall", result.slew_upper_fall);
  return result;
}

std::map<std::string, PinCapacitance> pin_capacitances(const LibertyGroup &library,
                                                       const std::string &cell) {
  const LibertyGroup *group = library.child("cell", cell);
  if (!group)
    throw Error(library.where() + ": " + group_name(library) + " has no cell " + cell);

  for (const char *kind : {"bus", "bundle"})
    if (const auto found = group->children(kind); !found.empty())
      throw Error(found.front()->where() + ": " + kind + " groups in cell " + cell +
                  " are not supported");

  std::map<std::string, PinCapacitance> pins;
  for (const LibertyGroup *pin : group->children("pin")) {
    const std::string *direction = pin->attribute("direction");
    if (!direction)
      throw Error(pin->where() + ": " + group_name(*pin) + " of cell " + cell +
                  " has no direction");
    if (*direction != "input") continue;

    for (const std::string &name : pin->args)
      if (!pins.emplace(name, input_pin(*pin, name, cell)).second)
        throw Error(pin->where() + ": pin " + name + " of cell " + cell + " is given twice");
  }
  return pins;
}

PinCapacitance pin_capacitance(const LibertyGroup &library, const std::string &cell,
                               const std::string &pin) {
  auto pins = pin_capacitances(library, cell);
  auto found = pins.find(pin);
  if (found != pins.end()) return found->second;

  const LibertyGroup *group = library.child("cell", cell);
  if (const LibertyGroup *other = group->child("pin", pin))
    throw Error(other->where() + ": pin " + pin + " of cell " + cell + " is not an input");
  throw Error(group->where() + ": cell " + cell + " has no pin " + pin);
}

}  // namespace thrycap
