#include "error_rate.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace quillane {

namespace {

// A bit this many sigma clear of the window adds under 1.2e-19, far below the target, so the
// margin search skips it
constexpr double search_cutoff = 9.0;

double rate_one_sign(const std::vector<int>& bits, const WindowSamples& samples, const NoiseBudget& budget, double sign,
                     double cutoff) {
    double sum = 0.0;
    const double noise_squared = budget.noise * budget.noise;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        const double b = bits[n] ? 1.0 : -1.0;
        const double distance = b * (samples.value[n] - sign * budget.offset) - budget.window / 2.0;
        const double timing = budget.jitter * samples.slope[n];
        const double sigma = std::sqrt(noise_squared + timing * timing);
        if (sigma == 0.0) {
            sum += distance > 0.0 ? 0.0 : distance < 0.0 ? 1.0 : 0.5;
            continue;
        }
        const double x = distance / sigma;
        if (x > cutoff) continue;
        sum += q_function(x);
    }
    return sum / static_cast<double>(bits.size());
}

double rate(const std::vector<int>& bits, const WindowSamples& samples, const NoiseBudget& budget, double cutoff) {
    if (bits.empty() || samples.value.size() != bits.size() || samples.slope.size() != bits.size())
        throw std::runtime_error("window bits and samples differ in count");
    return std::max(rate_one_sign(bits, samples, budget, 1.0, cutoff), rate_one_sign(bits, samples, budget, -1.0, cutoff));
}

}  // namespace

double q_function(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

double error_rate_one_sign(const std::vector<int>& bits, const WindowSamples& samples, const NoiseBudget& budget,
                           double sign) {
    if (bits.empty() || samples.value.size() != bits.size() || samples.slope.size() != bits.size())
        throw std::runtime_error("window bits and samples differ in count");
    return rate_one_sign(bits, samples, budget, sign, HUGE_VAL);
}

double error_rate(const std::vector<int>& bits, const WindowSamples& samples, const NoiseBudget& budget) {
    return rate(bits, samples, budget, HUGE_VAL);
}

Margin signed_margin(const WindowAtOffset& sample, const std::vector<int>& bits, const NoiseBudget& budget,
                     const MarginSearch& search) {
    if (!(search.step > 0.0) || !(search.reach >= search.step)) throw std::runtime_error("bad margin search settings");
    auto passes = [&](double offset) { return rate(bits, sample(offset), budget, search_cutoff) <= target_error_rate; };

    Margin result;
    result.estimate = error_rate(bits, sample(0.0), budget);
    const bool inside_passes = result.estimate <= target_error_rate;

    // Distance on one side to the first offset whose verdict differs from the instant's
    auto crossing = [&](double side, double hint) {
        double near = 0.0;  // same verdict as the instant
        double far = 0.0;   // the other verdict
        bool found = false;
        if (hint > 0.0 && hint < search.reach) {
            if (passes(side * hint) == inside_passes) {
                near = hint;
            } else {
                far = hint;
                found = true;
                for (near = far - search.step; near > 0.0; near -= search.step) {
                    if (passes(side * near) == inside_passes) break;
                    far = near;
                }
                near = std::max(near, 0.0);
            }
        }
        if (!found) {
            for (far = near + search.step; far <= search.reach + 1e-18; far += search.step) {
                if (passes(side * far) != inside_passes) {
                    found = true;
                    break;
                }
                near = far;
            }
        }
        if (!found) return search.reach;
        for (int i = 0; i < search.refinements; ++i) {
            const double middle = 0.5 * (near + far);
            (passes(side * middle) == inside_passes ? near : far) = middle;
        }
        return 0.5 * (near + far);
    };

    result.early = crossing(-1.0, search.early_hint);
    result.late = crossing(1.0, search.late_hint);
    const double nearer = std::min(result.early, result.late);
    result.margin = inside_passes ? nearer : -nearer;
    return result;
}

}  // namespace quillane
