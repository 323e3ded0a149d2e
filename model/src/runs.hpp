// Ramps, training at one temperature and the model eye
#pragma once

#include <cstdint>
#include <map>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "eye.hpp"
#include "lane.hpp"

namespace quillane {

constexpr double ramp_cold_c = -25.0;
constexpr double ramp_hot_c = 85.0;
constexpr double ramp_bits_per_degree = 100000.0;

// Training can take at most the sum of the logic's time-outs; a lane that has reached none of
// LOCKED, FAILED or NO_SIGNAL after this many words is reported as stalled.
constexpr std::uint64_t training_limit_words = 400000;

struct RampSpec {
    std::string name;  // cold_adapting, cold_frozen, hot_adapting, hot_frozen
    double start_c = ramp_cold_c;
    bool adapting = true;
};
std::vector<RampSpec> standard_ramps();

struct RampSettings {
    double phase = 0.0;
    std::uint64_t seed = 1;
    double bits_per_degree = ramp_bits_per_degree;
    double lock_span_c = 1.0;   // span after LOCKED compared for the dither's cost
    double bin_c = 1.0;         // temperature bins for the spread of margins over visited codes
    std::ostream* trace = nullptr;
    double trace_step_c = 0.1;
    std::uint64_t trace_hold_words = 256;
};

struct RampResult {
    RampSpec spec;
    bool locked = false;          // reached LOCKED at its start temperature
    bool held = false;            // stayed LOCKED to the end of the ramp
    int state = 0;                // at the end, or where it stopped
    int cause = 0;
    std::string stop_reason;
    std::uint64_t lock_words = 0;
    int lock_boost = 0;
    int lock_threshold = 0;
    RunFigures figures;           // from LOCKED on
    double lock_span_margin = 0.0;
    double widest_bin_spread = 0.0;  // s, largest spread of margins within one bin
    double widest_bin_c = 0.0;
    std::uint32_t errored_words = 0;
    std::uint32_t checked_words = 0;
    std::uint64_t bits = 0;
    double seconds = 0.0;

    bool passes_lock() const { return locked && held; }
};

RampResult run_ramp(const Link& link, const RampSpec& spec, const RampSettings& settings);

// The printed figures: log10 of the worst estimate (floored at -300) and the least margin in UI.
// A ramp that never reached LOCKED, or left it, gets 0 and -0.5, so it can never pass.
constexpr double failing_log10 = 0.0;
constexpr double failing_margin_ui = -0.5;
constexpr double log10_floor = -300.0;
double log10_estimate(double estimate);
double ramp_log10_figure(const RampResult& result);
double ramp_margin_figure(const RampResult& result);

// Noiseless model eye at a boost code and temperature, measured by measure_eye, with the mean
// +1 level and the sampling instant less the eye centre
struct ModelEye {
    Eye eye;
    double mean_one = 0.0;
    double sampling_less_centre = 0.0;  // s, in (-UI/2, UI/2]
    double sampling_delay = 0.0;        // s, sampling instant after the start of the bit it decides
    Waveform waveform;
    std::vector<int> bits;
    EyeSettings settings;
};
ModelEye model_eye(const Lane& lane, double temp, int boost);

// Training at a fixed temperature until LOCKED, then the codes visited over a span
struct TrainResult {
    bool locked = false;
    int state = 0;
    int cause = 0;
    std::uint64_t lock_words = 0;
    std::uint64_t span_words = 0;
    bool held = false;
    std::map<std::pair<int, int>, std::uint64_t> visited;  // (boost, threshold) -> words held
};
TrainResult train(Lane& lane, std::uint64_t span_words, std::ostream* trace);

}  // namespace quillane
