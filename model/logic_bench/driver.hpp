// The lane stepped one 250 MHz cycle at a time with every word-clock edge observed
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <vector>

#include "lane.hpp"

namespace quillane {

// What the PRBS7 checker's counters should hold, worked out from the model's own decisions
struct ExpectedCounts {
    std::uint64_t errored = 0;
    std::uint64_t checked = 0;
    std::uint64_t decision_errors = 0;  // in the counted words
    bool known = true;  // false once a counted word's flag could not be worked out
};

class Driver {
public:
    Driver(const Link& link, const LaneSettings& settings);

    Lane& lane() { return lane_; }
    RxLogic& logic() { return lane_.logic(); }
    int state() const { return lane_.state(); }
    int boost() const { return lane_.boost(); }
    int threshold() const { return lane_.threshold(); }
    std::uint64_t words() const { return lane_.words(); }

    // A quiet line in place of the lane: the slicer input stays at zero, so the data sampler
    // decides on its offset and noise alone and the error sampler on its threshold level
    void go_quiet() { quiet_ = true; }
    bool quiet() const { return quiet_; }

    void step();
    void step_words(std::uint64_t count);
    // Steps until the predicate holds or `limit` words pass; true if it held
    bool step_until(const std::function<bool()>& done, std::uint64_t limit);

    void reset(int cycles = 4);
    void set_reset(bool asserted);

    std::uint32_t read(std::uint8_t address);
    void write(std::uint8_t address, std::uint32_t value);
    // The checker's counters as the last read's setup edge took them
    const ExpectedCounts& expected_at_read() const { return expected_at_read_; }
    const ExpectedCounts& expected() const { return expected_; }

    // Word bits checked against the model's decisions, and words that differed
    std::uint64_t words_compared() const { return words_compared_; }
    std::uint64_t words_differing() const { return words_differing_; }
    bool aligned() const { return alignment_ > 0; }

    // Decision errors of the model since the driver was made
    std::uint64_t decision_errors() const { return decision_errors_; }
    std::uint64_t decided_bits() const { return decided_bits_; }

    // Called after every word-clock edge
    void on_word(std::function<void()> observer) { observers_.push_back(std::move(observer)); }

private:
    static constexpr std::size_t history = 8192;
    static constexpr std::size_t edge_history = 8;

    void step_quiet();
    void after_cycle(bool from_lane);
    void record_word(bool from_lane);
    void find_alignment();
    int word_flag(std::uint64_t first_bit) const;
    int word_errors(std::uint64_t first_bit) const;
    void bus_to_edge();
    double gaussian();

    Lane lane_;
    bool quiet_ = false;
    bool in_reset_ = false;
    std::uint64_t random_state_ = 0;
    std::uint8_t quiet_previous_ = 0;

    // received bits and decision errors, indexed by the lane's received bit number
    std::vector<std::uint8_t> received_;
    std::vector<std::uint8_t> wrong_;
    std::uint64_t known_bits_ = 0;
    std::uint64_t decision_errors_ = 0;
    std::uint64_t decided_bits_ = 0;

    // word-clock edges: state after each, and the errored flag of the word each produced
    std::uint64_t edges_seen_ = 0;
    std::array<int, edge_history> state_after_{};
    std::array<int, edge_history> flag_{};  // 1 errored, 0 clean, -1 unknown
    std::array<int, edge_history> errors_{};
    std::uint64_t alignment_ = 0;           // word bit 0 lies this many bits before the newest bit
    std::uint64_t words_compared_ = 0;
    std::uint64_t words_differing_ = 0;

    ExpectedCounts expected_;
    ExpectedCounts expected_before_edge_;
    ExpectedCounts expected_at_read_;
    std::vector<std::function<void()>> observers_;
};

}  // namespace quillane
