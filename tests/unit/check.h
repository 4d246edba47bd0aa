#pragma once

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <fstream>
#include <initializer_list>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <type_traits>
#include <utility>
#include <vector>

namespace check {

struct Test {
    const char* name;
    void (*body)();
};

inline std::vector<Test>& registry() {
    static std::vector<Test> tests;
    return tests;
}

inline int& failures() {
    static int count = 0;
    return count;
}

struct Register {
    Register(const char* name, void (*body)()) { registry().push_back({name, body}); }
};

inline void fail(const char* file, int line, const std::string& what) {
    ++failures();
    std::cerr << file << ':' << line << ": " << what << '\n';
}

// value printing
template <typename T, typename = void>
struct Printable : std::false_type {};

template <typename T>
struct Printable<T, std::void_t<decltype(std::declval<std::ostream&>() << std::declval<const T&>())>>
    : std::true_type {};

template <typename T>
std::string show(const T& value) {
    if constexpr (std::is_same_v<T, std::uint8_t>) {
        char text[3];
        std::snprintf(text, sizeof text, "%02X", static_cast<unsigned>(value));
        return text;
    } else if constexpr (std::is_same_v<T, std::string>) {
        return '"' + value + '"';
    } else if constexpr (Printable<T>::value) {
        std::ostringstream text;
        text << value;
        return text.str();
    } else {
        return "(unprintable)";
    }
}

template <typename T>
std::string show(const std::vector<T>& values) {
    std::string text = "[";
    for (std::size_t i = 0; i < values.size(); ++i) text += (i ? " " : "") + show(values[i]);
    return text + "]";
}

template <typename A, typename B>
void equal(const A& actual, const B& expected, const char* actualText, const char* expectedText, const char* file,
           int line) {
    if (actual == expected) return;
    fail(file, line,
         std::string("CHECK_EQ(") + actualText + ", " + expectedText + ")\n  got      " + show(actual) +
             "\n  expected " + show(expected));
}

// an empty list of names is itself a failure, so that no refusal goes unexplained
template <typename Exception, typename Statement>
void throws(Statement&& statement, std::initializer_list<const char*> names, const char* text, const char* file,
            int line) {
    if (names.size() == 0) fail(file, line, std::string(text) + ": CHECK_THROWS names nothing to find in the message");
    try {
        statement();
    } catch (const Exception& error) {
        std::string message = error.what();
        for (const char* name : names)
            if (message.find(name) == std::string::npos)
                fail(file, line, std::string(text) + " threw \"" + message + "\", which does not name \"" + name + '"');
        return;
    } catch (const std::exception& error) {
        fail(file, line, std::string(text) + " threw an exception of another type: " + error.what());
        return;
    }
    fail(file, line, std::string(text) + " did not throw");
}

inline std::string readFile(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

inline std::vector<std::string> splitLines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    return lines;
}

inline void sameLines(const std::string& actual, const std::string& expected, const char* file, int line) {
    std::vector<std::string> got = splitLines(actual);
    std::vector<std::string> want = splitLines(expected);
    std::size_t count = std::max(got.size(), want.size());
    int differences = 0;
    for (std::size_t i = 0; i < count; ++i) {
        std::string a = i < got.size() ? got[i] : "(missing)";
        std::string b = i < want.size() ? want[i] : "(missing)";
        if (a == b) continue;
        if (++differences <= 8)
            fail(file, line, "line " + std::to_string(i + 1) + "\n  got      " + a + "\n  expected " + b);
    }
    if (differences > 8) fail(file, line, std::to_string(differences - 8) + " more lines differ");
    if (differences == 0 && actual != expected) fail(file, line, "texts differ in line endings");
}

inline int run(int argc, char** argv) {
    std::vector<Test> chosen;
    if (argc < 2) chosen = registry();
    for (int i = 1; i < argc; ++i) {
        bool found = false;
        for (const Test& test : registry())
            if (argv[i] == std::string(test.name)) {
                chosen.push_back(test);
                found = true;
            }
        if (!found) {
            std::cerr << "no test named " << argv[i] << '\n';
            return 2;
        }
    }

    for (const Test& test : chosen) {
        int before = failures();
        try {
            test.body();
        } catch (const std::exception& error) {
            fail(test.name, 0, std::string("unexpected exception: ") + error.what());
        }
        std::cout << (failures() == before ? "pass " : "FAIL ") << test.name << '\n';
    }
    std::cout << chosen.size() << " tests, " << failures() << " failed checks\n";
    return failures() == 0 ? 0 : 1;
}

}  // namespace check

#define TEST(name)                                                          \
    static void test_##name();                                              \
    static const ::check::Register register_##name(#name, &test_##name);    \
    static void test_##name()

#define CHECK(condition) \
    ((condition) ? (void)0 : ::check::fail(__FILE__, __LINE__, "CHECK(" #condition ")"))

// the expected value may be a braced literal, hence the variadic tail
#define CHECK_EQ(actual, ...) ::check::equal((actual), (__VA_ARGS__), #actual, #__VA_ARGS__, __FILE__, __LINE__)

// every name given after the statement must appear in the exception's message
#define CHECK_THROWS(Exception, statement, ...) \
    ::check::throws<Exception>([&] { (void)(statement); }, {__VA_ARGS__}, #statement, __FILE__, __LINE__)

#define CHECK_LINES(actual, expected) ::check::sameLines((actual), (expected), __FILE__, __LINE__)

#define TEST_MAIN() \
    int main(int argc, char** argv) { return ::check::run(argc, argv); }
