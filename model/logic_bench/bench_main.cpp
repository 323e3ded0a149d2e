// rx_logic's self-checking bench, closed around the lane model
#include <algorithm>
#include <array>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "driver.hpp"
#include "margins.hpp"
#include "params.hpp"
#include "quiet_line.hpp"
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
// Boost steps whose direction is checked from an end code
constexpr int direction_steps = 4;
// Noise that makes the data sampler err about once in 10,000 bits at 25 C on the case set
constexpr double noisy_link_v_rms = 0.070;

// A code visited in LOCKED on a compressed set may fall this far short of the best margin
constexpr double margin_shortfall_limit_ui = 0.02;
// Shortfall given to a compressed case whose span could not be judged, so it can never pass
constexpr double unmeasured_shortfall_ui = 1.0;

// The part's offset on the quiet line, in noise sigmas of the set
constexpr std::array<int, 11> quiet_sigmas = {0, 1, -1, 2, -2, 3, -3, 4, -4, 5, -5};
// Words in LOCKED before the line goes quiet
constexpr std::uint64_t lock_hold_words = 1024;

// The channel beyond the CTLE's reach is trained at this temperature
constexpr double beyond_reach_temp_c = 25.0;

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

bool boost_at_end(Driver& driver) { return (driver.read(registers::status) & registers::boost_at_end) != 0; }

struct Settled {
    bool held = true;
    int mode = -1;
    int low = boost_codes;
    int high = -1;
    std::array<std::uint64_t, boost_codes> words{};  // held on each code
};

// Boost held longest over a span in LOCKED
Settled settle(Driver& driver, std::uint64_t words) {
    Settled result;
    const std::uint64_t end = driver.words() + words;
    while (driver.words() < end) {
        const std::uint64_t edges = driver.words();
        driver.step();
        if (driver.words() == edges) continue;
        ++result.words[driver.boost()];
        result.low = std::min(result.low, driver.boost());
        result.high = std::max(result.high, driver.boost());
        if (driver.state() != state_locked) {
            result.held = false;
            break;
        }
    }
    result.mode = static_cast<int>(std::max_element(result.words.begin(), result.words.end()) - result.words.begin());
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

void check_flag_clear(Context& context, Driver& driver, const std::string& name) {
    // Failing: the boost-at-end flag reads set in LOCKED on a channel that the CTLE reaches.
    const bool set = boost_at_end(driver);
    context.report.check(name, !set && driver.state() == state_locked, "boost at its end %s in %s, boost %d",
                         set ? "set" : "clear", state_name(driver.state()), driver.boost());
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
        not_run(context, {"settled_boost", "boost_end_clear", "ramp_held", "settled_after_ramp", "boost_end_clear_after_ramp",
                          "checker_counts", "words_match"},
                "no LOCKED");
        return;
    }
    check_settled(context, driver, start, "settled_boost");
    check_flag_clear(context, driver, "boost_end_clear");

    // Failing: LOCKED is left on the way to the other end.
    const bool held = ramp(driver, start, end);
    context.report.check("ramp_held", held, "%s at %.2f C, boost %d", state_name(driver.state()),
                         driver.lane().temperature(), driver.boost());
    if (held) {
        check_settled(context, driver, end, "settled_after_ramp");
        check_flag_clear(context, driver, "boost_end_clear_after_ramp");
    } else {
        not_run(context, {"settled_after_ramp", "boost_end_clear_after_ramp"}, "LOCKED left on the ramp");
    }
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
        not_run(context, {"settled_boost", "boost_end_clear", "checker_counts", "words_match"}, "no LOCKED");
        return;
    }
    check_settled(context, driver, temp, "settled_boost");
    check_flag_clear(context, driver, "boost_end_clear");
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
        not_run(context, {"held_while_frozen", "checker_counts", "moves_when_released", "settled_after_release", "boost_end_clear"},
                "no LOCKED");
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
    if (driver.state() == state_locked) {
        check_settled(context, driver, hot, "settled_after_release");
        check_flag_clear(context, driver, "boost_end_clear");
    } else {
        not_run(context, {"settled_after_release", "boost_end_clear"}, "LOCKED left after release");
    }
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

// Quiet cases
// Each case steps the part's own offset over quiet_sigmas. The quiet line reads -offset plus
// the set's noise, so a positive offset makes it mostly 0 and a negative one mostly 1, and
// expect_quiet works out from the logic's rules which states and causes each step may end in.
// None of them is LOCKED.

struct QuietPart {
    int sigmas = 0;
    double offset = 0.0;
    ModelParams params;
    std::unique_ptr<Link> link;
};

std::vector<QuietPart> quiet_parts(const Context& context) {
    const SamplerParams& sampler = context.params.sampler;

    // expect_quiet takes every vote above code 0 as down and code 0 as a coin toss
    if (!(std::fabs(sampler.threshold_v[0]) < 0.1 * sampler.noise_v_rms && sampler.threshold_v[1] > 5.0 * sampler.noise_v_rms))
        throw std::runtime_error("the quiet cases need the DAC's code 0 near 0 V and code 1 five noise sigmas above it");

    std::vector<QuietPart> parts;
    for (int sigmas : quiet_sigmas) {
        QuietPart part;
        part.sigmas = sigmas;
        part.offset = sigmas * sampler.noise_v_rms;
        part.params = context.params;
        part.params.sampler.offset_v = part.offset;
        parts.push_back(std::move(part));
    }
    for (auto& part : parts) part.link = std::make_unique<Link>(part.params);
    return parts;
}

std::string step_name(int sigmas) {
    if (sigmas == 0) return "sigma_0";
    return std::string(sigmas > 0 ? "sigma_plus_" : "sigma_minus_") + std::to_string(std::abs(sigmas));
}

std::string chances(const QuietPart& part, const QuietExpectation& expected, bool through_detect) {
    char text[200];
    std::snprintf(text, sizeof text, "offset %+.2f mV (%+d sigma), ones %.3g a bit, transitions in %.3g of words", part.offset * 1e3,
                  part.sigmas, expected.one, expected.transitions);
    std::string result = text;
    if (through_detect) {
        std::snprintf(text, sizeof text, ", DETECT passes with %.3g", expected.detect);
        result += text;
    }
    return result;
}

// A line that never carries data
void quiet_link(Context& context) {
    for (const QuietPart& part : quiet_parts(context)) {
        const Link& link = *part.link;
        const QuietExpectation expected = expect_quiet(one_chance(part.offset, link.noise(), link.window()), true);
        Driver driver(link, context.settings(25.0));
        driver.go_quiet();
        driver.reset();
        const std::uint64_t release = driver.words();
        int furthest = driver.state();
        driver.on_word([&] {
            if (!finished(driver.state())) furthest = std::max(furthest, driver.state());
        });
        const bool ended = train_to_end(driver);
        const std::uint64_t taken = driver.words() - release;
        const int cause = ended ? cause_of(driver) : 0;

        // Failing: the end state, its cause, the furthest training state or the words from
        // release are none of those the rules give this offset.
        context.report.check(step_name(part.sigmas), ended && expected.allows(driver.state(), cause, furthest, taken),
                             "%s; expected %s; %s, cause %d (%s) after %llu words, furthest state %s",
                             chances(part, expected, true).c_str(), expected.text.c_str(),
                             ended ? state_name(driver.state()) : "no end state", cause, cause_name(cause),
                             static_cast<unsigned long long>(taken), state_name(furthest));
    }
}

// The line goes quiet as soon as DETECT has passed (S4)
void quiet_after_detect(Context& context) {
    for (const QuietPart& part : quiet_parts(context)) {
        const Link& link = *part.link;
        const QuietExpectation expected = expect_quiet(one_chance(part.offset, link.noise(), link.window()), false);
        Driver driver(link, context.settings(25.0));
        driver.reset();
        const bool entered = driver.step_until(
            [&] { return driver.state() == state_threshold || finished(driver.state()); }, training_limit_words);
        if (!entered || driver.state() != state_threshold) {
            not_run(context, {step_name(part.sigmas)}, "THRESHOLD never reached");
            continue;
        }
        driver.go_quiet();
        const std::uint64_t quiet_from = driver.words();
        int furthest = driver.state();
        driver.on_word([&] {
            if (!finished(driver.state())) furthest = std::max(furthest, driver.state());
        });
        const bool ended = train_to_end(driver);
        const std::uint64_t taken = driver.words() - quiet_from;
        const int cause = ended ? cause_of(driver) : 0;

        // Failing: as quiet_link, counted from the first quiet word.
        context.report.check(step_name(part.sigmas), ended && expected.allows(driver.state(), cause, furthest, taken),
                             "%s; expected %s; %s, cause %d (%s) %llu words after the line went quiet, furthest state %s",
                             chances(part, expected, false).c_str(), expected.text.c_str(),
                             ended ? state_name(driver.state()) : "no end state", cause, cause_name(cause),
                             static_cast<unsigned long long>(taken), state_name(furthest));
    }
}

// The line goes quiet in LOCKED. Every quiet word is errored, so 32 errored words in the last
// 64 fail LOCKED with cause 7 at every offset, long before 64 words without a transition could
// give cause 5. The threshold would need hundreds of votes to reach an end, so cause 4 can't
// come first either.
void link_lost(Context& context) {
    const std::uint64_t earliest = rules::lock_errored_words;
    const std::uint64_t latest = rules::lock_errored_words + rules::pipeline_words;
    for (const QuietPart& part : quiet_parts(context)) {
        const Link& link = *part.link;
        const QuietExpectation expected = expect_quiet(one_chance(part.offset, link.noise(), link.window()), false);
        Driver driver(link, context.settings(25.0));
        driver.reset();
        const bool ended = train_to_end(driver);
        if (!ended || driver.state() != state_locked) {
            not_run(context, {step_name(part.sigmas)}, "no LOCKED");
            continue;
        }
        const std::uint64_t locked_at = driver.words();
        driver.step_words(lock_hold_words);
        driver.go_quiet();
        const std::uint64_t quiet_from = driver.words();
        driver.step_until([&] { return driver.state() != state_locked; }, 4 * rules::lock_window_words);
        const std::uint64_t taken = driver.words() - quiet_from;
        const int cause = finished(driver.state()) ? cause_of(driver) : 0;

        // Failing: LOCKED holds on the dead line, or ends with another cause, or outside the
        // words that 32 errored words and the pipeline take.
        context.report.check(step_name(part.sigmas),
                             driver.state() == state_failed && cause == 7 && taken >= earliest && taken <= latest,
                             "%s; LOCKED at word %llu; expected FAILED cause 7 within %llu to %llu words; %s, cause %d (%s) "
                             "%llu words after the line went quiet",
                             chances(part, expected, false).c_str(), static_cast<unsigned long long>(locked_at),
                             static_cast<unsigned long long>(earliest), static_cast<unsigned long long>(latest),
                             state_name(driver.state()), cause, cause_name(cause), static_cast<unsigned long long>(taken));
    }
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

// A trace longer than the CTLE can equalize: the loop pushes boost against code 15
void beyond_reach(Context& context) {
    const double temp = beyond_reach_temp_c;
    const EyeSweep& eyes = sweep(context, temp);

    // Failing (of the case's set, not the logic): the widest model eye lies below code 15.
    context.report.check("best_code_at_top", eyes.best == boost_codes - 1,
                         "widest eye at code %d at %.0f C, %.4f UI against %.4f UI at code %d", eyes.best, temp,
                         eyes.width[eyes.best], eyes.width[boost_codes - 2], boost_codes - 2);

    Driver driver(context.link, context.settings(temp));
    const double margin = driver.lane().figures_at(boost_codes - 1, temp).margin / unit_interval;
    const bool open = margin > 0.0;
    driver.reset();
    const bool ended = train_to_end(driver);
    const int cause = ended ? cause_of(driver) : 0;

    // Failing: with the eye open at code 15 (a positive 1e-12 margin at the fixed instant)
    // training does not reach LOCKED; with it closed, CHECK does not fail by its tries.
    const bool expected = open ? driver.state() == state_locked : driver.state() == state_failed && cause == 3;
    context.report.check("trains_on", ended && expected,
                         "margin %.4f UI at code 15, expected %s; %s at word %llu, boost %d, cause %d (%s)", margin,
                         open ? "LOCKED" : "FAILED cause 3", ended ? state_name(driver.state()) : "no end state",
                         static_cast<unsigned long long>(driver.words()), driver.boost(), cause, cause_name(cause));

    // Failing: the flag is clear, or boost stands elsewhere than code 15, or in LOCKED it leaves
    // code 15 or LOCKED is left over the span, which would show that the loop does not push
    // against the end.
    if (driver.state() == state_locked) {
        const Settled settled = settle(driver, settle_words);
        const bool set = boost_at_end(driver);
        context.report.check("boost_at_end", set && settled.held && settled.low == boost_codes - 1,
                             "boost at its end %s, visited %d..%d over %llu words%s", set ? "set" : "clear", settled.low,
                             settled.high, static_cast<unsigned long long>(settle_words), settled.held ? "" : ", LOCKED left");
    } else {
        const bool set = boost_at_end(driver);
        context.report.check("boost_at_end", set && driver.boost() == boost_codes - 1, "boost at its end %s in %s, boost %d",
                             set ? "set" : "clear", state_name(driver.state()), driver.boost());
    }
}

// Compressed sets
// Every code visited in LOCKED over the settle span must give a 1e-12 margin at the fixed
// instant within margin_shortfall_limit_ui of the best of the 16 codes at that temperature,
// with the set's offset, noise and jitter. The code distance from the widest zero-crossing eye
// is printed beside it for information.

void check_settled_margin(Context& context, Driver& driver, double temp, const std::string& name) {
    const Settled settled = settle(driver, settle_words);
    std::array<double, boost_codes> margins{};
    std::string line;
    char cell[32];
    for (int code = 0; code < boost_codes; ++code) {
        margins[code] = driver.lane().figures_at(code, temp).margin / unit_interval;
        std::snprintf(cell, sizeof cell, " %d:%.4f", code, margins[code]);
        line += cell;
    }
    context.report.note("1e-12 margin at the fixed instant at %.0f C, code:UI%s", temp, line.c_str());
    const EyeSweep& eyes = sweep(context, temp);
    context.report.note("boost held longest %d, %+d codes from the widest eye at code %d at %.0f C", settled.mode,
                        settled.mode - eyes.best, eyes.best, temp);

    // Failing: a visited code's margin falls more than the limit short of the best, or LOCKED
    // is left during the span, which leaves the span unjudged.
    const Shortfall shortfall = margin_shortfall(margins, settled.words);
    const double figure = settled.held ? shortfall.value : unmeasured_shortfall_ui;
    context.report.shortfall(figure);
    context.report.check(name, settled.held && figure <= margin_shortfall_limit_ui,
                         "visited %d..%d over %llu words%s at %.0f C, least %.4f UI at code %d, best %.4f UI at code %d, "
                         "shortfall %.4f UI, limit %.2f UI",
                         settled.low, settled.high, static_cast<unsigned long long>(settle_words),
                         settled.held ? "" : ", LOCKED left", temp, margins[shortfall.worst], shortfall.worst,
                         margins[shortfall.best], shortfall.best, figure, margin_shortfall_limit_ui);
}

void unjudged(Context& context, const std::vector<std::string>& names, const char* why) {
    for (const auto& name : names) {
        context.report.shortfall(unmeasured_shortfall_ui);
        context.report.check(name, false, "not run: %s, shortfall %.4f UI", why, unmeasured_shortfall_ui);
    }
}

// Training at one temperature, and with a ramp to another unless both are the same
void compressed_start(Context& context, double start, double end) {
    const bool ramped = end != start;
    Driver driver(context.link, context.settings(start));
    driver.reset();
    const bool ended = train_to_end(driver);
    check_locked(context, driver, ended);
    if (driver.state() != state_locked) {
        unjudged(context, {"settled_margin"}, "no LOCKED");
        if (ramped) {
            not_run(context, {"ramp_held"}, "no LOCKED");
            unjudged(context, {"settled_margin_after_ramp"}, "no LOCKED");
        }
        return;
    }
    check_settled_margin(context, driver, start, "settled_margin");
    if (!ramped) return;

    // Failing: LOCKED is left on the way to the other end.
    const bool held = ramp(driver, start, end);
    context.report.check("ramp_held", held, "%s at %.2f C, boost %d", state_name(driver.state()),
                         driver.lane().temperature(), driver.boost());
    if (held) check_settled_margin(context, driver, end, "settled_margin_after_ramp");
    else unjudged(context, {"settled_margin_after_ramp"}, "LOCKED left on the ramp");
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

// A parameter folder with its link, and the phase centred on its own eye
struct ParameterSet {
    std::string folder;
    std::string name;
    ModelParams params;
    std::unique_ptr<Link> link;
    std::unique_ptr<Context> context;
};

std::unique_ptr<ParameterSet> load_set(const std::string& folder, double phase, std::uint64_t seed, Report& report) {
    auto set = std::make_unique<ParameterSet>();
    set->folder = folder;
    set->name = std::filesystem::path(folder).lexically_normal().filename().string();
    if (set->name.empty()) set->name = std::filesystem::path(folder).lexically_normal().parent_path().filename().string();
    set->params = read_params(folder);
    set->link = std::make_unique<Link>(set->params);
    if (std::isnan(phase)) phase = centre_phase(*set->link);
    set->context = std::unique_ptr<Context>(new Context{set->params, *set->link, phase, seed, report, {}});
    std::printf("# parameters %s, corner %s, phase %.3f ps, seed %llu\n", folder.c_str(), set->params.corner.corner.c_str(),
                phase * 1e12, static_cast<unsigned long long>(seed));
    return set;
}

struct Case {
    std::string name;
    Context* context = nullptr;  // none when its set was not given
    std::function<void(Context&)> run;
    bool compressed = false;
};

std::vector<Case> all_cases(Context& main, Context* reach, const std::vector<std::unique_ptr<ParameterSet>>& compressed) {
    std::vector<Case> cases = {
        {"cold_start", &main, [](Context& c) { start_at_end(c, ramp_cold_c, ramp_hot_c); }},
        {"hot_start", &main, [](Context& c) { start_at_end(c, ramp_hot_c, ramp_cold_c); }},
        {"start_code_0", &main, [](Context& c) { start_at_code(c, 0); }},
        {"start_code_15", &main, [](Context& c) { start_at_code(c, boost_codes - 1); }},
        {"frozen_boost", &main, frozen_boost},
        {"reset_in_training", &main, reset_in_training},
        {"quiet_link", &main, quiet_link},
        {"quiet_after_detect", &main, quiet_after_detect},
        {"link_lost", &main, link_lost},
        {"linear_front_end", &main, linear_front_end},
        {"noisy_link", &main, noisy_link},
        {"beyond_reach", reach, beyond_reach},
    };
    const auto word_character = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };
    for (const auto& set : compressed) {
        if (set->name.empty() || !std::all_of(set->name.begin(), set->name.end(), word_character))
            throw std::runtime_error("a compressed set's folder names its cases, so it takes letters, digits and underscores: " +
                                     set->folder);
        const std::string prefix = set->name.rfind("compressed_", 0) == 0 ? set->name : "compressed_" + set->name;
        Context* context = set->context.get();
        cases.push_back({prefix + "_cold_start", context, [](Context& c) { compressed_start(c, ramp_cold_c, ramp_hot_c); }, true});
        cases.push_back({prefix + "_start_25c", context, [](Context& c) { compressed_start(c, 25.0, 25.0); }, true});
        cases.push_back({prefix + "_hot_start", context, [](Context& c) { compressed_start(c, ramp_hot_c, ramp_cold_c); }, true});
    }
    return cases;
}

int usage() {
    std::fprintf(stderr, "usage: quillane-logic-bench --params DIR [--beyond-reach DIR] [--compressed DIR ...] [--phase-s P] "
                         "[--seed N] [--case NAME ...]\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    std::string folder, reach_folder;
    std::vector<std::string> compressed_folders;
    std::vector<std::string> only;
    double phase = NAN;
    std::uint64_t seed = 1;
    try {
        for (int i = 1; i < argc; ++i) {
            const std::string key = argv[i];
            if (i + 1 >= argc) return usage();
            const std::string value = argv[++i];
            if (key == "--params") folder = value;
            else if (key == "--beyond-reach") reach_folder = value;
            else if (key == "--compressed") compressed_folders.push_back(value);
            else if (key == "--phase-s") phase = parse_number(value);
            else if (key == "--seed") seed = static_cast<std::uint64_t>(parse_number(value));
            else if (key == "--case") only.push_back(value);
            else return usage();
        }
        if (folder.empty()) return usage();

        const auto started = std::chrono::steady_clock::now();
        Report report;
        const auto main_set = load_set(folder, phase, seed, report);
        const auto reach_set = reach_folder.empty() ? nullptr : load_set(reach_folder, NAN, seed, report);
        std::vector<std::unique_ptr<ParameterSet>> compressed_sets;
        for (const auto& name : compressed_folders) compressed_sets.push_back(load_set(name, NAN, seed, report));

        const auto cases = all_cases(*main_set->context, reach_set ? reach_set->context.get() : nullptr, compressed_sets);
        for (const auto& name : only)
            if (std::none_of(cases.begin(), cases.end(), [&](const Case& c) { return name == c.name; }))
                throw std::runtime_error("unknown case " + name);

        for (const auto& item : cases) {
            if (!only.empty() && std::find(only.begin(), only.end(), item.name) == only.end()) continue;
            report.start_case(item.name, item.compressed);
            const auto case_started = std::chrono::steady_clock::now();
            if (!item.context) {
                // Failing: the case's parameter set was not given.
                report.check("runs", false, "not run: its parameter set was not given");
                continue;
            }
            try {
                item.run(*item.context);
            } catch (const std::exception& error) {
                // Failing: the case stopped on an error of the model, the bus or the logic.
                if (item.compressed) {
                    report.shortfall(unmeasured_shortfall_ui);
                    report.check("runs", false, "%s, shortfall %.4f UI", error.what(), unmeasured_shortfall_ui);
                } else {
                    report.check("runs", false, "%s", error.what());
                }
            }
            report.note("%.2f s", std::chrono::duration<double>(std::chrono::steady_clock::now() - case_started).count());
        }

        std::printf("# %d checks, %.1f s\n", report.checks(),
                    std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
        report.print_totals(unmeasured_shortfall_ui);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "quillane-logic-bench: %s\n", error.what());
        return 1;
    }
}
