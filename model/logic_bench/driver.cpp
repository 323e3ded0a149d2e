#include "driver.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

#include "mapping.hpp"

namespace quillane {

namespace {

// Cycles a bus phase may wait for a word-clock edge
constexpr int bus_wait_cycles = 16;

// Words after reset release before the word register holds only bits taken after it
constexpr std::uint64_t refill_words = 4;

// The quiet line draws from its own stream, apart from the lane's generator with the same seed
constexpr std::uint64_t quiet_stream = 0x5157'4c41'4e45ull;

std::uint64_t split_mix(std::uint64_t& state) {
    std::uint64_t z = (state += 0x9e3779b97f4a7c15ull);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    return z ^ (z >> 31);
}

bool counting(int state) { return state == state_check || state == state_locked; }

}  // namespace

Driver::Driver(const Link& link, const LaneSettings& settings)
    : lane_(link, settings), random_state_(settings.seed ^ quiet_stream), received_(history), wrong_(history) {
    state_after_.fill(state_reset);
    flag_.fill(-1);
}

double Driver::gaussian() {
    for (;;) {
        const double u = 2.0 * static_cast<double>(split_mix(random_state_) >> 11) * 0x1.0p-53 - 1.0;
        const double v = 2.0 * static_cast<double>(split_mix(random_state_) >> 11) * 0x1.0p-53 - 1.0;
        const double r = u * u + v * v;
        if (r > 0.0 && r < 1.0) return u * std::sqrt(-2.0 * std::log(r) / r);
    }
}

void Driver::step() {
    if (quiet_) {
        step_quiet();
        return;
    }
    const std::uint64_t edges = lane_.words();
    lane_.step_cycle();

    // the cycle's decisions against the bits that were sent
    const std::uint64_t newest = lane_.bits();
    for (std::uint64_t r = newest - cycle_bits; r < newest; ++r) {
        const int bit = lane_.decided(r);
        const int wrong = bit != lane_.sent(r);
        received_[r % history] = static_cast<std::uint8_t>(bit);
        wrong_[r % history] = static_cast<std::uint8_t>(wrong);
        decision_errors_ += static_cast<std::uint64_t>(wrong);
    }
    decided_bits_ += cycle_bits;
    known_bits_ = newest;
    if (lane_.words() != edges) record_word(true);
}

void Driver::step_quiet() {
    const Link& link = lane_.link();
    const double offset = link.offset();
    const double noise = link.noise();
    const double half_window = link.window() / 2.0;
    const double level = link.threshold_level(lane_.threshold());

    std::array<std::uint8_t, cycle_bits + 1> bits{};
    std::array<std::uint8_t, 4> errors{};
    bits[0] = quiet_previous_;
    for (int i = 0; i < cycle_bits; ++i) {
        const double input = -offset + noise * gaussian();
        bits[1 + i] = std::fabs(input) < half_window ? static_cast<std::uint8_t>(split_mix(random_state_) >> 63)
                                                     : static_cast<std::uint8_t>(input > 0.0);
        if ((i & 15) == error_bit_in_stream) errors[i >> 4] = static_cast<std::uint8_t>(-level + noise * gaussian() > 0.0);
    }
    quiet_previous_ = bits[cycle_bits];

    const std::uint64_t edges = lane_.words();
    lane_.logic().cycle(map_cycle(bits, errors));
    if (lane_.words() != edges) record_word(false);
}

// The checker flags a word when any of its bits breaks b(i) = b(i-6) xor b(i-7). The sent
// PRBS7 keeps the recurrence, so with e(i) the decision errors a break at i is
// e(i) xor e(i-6) xor e(i-7).
int Driver::word_flag(std::uint64_t first_bit) const {
    if (first_bit < 7 || first_bit + word_bits > known_bits_ || known_bits_ - (first_bit - 7) > history) return -1;
    for (std::uint64_t i = first_bit; i < first_bit + word_bits; ++i)
        if (wrong_[i % history] ^ wrong_[(i - 6) % history] ^ wrong_[(i - 7) % history]) return 1;
    return 0;
}

int Driver::word_errors(std::uint64_t first_bit) const {
    int count = 0;
    for (std::uint64_t i = first_bit; i < first_bit + word_bits; ++i) count += wrong_[i % history];
    return count;
}

// Word bit 0 always starts a 250 MHz cycle, so only whole cycles back are tried. A PRBS7 word
// can't match itself shifted by a multiple of 64 bits, so at most one candidate fits.
void Driver::find_alignment() {
    const auto word = lane_.word();
    std::uint64_t found = 0;
    int matches = 0;
    for (std::uint64_t back = 2 * cycle_bits; back <= 16 * cycle_bits && back + 7 <= known_bits_ && back <= history - 8;
         back += cycle_bits) {
        const std::uint64_t first = known_bits_ - back;
        bool same = true;
        for (int k = 0; k < word_bits && same; ++k) same = word_bit(word, k) == received_[(first + k) % history];
        if (same) {
            found = back;
            ++matches;
        }
    }
    if (matches == 1) alignment_ = found;
}

void Driver::record_word(bool from_lane) {
    const std::uint64_t n = ++edges_seen_;
    const int before = state_after_[(n - 1) % edge_history];
    const int two_before = state_after_[(n - 2) % edge_history];
    state_after_[n % edge_history] = lane_.state();

    // the word this edge produced
    int flag = -1;
    int errors = 0;
    if (from_lane && !in_reset_) {
        if (!alignment_ && n > refill_words) find_alignment();
        if (alignment_ && n > refill_words) {
            const std::uint64_t first = known_bits_ - alignment_;
            flag = word_flag(first);
            errors = flag >= 0 ? word_errors(first) : 0;
            const auto word = lane_.word();
            bool same = true;
            for (int k = 0; k < word_bits && same; ++k) same = word_bit(word, k) == received_[(first + k) % history];
            ++words_compared_;
            words_differing_ += same ? 0u : 1u;
        }
    }
    flag_[n % edge_history] = flag;
    errors_[n % edge_history] = errors;

    // The counters clear on the edge after BOOST hands over to CHECK or while in RESET, and
    // otherwise count, in CHECK and LOCKED, the flag of the word three edges back (two
    // reduction stages, then the count).
    expected_before_edge_ = expected_;
    if (in_reset_) {
        expected_ = ExpectedCounts();
    } else if (before == state_reset || (two_before == state_boost && before == state_check)) {
        expected_ = ExpectedCounts();
    } else if (counting(before)) {
        ++expected_.checked;
        const int counted = n > 3 ? flag_[(n - 3) % edge_history] : -1;
        if (counted < 0) expected_.known = false;
        else expected_.errored += static_cast<std::uint64_t>(counted);
        if (n > 3) expected_.decision_errors += static_cast<std::uint64_t>(errors_[(n - 3) % edge_history]);
    }

    for (auto& observer : observers_) observer();
}

void Driver::step_words(std::uint64_t count) {
    const std::uint64_t target = lane_.words() + count;
    while (lane_.words() < target) step();
}

bool Driver::step_until(const std::function<bool()>& done, std::uint64_t limit) {
    const std::uint64_t first = lane_.words();
    while (!done()) {
        if (lane_.words() - first >= limit) return false;
        step();
    }
    return true;
}

void Driver::set_reset(bool asserted) {
    lane_.logic().set_reset(asserted);
    if (asserted) {
        in_reset_ = true;
        alignment_ = 0;
        edges_seen_ = 0;
        state_after_.fill(state_reset);
        flag_.fill(-1);
        expected_ = ExpectedCounts();
    } else {
        in_reset_ = false;
    }
}

void Driver::reset(int cycles) {
    set_reset(true);
    for (int i = 0; i < cycles; ++i) step();
    set_reset(false);
    const std::uint64_t edges = lane_.words();
    for (int i = 0; i < 4 * bus_wait_cycles && lane_.words() < edges + 4; ++i) step();
}

void Driver::bus_to_edge() {
    const std::uint64_t edges = lane_.words();
    for (int i = 0; i < bus_wait_cycles; ++i) {
        step();
        if (lane_.words() != edges) return;
    }
    throw std::runtime_error("the word clock stands still; the bus cannot complete");
}

std::uint32_t Driver::read(std::uint8_t address) {
    RxLogic& logic = lane_.logic();
    logic.set_bus(true, false, false, address, 0);
    bus_to_edge();
    expected_at_read_ = expected_before_edge_;
    logic.set_bus(true, true, false, address, 0);
    const std::uint32_t value = logic.read_data();
    const bool failed = logic.slave_error() || !logic.ready();
    bus_to_edge();
    logic.set_bus(false, false, false, 0, 0);
    if (failed) throw std::runtime_error("APB read of address " + std::to_string(address) + " failed");
    return value;
}

void Driver::write(std::uint8_t address, std::uint32_t value) {
    RxLogic& logic = lane_.logic();
    logic.set_bus(true, false, true, address, value);
    bus_to_edge();
    logic.set_bus(true, true, true, address, value);
    const bool failed = logic.slave_error() || !logic.ready();
    bus_to_edge();
    logic.set_bus(false, false, false, 0, 0);
    if (failed) throw std::runtime_error("APB write of address " + std::to_string(address) + " failed");
}

}  // namespace quillane
