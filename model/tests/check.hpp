// Minimal checks for the plain test executables
#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>

inline int failures = 0;

#define CHECK(condition)                                                              \
    do {                                                                              \
        if (!(condition)) {                                                           \
            std::fprintf(stderr, "%s:%d: failed: %s\n", __FILE__, __LINE__, #condition); \
            ++failures;                                                               \
        }                                                                             \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                                     \
    do {                                                                                            \
        const double a_ = (actual), e_ = (expected);                                                \
        if (!(std::fabs(a_ - e_) <= (tolerance))) {                                                 \
            std::fprintf(stderr, "%s:%d: %s = %.9g, expected %.9g\n", __FILE__, __LINE__, #actual, a_, e_); \
            ++failures;                                                                             \
        }                                                                                           \
    } while (0)

#define CHECK_THROWS(statement)                                                            \
    do {                                                                                   \
        bool thrown_ = false;                                                              \
        try {                                                                              \
            statement;                                                                     \
        } catch (const std::exception&) {                                                  \
            thrown_ = true;                                                                \
        }                                                                                  \
        if (!thrown_) {                                                                    \
            std::fprintf(stderr, "%s:%d: did not throw: %s\n", __FILE__, __LINE__, #statement); \
            ++failures;                                                                    \
        }                                                                                  \
    } while (0)

inline int finish(const char* name) {
    if (failures) std::fprintf(stderr, "%s: %d failed\n", name, failures);
    else std::printf("%s: passed\n", name);
    return failures ? EXIT_FAILURE : EXIT_SUCCESS;
}
