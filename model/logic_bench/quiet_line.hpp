// What the logic's rules give a dead line, from the part's offset and the sampler's noise
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace quillane {

// rx_sequencer's and rx_adapt's figures, in words and votes
namespace rules {
constexpr std::uint64_t detect_timeout_words = 4096;
constexpr std::uint64_t threshold_timeout_words = 65536;
constexpr std::uint64_t boost_timeout_words = 262144;
constexpr int detect_run_words = 16;
constexpr std::uint64_t loss_run_words = 64;
constexpr int check_tries = 3;
constexpr int check_blank_words = 4;
constexpr std::uint64_t lock_errored_words = 32;
constexpr std::uint64_t lock_window_words = 64;
constexpr int error_samples_per_word = 8;
constexpr int start_threshold_code = 32;
constexpr int start_boost_code = 8;
constexpr double threshold_step_votes = 8.0;  // 2^3, the reset step shift
constexpr double boost_step_votes = 64.0;     // 2^6
constexpr double settle_span_steps = 64.0;
// Words from the line to the sequencer: capture and pair, word, two reduction stages
constexpr std::uint64_t pipeline_words = 6;
}  // namespace rules

// Chance that the data sampler decides 1 on a line at 0 V, which it reads as -offset plus
// Gaussian noise, with a coin toss inside the sensitivity window; Q(offset / noise) without one
double one_chance(double offset, double noise, double window);

// Chance that a word of `bits` such decisions holds both levels
double transition_chance(double one, int bits);

// Chance of at least one run of `run` successes in `trials` independent trials
double run_chance(double success, int run, std::uint64_t trials);

struct QuietOutcome {
    int state = 0;
    int cause = 0;
    int furthest_low = 0;   // furthest training state reached, between these two
    int furthest_high = 0;
    std::uint64_t within_words = 0;
};

struct QuietExpectation {
    double one = 0.0;          // per bit
    double transitions = 0.0;  // per word
    double detect = 1.0;       // DETECT passes before its time-out
    std::vector<QuietOutcome> outcomes;
    std::string text;          // "FAILED cause 3 or 4", ...
    bool allows(int state, int cause, int furthest, std::uint64_t words) const;
};

// A dead line from reset (through DETECT) or from the first word of THRESHOLD on
QuietExpectation expect_quiet(double one, bool through_detect);

}  // namespace quillane
