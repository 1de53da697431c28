#include "json.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace json {

namespace {

class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  Value document() {
    Value value = parse_value(0);
    skip_space();
    if (position_ != text_.size()) fail("text after the document");
    return value;
  }

 private:
  const std::string& text_;
  size_t position_ = 0;

  [[noreturn]] void fail(const std::string& what) const {
    size_t line = 1;
    for (size_t i = 0; i < position_ && i < text_.size(); ++i)
      if (text_[i] == '\n') ++line;
    throw Error("JSON: " + what + " at line " + std::to_string(line));
  }

  void skip_space() {
    while (position_ < text_.size() && (text_[position_] == ' ' || text_[position_] == '\n' ||
                                        text_[position_] == '\r' || text_[position_] == '\t'))
      ++position_;
  }

  char peek() {
    skip_space();
    if (position_ >= text_.size()) fail("unexpected end");
    return text_[position_];
  }

  void expect(char c) {
    if (peek() != c) fail(std::string("expected '") + c + "'");
    ++position_;
  }

  bool literal(const char* word) {
    size_t length = std::char_traits<char>::length(word);
    if (text_.compare(position_, length, word) == 0) {
      position_ += length;
      return true;
    }
    return false;
  }

  Value parse_value(int depth) {
    if (depth > 64) fail("nesting too deep");
    Value value;
    char c = peek();
    if (c == '{') {
      value.kind = Value::Kind::Object;
      ++position_;
      if (peek() == '}') {
        ++position_;
        return value;
      }
      while (true) {
        if (peek() != '"') fail("expected a key");
        std::string key = parse_string();
        expect(':');
        value.members[key] = parse_value(depth + 1);
        if (peek() == ',') {
          ++position_;
          continue;
        }
        expect('}');
        return value;
      }
    }
    if (c == '[') {
      value.kind = Value::Kind::Array;
      ++position_;
      if (peek() == ']') {
        ++position_;
        return value;
      }
      while (true) {
        value.items.push_back(parse_value(depth + 1));
        if (peek() == ',') {
          ++position_;
          continue;
        }
        expect(']');
        return value;
      }
    }
    if (c == '"') {
      value.kind = Value::Kind::String;
      value.text = parse_string();
      return value;
    }
    if (literal("true")) {
      value.kind = Value::Kind::Bool;
      value.boolean = true;
      return value;
    }
    if (literal("false")) {
      value.kind = Value::Kind::Bool;
      return value;
    }
    if (literal("null")) return value;
    if (c == '-' || (c >= '0' && c <= '9')) {
      const char* start = text_.c_str() + position_;
      char* end = nullptr;
      double number = std::strtod(start, &end);
      if (end == start || !std::isfinite(number)) fail("bad number");
      position_ += static_cast<size_t>(end - start);
      value.kind = Value::Kind::Number;
      value.number = number;
      return value;
    }
    fail("unexpected character");
  }

  std::string parse_string() {
    expect('"');
    std::string out;
    while (true) {
      if (position_ >= text_.size()) fail("unterminated string");
      char c = text_[position_++];
      if (c == '"') return out;
      if (c == '\\') {
        if (position_ >= text_.size()) fail("unterminated string");
        char e = text_[position_++];
        switch (e) {
          case 'n': out += '\n'; break;
          case 't': out += '\t'; break;
          case 'r': out += '\r'; break;
          case 'b': out += '\b'; break;
          case 'f': out += '\f'; break;
          case 'u': {
            if (position_ + 4 > text_.size()) fail("bad escape");
            unsigned code = std::stoul(text_.substr(position_, 4), nullptr, 16);
            position_ += 4;
            out += code < 0x80 ? static_cast<char>(code) : '?';
            break;
          }
          default: out += e;
        }
      } else {
        out += c;
      }
    }
  }
};

}  // namespace

const Value& Value::at(const std::string& key) const {
  if (kind != Kind::Object) throw Error("expected an object holding \"" + key + "\"");
  auto found = members.find(key);
  if (found == members.end()) throw Error("missing field \"" + key + "\"");
  return found->second;
}

double Value::as_number(const std::string& where) const {
  if (kind != Kind::Number) throw Error("\"" + where + "\" is not a number");
  return number;
}

const std::string& Value::as_string(const std::string& where) const {
  if (kind != Kind::String) throw Error("\"" + where + "\" is not a string");
  return text;
}

std::vector<double> Value::as_numbers(const std::string& where) const {
  if (kind != Kind::Array) throw Error("\"" + where + "\" is not an array");
  std::vector<double> out;
  out.reserve(items.size());
  for (const Value& item : items) out.push_back(item.as_number(where));
  return out;
}

Value parse(const std::string& text) { return Parser(text).document(); }

Value parse_file(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return parse(buffer.str());
}

std::string quote(const std::string& text) {
  std::string out = "\"";
  for (char c : text) {
    if (c == '"' || c == '\\') out += '\\';
    out += c == '\n' ? ' ' : c;
  }
  return out + "\"";
}

}  // namespace json
