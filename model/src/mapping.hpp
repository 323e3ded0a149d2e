// Bits and error samples to rx_logic's inputs, and the word back to serial bits
#pragma once

#include <array>
#include <cstdint>

namespace quillane {

constexpr int cycle_bits = 64;
constexpr int word_bits = 128;
constexpr int error_bit_in_stream = 14;  // e(16 n + 14), on the even stream 14

struct LogicInputs {
    std::uint64_t data = 0;
    std::uint8_t error = 0;
};

// One 250 MHz cycle m. bits[0] is b(64 m - 1) and bits[1 + i] is b(64 m + i); errors[j] is
// e(64 m + 16 j + 14).
//   data_in[4 s + j]  = b(64 m + 16 j + s)   for s = 0..14
//   data_in[60 + j]   = b(64 m + 16 j - 1)   stream 15 carries the bit before stream 0's
//   error_in[j]       = errors[j]
LogicInputs map_cycle(const std::array<std::uint8_t, cycle_bits + 1>& bits, const std::array<std::uint8_t, 4>& errors);

// Bit k of a 128-bit word held as two 64-bit halves, bit 0 the earliest
inline int word_bit(const std::array<std::uint64_t, 2>& word, int k) {
    return static_cast<int>((word[static_cast<std::size_t>(k >> 6)] >> (k & 63)) & 1u);
}

}  // namespace quillane
