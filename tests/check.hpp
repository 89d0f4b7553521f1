#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <utility>
#include <vector>

inline std::string cases;    // directory of input files
inline std::string failure;  // first failed check of the running case

inline void check(bool condition, const std::string& what, int line) {
    if (!condition && failure.empty())
        failure = "line " + std::to_string(line) + ": " + what;
}

inline void check_near(double actual, double expected, double tolerance, const char* what, int line) {
    char text[200];
    std::snprintf(text, sizeof text, "%s = %.12g, expected %.12g within %.3g", what, actual, expected, tolerance);
    check(std::abs(actual - expected) <= tolerance, text, line);
}

template <typename Function>
void check_throws(Function function, const std::string& fragment, int line) {
    try {
        function();
    } catch (const std::exception& error) {
        std::string message = error.what();
        check(message.find(fragment) != std::string::npos, "message '" + message + "' lacks '" + fragment + "'", line);
        return;
    }
    check(false, "no exception, expected one naming '" + fragment + "'", line);
}

#define CHECK(condition) check((condition), #condition, __LINE__)
#define CHECK_NEAR(actual, expected, tolerance) check_near((actual), (expected), (tolerance), #actual, __LINE__)
#define CHECK_THROWS(expression, fragment) check_throws([&] { (void)(expression); }, (fragment), __LINE__)

inline std::string input(const std::string& name) {
    return cases + "/" + name;
}

using TestCase = std::pair<const char*, void (*)()>;

// Prints each failure and the closing count after prefix, and returns the exit status
inline int run_tests(const std::vector<TestCase>& tests, const std::string& prefix = "",
                     const char* exception_label = "exception: ") {
    int passed = 0, failed = 0;
    for (const auto& [name, run] : tests) {
        failure.clear();
        try {
            run();
        } catch (const std::exception& error) {
            if (failure.empty())
                failure = std::string(exception_label) + error.what();
        }
        if (failure.empty()) {
            ++passed;
        } else {
            ++failed;
            std::printf("FAIL %s: %s\n", name, failure.c_str());
        }
    }
    std::printf("%s%d passed, %d failed\n", prefix.c_str(), passed, failed);
    return failed == 0 ? 0 : 1;
}

// The main of a test whose inputs lie in the cases directory named on its command line
inline int run_tests_in(int argc, char** argv, const std::vector<TestCase>& tests) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s CASES_DIRECTORY\n", argv[0]);
        return 1;
    }
    cases = argv[1];
    return run_tests(tests, std::string(argv[0]) + ": ");
}
