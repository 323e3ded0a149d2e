#include <array>
#include <cstdint>

#include "check.hpp"
#include "mapping.hpp"

namespace {

using Bits = std::array<std::uint8_t, quillane::cycle_bits + 1>;

// bits[0] is b(64 m - 1), bits[1 + i] is b(64 m + i)
std::uint64_t data_with_one(int serial) {
    Bits bits{};
    bits[1 + serial] = 1;
    return quillane::map_cycle(bits, {0, 0, 0, 0}).data;
}

void single_bits() {
    // b(64 m + 16 j + s) lands on data_in[4 s + j]
    CHECK(data_with_one(0) == 1ull << 0);
    CHECK(data_with_one(16 + 2) == 1ull << 9);
    CHECK(data_with_one(48 + 14) == 1ull << 59);
    CHECK(data_with_one(3) == 1ull << 12);

    // Stream 15 carries the bit before stream 0's slot
    CHECK(data_with_one(-1) == 1ull << 60);
    CHECK(data_with_one(15) == 1ull << 61);
    CHECK(data_with_one(47) == 1ull << 63);

    // b(64 m + 63) belongs to the next cycle's stream 15
    CHECK(data_with_one(63) == 0);
}

void unequal_patterns() {
    // Every serial bit with its own value, checked against the map in both directions
    Bits bits{};
    for (int i = 0; i <= quillane::cycle_bits; ++i) bits[i] = static_cast<std::uint8_t>((i * 37 + i / 5) % 3 == 0);
    const auto inputs = quillane::map_cycle(bits, {1, 0, 0, 1});
    for (int j = 0; j < 4; ++j) {
        for (int s = 0; s < 15; ++s) CHECK(((inputs.data >> (4 * s + j)) & 1u) == bits[1 + 16 * j + s]);
        CHECK(((inputs.data >> (60 + j)) & 1u) == bits[16 * j]);
    }
    CHECK(inputs.error == 0x9);
    CHECK(quillane::map_cycle(bits, {0, 1, 1, 0}).error == 0x6);

    // The complement maps to the complement
    Bits inverted{};
    for (int i = 0; i <= quillane::cycle_bits; ++i) inverted[i] = bits[i] ^ 1u;
    CHECK(quillane::map_cycle(inverted, {0, 0, 0, 0}).data == ~inputs.data);
}

void word_bits() {
    const std::array<std::uint64_t, 2> word{0x8000000000000001ull, 0x2ull};
    CHECK(quillane::word_bit(word, 0) == 1);
    CHECK(quillane::word_bit(word, 1) == 0);
    CHECK(quillane::word_bit(word, 63) == 1);
    CHECK(quillane::word_bit(word, 64) == 0);
    CHECK(quillane::word_bit(word, 65) == 1);
}

}  // namespace

int main() {
    single_bits();
    unequal_patterns();
    word_bits();
    return finish("test_mapping");
}
