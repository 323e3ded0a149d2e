// One printed line per check, and the totals at the end
#pragma once

#include <algorithm>
#include <cstdarg>
#include <cstdio>
#include <set>
#include <string>

namespace quillane {

class Report {
public:
    // `check <case> <name> pass|FAIL: <detail>`
    void check(const std::string& name, bool passed, const char* format, ...) __attribute__((format(printf, 4, 5))) {
        char detail[768];
        va_list arguments;
        va_start(arguments, format);
        std::vsnprintf(detail, sizeof detail, format, arguments);
        va_end(arguments);
        std::printf("check %s %s %s: %s\n", case_.c_str(), name.c_str(), passed ? "pass" : "FAIL", detail);
        std::fflush(stdout);
        ++checks_;
        if (!passed) ++(compressed_ ? compressed_failures_ : failures_);
        (compressed_ ? compressed_cases_ : cases_).insert(case_);
    }

    void note(const char* format, ...) __attribute__((format(printf, 2, 3))) {
        char text[768];
        va_list arguments;
        va_start(arguments, format);
        std::vsnprintf(text, sizeof text, format, arguments);
        va_end(arguments);
        std::printf("# %s: %s\n", case_.c_str(), text);
    }

    // Checks of a compressed case are a listed miss when they fail: they count apart from the others
    void start_case(const std::string& name, bool compressed) {
        case_ = name;
        compressed_ = compressed;
    }

    // Margin shortfall of a compressed case's span, in UI
    void shortfall(double value) {
        shortfall_ = std::max(shortfall_, value);
        has_shortfall_ = true;
    }

    int failures() const { return failures_; }
    int compressed_failures() const { return compressed_failures_; }
    int checks() const { return checks_; }
    int cases() const { return static_cast<int>(cases_.size()); }
    int compressed_cases() const { return static_cast<int>(compressed_cases_.size()); }

    // With no compressed span judged the shortfall prints as `unmeasured`, a value that fails
    void print_totals(double unmeasured) const {
        std::printf("failures = %d\n", failures());
        std::printf("cases = %d\n", cases());
        std::printf("compressed_failures = %d\n", compressed_failures());
        std::printf("compressed_cases = %d\n", compressed_cases());
        std::printf("compressed_margin_shortfall_ui = %.4f\n", has_shortfall_ ? shortfall_ : unmeasured);
    }

private:
    std::string case_ = "bench";
    bool compressed_ = false;
    int failures_ = 0;
    int compressed_failures_ = 0;
    int checks_ = 0;
    std::set<std::string> cases_;
    std::set<std::string> compressed_cases_;
    double shortfall_ = 0.0;
    bool has_shortfall_ = false;
};

}  // namespace quillane
