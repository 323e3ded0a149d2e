#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"
#include "streams.hpp"

using quillane::StreamSet;

namespace {

// Serial bits from PRBS7 bit `offset` on, dealt so that word position p goes to stream order[p]
StreamSet dealt(int offset, int words, const std::vector<int>& order) {
    const auto reference = quillane::prbs7(quillane::prbs7_period);
    StreamSet set;
    set.order = order;
    set.streams.assign(16, {});
    for (int n = 0; n < words; ++n)
        for (int p = 0; p < 16; ++p)
            set.streams[order[p]].push_back(reference[(offset + 16 * n + p) % quillane::prbs7_period]);
    return set;
}

std::vector<int> identity() {
    std::vector<int> order(16);
    for (int p = 0; p < 16; ++p) order[p] = p;
    return order;
}

void prbs7_sequence() {
    const auto bits = quillane::prbs7(2 * quillane::prbs7_period);
    const std::string expected = "11111110000001000001100001010001";
    for (std::size_t i = 0; i < expected.size(); ++i) CHECK(bits[i] == expected[i] - '0');
    int ones = 0;
    for (int i = 0; i < quillane::prbs7_period; ++i) {
        ones += bits[i];
        CHECK(bits[i] == bits[i + quillane::prbs7_period]);
    }
    CHECK(ones == 64);
    CHECK_THROWS(quillane::prbs7(10, 0));
}

void clean_streams() {
    const auto result = quillane::compare_streams(dealt(37, 8, identity()));
    CHECK(result.errors == 0);
    CHECK(result.bits == 128);
    CHECK(result.offset == 37);
}

void one_flipped_bit() {
    for (int stream : {0, 15}) {
        auto set = dealt(5, 8, identity());
        set.streams[stream][stream == 0 ? 0 : 7] ^= 1;
        const auto result = quillane::compare_streams(set);
        CHECK(result.errors == 1);
        CHECK(result.offset == 5);
    }
}

void word_order() {
    const std::vector<int> order = {3, 0, 1, 2, 7, 4, 5, 6, 11, 8, 9, 10, 15, 12, 13, 14};
    auto set = dealt(90, 9, order);
    CHECK(quillane::compare_streams(set).errors == 0);

    // The same streams read in the plain order must fail
    set.order = identity();
    CHECK(quillane::compare_streams(set).errors >= 10);
}

void swapped_streams() {
    for (auto pair : {std::pair{3, 5}, std::pair{14, 0}}) {
        auto set = dealt(11, 8, identity());
        std::swap(set.streams[pair.first], set.streams[pair.second]);
        CHECK(quillane::compare_streams(set).errors >= 4);
    }
}

void late_stream() {
    auto set = dealt(64, 9, identity());
    set.streams[5].insert(set.streams[5].begin(), 0);
    for (auto& stream : set.streams)
        if (stream.size() < 10) stream.push_back(0);
    set.lag.assign(16, 0);
    set.lag[5] = 1;
    const auto result = quillane::compare_streams(set);
    CHECK(result.errors == 0);
    CHECK(result.bits == 144);
}

void extra_sequence() {
    auto set = dealt(20, 8, identity());
    const auto reference = quillane::prbs7(quillane::prbs7_period);

    // Stream 0 samples 2 to 9, taken straight from the PRBS so that they reach past the streams
    quillane::ExtraSequence extra;
    extra.position = 0;
    extra.lag_from = 0;
    extra.lag_to = 4;
    for (int m = 0; m < 8; ++m) extra.bits.push_back(reference[(20 + 16 * (m + 2)) % 127]);
    set.extras.push_back(extra);

    auto result = quillane::compare_streams(set);
    CHECK(result.extras.size() == 1);
    CHECK(result.extras[0].errors == 0);
    CHECK(result.extras[0].lag == 2);
    CHECK(result.extras[0].bits == 8);

    set.extras[0].bits[3] ^= 1;
    result = quillane::compare_streams(set);
    CHECK(result.extras[0].errors >= 1);
}

void bad_sets() {
    auto short_set = dealt(0, 7, identity());
    CHECK_THROWS(quillane::compare_streams(short_set));

    auto missing = dealt(0, 8, identity());
    missing.streams.pop_back();
    CHECK_THROWS(quillane::compare_streams(missing));

    auto repeated = dealt(0, 8, identity());
    repeated.order[1] = 0;
    CHECK_THROWS(quillane::compare_streams(repeated));

    auto ragged = dealt(0, 8, identity());
    ragged.streams[4].pop_back();
    CHECK_THROWS(quillane::compare_streams(ragged));
}

}  // namespace

int main() {
    prbs7_sequence();
    clean_streams();
    one_flipped_bit();
    word_order();
    swapped_streams();
    late_stream();
    extra_sequence();
    bad_sets();
    return finish("test_streams");
}
