#include <cmath>
#include <vector>

#include "check.hpp"
#include "error_rate.hpp"
#include "streams.hpp"

namespace {

using quillane::NoiseBudget;
using quillane::WindowSamples;
using quillane::unit_interval;

double q(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

std::vector<int> prbs7() { return quillane::prbs7(quillane::prbs7_period); }

// Every bit at b h with the given slope magnitude
WindowSamples flat_eye(const std::vector<int>& bits, double height, double slope) {
    WindowSamples samples;
    for (int bit : bits) {
        const double b = bit ? 1.0 : -1.0;
        samples.value.push_back(b * height);
        samples.slope.push_back(b * slope);
    }
    return samples;
}

void wrong_sign_bit() {
    // One +1 bit that ISI puts at -20 mV counts as an error every time
    const auto bits = prbs7();
    auto samples = flat_eye(bits, 0.05, 0.0);
    for (std::size_t n = 0; n < bits.size(); ++n)
        if (bits[n]) {
            samples.value[n] = -0.020;
            break;
        }
    NoiseBudget budget;
    budget.noise = 1.5e-3;
    const double estimate = quillane::error_rate(bits, samples, budget);
    CHECK(estimate >= (1.0 / 127.0) * (1.0 - 1e-9));
    CHECK(estimate < 1.0 / 127.0 + 1e-12);
}

void half_eye_offset() {
    // An offset of half the eye height puts the decision at the edge of the eye: 0.5 a bit
    NoiseBudget budget;
    budget.noise = 2e-3;
    budget.offset = 0.025;
    const std::vector<int> one{1};
    WindowSamples single = flat_eye(one, 0.025, 0.0);
    CHECK_NEAR(quillane::error_rate_one_sign(one, single, budget, 1.0), 0.5, 1e-12);
    CHECK_NEAR(quillane::error_rate(one, single, budget), 0.5, 1e-12);

    // Over a PRBS7 period, 64 ones and 63 zeros: the worse sign is the one that hits the ones
    auto bits = prbs7();
    const double tail = q(0.05 / budget.noise);
    auto samples = flat_eye(bits, 0.025, 0.0);
    CHECK_NEAR(quillane::error_rate_one_sign(bits, samples, budget, 1.0), (64 * 0.5 + 63 * tail) / 127, 1e-12);
    CHECK_NEAR(quillane::error_rate_one_sign(bits, samples, budget, -1.0), (63 * 0.5 + 64 * tail) / 127, 1e-12);
    CHECK_NEAR(quillane::error_rate(bits, samples, budget), (64 * 0.5 + 63 * tail) / 127, 1e-12);

    // With the bits inverted the other sign is the worse
    for (int& bit : bits) bit ^= 1;
    samples = flat_eye(bits, 0.025, 0.0);
    CHECK_NEAR(quillane::error_rate(bits, samples, budget), (64 * 0.5 + 63 * tail) / 127, 1e-12);
    CHECK_NEAR(quillane::error_rate_one_sign(bits, samples, budget, -1.0), (64 * 0.5 + 63 * tail) / 127, 1e-12);
}

void known_sigma() {
    // x = (12 - 2.5 - 1) mV / 1.2 mV = 7.083 for the ones under a +2.5 mV offset
    const auto bits = prbs7();
    NoiseBudget budget;
    budget.offset = 2.5e-3;
    budget.window = 2e-3;
    const double expected = (64 * q(8.5 / 1.2) + 63 * q(13.5 / 1.2)) / 127;

    budget.noise = 1.2e-3;
    CHECK_NEAR(quillane::error_rate(bits, flat_eye(bits, 0.012, 0.0), budget) / expected, 1.0, 1e-6);

    // The same sigma from jitter alone: 0.6 ps on a 2 mV/ps edge
    budget.noise = 0.0;
    budget.jitter = 0.6e-12;
    CHECK_NEAR(quillane::error_rate(bits, flat_eye(bits, 0.012, 2e9), budget) / expected, 1.0, 1e-6);

    // And from both in quadrature: 0.72 mV and 0.96 mV
    budget.noise = 0.72e-3;
    budget.jitter = 0.48e-12;
    CHECK_NEAR(quillane::error_rate(bits, flat_eye(bits, 0.012, 2e9), budget) / expected, 1.0, 1e-6);

    // The same eye with every bit on the wrong side is wrong nearly always
    auto inverted = flat_eye(bits, 0.012, 0.0);
    for (double& value : inverted.value) value = -value;
    budget.jitter = 0.0;
    budget.noise = 1.2e-3;
    CHECK(quillane::error_rate(bits, inverted, budget) > 0.999);
}

// The eye of a triangle h(d) = H (1 - 2 |d - centre| / UI) around `centre`
struct TriangleEye {
    std::vector<int> bits = prbs7();
    double height = 0.1;
    double centre = 0.0;
    WindowSamples samples;

    const WindowSamples& operator()(double offset) {
        const double distance = offset - centre;
        const double h = height * (1.0 - 2.0 * std::fabs(distance) / unit_interval);
        const double slope = -2.0 * height / unit_interval * (distance > 0 ? 1.0 : -1.0);
        samples = flat_eye(bits, h, slope);
        return samples;
    }
};

// Half-width of the triangle eye at the target, with sigma from noise and jitter on its slope
double triangle_half_width(const NoiseBudget& budget, double height) {
    double low = 0.0, high = 20.0;
    for (int i = 0; i < 200; ++i) {
        const double middle = 0.5 * (low + high);
        (64.0 / 127.0 * q(middle) > quillane::target_error_rate ? low : high) = middle;
    }
    const double timing = budget.jitter * 2.0 * height / unit_interval;
    const double sigma = std::sqrt(budget.noise * budget.noise + timing * timing);
    const double needed = budget.offset + budget.window / 2 + low * sigma;
    return 0.5 * unit_interval * (1.0 - needed / height);
}

void margins() {
    NoiseBudget budget;
    budget.offset = 5e-3;
    budget.window = 2e-3;
    budget.noise = 1e-3;
    budget.jitter = 0.5e-12;
    const double half = triangle_half_width(budget, 0.1);
    CHECK_NEAR(half / unit_interval, 0.4035, 0.002);

    TriangleEye eye;
    auto margin = quillane::signed_margin(std::ref(eye), eye.bits, budget);
    CHECK_NEAR(margin.margin / unit_interval, half / unit_interval, 1e-3);
    CHECK_NEAR(margin.early / unit_interval, half / unit_interval, 1e-3);
    CHECK(margin.estimate < 1e-20);

    // The eye moved late: the early crossing is the nearer, and the other way round
    eye.centre = 0.1 * unit_interval;
    margin = quillane::signed_margin(std::ref(eye), eye.bits, budget);
    CHECK_NEAR(margin.margin / unit_interval, half / unit_interval - 0.1, 1e-3);
    CHECK_NEAR(margin.early / unit_interval, half / unit_interval - 0.1, 1e-3);
    CHECK_NEAR(margin.late / unit_interval, half / unit_interval + 0.1, 1e-3);
    eye.centre = -0.1 * unit_interval;
    margin = quillane::signed_margin(std::ref(eye), eye.bits, budget);
    CHECK_NEAR(margin.margin / unit_interval, half / unit_interval - 0.1, 1e-3);
    CHECK_NEAR(margin.late / unit_interval, half / unit_interval - 0.1, 1e-3);
    CHECK_NEAR(margin.early / unit_interval, half / unit_interval + 0.1, 1e-3);

    // Off the phase: the instant itself fails, and the margin is minus the way back into the eye
    eye.centre = 0.45 * unit_interval;
    margin = quillane::signed_margin(std::ref(eye), eye.bits, budget);
    CHECK(margin.estimate > quillane::target_error_rate);
    CHECK_NEAR(margin.margin / unit_interval, -(0.45 - half / unit_interval), 1e-3);

    // Hints near the crossings give the same answer
    eye.centre = 0.1 * unit_interval;
    quillane::MarginSearch search;
    search.early_hint = 0.2 * unit_interval;
    search.late_hint = 0.55 * unit_interval;
    margin = quillane::signed_margin(std::ref(eye), eye.bits, budget, search);
    CHECK_NEAR(margin.margin / unit_interval, half / unit_interval - 0.1, 1e-3);
    CHECK_NEAR(margin.late / unit_interval, half / unit_interval + 0.1, 1e-3);

    // Twice the noise and jitter narrow the eye by far more than the tolerance
    budget.noise *= 2.0;
    budget.jitter *= 2.0;
    eye.centre = 0.0;
    margin = quillane::signed_margin(std::ref(eye), eye.bits, budget);
    CHECK(margin.margin / unit_interval < half / unit_interval - 0.05);
    CHECK_NEAR(margin.margin, triangle_half_width(budget, 0.1), 1e-3 * unit_interval);
}

void bad_windows() {
    const auto bits = prbs7();
    WindowSamples samples = flat_eye(bits, 0.01, 0.0);
    samples.value.pop_back();
    CHECK_THROWS(quillane::error_rate(bits, samples, NoiseBudget()));
    CHECK_THROWS(quillane::error_rate({}, WindowSamples(), NoiseBudget()));
}

}  // namespace

int main() {
    wrong_sign_bit();
    half_eye_offset();
    known_sigma();
    margins();
    bad_windows();
    return finish("test_error_rate");
}
