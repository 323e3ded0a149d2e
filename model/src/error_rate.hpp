// Error-rate estimate and signed sampling margin over one window of bits
#pragma once

#include <functional>
#include <vector>

#include "link.hpp"

namespace quillane {

constexpr double target_error_rate = 1e-12;

struct NoiseBudget {
    double offset = 0.0;  // V, applied with both signs
    double noise = 0.0;   // V rms at the slicer input
    double jitter = 0.0;  // s rms
    double window = 0.0;  // V, sensitivity window of the data sampler
};

double q_function(double x);

// Mean over the bits of Q((b (y - sign offset) - w/2) / sigma), b = +-1 the sent bit, y the noiseless
// slicer input and sigma^2 = noise^2 + (jitter slope)^2. bits[n] (0 or 1) belongs to samples n.
double error_rate_one_sign(const std::vector<int>& bits, const WindowSamples& samples, const NoiseBudget& budget,
                           double sign);

// The worse of the two offset signs
double error_rate(const std::vector<int>& bits, const WindowSamples& samples, const NoiseBudget& budget);

// Gives the window sampled `offset` seconds after the sampling instant
using WindowAtOffset = std::function<const WindowSamples&(double offset)>;

struct Margin {
    double estimate = 0.0;  // at the sampling instant
    double margin = 0.0;    // s, signed
    double early = 0.0;     // s, distance to the crossing before the instant (or to the nearest passing phase)
    double late = 0.0;      // s, the same after it
};

struct MarginSearch {
    double step = unit_interval / 64;  // first walk out from the instant
    double reach = unit_interval;      // furthest offset tried on each side
    int refinements = 7;               // bisections of the step where the estimate crosses
    double early_hint = 0.0;           // start the walk near a previous crossing, 0 for none
    double late_hint = 0.0;
};

// Distance from the sampling instant to the nearer offset where the estimate crosses the target.
// When the estimate at the instant is above the target the margin is minus the distance to the
// nearer offset that meets it, or minus the reach when none does.
Margin signed_margin(const WindowAtOffset& sample, const std::vector<int>& bits, const NoiseBudget& budget,
                     const MarginSearch& search = MarginSearch());

}  // namespace quillane
