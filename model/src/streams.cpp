#include "streams.hpp"

#include <algorithm>
#include <numeric>
#include <stdexcept>
#include <string>

namespace quillane {

std::vector<int> prbs7(int count, unsigned seed) {
    if ((seed & 0x7f) == 0) throw std::runtime_error("PRBS7 seed must not be zero");
    std::vector<int> bits;
    bits.reserve(static_cast<std::size_t>(std::max(count, 0)));
    for (int n = 0; n < std::min(count, 7); ++n) bits.push_back((seed >> (6 - n)) & 1);
    for (int n = 7; n < count; ++n) bits.push_back(bits[n - 7] ^ bits[n - 6]);
    return bits;
}

static void check(const StreamSet& set) {
    if (set.streams.size() != stream_count)
        throw std::runtime_error("expected 16 streams, got " + std::to_string(set.streams.size()));
    const std::size_t length = set.streams.front().size();
    for (const auto& stream : set.streams) {
        if (stream.size() != length) throw std::runtime_error("streams differ in length");
        for (int bit : stream)
            if (bit != 0 && bit != 1) throw std::runtime_error("stream bits must be 0 or 1");
    }
    if (length == 0) throw std::runtime_error("streams are empty");

    std::vector<int> sorted = set.order;
    std::sort(sorted.begin(), sorted.end());
    std::vector<int> expected(stream_count);
    std::iota(expected.begin(), expected.end(), 0);
    if (sorted != expected) throw std::runtime_error("word order must name each stream 0 to 15 once");
    if (!set.lag.empty() && set.lag.size() != stream_count)
        throw std::runtime_error("lag needs one entry per word position");
}

std::vector<int> rebuild_serial(const StreamSet& set) {
    check(set);
    const int length = static_cast<int>(set.streams.front().size());
    std::vector<int> lag = set.lag.empty() ? std::vector<int>(stream_count, 0) : set.lag;

    // Keep only the words that every position can supply
    const int first = -*std::min_element(lag.begin(), lag.end());
    const int last = length - 1 - *std::max_element(lag.begin(), lag.end());
    if (last < std::max(first, 0)) throw std::runtime_error("lags leave no complete word");

    std::vector<int> serial;
    for (int n = std::max(first, 0); n <= last; ++n)
        for (int position = 0; position < stream_count; ++position)
            serial.push_back(set.streams[set.order[position]][n + lag[position]]);
    return serial;
}

Comparison compare_streams(const StreamSet& set) {
    const std::vector<int> serial = rebuild_serial(set);
    const std::vector<int> reference = prbs7(prbs7_period);
    const int count = static_cast<int>(serial.size());
    if (count < prbs7_period)
        throw std::runtime_error("fewer than 127 serial bits; the PRBS7 offset would not be unique");

    Comparison result;
    result.bits = count;
    result.errors = count + 1;
    for (int offset = 0; offset < prbs7_period; ++offset) {
        int errors = 0;
        for (int i = 0; i < count; ++i) errors += serial[i] != reference[(offset + i) % prbs7_period];
        if (errors < result.errors) {
            result.errors = errors;
            result.offset = offset;
        }
    }

    // Sample i of the stream at position p is serial bit 16 (i - lag[p] - first word) + p
    std::vector<int> lag = set.lag.empty() ? std::vector<int>(stream_count, 0) : set.lag;
    const int first_word = std::max(-*std::min_element(lag.begin(), lag.end()), 0);
    for (const auto& extra : set.extras) {
        if (extra.position < 0 || extra.position >= stream_count) throw std::runtime_error("extra position out of range");
        if (extra.lag_to < extra.lag_from) throw std::runtime_error("empty extra lag range");
        if (extra.bits.empty()) throw std::runtime_error("extra sequence is empty");
        ExtraResult best;
        best.errors = static_cast<int>(extra.bits.size()) + 1;
        for (int extra_lag = extra.lag_from; extra_lag <= extra.lag_to; ++extra_lag) {
            int errors = 0;
            for (std::size_t m = 0; m < extra.bits.size(); ++m) {
                const long serial_index = 16L * (static_cast<long>(m) + extra_lag - lag[extra.position] - first_word) + extra.position;
                const long index = ((result.offset + serial_index) % prbs7_period + prbs7_period) % prbs7_period;
                errors += extra.bits[m] != reference[static_cast<std::size_t>(index)];
            }
            if (errors < best.errors) {
                best.errors = errors;
                best.lag = extra_lag;
            }
        }
        best.bits = static_cast<int>(extra.bits.size());
        result.extras.push_back(best);
    }
    return result;
}

}  // namespace quillane
