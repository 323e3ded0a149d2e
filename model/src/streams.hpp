// PRBS7 and the bit comparison at the sixteen 1 Gb/s streams
#pragma once

#include <vector>

namespace quillane {

constexpr int prbs7_period = 127;
constexpr int stream_count = 16;

// x^7 + x^6 + 1, b[n] = b[n-7] xor b[n-6]; the seed gives the first seven bits, oldest in bit 6
std::vector<int> prbs7(int count, unsigned seed = 0x7f);

// A sequence read from outside the sixteen streams (a TSPC output rebuilt in time order). Bit m
// is sample m + lag of the stream at word position `position`. The lag is searched over
// [lag_from, lag_to] with the serial offset already fixed by the streams.
struct ExtraSequence {
    int position = 0;
    int lag_from = 0;
    int lag_to = 0;
    std::vector<int> bits;
};

struct StreamSet {
    std::vector<int> order;               // stream at each position of the 16-bit word, earliest first
    std::vector<int> lag;                 // words by which each position is read late, default 0
    std::vector<std::vector<int>> streams;  // streams[J][n], one bit per 1 ns
    std::vector<ExtraSequence> extras;
};

struct ExtraResult {
    int errors = 0;
    int bits = 0;
    int lag = 0;
};

struct Comparison {
    int offset = 0;  // serial bit 0 equals PRBS7 bit `offset`
    int errors = 0;
    int bits = 0;
    std::vector<ExtraResult> extras;
};

// Serial bit 16 n + p is streams[order[p]][n + lag[p]]. Only the offset into the PRBS7 is
// searched; the order is taken as given, so a wrong order shows up as errors.
std::vector<int> rebuild_serial(const StreamSet& set);
Comparison compare_streams(const StreamSet& set);

}  // namespace quillane
