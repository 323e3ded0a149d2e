#include <stdexcept>
#include <vector>

#include "check.hpp"
#include "eye.hpp"
#include "streams.hpp"

using quillane::Eye;
using quillane::EyeSettings;
using quillane::Waveform;

namespace {

constexpr double ui = 62.5e-12;
constexpr int per_ui = 64;
constexpr double main_cursor = 0.2;
constexpr double post_cursor = 0.05;

// Bit k settles at main * s[k] + post * s[k-1] (s = +-1), reached by a straight ramp that starts
// at kT and lasts `ramp` UI, then holds until (k+1)T. `nudge` adds to chosen levels.
Waveform synthetic(const std::vector<int>& bits, double ramp, const std::vector<double>& nudge = {}) {
    const int count = static_cast<int>(bits.size());
    std::vector<double> levels(count);
    for (int k = 0; k < count; ++k) {
        const double now = bits[k] ? 1.0 : -1.0;
        const double before = bits[(k + count - 1) % count] ? 1.0 : -1.0;
        levels[k] = main_cursor * now + post_cursor * before + (nudge.empty() ? 0.0 : nudge[k]);
    }

    Waveform waveform;
    waveform.start = 0.0;
    waveform.step = ui / per_ui;
    for (int k = 0; k < count; ++k) {
        const double from = levels[(k + count - 1) % count];
        for (int i = 0; i < per_ui; ++i) {
            const double phase = static_cast<double>(i) / per_ui;
            waveform.values.push_back(phase < ramp ? from + (levels[k] - from) * phase / ramp : levels[k]);
        }
    }
    waveform.values.push_back(levels[count - 1]);
    return waveform;
}

EyeSettings settings_for(int count, double scan_from, double scan_to) {
    EyeSettings settings;
    settings.ui = ui;
    settings.first_bit_time = 0.0;
    settings.scan_from = scan_from;
    settings.scan_to = scan_to;
    settings.window_from = 4 * ui;
    settings.window_to = (count - 4) * ui;
    return settings;
}

std::vector<int> two_periods() { return quillane::prbs7(2 * quillane::prbs7_period); }

// With a full-UI ramp the opening rises as -2(A+B) + 4A d/T and falls as 2(A-B)(1 - 2(d-T)/T),
// so A = 200 mV and B = 50 mV give 300 mV at d = T, edges at 0.625 T and 1.5 T, width 0.875 UI.
void known_eye() {
    const auto bits = two_periods();
    const auto eye = quillane::measure_eye(synthetic(bits, 1.0), bits, settings_for(bits.size(), 0.0, 3 * ui));
    CHECK_NEAR(eye.height, 0.300, 1e-9);
    CHECK_NEAR(eye.width_ui, 0.875, 1e-6);
    CHECK_NEAR(eye.best_delay, ui, 1e-15);
    CHECK_NEAR(eye.left_edge, 0.625 * ui, 1e-16);
    CHECK_NEAR(eye.right_edge, 1.5 * ui, 1e-16);
    CHECK(eye.ones + eye.zeros > 240);
}

// The same eye run backwards puts the slow edge on the other side: edges at -0.5 T and 0.375 T
void mirrored_eye() {
    const auto bits = two_periods();
    const auto forward = synthetic(bits, 1.0);
    Waveform backward = forward;
    backward.values.assign(forward.values.rbegin(), forward.values.rend());
    const std::vector<int> reversed(bits.rbegin(), bits.rend());

    const auto eye = quillane::measure_eye(backward, reversed, settings_for(bits.size(), -1.5 * ui, 1.5 * ui));
    CHECK_NEAR(eye.height, 0.300, 1e-9);
    CHECK_NEAR(eye.width_ui, 0.875, 1e-6);
    CHECK_NEAR(eye.best_delay, 0.0, 1e-15);
    CHECK_NEAR(eye.left_edge, -0.5 * ui, 1e-16);
    CHECK_NEAR(eye.right_edge, 0.375 * ui, 1e-16);
}

// A half-UI ramp holds the 300 mV opening flat from 0.5 T to T; edges at 0.3125 T and 1.25 T
void flat_top_eye() {
    const auto bits = two_periods();
    const auto eye = quillane::measure_eye(synthetic(bits, 0.5), bits, settings_for(bits.size(), 0.0, 3 * ui));
    CHECK_NEAR(eye.height, 0.300, 1e-9);
    CHECK_NEAR(eye.width_ui, 0.9375, 1e-6);
}

void wrong_sign_bit() {
    auto bits = two_periods();
    const auto waveform = synthetic(bits, 1.0);
    bits[100] ^= 1;
    const auto eye = quillane::measure_eye(waveform, bits, settings_for(bits.size(), 0.0, 3 * ui));
    CHECK(eye.height <= 0.0);
    CHECK_NEAR(eye.width_ui, 0.0, 0.0);
}

// One weak 1 bit (level A - B lowered by 40 mV) early or late in the window: the opening is the
// worst of all bits either way
void weak_bit_in_either_order() {
    const auto bits = two_periods();
    std::vector<int> weak_ones;
    for (int k = 10; k < static_cast<int>(bits.size()) - 10; ++k)
        if (bits[k] && !bits[k - 1]) weak_ones.push_back(k);
    CHECK(weak_ones.size() > 10);

    for (int k : {weak_ones.front(), weak_ones.back()}) {
        std::vector<double> nudge(bits.size(), 0.0);
        nudge[k] = -0.04;
        const auto eye = quillane::measure_eye(synthetic(bits, 0.5, nudge), bits, settings_for(bits.size(), 0.0, 3 * ui));
        CHECK_NEAR(eye.height, 0.260, 1e-9);
    }

    // A strong 0 bit raised by 30 mV, early and late
    std::vector<int> weak_zeros;
    for (int k = 10; k < static_cast<int>(bits.size()) - 10; ++k)
        if (!bits[k] && bits[k - 1]) weak_zeros.push_back(k);
    for (int k : {weak_zeros.front(), weak_zeros.back()}) {
        std::vector<double> nudge(bits.size(), 0.0);
        nudge[k] = 0.03;
        const auto eye = quillane::measure_eye(synthetic(bits, 0.5, nudge), bits, settings_for(bits.size(), 0.0, 3 * ui));
        CHECK_NEAR(eye.height, 0.270, 1e-9);
    }
}

// Scale the waveform by 2 and by -1: height follows, and an inverted signal is closed
void scale_and_sign() {
    const auto bits = two_periods();
    auto waveform = synthetic(bits, 1.0);
    for (double& value : waveform.values) value *= 2.0;
    auto eye = quillane::measure_eye(waveform, bits, settings_for(bits.size(), 0.0, 3 * ui));
    CHECK_NEAR(eye.height, 0.600, 1e-9);
    CHECK_NEAR(eye.width_ui, 0.875, 1e-6);

    for (double& value : waveform.values) value = -value;
    eye = quillane::measure_eye(waveform, bits, settings_for(bits.size(), 0.0, 3 * ui));
    CHECK(eye.height < 0.0);
}

void bad_settings() {
    const auto bits = two_periods();
    const auto waveform = synthetic(bits, 1.0);

    // A scan that ends inside the opening can't see its edge
    CHECK_THROWS(quillane::measure_eye(waveform, bits, settings_for(bits.size(), 0.0, 1.2 * ui)));

    auto outside = settings_for(bits.size(), 0.0, 3 * ui);
    outside.window_to = (bits.size() + 10) * ui;
    CHECK_THROWS(quillane::measure_eye(waveform, bits, outside));

    auto no_ui = settings_for(bits.size(), 0.0, 3 * ui);
    no_ui.ui = 0.0;
    CHECK_THROWS(quillane::measure_eye(waveform, bits, no_ui));

    const std::vector<int> all_ones(bits.size(), 1);
    CHECK_THROWS(quillane::measure_eye(waveform, all_ones, settings_for(bits.size(), 0.0, 3 * ui)));
}

}  // namespace

int main() {
    known_eye();
    mirrored_eye();
    flat_top_eye();
    wrong_sign_bit();
    weak_bit_in_either_order();
    scale_and_sign();
    bad_settings();
    return finish("test_eye");
}
