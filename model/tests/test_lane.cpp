#include <cstdio>
#include <string>

#include "check.hpp"
#include "params.hpp"
#include "runs.hpp"

namespace {

using namespace quillane;

// Sampling phase near the synthetic set's eye centre (quillane-model eye prints the offset)
constexpr double synthetic_phase = 56e-12;

void registers_over_apb(const Link& link) {
    LaneSettings settings;
    settings.phase = synthetic_phase;
    Lane lane(link, settings);
    lane.reset();
    CHECK(lane.read_register(registers::start) == 0x2008u);
    CHECK((lane.read_register(registers::control) & 3u) == registers::enable);
    lane.set_start_codes(5, 20);
    CHECK(lane.read_register(registers::start) == 0x1405u);
    CHECK_THROWS(lane.write_register(registers::codes, 0));
    CHECK_THROWS(lane.read_register(0x18));
    CHECK_THROWS(lane.set_start_codes(16, 0));
}

void same_seed_same_bits(const Link& link) {
    LaneSettings settings;
    settings.phase = synthetic_phase;
    settings.seed = 7;
    Lane first(link, settings), second(link, settings);
    first.reset();
    second.reset();
    bool same = true;
    for (int cycle = 0; cycle < 2000; ++cycle) {
        first.step_cycle();
        second.step_cycle();
        for (std::uint64_t r = first.bits() - cycle_bits; r < first.bits(); ++r) same &= first.decided(r) == second.decided(r);
        same &= first.threshold() == second.threshold();
    }
    CHECK(same);
}

// Every bit of the word after the seventh follows b[n] = b[n-7] xor b[n-6]
int recurrence_breaks(const std::array<std::uint64_t, 2>& word) {
    int breaks = 0;
    for (int k = 7; k < word_bits; ++k) breaks += word_bit(word, k) != (word_bit(word, k - 7) ^ word_bit(word, k - 6));
    return breaks;
}

void training_and_words(const Link& link) {
    LaneSettings settings;
    settings.phase = synthetic_phase;
    Lane lane(link, settings);
    const auto result = train(lane, 2048, nullptr);
    if (!result.locked) std::fprintf(stderr, "ended in %s (%s)\n", state_name(result.state), cause_name(result.cause));
    CHECK(result.locked && result.held);

    // The logic's word is a PRBS7 segment, so the streams and the word order are right
    int breaks = 0;
    for (int word = 0; word < 64; ++word) {
        lane.step_word();
        breaks += recurrence_breaks(lane.word());
    }
    CHECK(breaks == 0);

    // The decisions match the sent bits
    std::uint64_t wrong = 0;
    for (int cycle = 0; cycle < 1000; ++cycle) {
        lane.step_cycle();
        for (std::uint64_t r = lane.bits() - cycle_bits; r < lane.bits(); ++r) wrong += lane.decided(r) != lane.sent(r);
    }
    CHECK(wrong == 0);

    // Frozen boost holds its code
    lane.set_freeze_boost(true);
    const int boost = lane.boost();
    bool held = true;
    for (int word = 0; word < 20000; ++word) {
        lane.step_word();
        held &= lane.boost() == boost;
    }
    CHECK(held);
    CHECK(lane.state() == state_locked);
}

void figures_follow_the_eye(const Link& link) {
    // A phase half a UI away from the eye centre fails where the centre passes
    LaneSettings settings;
    settings.phase = synthetic_phase;
    Lane centred(link, settings);
    const auto& good = centred.figures_at(8, 25.0);
    CHECK(good.margin > 0.1 * unit_interval);
    CHECK(good.estimate < target_error_rate);

    const auto eye = model_eye(centred, 25.0, 8);
    CHECK(std::fabs(eye.sampling_less_centre) < 0.1 * unit_interval);
    CHECK(eye.eye.height > 0.05);

    settings.phase = synthetic_phase + 0.5 * unit_interval;
    Lane edge(link, settings);
    const auto& bad = edge.figures_at(8, 25.0);
    CHECK(bad.margin < 0.0);
    CHECK(bad.estimate > target_error_rate);
}

void failing_ramp(const ModelParams& base) {
    // A lane with no signal and no noise never sees a transition, so it ends in NO_SIGNAL, and
    // its figures must fail
    ModelParams params = base;
    for (auto& pulse : params.channel.pulses)
        for (double& value : pulse) value *= 1e-6;
    params.sampler.noise_v_rms = 0.0;
    const Link link(params);
    RampSettings settings;
    settings.phase = synthetic_phase;
    const auto result = run_ramp(link, standard_ramps().front(), settings);
    CHECK(!result.locked);
    CHECK(result.state == state_no_signal);
    CHECK(result.cause == 6);
    CHECK(ramp_log10_figure(result) == failing_log10);
    CHECK(ramp_margin_figure(result) == failing_margin_ui);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_lane FOLDER\n");
        return 2;
    }
    const auto params = read_params(argv[1]);
    const Link link(params);
    registers_over_apb(link);
    same_seed_same_bits(link);
    figures_follow_the_eye(link);
    training_and_words(link);
    failing_ramp(params);
    return finish("test_lane");
}
