#include <algorithm>
#include <cmath>
#include <vector>

#include "check.hpp"
#include "link.hpp"

namespace {

using quillane::Pulse;
using quillane::sample_step;
using quillane::unit_interval;

// Flat front end of gain `gain`, and y = x for both compressions at every code and temperature
quillane::ModelParams flat_params(const std::vector<double>& temps, const std::vector<std::vector<double>>& pulses,
                                  double gain) {
    quillane::ModelParams params;
    params.channel.step = sample_step;
    params.channel.temps = temps;
    params.channel.pulses = pulses;
    for (std::size_t t = 0; t < 3; ++t) {
        params.frontend[t].temp_c = quillane::block_temperatures[t];
        params.frontend[t].df = 1.0 / (quillane::dft_size * sample_step);
        params.compression[t].temp_c = quillane::block_temperatures[t];
        params.stage1_compression[t].temp_c = quillane::block_temperatures[t];
        for (int code = 0; code < quillane::boost_codes; ++code) {
            params.frontend[t].codes[code].assign(quillane::dft_size / 2 + 1, gain);
            auto& curve = params.compression[t].codes[code];
            curve.gain = gain;
            curve.x = {-1.0, 1.0};
            curve.y = {-1.0, 1.0};
            auto& first = params.stage1_compression[t].codes[code];
            first.gain = 1.0;
            first.x = {-1.0, 1.0};
            first.y = {-1.0, 1.0};
        }
    }
    params.sampler.clock_delay_s = {40e-12, 42e-12, 46e-12};
    params.sampler.aperture_s = {5e-12, 6e-12, 8e-12};
    params.sampler.clock_jitter_added_s_rms = 0.2e-12;
    return params;
}

void transmitter() {
    const quillane::Transmitter tx;
    CHECK_NEAR(tx.alpha(), 0.198794, 1e-6);
    CHECK_NEAR(tx.amplitude(), 0.667337, 1e-6);

    // A transition bit peaks at the swing, a repeated bit sits at A (1 - alpha)
    const auto levels = tx.periodic_levels({1, 1, 0});
    CHECK_NEAR(levels[0], 0.8, 1e-9);
    CHECK_NEAR(levels[1], tx.amplitude() * (1.0 - tx.alpha()), 1e-9);
    CHECK_NEAR(levels[2], -0.8, 1e-9);
}

void temperature_weights() {
    const std::vector<double> temps{-25, -15, -5, 5};
    auto weight = quillane::temperature_weight(temps, -10.0);
    CHECK(weight.lower == 1 && weight.upper == 2);
    CHECK_NEAR(weight.fraction, 0.5, 1e-12);
    weight = quillane::temperature_weight(temps, -25.0);
    CHECK(weight.lower == 0);
    CHECK_NEAR(weight.fraction, 0.0, 1e-12);
    weight = quillane::temperature_weight(temps, 5.0);
    CHECK(weight.upper == 3);
    CHECK_NEAR(weight.fraction, 1.0, 1e-12);
    CHECK_THROWS(quillane::temperature_weight(temps, -25.5));
    CHECK_THROWS(quillane::temperature_weight(temps, 6.0));
}

void channel_interpolation() {
    // Unequal states of unequal lengths
    quillane::ChannelStates states;
    states.step = sample_step;
    states.temps = {-25, -15, -5};
    states.pulses = {{1.0, 2.0, 3.0}, {0.0, 4.0, 1.0, 2.0}, {2.0, 2.0}};
    const quillane::Channel channel(states);

    // The midpoint is the mean
    const Pulse middle = channel.pulse(-20.0);
    CHECK(middle.values.size() == 4);
    CHECK_NEAR(middle.values[0], 0.5, 1e-12);
    CHECK_NEAR(middle.values[1], 3.0, 1e-12);
    CHECK_NEAR(middle.values[2], 2.0, 1e-12);
    CHECK_NEAR(middle.values[3], 1.0, 1e-12);

    // A quarter of the way
    CHECK_NEAR(channel.pulse(-12.5).values[1], 0.75 * 4.0 + 0.25 * 2.0, 1e-12);

    // No jump at a state: just below and just above -15 C agree with the state itself
    const Pulse below = channel.pulse(-15.0 - 1e-6);
    const Pulse above = channel.pulse(-15.0 + 1e-6);
    const Pulse at = channel.pulse(-15.0);
    for (std::size_t i = 0; i < 4; ++i) {
        CHECK_NEAR(at.values[i], states.pulses[1][i], 1e-12);
        CHECK_NEAR(below.values[i], at.values[i], 1e-5);
        CHECK_NEAR(above.values.at(i), at.values[i], 1e-5);
    }
    CHECK_THROWS(channel.pulse(-30.0));
}

void compression() {
    quillane::CompressionCurve curve;
    curve.gain = 1.0;
    curve.x = {-0.4, 0.0, 0.2, 0.4};
    curve.y = {-0.25, 0.0, 0.18, 0.24};
    CHECK_NEAR(curve.at(0.0), 0.0, 1e-15);
    CHECK_NEAR(curve.at(0.1), 0.09, 1e-12);
    CHECK_NEAR(curve.at(0.3), 0.21, 1e-12);
    CHECK_NEAR(curve.at(-0.2), -0.125, 1e-12);
    CHECK_NEAR(curve.slope(0.3), 0.3, 1e-12);
    CHECK_NEAR(curve.slope(-0.1), 0.625, 1e-12);

    // Past the ends along the end segments
    CHECK_NEAR(curve.at(0.5), 0.27, 1e-12);
    CHECK_NEAR(curve.at(-0.6), -0.375, 1e-12);

    // Between temperatures the curves mix linearly
    auto params = flat_params({-25, 85}, {{1.0, 1.0}, {1.0, 1.0}}, 1.0);
    params.compression[0].codes[3] = curve;
    params.compression[1].codes[3].x = {-1.0, 1.0};
    params.compression[1].codes[3].y = {-0.5, 0.5};
    const quillane::FrontEnd front_end(params.frontend, params.compression, params.stage1_compression);
    CHECK_NEAR(front_end.compress(0.3, -25.0, 3), 0.21, 1e-12);
    CHECK_NEAR(front_end.compress(0.3, 0.0, 3), 0.5 * (0.21 + 0.15), 1e-12);
    CHECK_NEAR(front_end.compress(0.3, 25.0, 3), 0.15, 1e-12);
    CHECK_NEAR(front_end.compress_slope(0.3, 0.0, 3), 0.5 * (0.3 + 0.5), 1e-12);
}

// A channel pulse with a pre-cursor of 0.1, a cursor of 0.8 and a post-cursor of 0.2, one UI
// each, at every channel state, through a flat front end of gain 0.5
quillane::ModelParams three_tap_params() {
    std::vector<double> pulse(3 * quillane::samples_per_ui, 0.0);
    for (int i = 0; i < quillane::samples_per_ui; ++i) {
        pulse[i] = 0.1;
        pulse[i + quillane::samples_per_ui] = 0.8;
        pulse[i + 2 * quillane::samples_per_ui] = 0.2;
    }
    std::vector<double> temps;
    std::vector<std::vector<double>> pulses;
    for (int t = -25; t <= 85; t += 10) {
        temps.push_back(t);
        pulses.push_back(pulse);
    }
    return flat_params(temps, pulses, 0.5);
}

void cascade_and_window() {
    const quillane::Link link(three_tap_params());
    const Pulse& cascade = link.state_pulse(0, 7);
    CHECK_NEAR(cascade.at(10 * sample_step), 0.05, 1e-9);
    CHECK_NEAR(cascade.at(unit_interval + 10 * sample_step), 0.4, 1e-9);
    CHECK_NEAR(cascade.at(2 * unit_interval + 10 * sample_step), 0.1, 1e-9);
    CHECK_NEAR(cascade.at(-5 * sample_step), 0.0, 1e-9);

    // The window holds 0.4 v[n] + 0.1 v[n-1] + 0.05 v[n+1] for the bits of a repeating pattern,
    // read at any time inside the cursor's UI
    const quillane::Transmitter tx;
    const std::vector<int> bits{1, 0, 0, 1, 1, 1, 0};
    const auto levels = tx.periodic_levels(bits);
    const std::size_t count = bits.size();
    quillane::WindowSampler sampler(link.state_waveform(0, 7, levels));
    quillane::WindowSamples samples;
    for (double time : {unit_interval + 10 * sample_step, unit_interval + 20.5 * sample_step}) {
        sampler.sample(time, samples);
        for (std::size_t n = 0; n < count; ++n) {
            CHECK_NEAR(samples.linear[n],
                       0.4 * levels[n] + 0.1 * levels[(n + count - 1) % count] + 0.05 * levels[(n + 1) % count], 1e-9);
            CHECK_NEAR(samples.linear_slope[n], 0.0, 1e-3);
        }
    }

    // One UI later every window moves on by one bit, across the period's wrap too
    for (long index : {10L, -5L, 150L}) {
        const auto now = sampler.grid_at(index);
        const auto& later = sampler.grid_at(index + quillane::samples_per_ui);
        for (std::size_t n = 0; n < count; ++n) CHECK_NEAR(later[n], now[(n + 1) % count], 1e-12);
    }

    // Clock path at 0 C, halfway from -25 to 25 C, and the jitter in quadrature
    CHECK_NEAR(link.clock_path(0.0), 41e-12 + 5.5e-12, 1e-18);
    CHECK_NEAR(link.clock_path(85.0), 54e-12, 1e-18);
    CHECK_NEAR(link.jitter(), std::sqrt(0.09 + 0.09 + 0.04) * 1e-12, 1e-18);
}

void state_waveform() {
    auto params = three_tap_params();
    const quillane::Transmitter tx;
    const std::vector<int> bits{1, 0, 0, 1, 1, 1, 0};
    const auto levels = tx.periodic_levels(bits);
    const std::size_t count = bits.size();

    // A first stage that clips the pads at +-0.5 V acts before the front end's gain of 0.5
    for (std::size_t t = 0; t < 3; ++t)
        for (int code = 0; code < quillane::boost_codes; ++code) {
            auto& first = params.stage1_compression[t].codes[code];
            first.x = {-1.0, -0.5, 0.5, 1.0};
            first.y = {-0.5, -0.5, 0.5, 0.5};
        }
    const quillane::Link clipped(params);
    const auto waveform = clipped.state_waveform(3, 7, levels);
    CHECK(waveform.size() == count * quillane::samples_per_ui);
    // Grid index 32 + 16 lies in bit n's cursor UI, its neighbours' pre- and post-cursors
    for (std::size_t n = 0; n < count; ++n) {
        const double pad = 0.8 * levels[n] + 0.1 * levels[(n + 1) % count] + 0.2 * levels[(n + count - 1) % count];
        const double expected = 0.5 * std::clamp(pad, -0.5, 0.5);
        CHECK_NEAR(waveform[(quillane::samples_per_ui * (n + 1) + 16) % waveform.size()], expected, 1e-9);
    }

    // The eye layout moves it by half the ramp and repeats it
    const auto eye = quillane::eye_waveform(waveform, 2);
    CHECK(eye.values.size() == 2 * waveform.size());
    const double shift = quillane::transmitter_ramp / 2.0 / sample_step;
    CHECK_NEAR(eye.values[10], waveform[16] + (shift - 6.0) * (waveform[17] - waveform[16]), 1e-12);
    CHECK_NEAR(eye.values[waveform.size() + 10], eye.values[10], 1e-12);
    CHECK_THROWS(quillane::WindowSampler(std::vector<double>(31, 0.0)));
}

}  // namespace

int main() {
    transmitter();
    temperature_weights();
    channel_interpolation();
    compression();
    cascade_and_window();
    state_waveform();
    return finish("test_link");
}
