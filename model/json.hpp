#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace json {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Value {
  enum class Kind { Null, Bool, Number, String, Array, Object };
  Kind kind = Kind::Null;
  bool boolean = false;
  double number = 0.0;
  std::string text;
  std::vector<Value> items;
  std::map<std::string, Value> members;

  bool has(const std::string& key) const { return kind == Kind::Object && members.count(key) > 0; }
  const Value& at(const std::string& key) const;
  double as_number(const std::string& where) const;
  const std::string& as_string(const std::string& where) const;
  std::vector<double> as_numbers(const std::string& where) const;
};

Value parse(const std::string& text);
Value parse_file(const std::string& path);
std::string quote(const std::string& text);

}  // namespace json
