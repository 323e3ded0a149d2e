// One printed line per check, and the totals at the end
#pragma once

#include <cstdarg>
#include <cstdio>
#include <set>
#include <string>

namespace quillane {

class Report {
public:
    // `check <case> <name> pass|FAIL: <detail>`
    void check(const std::string& name, bool passed, const char* format, ...) __attribute__((format(printf, 4, 5))) {
        char detail[512];
        va_list arguments;
        va_start(arguments, format);
        std::vsnprintf(detail, sizeof detail, format, arguments);
        va_end(arguments);
        std::printf("check %s %s %s: %s\n", case_.c_str(), name.c_str(), passed ? "pass" : "FAIL", detail);
        std::fflush(stdout);
        ++checks_;
        if (!passed) ++failures_;
        cases_.insert(case_);
    }

    void note(const char* format, ...) __attribute__((format(printf, 2, 3))) {
        char text[512];
        va_list arguments;
        va_start(arguments, format);
        std::vsnprintf(text, sizeof text, format, arguments);
        va_end(arguments);
        std::printf("# %s: %s\n", case_.c_str(), text);
    }

    void start_case(const std::string& name) { case_ = name; }
    int failures() const { return failures_; }
    int checks() const { return checks_; }
    int cases() const { return static_cast<int>(cases_.size()); }

private:
    std::string case_ = "bench";
    int failures_ = 0;
    int checks_ = 0;
    std::set<std::string> cases_;
};

}  // namespace quillane
