#include "quiet_line.hpp"

#include <cmath>
#include <stdexcept>

#include "logic.hpp"
#include "mapping.hpp"

namespace quillane {

namespace {

using namespace rules;

// A branch whose chance lies below this is left out of an expectation
constexpr double negligible = 1e-4;

// A count of votes decides a loop's outcome once the expected votes lie a factor of two clear
// of those it needs
constexpr double vote_factor = 2.0;

// CHECK on a line whose every word is errored: each try fails on the first errored word after
// its blank words
constexpr std::uint64_t check_fail_words = check_tries * (check_blank_words + 1);

double q(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// The threshold walks from its start code to code 0, since the error sampler reads 0 V against
// a level of at least one DAC step, and then settles over the span
double threshold_votes_needed() { return (start_threshold_code + settle_span_steps) * threshold_step_votes; }

// At code 0 the error sampler's reading is a coin toss, so the threshold's accumulator walks to
// +-8 in about 64 votes, and half of those walks step it to code 1, where all 8 votes go down
// again. About 4 votes in 68 thus come from code 1, where the error is always 0 and the boost
// vote takes the sign of the line's majority level, and the rest average zero. Boost therefore
// drifts by 1/17 of a vote per vote, reaches an end after at most 8 steps and settles there.
double boost_votes_needed() { return (start_boost_code * 17.0 + settle_span_steps) * boost_step_votes; }

// "NO_SIGNAL cause 6 or FAILED cause 2, 3 or 4"
std::string outcomes_text(const std::vector<QuietOutcome>& outcomes) {
    std::string text;
    for (std::size_t i = 0; i < outcomes.size();) {
        std::size_t end = i;
        while (end < outcomes.size() && outcomes[end].state == outcomes[i].state) ++end;
        text += std::string(i ? " or " : "") + state_name(outcomes[i].state) + " cause ";
        for (std::size_t j = i; j < end; ++j)
            text += (j == i ? "" : j + 1 == end ? " or " : ", ") + std::to_string(outcomes[j].cause);
        i = end;
    }
    return text;
}

}  // namespace

double one_chance(double offset, double noise, double window) {
    if (!(noise > 0.0) || window < 0.0) throw std::runtime_error("a quiet line needs noise and a window of at least 0");
    return 0.5 * (q((offset + window / 2.0) / noise) + q((offset - window / 2.0) / noise));
}

double transition_chance(double one, int bits) {
    if (!(one >= 0.0 && one <= 1.0) || bits < 1) throw std::runtime_error("bad chance or word length");
    return 1.0 - std::pow(one, bits) - std::pow(1.0 - one, bits);
}

double run_chance(double success, int run, std::uint64_t trials) {
    if (!(success >= 0.0 && success <= 1.0) || run < 1) throw std::runtime_error("bad chance or run length");

    // open[j]: no run completed yet and the last j trials succeeded
    std::vector<double> open(static_cast<std::size_t>(run), 0.0), next(open.size());
    open[0] = 1.0;
    double done = 0.0;
    for (std::uint64_t trial = 0; trial < trials; ++trial) {
        double still = 0.0;
        for (double value : open) still += value;
        next[0] = still * (1.0 - success);
        for (std::size_t j = 1; j < open.size(); ++j) next[j] = open[j - 1] * success;
        done += open.back() * success;
        open.swap(next);
    }
    return done;
}

bool QuietExpectation::allows(int state, int cause, int furthest, std::uint64_t words) const {
    for (const auto& outcome : outcomes)
        if (outcome.state == state && outcome.cause == cause && furthest >= outcome.furthest_low &&
            furthest <= outcome.furthest_high && words <= outcome.within_words)
            return true;
    return false;
}

// Every word of a dead line is errored: an all-zero word by the checker's own rule, and any
// other unless it keeps x^7 + x^6 + 1 over 128 bits, which noise does with a chance far below
// anything counted here. CHECK therefore fails by its tries and never passes.
QuietExpectation expect_quiet(double one, bool through_detect) {
    QuietExpectation expected;
    expected.one = one;
    expected.transitions = transition_chance(one, word_bits);
    const std::uint64_t before = through_detect ? detect_timeout_words : 0;

    if (through_detect) {
        expected.detect = run_chance(expected.transitions, detect_run_words, detect_timeout_words);
        if (expected.detect < 1.0 - negligible)
            expected.outcomes.push_back({state_no_signal, 6, state_detect, state_detect, detect_timeout_words + pipeline_words});
    }
    if (expected.detect >= negligible) {
        const double votes_per_word = error_samples_per_word * one;
        const double threshold_votes = votes_per_word * static_cast<double>(threshold_timeout_words);
        if (threshold_votes < vote_factor * threshold_votes_needed())
            expected.outcomes.push_back({state_failed, 1, state_threshold, state_threshold,
                                         before + threshold_timeout_words + pipeline_words});

        if (threshold_votes > threshold_votes_needed() / vote_factor) {
            const double boost_votes = votes_per_word * static_cast<double>(boost_timeout_words);
            const std::uint64_t through = before + threshold_timeout_words + boost_timeout_words + check_fail_words + pipeline_words;
            if (boost_votes < vote_factor * boost_votes_needed())
                expected.outcomes.push_back({state_failed, 2, state_boost, state_boost,
                                             before + threshold_timeout_words + boost_timeout_words + pipeline_words});
            if (boost_votes > boost_votes_needed() / vote_factor)
                expected.outcomes.push_back({state_failed, 3, state_check, state_check, through});

            // Sixteen pushes in a row against code 0, each a coin toss, stop training by the
            // threshold's end instead. That has a chance near 1e-3 over a training run.
            expected.outcomes.push_back({state_failed, 4, state_threshold, state_check, through});
        }
    }

    expected.text = outcomes_text(expected.outcomes);
    return expected;
}

}  // namespace quillane
