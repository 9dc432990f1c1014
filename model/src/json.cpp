// json.cpp: the strict JSON reader of json.h (recursive descent over the text).
#include "json.h"

#include <cmath>
#include <cstdlib>
#include <string>

namespace nattap {
namespace json {

const Value* Value::find(const std::string& key) const {
    for (const auto& kv : obj)
        if (kv.first == key) return &kv.second;
    return nullptr;
}

const char* kind_name(Value::Kind k) {
    switch (k) {
        case Value::Null: return "null";
        case Value::Bool: return "a boolean";
        case Value::Number: return "a number";
        case Value::String: return "a string";
        case Value::Array: return "an array";
        case Value::Object: return "an object";
    }
    return "?";
}

namespace {

class Reader {
public:
    explicit Reader(const std::string& t) : t_(t) {}

    Value document() {
        Value v = value(0);
        ws();
        if (i_ != t_.size()) fail("text after the end of the document");
        return v;
    }

private:
    const std::string& t_;
    std::size_t i_ = 0;
    static constexpr int kMaxDepth = 64;

    [[noreturn]] void fail(const std::string& what) const {
        std::size_t line = 1, col = 1;
        for (std::size_t j = 0; j < i_ && j < t_.size(); ++j) {
            if (t_[j] == '\n') { ++line; col = 1; } else { ++col; }
        }
        throw JsonError("line " + std::to_string(line) + ", column " + std::to_string(col) + ": " + what);
    }

    void ws() {
        while (i_ < t_.size() && (t_[i_] == ' ' || t_[i_] == '\t' || t_[i_] == '\n' || t_[i_] == '\r')) ++i_;
    }

    char peek() { ws(); if (i_ >= t_.size()) fail("unexpected end of text"); return t_[i_]; }

    void expect(char c) {
        if (peek() != c) fail(std::string("expected '") + c + "', found '" + t_[i_] + "'");
        ++i_;
    }

    void word(const char* w) {
        for (const char* p = w; *p; ++p, ++i_)
            if (i_ >= t_.size() || t_[i_] != *p) fail(std::string("bad literal (expected ") + w + ")");
    }

    Value value(int depth) {
        if (depth > kMaxDepth) fail("nesting deeper than 64");
        Value v;
        char c = peek();
        if (c == '{') { v.kind = Value::Object; object(v, depth); }
        else if (c == '[') { v.kind = Value::Array; array(v, depth); }
        else if (c == '"') { v.kind = Value::String; v.str = string(); }
        else if (c == 't') { word("true"); v.kind = Value::Bool; v.b = true; }
        else if (c == 'f') { word("false"); v.kind = Value::Bool; v.b = false; }
        else if (c == 'n') { word("null"); v.kind = Value::Null; }
        else if (c == '-' || (c >= '0' && c <= '9')) { v.kind = Value::Number; v.num = number(); }
        else fail(std::string("unexpected character '") + c + "'");
        return v;
    }

    void object(Value& v, int depth) {
        expect('{');
        if (peek() == '}') { ++i_; return; }
        for (;;) {
            if (peek() != '"') fail("expected a key string");
            std::string key = string();
            if (v.find(key)) fail("duplicate key \"" + key + "\"");
            expect(':');
            v.obj.emplace_back(key, value(depth + 1));
            char c = peek();
            ++i_;
            if (c == '}') return;
            if (c != ',') { --i_; fail("expected ',' or '}' in an object"); }
        }
    }

    void array(Value& v, int depth) {
        expect('[');
        if (peek() == ']') { ++i_; return; }
        for (;;) {
            v.arr.push_back(value(depth + 1));
            char c = peek();
            ++i_;
            if (c == ']') return;
            if (c != ',') { --i_; fail("expected ',' or ']' in an array"); }
        }
    }

    static void utf8(std::string& out, unsigned cp) {
        if (cp < 0x80) out += static_cast<char>(cp);
        else if (cp < 0x800) { out += static_cast<char>(0xC0 | (cp >> 6)); out += static_cast<char>(0x80 | (cp & 0x3F)); }
        else if (cp < 0x10000) {
            out += static_cast<char>(0xE0 | (cp >> 12)); out += static_cast<char>(0x80 | ((cp >> 6) & 0x3F));
            out += static_cast<char>(0x80 | (cp & 0x3F));
        } else {
            out += static_cast<char>(0xF0 | (cp >> 18)); out += static_cast<char>(0x80 | ((cp >> 12) & 0x3F));
            out += static_cast<char>(0x80 | ((cp >> 6) & 0x3F)); out += static_cast<char>(0x80 | (cp & 0x3F));
        }
    }

    unsigned hex4() {
        unsigned cp = 0;
        for (int n = 0; n < 4; ++n, ++i_) {
            if (i_ >= t_.size()) fail("unexpected end in a \\u escape");
            char h = t_[i_];
            cp <<= 4;
            if (h >= '0' && h <= '9') cp |= unsigned(h - '0');
            else if (h >= 'a' && h <= 'f') cp |= unsigned(h - 'a' + 10);
            else if (h >= 'A' && h <= 'F') cp |= unsigned(h - 'A' + 10);
            else fail("bad hex digit in a \\u escape");
        }
        return cp;
    }

    std::string string() {
        expect('"');
        std::string out;
        for (;;) {
            if (i_ >= t_.size()) fail("unterminated string");
            char c = t_[i_++];
            if (c == '"') return out;
            if (static_cast<unsigned char>(c) < 0x20) { --i_; fail("control character in a string"); }
            if (c != '\\') { out += c; continue; }
            if (i_ >= t_.size()) fail("unterminated escape");
            char e = t_[i_++];
            switch (e) {
                case '"': out += '"'; break;
                case '\\': out += '\\'; break;
                case '/': out += '/'; break;
                case 'b': out += '\b'; break;
                case 'f': out += '\f'; break;
                case 'n': out += '\n'; break;
                case 'r': out += '\r'; break;
                case 't': out += '\t'; break;
                case 'u': {
                    unsigned cp = hex4();
                    if (cp >= 0xD800 && cp < 0xDC00) {
                        if (i_ + 1 >= t_.size() || t_[i_] != '\\' || t_[i_ + 1] != 'u') fail("lone high surrogate");
                        i_ += 2;
                        unsigned lo = hex4();
                        if (lo < 0xDC00 || lo >= 0xE000) fail("bad low surrogate");
                        cp = 0x10000 + ((cp - 0xD800) << 10) + (lo - 0xDC00);
                    } else if (cp >= 0xDC00 && cp < 0xE000) {
                        fail("lone low surrogate");
                    }
                    utf8(out, cp);
                    break;
                }
                default: --i_; fail(std::string("bad escape \\") + e);
            }
        }
    }

    double number() {
        // -?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?
        std::size_t s = i_;
        auto digit = [&](std::size_t j) { return j < t_.size() && t_[j] >= '0' && t_[j] <= '9'; };
        if (t_[i_] == '-') ++i_;
        if (!digit(i_)) fail("bad number");
        if (t_[i_] == '0') ++i_;
        else while (digit(i_)) ++i_;
        if (i_ < t_.size() && t_[i_] == '.') {
            ++i_;
            if (!digit(i_)) fail("bad number (no digit after '.')");
            while (digit(i_)) ++i_;
        }
        if (i_ < t_.size() && (t_[i_] == 'e' || t_[i_] == 'E')) {
            ++i_;
            if (i_ < t_.size() && (t_[i_] == '+' || t_[i_] == '-')) ++i_;
            if (!digit(i_)) fail("bad number (no digit in the exponent)");
            while (digit(i_)) ++i_;
        }
        std::string txt = t_.substr(s, i_ - s);
        double d = std::strtod(txt.c_str(), nullptr);
        if (!std::isfinite(d)) { i_ = s; fail("number out of range: " + txt); }
        return d;
    }
};

}  // namespace

Value parse(const std::string& text) { return Reader(text).document(); }

}  // namespace json
}  // namespace nattap
