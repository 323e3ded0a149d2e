// Transmitter, channel and front end from the block runs' parameters
#pragma once

#include <map>
#include <memory>
#include <utility>
#include <vector>

#include "eye.hpp"
#include "params.hpp"

namespace quillane {

constexpr double transmitter_swing = 0.8;       // V differential EMF at a transition bit
constexpr double de_emphasis_db = 3.5;
constexpr double transmitter_ramp = 25e-12;     // linear, 15 ps from 20 to 80 %
constexpr double transmitter_jitter = 0.3e-12;  // s rms, bench transmitter
constexpr double clock_jitter = 0.3e-12;        // s rms, bench clock

// v[k] = A (b[k] - alpha b[k-1]) with b = +-1
struct Transmitter {
    double alpha() const;
    double amplitude() const;
    // Levels of a pattern repeated without end, so bit 0 follows the last bit
    std::vector<double> periodic_levels(const std::vector<int>& bits) const;
};

// A response on the model's grid; values[i] lies at start + i sample_step
struct Pulse {
    double start = 0.0;
    std::vector<double> values;

    double at(double time) const;  // linear, zero outside
    double end() const { return start + sample_step * static_cast<double>(values.size()); }
};

// Two nearest entries of an ascending list and the share of the upper one
struct TemperatureWeight {
    std::size_t lower = 0;
    std::size_t upper = 0;
    double fraction = 0.0;
};
TemperatureWeight temperature_weight(const std::vector<double>& temps, double temp);

// FIR states at the channel's temperatures, moved linearly between the two nearest
class Channel {
public:
    explicit Channel(const ChannelStates& states);
    const std::vector<double>& temps() const { return temps_; }
    const Pulse& state(std::size_t index) const { return states_.at(index); }
    Pulse pulse(double temp) const;

private:
    std::vector<double> temps_;
    std::vector<Pulse> states_;
};

// a (1 - fraction) + b fraction over the union of both spans
Pulse blend(const Pulse& a, const Pulse& b, double fraction);

// Front end impulse responses per code at -25, 25 and 85 C, the first stage's compression ahead
// of them and the compression that follows
class FrontEnd {
public:
    // Samples before time zero kept from the DFT's wrap, where the band edge leaves some ringing
    static constexpr int lead = dft_size / 16;

    FrontEnd(const std::array<FrontendResponse, 3>& responses, const std::array<CompressionTable, 3>& compression,
             const std::array<CompressionTable, 3>& stage1_compression);
    const Pulse& impulse(std::size_t temp_index, int code) const { return impulses_.at(temp_index).at(code); }
    Pulse impulse_at(double temp, int code) const;
    double dc_gain(std::size_t temp_index, int code) const { return dc_gains_.at(temp_index).at(code); }
    const CompressionCurve& curve(std::size_t temp_index, int code) const { return compression_.at(temp_index).codes.at(code); }
    double compress(double x, double temp, int code) const;
    double compress_stage1(double pad, double temp, int code) const;
    double compress_slope(double x, double temp, int code) const;
    void compress(const std::vector<double>& x, const std::vector<double>& x_slope, double temp, int code,
                  std::vector<double>& y, std::vector<double>& y_slope) const;

private:
    std::array<std::array<Pulse, boost_codes>, 3> impulses_;
    std::array<std::array<double, boost_codes>, 3> dc_gains_{};
    std::array<CompressionTable, 3> compression_;
    std::array<CompressionTable, 3> stage1_;
    std::vector<double> temps_;
};

// The cascade p(t) per code and temperature, the compression f and the sampling instant
class Link {
public:
    explicit Link(const ModelParams& params);

    const ModelParams& params() const { return params_; }
    const Channel& channel() const { return channel_; }
    const FrontEnd& front_end() const { return front_end_; }
    const Transmitter& transmitter() const { return transmitter_; }

    // Linear slicer input for a 1 V EMF pulse one UI long, time 0 at its leading ramp's start
    const Pulse& state_pulse(std::size_t state, int code) const;
    Pulse pulse(double temp, int code) const;

    // Input of the output compression for a pattern repeated without end, at channel state
    // `state` and a code: the pads' voltage through the first stage's compression and then the
    // front end's response. Sample m lies at m sample_step, on the time axis of state_pulse, so
    // bit n's window at grid index i is sample 32 n + i, modulo one period.
    std::vector<double> state_waveform(std::size_t state, int code, const std::vector<double>& levels) const;

    double compress(double x, double temp, int code) const { return front_end_.compress(x, temp, code); }
    double compress_slope(double x, double temp, int code) const { return front_end_.compress_slope(x, temp, code); }

    // Clock delay to the latches plus aperture, linear between the two nearest block temperatures
    double clock_path(double temp) const;
    double offset() const { return params_.sampler.offset_v; }
    double noise() const { return params_.sampler.noise_v_rms; }
    double window() const { return params_.sampler.window_v; }
    double jitter() const;  // rss of transmitter, clock and clock buffer
    double threshold_level(int code) const { return params_.sampler.threshold_v.at(code); }

    // Largest |H(0) / gain - 1| over codes and block temperatures, with H(0) the front end's
    // lowest AC point and gain the compression table's small-signal gain. The compression
    // follows the linear part only if the two agree.
    double gain_mismatch() const;

private:
    ModelParams params_;
    Channel channel_;
    FrontEnd front_end_;
    Transmitter transmitter_;
    mutable std::map<std::pair<std::size_t, int>, Pulse> cascades_;
};

// Noiseless slicer input and its slope at one instant of every bit of a repeating pattern.
// value[n] belongs to the bit with pattern index n, whose pulse is read at the given time.
struct WindowSamples {
    std::vector<double> linear;
    std::vector<double> linear_slope;
    std::vector<double> value;
    std::vector<double> slope;
};

// Windows of one period of Link::state_waveform, read at any time. The waveform is linear
// between its samples, so the linear slicer input is exactly the interpolation between the two
// grid windows around the time, and its slope their difference over one step.
class WindowSampler {
public:
    explicit WindowSampler(std::vector<double> periodic);
    void sample(double time, WindowSamples& out);

    // Window at time index * sample_step
    const std::vector<double>& grid_at(long index);

private:
    std::vector<double> periodic_;
    std::map<long, std::vector<double>> grids_;
};

void compress_window(const Link& link, double temp, int code, WindowSamples& samples);

// Periods of a state waveform laid out as an eye waveform: bit k's boundary ramp is centred at
// k UI, and the result starts at time 0 of bit 0.
Waveform eye_waveform(const std::vector<double>& periodic, int periods);

}  // namespace quillane
