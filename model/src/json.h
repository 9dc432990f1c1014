// json.h: a small strict JSON reader (RFC 8259) for the model's parameter tables.
// No comments, no NaN or Infinity, no trailing commas, no duplicate keys; numbers must be finite.
// Errors throw JsonError with the line and column.
#pragma once
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace nattap {
namespace json {

struct JsonError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Value {
    enum Kind { Null, Bool, Number, String, Array, Object };
    Kind kind = Null;
    bool b = false;
    double num = 0.0;
    std::string str;
    std::vector<Value> arr;
    std::vector<std::pair<std::string, Value>> obj;    // in file order

    const Value* find(const std::string& key) const;   // nullptr when absent (objects only)
};

const char* kind_name(Value::Kind k);

// Parses a whole document; throws JsonError("line L, column C: what").
Value parse(const std::string& text);

}  // namespace json
}  // namespace nattap
