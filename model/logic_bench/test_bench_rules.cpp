#include <cmath>

#include "../tests/check.hpp"
#include "logic.hpp"
#include "margins.hpp"
#include "quiet_line.hpp"

namespace {

using namespace quillane;

double q(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

void chance_of_a_one() {
    const double sigma = 1.1e-3;
    CHECK_NEAR(one_chance(0.0, sigma, 2e-3), 0.5, 1e-12);
    CHECK_NEAR(one_chance(3 * sigma, sigma, 0.0), 1.3498980e-3, 1e-9);
    CHECK_NEAR(one_chance(-3 * sigma, sigma, 0.0), 1.0 - 1.3498980e-3, 1e-9);

    // Inside the window the sampler tosses a coin: half of Q(2) - Q(4) is added to Q(4)
    CHECK_NEAR(one_chance(3 * sigma, sigma, 2 * sigma), 0.5 * (q(4.0) + q(2.0)), 1e-12);
    CHECK_NEAR(one_chance(3 * sigma, sigma, 2 * sigma), 0.011391, 1e-6);
    CHECK_THROWS(one_chance(0.0, 0.0, 0.0));
}

void words_with_transitions() {
    CHECK_NEAR(transition_chance(0.01, 128), 1.0 - std::pow(0.99, 128), 1e-12);
    CHECK_NEAR(transition_chance(0.01, 128), 0.723748, 1e-6);
    CHECK_NEAR(transition_chance(0.99, 128), transition_chance(0.01, 128), 1e-12);
    CHECK_NEAR(transition_chance(0.0, 128), 0.0, 1e-15);
    CHECK_NEAR(transition_chance(0.5, 2), 0.5, 1e-15);
}

void runs() {
    const double t = 0.7;
    CHECK_NEAR(run_chance(t, 16, 15), 0.0, 1e-15);
    CHECK_NEAR(run_chance(t, 16, 16), std::pow(t, 16), 1e-15);
    CHECK_NEAR(run_chance(t, 16, 17), std::pow(t, 16) * (2.0 - t), 1e-15);
    // HHH, HHT and THH of eight
    CHECK_NEAR(run_chance(0.5, 2, 3), 0.375, 1e-15);
    CHECK_NEAR(run_chance(1.0, 16, 4096), 1.0, 1e-12);
}

bool has(const QuietExpectation& expected, int state, int cause) {
    for (const auto& outcome : expected.outcomes)
        if (outcome.state == state && outcome.cause == cause) return true;
    return false;
}

void expectations() {
    // A random line passes DETECT at once and fails by CHECK's tries
    const QuietExpectation random = expect_quiet(0.5, true);
    CHECK(random.detect > 1.0 - 1e-9);
    CHECK(!has(random, state_no_signal, 6) && !has(random, state_failed, 1) && !has(random, state_failed, 2));
    CHECK(has(random, state_failed, 3) && has(random, state_failed, 4));
    CHECK(random.allows(state_failed, 3, state_check, 5000));
    CHECK(!random.allows(state_failed, 3, state_boost, 5000));
    CHECK(!random.allows(state_locked, 0, state_locked, 5000));

    // One 1 in 2,000 bits: DETECT never sees 16 words in a row with transitions
    const QuietExpectation sparse = expect_quiet(5e-4, true);
    CHECK(sparse.detect < 1e-9);
    CHECK(sparse.outcomes.size() == 1 && has(sparse, state_no_signal, 6));
    CHECK(sparse.allows(state_no_signal, 6, state_detect, rules::detect_timeout_words));
    CHECK(!sparse.allows(state_no_signal, 6, state_detect, rules::detect_timeout_words + 100));

    // The same line from THRESHOLD on gives the threshold too few votes
    const QuietExpectation starved = expect_quiet(5e-4, false);
    CHECK(starved.outcomes.size() == 1 && has(starved, state_failed, 1));

    // Near 3 sigma DETECT passes in most runs, and BOOST may time out
    const QuietExpectation edge = expect_quiet(0.0092, true);
    CHECK(edge.detect > 0.9 && edge.detect < 0.99);
    CHECK(has(edge, state_no_signal, 6) && has(edge, state_failed, 2) && has(edge, state_failed, 3));
    CHECK(edge.text == "NO_SIGNAL cause 6 or FAILED cause 2, 3 or 4");
    CHECK(random.text == "FAILED cause 3 or 4");

    // Mostly ones is the mirror image
    CHECK_NEAR(expect_quiet(1.0 - 0.0092, true).detect, edge.detect, 1e-12);
}

void shortfall() {
    std::array<double, boost_codes> margins{};
    margins.fill(0.10);
    margins[3] = 0.30;
    margins[5] = 0.25;
    margins[7] = 0.28;
    margins[9] = 0.05;
    std::array<std::uint64_t, boost_codes> held{};
    held[5] = 10;
    held[7] = 4000;

    Shortfall found = margin_shortfall(margins, held);
    CHECK(found.best == 3 && found.worst == 5);
    CHECK_NEAR(found.value, 0.05, 1e-12);

    std::swap(margins[5], margins[7]);
    found = margin_shortfall(margins, held);
    CHECK(found.best == 3 && found.worst == 7);
    CHECK_NEAR(found.value, 0.05, 1e-12);

    // A visited code may hold the best margin itself
    held[3] = 1;
    margins[7] = 0.29;
    found = margin_shortfall(margins, held);
    CHECK(found.best == 3 && found.worst == 5);
    CHECK_NEAR(found.value, 0.02, 1e-12);

    held.fill(0);
    CHECK_THROWS(margin_shortfall(margins, held));
}

}  // namespace

int main() {
    chance_of_a_one();
    words_with_transitions();
    runs();
    expectations();
    shortfall();
    return finish("test_bench_rules");
}
