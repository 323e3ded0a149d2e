// rx_logic's self-checking bench, closed around the lane model
#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "driver.hpp"
#include "params.hpp"
#include "report.hpp"
#include "runs.hpp"
#include "text_files.hpp"

namespace {

using namespace quillane;

constexpr int reset_boost = 8;
constexpr int reset_threshold = 32;
constexpr std::uint32_t start_reset_value = 0x2008;

// Words over which a settled code is taken, and the longest wait for a boost step
constexpr std::uint64_t settle_words = 16384;
constexpr std::uint64_t step_wait_words = 16384;
// Time-outs of the sequencer and its loss-of-transitions run, in words
constexpr std::uint64_t detect_timeout_words = 4096;
constexpr std::uint64_t threshold_timeout_words = 65536;
constexpr std::uint64_t loss_run_words = 64;
// Words from the line to the sequencer: capture and pair, word, two reduction stages
constexpr std::uint64_t pipeline_words = 6;
// Boost steps whose direction is checked from an end code
constexpr int direction_steps = 4;
// Noise that makes the data sampler err about once in 10,000 bits at 25 C on the case set
constexpr double noisy_link_v_rms = 0.070;

struct EyeSweep {
    double temperature = 0.0;
    std::vector<double> height;
    std::vector<double> width;
    int best = 0;         // widest eye
    int tallest = 0;      // tallest eye, printed only
};

struct Context {
    const ModelParams& params;
    const Link& link;
    double phase = 0.0;
    std::uint64_t seed = 1;
    Report& report;
    std::map<long, EyeSweep> sweeps;

    LaneSettings settings(double temp) const {
        LaneSettings settings;
        settings.phase = phase;
        settings.temperature = temp;
        settings.seed = seed;
        return settings;
    }
};

// The model eye at each boost code. The front end limits on runs of equal bits, so the height
// changes little over the lower codes and peaks where the limiter is driven hardest. We take
// the widest eye as the best, since the width follows the first post-cursor that boost removes.
const EyeSweep& sweep(Context& context, double temp) {
    const long key = std::lround(temp * 100.0);
    auto found = context.sweeps.find(key);
    if (found != context.sweeps.end()) return found->second;

    const Lane lane(context.link, context.settings(temp));
    EyeSweep result;
    result.temperature = temp;
    for (int code = 0; code < boost_codes; ++code) {
        const ModelEye eye = model_eye(lane, temp, code);
        result.height.push_back(eye.eye.height);
        result.width.push_back(eye.eye.width_ui);
        if (eye.eye.width_ui > result.width[result.best]) result.best = code;
        if (eye.eye.height > result.height[result.tallest]) result.tallest = code;
    }
    std::string line;
    char cell[48];
    for (int code = 0; code < boost_codes; ++code) {
        std::snprintf(cell, sizeof cell, " %d:%.1f/%.4f", code, result.height[code] * 1e3, result.width[code]);
        line += cell;
    }
    context.report.note("model eye at %.0f C, code:height mV/width UI%s", temp, line.c_str());
    context.report.note("at %.0f C the widest eye is at code %d and the tallest at code %d", temp, result.best, result.tallest);
    return context.sweeps.emplace(key, std::move(result)).first->second;
}

bool finished(int state) { return state == state_locked || state == state_failed || state == state_no_signal; }

int cause_of(Driver& driver) { return static_cast<int>((driver.read(registers::status) >> 4) & 7u); }

struct Settled {
    bool held = true;
    int mode = -1;
    int low = boost_codes;
    int high = -1;
};

// Boost held longest over a span in LOCKED
Settled settle(Driver& driver, std::uint64_t words) {
    std::array<std::uint64_t, boost_codes> held{};
    Settled result;
    const std::uint64_t end = driver.words() + words;
    while (driver.words() < end) {
        const std::uint64_t edges = driver.words();
        driver.step();
        if (driver.words() == edges) continue;
        ++held[driver.boost()];
        result.low = std::min(result.low, driver.boost());
        result.high = std::max(result.high, driver.boost());
        if (driver.state() != state_locked) {
            result.held = false;
            break;
        }
    }
    result.mode = static_cast<int>(std::max_element(held.begin(), held.end()) - held.begin());
    return result;
}

// Training from reset to LOCKED, FAILED or NO_SIGNAL
bool train_to_end(Driver& driver) {
    return driver.step_until([&] { return finished(driver.state()); }, training_limit_words);
}

void check_locked(Context& context, Driver& driver, bool ended) {
    // Failing: the logic ends in FAILED or NO_SIGNAL, or reaches none of them in time.
    const int state = driver.state();
    const std::uint64_t words = driver.words();
    const int boost = driver.boost(), threshold = driver.threshold();
    const int cause = finished(state) ? cause_of(driver) : 0;
    context.report.check("locked", ended && state == state_locked, "%s at word %llu, boost %d threshold %d, cause %d (%s)",
                         ended ? state_name(state) : "no end state", static_cast<unsigned long long>(words), boost,
                         threshold, cause, cause_name(cause));
}

void check_settled(Context& context, Driver& driver, double temp, const std::string& name) {
    // Failing: boost held longest over the span lies more than one code from the widest
    // model eye at this temperature, or LOCKED is left during the span.
    const EyeSweep& eyes = sweep(context, temp);
    const Settled settled = settle(driver, settle_words);
    context.report.check(name, settled.held && std::abs(settled.mode - eyes.best) <= 1,
                         "boost %d (visited %d..%d over %llu words%s), best code %d at %.0f C", settled.mode, settled.low,
                         settled.high, static_cast<unsigned long long>(settle_words),
                         settled.held ? "" : ", LOCKED left", eyes.best, temp);
}

void check_counts(Context& context, Driver& driver, bool must_err) {
    // Failing: the errored or checked words read over APB differ from those worked out from the
    // model's own decisions, or the checker counted nothing. With must_err the model must
    // also have made decision errors, so that the comparison is not between zeros.
    const std::uint32_t errored = driver.read(registers::errored_words);
    const ExpectedCounts expected_errored = driver.expected_at_read();
    const std::uint32_t checked = driver.read(registers::checked_words);
    const ExpectedCounts expected_checked = driver.expected_at_read();
    const bool known = expected_errored.known && expected_checked.known;
    const bool agree = known && errored == expected_errored.errored && checked == expected_checked.checked && checked > 0;
    context.report.check("checker_counts", agree && (!must_err || (expected_errored.decision_errors > 0 && errored > 0)),
                         "APB errored %u checked %u, from the model's decisions %llu and %llu%s, with %llu decision "
                         "errors in the counted words",
                         errored, checked, static_cast<unsigned long long>(expected_errored.errored),
                         static_cast<unsigned long long>(expected_checked.checked), known ? "" : " (incomplete)",
                         static_cast<unsigned long long>(expected_errored.decision_errors));
}

void check_words(Context& context, Driver& driver) {
    // Failing: a word on rx_logic's output differs from the model's decided bits, or no word
    // could be lined up with them.
    context.report.check("words_match", driver.words_compared() > 0 && driver.words_differing() == 0,
                         "%llu of %llu words differ from the model's decisions",
                         static_cast<unsigned long long>(driver.words_differing()),
                         static_cast<unsigned long long>(driver.words_compared()));
}

void not_run(Context& context, const std::vector<std::string>& names, const char* why) {
    for (const auto& name : names) context.report.check(name, false, "not run: %s", why);
}

// Temperature moved linearly over the span at the ramps' rate; false if LOCKED is left
bool ramp(Driver& driver, double from, double to, const std::function<void()>& each_word = nullptr) {
    const auto total = static_cast<std::uint64_t>(std::llround(std::fabs(to - from) * ramp_bits_per_degree));
    for (std::uint64_t done = 0; done < total; done += cycle_bits) {
        driver.lane().set_temperature(from + (to - from) * static_cast<double>(done) / static_cast<double>(total));
        const std::uint64_t edges = driver.words();
        driver.step();
        if (driver.words() != edges && each_word) each_word();
        if (driver.state() != state_locked) return false;
    }
    driver.lane().set_temperature(to);
    return true;
}

// Cold and hot starts: training at one end, then the ramp to the other
void start_at_end(Context& context, double start, double end) {
    Driver driver(context.link, context.settings(start));
    driver.reset();
    const bool ended = train_to_end(driver);
    check_locked(context, driver, ended);
    if (driver.state() != state_locked) {
        not_run(context, {"settled_boost", "ramp_held", "settled_after_ramp", "checker_counts", "words_match"}, "no LOCKED");
        return;
    }
    check_settled(context, driver, start, "settled_boost");

    // Failing: LOCKED is left on the way to the other end.
    const bool held = ramp(driver, start, end);
    context.report.check("ramp_held", held, "%s at %.2f C, boost %d", state_name(driver.state()),
                         driver.lane().temperature(), driver.boost());
    if (held) check_settled(context, driver, end, "settled_after_ramp");
    else not_run(context, {"settled_after_ramp"}, "LOCKED left on the ramp");
    check_counts(context, driver, false);
    check_words(context, driver);
}

// Training at 25 C from an end code: the first steps must go towards the best code
void start_at_code(Context& context, int start_code) {
    const double temp = 25.0;
    const EyeSweep& eyes = sweep(context, temp);
    Driver driver(context.link, context.settings(temp));
    driver.reset();
    driver.write(registers::start, static_cast<std::uint32_t>(start_code) | static_cast<std::uint32_t>(reset_threshold) << 8);

    std::vector<int> steps;
    int last = -1;
    driver.on_word([&] {
        const int state = driver.state();
        if (state == state_boost || state == state_check || state == state_locked) {
            if (last >= 0 && driver.boost() != last) steps.push_back(driver.boost() - last);
            last = driver.boost();
        }
    });
    const bool ended = train_to_end(driver);

    // Failing: a step of the first four (fewer when the best code is nearer) moves away
    // from the best code, or boost never leaves its start code. A best code within one of the
    // start code leaves no step to judge, so that fails too.
    const int wanted = eyes.best > start_code ? 1 : -1;
    const int counted = std::min(direction_steps, std::abs(eyes.best - start_code) - 1);
    std::string taken;
    bool towards = counted > 0 && static_cast<int>(steps.size()) >= counted;
    for (int i = 0; i < std::min<int>(direction_steps, static_cast<int>(steps.size())); ++i) {
        taken += steps[i] > 0 ? " +1" : " -1";
        if (i < counted && steps[i] != wanted) towards = false;
    }
    context.report.check("first_steps", towards, "from code %d the first steps were%s, best code %d", start_code,
                         taken.empty() ? " none" : taken.c_str(), eyes.best);

    check_locked(context, driver, ended);
    if (driver.state() != state_locked) {
        not_run(context, {"settled_boost", "checker_counts", "words_match"}, "no LOCKED");
        return;
    }
    check_settled(context, driver, temp, "settled_boost");
    check_counts(context, driver, false);
    check_words(context, driver);
}

// Boost frozen in LOCKED while the board warms, then released
void frozen_boost(Context& context) {
    const double cold = -25.0, hot = 85.0;
    Driver driver(context.link, context.settings(cold));
    driver.reset();
    const bool ended = train_to_end(driver);
    check_locked(context, driver, ended);
    if (driver.state() != state_locked) {
        not_run(context, {"held_while_frozen", "checker_counts", "moves_when_released", "settled_after_release"}, "no LOCKED");
        return;
    }

    const std::uint32_t control = driver.read(registers::control);
    driver.write(registers::control, control | registers::freeze_boost);

    // A step decided on the word the freeze lands may still apply on the next one
    driver.step_words(2);
    const int frozen = driver.boost();
    int moves = 0;
    const bool held = ramp(driver, cold, hot, [&] { moves += driver.boost() != frozen; });

    // Failing: boost moves while frozen, or LOCKED is left on the ramp.
    context.report.check("held_while_frozen", held && moves == 0,
                         "boost %d left its frozen code in %d words of the ramp to %.0f C, state %s", frozen, moves, hot,
                         state_name(driver.state()));
    check_counts(context, driver, false);

    // Failing: no boost step within the wait after the freeze is released, or the first step
    // goes away from the best code at 85 C. A frozen code within one of that code can't show
    // the release, so it fails too.
    const EyeSweep& eyes = sweep(context, hot);
    driver.write(registers::control, control & ~registers::freeze_boost);
    int first = 0;
    const bool moved = driver.step_until(
        [&] {
            if (driver.boost() != frozen && first == 0) first = driver.boost() > frozen ? 1 : -1;
            return first != 0 || driver.state() != state_locked;
        },
        step_wait_words);
    const int wanted = eyes.best > frozen ? 1 : -1;
    context.report.check("moves_when_released", moved && first == wanted && std::abs(eyes.best - frozen) > 1,
                         "frozen at %d, first step %+d after release, best code %d at %.0f C", frozen, first, eyes.best, hot);
    if (driver.state() == state_locked) check_settled(context, driver, hot, "settled_after_release");
    else not_run(context, {"settled_after_release"}, "LOCKED left after release");
}

// Restart and reset during training
void reset_in_training(Context& context) {
    const double temp = 25.0;
    const int start_boost = 5, start_threshold = 28;
    Driver driver(context.link, context.settings(temp));
    driver.reset();
    driver.write(registers::start, static_cast<std::uint32_t>(start_boost) | static_cast<std::uint32_t>(start_threshold) << 8);
    const bool in_boost = driver.step_until([&] { return driver.state() == state_boost || finished(driver.state()); },
                                            training_limit_words);
    if (!in_boost || driver.state() != state_boost) {
        not_run(context, {"restart_sequence", "start_codes_loaded", "reset_outputs", "start_register_reset", "locked",
                          "settled_boost", "checker_counts"},
                "BOOST never reached");
        return;
    }

    // States visited from the restart on, one entry a change, and the codes on each word of THRESHOLD
    std::vector<int> visited{driver.state()};
    std::vector<std::pair<int, int>> threshold_words;
    driver.on_word([&] {
        if (driver.state() != visited.back()) visited.push_back(driver.state());
        if (driver.state() == state_threshold && threshold_words.size() < 64)
            threshold_words.emplace_back(driver.boost(), driver.threshold());
    });
    const std::uint32_t control = driver.read(registers::control);
    driver.write(registers::control, control | registers::restart);
    driver.step_until([&] { return (visited.size() > 1 && driver.state() == state_boost) || finished(driver.state()); },
                      training_limit_words);

    // Failing: the sequencer does not pass RESET, DETECT and THRESHOLD in that order after the
    // restart, or on the second word of THRESHOLD the codes are not the start codes.
    std::string order;
    for (int state : visited) order += std::string(" ") + state_name(state);
    const bool sequence = visited.size() >= 5 && visited[1] == state_reset && visited[2] == state_detect &&
                          visited[3] == state_threshold && visited[4] == state_boost;
    context.report.check("restart_sequence", sequence, "states after restart:%s", order.c_str());
    const bool loaded = threshold_words.size() >= 2 && threshold_words[1] == std::make_pair(start_boost, start_threshold);
    context.report.check("start_codes_loaded", loaded, "second word of THRESHOLD boost %d threshold %d, start codes %d and %d",
                         threshold_words.size() >= 2 ? threshold_words[1].first : -1,
                         threshold_words.size() >= 2 ? threshold_words[1].second : -1, start_boost, start_threshold);

    // Failing: while reset is held in BOOST the state is not RESET or the codes are not their
    // reset values, or the start register keeps the written codes after reset.
    const int before_reset = driver.state();
    bool outputs = before_reset == state_boost;
    driver.set_reset(true);
    for (int cycle = 0; cycle < 8; ++cycle) {
        driver.step();
        outputs = outputs && driver.state() == state_reset && driver.boost() == reset_boost &&
                  driver.threshold() == reset_threshold;
    }
    context.report.check("reset_outputs", outputs, "reset asserted in %s, under reset state %s boost %d threshold %d",
                         state_name(before_reset), state_name(driver.state()), driver.boost(), driver.threshold());
    driver.set_reset(false);
    driver.step_words(4);
    const std::uint32_t start = driver.read(registers::start);
    context.report.check("start_register_reset", start == start_reset_value, "start register 0x%04x after reset", start);

    const bool ended = train_to_end(driver);
    check_locked(context, driver, ended);
    if (driver.state() != state_locked) {
        not_run(context, {"settled_boost", "checker_counts"}, "no LOCKED");
        return;
    }
    check_settled(context, driver, temp, "settled_boost");
    check_counts(context, driver, false);
}

// A line that never carries data
void quiet_link(Context& context) {
    Driver driver(context.link, context.settings(25.0));
    driver.go_quiet();
    driver.reset();
    const std::uint64_t release = driver.words();
    int highest = driver.state();
    driver.on_word([&] {
        if (driver.state() != state_no_signal) highest = std::max(highest, driver.state());
    });
    const bool ended = train_to_end(driver);
    const std::uint64_t taken = driver.words() - release;
    const int cause = ended ? cause_of(driver) : 0;

    // Failing: the logic leaves DETECT for training, or does not report NO_SIGNAL with the
    // no-signal cause once DETECT times out.
    context.report.check("no_signal", ended && driver.state() == state_no_signal && cause == 6 && highest <= state_detect,
                         "%s, cause %d (%s) after %llu words, furthest state %s", state_name(driver.state()), cause,
                         cause_name(cause), static_cast<unsigned long long>(taken), state_name(highest));
    context.report.check("no_signal_time", ended && taken <= detect_timeout_words + pipeline_words,
                         "%llu words from release, time-out %llu", static_cast<unsigned long long>(taken),
                         static_cast<unsigned long long>(detect_timeout_words));
}

// The line goes quiet as soon as DETECT has passed (S4)
void quiet_after_detect(Context& context) {
    Driver driver(context.link, context.settings(25.0));
    driver.reset();
    const bool entered = driver.step_until([&] { return driver.state() == state_threshold || finished(driver.state()); },
                                           training_limit_words);
    if (!entered || driver.state() != state_threshold) {
        not_run(context, {"fails_in_threshold", "fail_time"}, "THRESHOLD never reached");
        return;
    }
    driver.go_quiet();
    const std::uint64_t quiet_from = driver.words();
    int highest = driver.state();
    driver.on_word([&] {
        if (!finished(driver.state())) highest = std::max(highest, driver.state());
    });
    const bool ended = train_to_end(driver);
    const std::uint64_t taken = driver.words() - quiet_from;
    const int cause = ended ? cause_of(driver) : 0;

    // Failing: a dead line trains past THRESHOLD, reaches LOCKED, or fails with a cause other
    // than the threshold's time-out or its end. All zeros give no vote, so the time-out is
    // expected. Stray ones from the sampler's noise could walk the threshold down to code 0
    // first, which is a failure of its own and also passes.
    context.report.check("fails_in_threshold",
                         ended && driver.state() == state_failed && (cause == 1 || cause == 4) && highest == state_threshold,
                         "%s, cause %d (%s), threshold %d, furthest state %s", state_name(driver.state()), cause,
                         cause_name(cause), driver.threshold(), state_name(highest));
    context.report.check("fail_time", ended && taken <= threshold_timeout_words + pipeline_words,
                         "%llu words after the line went quiet, time-out %llu", static_cast<unsigned long long>(taken),
                         static_cast<unsigned long long>(threshold_timeout_words));
}

// The line goes quiet in LOCKED
void link_lost(Context& context) {
    Driver driver(context.link, context.settings(25.0));
    driver.reset();
    const bool ended = train_to_end(driver);
    check_locked(context, driver, ended);
    if (driver.state() != state_locked) {
        not_run(context, {"transitions_lost", "loss_time"}, "no LOCKED");
        return;
    }
    driver.step_words(1024);
    driver.go_quiet();
    const std::uint64_t quiet_from = driver.words();
    driver.step_until([&] { return driver.state() != state_locked; }, 4 * loss_run_words);
    const std::uint64_t taken = driver.words() - quiet_from;
    const int cause = finished(driver.state()) ? cause_of(driver) : 0;

    // Failing: LOCKED holds on a dead line, or ends with another cause, or the run of words
    // without a transition is not counted from the first quiet word.
    context.report.check("transitions_lost", driver.state() == state_failed && cause == 5, "%s, cause %d (%s)",
                         state_name(driver.state()), cause, cause_name(cause));
    context.report.check("loss_time", taken >= loss_run_words && taken <= loss_run_words + pipeline_words,
                         "LOCKED left %llu words after the line went quiet, run %llu", static_cast<unsigned long long>(taken),
                         static_cast<unsigned long long>(loss_run_words));
}

// The front end without its compression, started at boost code 0: the +1 level lies far
// above the threshold DAC's top, as M1's linear cascade put it
void linear_front_end(Context& context) {
    ModelParams params = context.params;
    for (auto& table : params.compression)
        for (auto& curve : table.codes) curve.y = curve.x;
    const Link link(params);
    const double temp = 25.0;
    const int start_code = 0;

    // Failing (of the case, not the logic): the +1 level at the start code lies inside the DAC.
    const Lane probe(link, context.settings(temp));
    const double mean_one = model_eye(probe, temp, start_code).mean_one;
    const double top = link.threshold_level(threshold_codes - 1);
    context.report.check("level_above_dac", mean_one > top, "mean +1 level %.1f mV at code %d, DAC top %.1f mV",
                         mean_one * 1e3, start_code, top * 1e3);

    Driver driver(link, context.settings(temp));
    driver.reset();
    driver.write(registers::start, static_cast<std::uint32_t>(start_code) | static_cast<std::uint32_t>(reset_threshold) << 8);
    int highest = driver.state();
    driver.on_word([&] {
        if (!finished(driver.state())) highest = std::max(highest, driver.state());
    });
    const bool ended = train_to_end(driver);
    const int cause = ended ? cause_of(driver) : 0;

    // Failing: training passes CHECK on a threshold held at the top, or fails for another
    // cause, or stops with the threshold below code 63.
    context.report.check("threshold_stuck",
                         ended && driver.state() == state_failed && cause == 4 &&
                             driver.threshold() == threshold_codes - 1 && highest < state_check,
                         "%s, cause %d (%s), threshold %d, furthest state %s", state_name(driver.state()), cause,
                         cause_name(cause), driver.threshold(), state_name(highest));
}

// A data sampler so noisy that CHECK never sees 4,096 clean words
void noisy_link(Context& context) {
    ModelParams params = context.params;
    params.sampler.noise_v_rms = noisy_link_v_rms;
    const Link link(params);
    Driver driver(link, context.settings(25.0));
    driver.reset();
    int highest = driver.state();
    driver.on_word([&] {
        if (!finished(driver.state())) highest = std::max(highest, driver.state());
    });
    const bool ended = train_to_end(driver);
    const int cause = ended ? cause_of(driver) : 0;

    // Failing: a link that errs about once in 80 words reaches LOCKED, or fails before CHECK
    // or for another cause.
    context.report.check("check_tries", ended && driver.state() == state_failed && cause == 3 && highest == state_check,
                         "%s, cause %d (%s), furthest state %s, %llu decision errors in %llu bits", state_name(driver.state()),
                         cause, cause_name(cause), state_name(highest),
                         static_cast<unsigned long long>(driver.decision_errors()),
                         static_cast<unsigned long long>(driver.decided_bits()));
    check_counts(context, driver, true);
}

// The phase that puts the sampling instant at the centre of the model eye at 25 C and code 8
double centre_phase(const Link& link) {
    LaneSettings settings;
    settings.temperature = 25.0;
    const Lane lane(link, settings);
    double phase = std::fmod(-model_eye(lane, 25.0, reset_boost).sampling_less_centre, unit_interval);
    if (phase < 0.0) phase += unit_interval;
    return phase;
}

struct Case {
    const char* name;
    std::function<void(Context&)> run;
};

std::vector<Case> all_cases() {
    return {
        {"cold_start", [](Context& c) { start_at_end(c, ramp_cold_c, ramp_hot_c); }},
        {"hot_start", [](Context& c) { start_at_end(c, ramp_hot_c, ramp_cold_c); }},
        {"start_code_0", [](Context& c) { start_at_code(c, 0); }},
        {"start_code_15", [](Context& c) { start_at_code(c, boost_codes - 1); }},
        {"frozen_boost", frozen_boost},
        {"reset_in_training", reset_in_training},
        {"quiet_link", quiet_link},
        {"quiet_after_detect", quiet_after_detect},
        {"link_lost", link_lost},
        {"linear_front_end", linear_front_end},
        {"noisy_link", noisy_link},
    };
}

int usage() {
    std::fprintf(stderr, "usage: quillane-logic-bench --params DIR [--phase-s P] [--seed N] [--case NAME ...]\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    std::string folder;
    std::vector<std::string> only;
    double phase = NAN;
    std::uint64_t seed = 1;
    try {
        for (int i = 1; i < argc; ++i) {
            const std::string key = argv[i];
            if (i + 1 >= argc) return usage();
            const std::string value = argv[++i];
            if (key == "--params") folder = value;
            else if (key == "--phase-s") phase = parse_number(value);
            else if (key == "--seed") seed = static_cast<std::uint64_t>(parse_number(value));
            else if (key == "--case") only.push_back(value);
            else return usage();
        }
        if (folder.empty()) return usage();
        const auto cases = all_cases();
        for (const auto& name : only)
            if (std::none_of(cases.begin(), cases.end(), [&](const Case& c) { return name == c.name; }))
                throw std::runtime_error("unknown case " + name);

        const auto started = std::chrono::steady_clock::now();
        const ModelParams params = read_params(folder);
        const Link link(params);
        Report report;
        if (std::isnan(phase)) phase = centre_phase(link);
        Context context{params, link, phase, seed, report, {}};
        std::printf("# parameters %s, corner %s, phase %.3f ps, seed %llu\n", folder.c_str(), params.corner.corner.c_str(),
                    phase * 1e12, static_cast<unsigned long long>(seed));

        for (const auto& item : cases) {
            if (!only.empty() && std::find(only.begin(), only.end(), item.name) == only.end()) continue;
            report.start_case(item.name);
            const auto case_started = std::chrono::steady_clock::now();
            try {
                item.run(context);
            } catch (const std::exception& error) {
                // Failing: the case stopped on an error of the model, the bus or the logic.
                report.check("runs", false, "%s", error.what());
            }
            report.note("%.2f s", std::chrono::duration<double>(std::chrono::steady_clock::now() - case_started).count());
        }

        std::printf("# %d checks, %.1f s\n", report.checks(),
                    std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
        std::printf("failures = %d\n", report.failures());
        std::printf("cases = %d\n", report.cases());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "quillane-logic-bench: %s\n", error.what());
        return 1;
    }
}
