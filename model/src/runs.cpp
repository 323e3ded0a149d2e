#include "runs.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <stdexcept>

#include "streams.hpp"

namespace quillane {

namespace {

bool settled(int state) { return state == state_locked || state == state_failed || state == state_no_signal; }

// Steps the lane until LOCKED, FAILED or NO_SIGNAL, writing a trace line on every change of
// state or code and at least every `every` words
bool hold_until_settled(Lane& lane, std::ostream* trace, std::uint64_t every, std::string& reason) {
    const std::uint64_t first = lane.words();
    int last_state = -1, last_boost = -1, last_threshold = -1;
    std::uint64_t last_line = 0;
    while (!settled(lane.state())) {
        if (lane.words() - first >= training_limit_words) {
            reason = "no LOCKED, FAILED or NO_SIGNAL within " + std::to_string(training_limit_words) + " words";
            return false;
        }
        lane.step_cycle();
        if (trace) {
            const std::uint64_t words = lane.words();
            if (lane.state() != last_state || lane.boost() != last_boost || lane.threshold() != last_threshold ||
                words - last_line >= every) {
                last_state = lane.state();
                last_boost = lane.boost();
                last_threshold = lane.threshold();
                last_line = words;
                *trace << lane.bits() << ' ' << words << ' ' << lane.temperature() << ' ' << last_state << ' ' << last_boost
                       << ' ' << last_threshold << " nan nan\n";
            }
        }
    }
    return true;
}

}  // namespace

std::vector<RampSpec> standard_ramps() {
    return {{"cold_adapting", ramp_cold_c, true},
            {"cold_frozen", ramp_cold_c, false},
            {"hot_adapting", ramp_hot_c, true},
            {"hot_frozen", ramp_hot_c, false}};
}

RampResult run_ramp(const Link& link, const RampSpec& spec, const RampSettings& settings) {
    const auto started = std::chrono::steady_clock::now();
    RampResult result;
    result.spec = spec;

    LaneSettings lane_settings;
    lane_settings.phase = settings.phase;
    lane_settings.temperature = spec.start_c;
    lane_settings.seed = settings.seed;
    Lane lane(link, lane_settings);
    if (settings.trace)
        *settings.trace << "# ramp " << spec.name << ": bits words temp_c state boost threshold log10_estimate margin_ui\n";

    // Hold the start temperature until training ends
    lane.reset();
    hold_until_settled(lane, settings.trace, settings.trace_hold_words, result.stop_reason);
    result.state = lane.state();
    result.lock_words = lane.words();
    auto finish = [&]() {
        result.bits = lane.bits();
        result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
        return result;
    };
    if (result.state != state_locked) {
        if (result.state == state_failed || result.state == state_no_signal) {
            result.cause = lane.failure_cause();
            result.stop_reason = std::string(state_name(result.state)) + " at the start temperature (" +
                                 cause_name(result.cause) + ")";
        }
        return finish();
    }
    result.locked = true;
    result.lock_boost = lane.boost();
    result.lock_threshold = lane.threshold();

    // From LOCKED on
    lane.start_figures();
    const std::uint32_t errored_before = lane.read_register(registers::errored_words);
    const std::uint32_t checked_before = lane.read_register(registers::checked_words);
    if (!spec.adapting) lane.set_freeze_boost(true);

    const double end_c = spec.start_c == ramp_cold_c ? ramp_hot_c : ramp_cold_c;
    const auto leg_bits = static_cast<std::uint64_t>(std::llround(std::fabs(end_c - spec.start_c) * settings.bits_per_degree));
    const auto trace_bits = static_cast<std::uint64_t>(std::llround(settings.trace_step_c * settings.bits_per_degree));
    const WindowFigures* seen = nullptr;
    long bin = 0;
    double bin_low = HUGE_VAL, bin_high = -HUGE_VAL;
    result.lock_span_margin = HUGE_VAL;
    result.held = true;
    std::uint64_t next_trace = 0, ramp_bits = 0;

    for (int leg = 0; leg < 2 && result.held; ++leg) {
        const double from = leg == 0 ? spec.start_c : end_c;
        const double to = leg == 0 ? end_c : spec.start_c;
        for (std::uint64_t done = 0; done < leg_bits; done += cycle_bits, ramp_bits += cycle_bits) {
            const double temp = from + (to - from) * static_cast<double>(done) / static_cast<double>(leg_bits);
            lane.set_temperature(temp);
            lane.step_cycle();

            const WindowFigures* figures = lane.current_figures();
            if (figures && figures != seen) {
                seen = figures;
                const long this_bin = std::lround(std::floor(temp / settings.bin_c));
                if (this_bin != bin) {
                    bin = this_bin;
                    bin_low = HUGE_VAL;
                    bin_high = -HUGE_VAL;
                }
                bin_low = std::min(bin_low, figures->margin);
                bin_high = std::max(bin_high, figures->margin);
                if (bin_high - bin_low > result.widest_bin_spread) {
                    result.widest_bin_spread = bin_high - bin_low;
                    result.widest_bin_c = static_cast<double>(bin) * settings.bin_c;
                }
                if (leg == 0 && std::fabs(temp - spec.start_c) <= settings.lock_span_c)
                    result.lock_span_margin = std::min(result.lock_span_margin, figures->margin);
            }
            if (settings.trace && ramp_bits >= next_trace && figures) {
                next_trace += trace_bits;
                *settings.trace << lane.bits() << ' ' << lane.words() << ' ' << temp << ' ' << lane.state() << ' '
                                << lane.boost() << ' ' << lane.threshold() << ' '
                                << log10_estimate(figures->estimate) << ' '
                                << figures->margin / unit_interval << '\n';
            }
            if (lane.state() != state_locked) {
                result.held = false;
                result.stop_reason = std::string("left LOCKED for ") + state_name(lane.state()) + " at " +
                                     std::to_string(temp) + " C";
                break;
            }
        }
    }

    lane.stop_figures();
    result.figures = lane.figures();
    result.state = lane.state();
    if (result.state == state_failed || result.state == state_no_signal) result.cause = lane.failure_cause();
    result.errored_words = lane.read_register(registers::errored_words) - errored_before;
    result.checked_words = lane.read_register(registers::checked_words) - checked_before;
    return finish();
}

double log10_estimate(double estimate) { return std::max(std::log10(std::max(estimate, 1e-300)), log10_floor); }

double ramp_log10_figure(const RampResult& result) {
    return result.passes_lock() && result.figures.worst_estimate >= 0.0 ? log10_estimate(result.figures.worst_estimate)
                                                                          : failing_log10;
}

double ramp_margin_figure(const RampResult& result) {
    return result.passes_lock() && result.figures.worst_estimate >= 0.0 ? result.figures.least_margin / unit_interval
                                                                          : failing_margin_ui;
}

ModelEye model_eye(const Lane& lane, double temp, int boost) {
    const Link& link = lane.link();
    const int periods = 3;

    // State waveforms mixed between the two nearest channel states
    const auto weight = temperature_weight(link.channel().temps(), temp);
    std::vector<double> periodic = link.state_waveform(weight.lower, boost, lane.levels());
    const std::vector<double> upper = link.state_waveform(weight.upper, boost, lane.levels());
    for (std::size_t m = 0; m < periodic.size(); ++m) periodic[m] += weight.fraction * (upper[m] - periodic[m]);

    ModelEye result;
    result.waveform = eye_waveform(periodic, periods);
    for (double& value : result.waveform.values) value = link.compress(value, temp, boost);
    for (int k = 0; k < periods * prbs7_period; ++k) result.bits.push_back(lane.pattern()[k % prbs7_period]);

    // Bit k is decided at sampling_instant + (k + cursor) UI
    result.sampling_delay = lane.sampling_instant(temp) + lane.cursor() * unit_interval;
    auto& settings = result.settings;
    settings.ui = unit_interval;
    settings.first_bit_time = 0.0;
    settings.scan_from = result.sampling_delay - unit_interval;
    settings.scan_to = result.sampling_delay + unit_interval;
    settings.window_from = prbs7_period * unit_interval;
    settings.window_to = 2 * prbs7_period * unit_interval;
    if (settings.scan_from < 0.0) throw std::runtime_error("the sampling instant lies before the model waveform");
    result.eye = measure_eye(result.waveform, result.bits, settings);

    WindowSamples samples;
    WindowSampler(std::move(periodic)).sample(lane.cursor_time(temp), samples);
    compress_window(link, temp, boost, samples);
    double sum = 0.0;
    int ones = 0;
    for (int n = 0; n < prbs7_period; ++n) {
        if (!lane.pattern()[n]) continue;
        sum += samples.value[n];
        ++ones;
    }
    result.mean_one = sum / ones;

    const double centre = 0.5 * (result.eye.left_edge + result.eye.right_edge);
    double offset = std::fmod(result.sampling_delay - centre, unit_interval);
    if (offset <= -unit_interval / 2) offset += unit_interval;
    if (offset > unit_interval / 2) offset -= unit_interval;
    result.sampling_less_centre = offset;
    return result;
}

TrainResult train(Lane& lane, std::uint64_t span_words, std::ostream* trace) {
    TrainResult result;
    if (trace) *trace << "# training: bits words temp_c state boost threshold log10_estimate margin_ui\n";
    lane.reset();
    std::string reason;
    hold_until_settled(lane, trace, 64, reason);
    result.state = lane.state();
    result.lock_words = lane.words();
    if (result.state != state_locked) {
        if (result.state == state_failed || result.state == state_no_signal) result.cause = lane.failure_cause();
        return result;
    }
    result.locked = true;
    result.held = true;

    int last_boost = -1, last_threshold = -1;
    for (std::uint64_t word = 0; word < span_words; ++word) {
        lane.step_word();
        ++result.visited[{lane.boost(), lane.threshold()}];
        ++result.span_words;
        if (trace && (lane.boost() != last_boost || lane.threshold() != last_threshold || word % 256 == 0)) {
            last_boost = lane.boost();
            last_threshold = lane.threshold();
            *trace << lane.bits() << ' ' << lane.words() << ' ' << lane.temperature() << ' ' << lane.state() << ' '
                   << last_boost << ' ' << last_threshold << " nan nan\n";
        }
        if (lane.state() != state_locked) {
            result.held = false;
            result.state = lane.state();
            if (result.state == state_failed || result.state == state_no_signal) result.cause = lane.failure_cause();
            break;
        }
    }
    return result;
}

}  // namespace quillane
