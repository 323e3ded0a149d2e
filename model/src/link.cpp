#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "dft.hpp"

namespace quillane {

namespace {

// Drop the ends where every sample lies below this share of the peak
constexpr double trim_level = 1e-7;

Pulse trimmed(Pulse pulse) {
    double peak = 0.0;
    for (double value : pulse.values) peak = std::max(peak, std::fabs(value));
    if (peak == 0.0) throw std::runtime_error("response is zero everywhere");
    const double floor = trim_level * peak;
    std::size_t first = 0;
    while (std::fabs(pulse.values[first]) < floor) ++first;
    std::size_t last = pulse.values.size() - 1;
    while (std::fabs(pulse.values[last]) < floor) --last;
    pulse.start += sample_step * static_cast<double>(first);
    pulse.values = std::vector<double>(pulse.values.begin() + static_cast<long>(first),
                                       pulse.values.begin() + static_cast<long>(last) + 1);
    return pulse;
}

double interpolate3(const std::array<double, 3>& values, double temp) {
    const std::vector<double> temps(block_temperatures.begin(), block_temperatures.end());
    const auto weight = temperature_weight(temps, temp);
    return values[weight.lower] + weight.fraction * (values[weight.upper] - values[weight.lower]);
}

}  // namespace

double Transmitter::alpha() const {
    const double ratio = std::pow(10.0, de_emphasis_db / 20.0);
    return (ratio - 1.0) / (ratio + 1.0);
}

double Transmitter::amplitude() const { return transmitter_swing / (1.0 + alpha()); }

std::vector<double> Transmitter::periodic_levels(const std::vector<int>& bits) const {
    if (bits.empty()) throw std::runtime_error("empty pattern");
    const double a = amplitude();
    const double alpha_value = alpha();
    std::vector<double> levels(bits.size());
    for (std::size_t k = 0; k < bits.size(); ++k) {
        const double now = bits[k] ? 1.0 : -1.0;
        const double before = bits[(k + bits.size() - 1) % bits.size()] ? 1.0 : -1.0;
        levels[k] = a * (now - alpha_value * before);
    }
    return levels;
}

double Pulse::at(double time) const {
    const double position = (time - start) / sample_step;
    if (!(position >= 0.0) || position > static_cast<double>(values.size() - 1)) return 0.0;
    const auto index = static_cast<std::size_t>(position);
    if (index + 1 >= values.size()) return values.back();
    const double fraction = position - static_cast<double>(index);
    return values[index] + fraction * (values[index + 1] - values[index]);
}

TemperatureWeight temperature_weight(const std::vector<double>& temps, double temp) {
    if (temps.size() < 2) throw std::runtime_error("fewer than two temperature states");
    if (!(temp >= temps.front() - 1e-9 && temp <= temps.back() + 1e-9))
        throw std::runtime_error("temperature " + std::to_string(temp) + " C lies outside the states");
    std::size_t upper = 1;
    while (upper + 1 < temps.size() && temp > temps[upper]) ++upper;
    TemperatureWeight weight;
    weight.lower = upper - 1;
    weight.upper = upper;
    weight.fraction = std::clamp((temp - temps[upper - 1]) / (temps[upper] - temps[upper - 1]), 0.0, 1.0);
    return weight;
}

Pulse blend(const Pulse& a, const Pulse& b, double fraction) {
    const double start = std::min(a.start, b.start);
    const long offset_a = std::lround((a.start - start) / sample_step);
    const long offset_b = std::lround((b.start - start) / sample_step);
    const std::size_t length = std::max(a.values.size() + static_cast<std::size_t>(offset_a),
                                        b.values.size() + static_cast<std::size_t>(offset_b));
    Pulse result;
    result.start = start;
    result.values.assign(length, 0.0);
    for (std::size_t i = 0; i < a.values.size(); ++i) result.values[i + offset_a] += (1.0 - fraction) * a.values[i];
    for (std::size_t i = 0; i < b.values.size(); ++i) result.values[i + offset_b] += fraction * b.values[i];
    return result;
}

Channel::Channel(const ChannelStates& states) : temps_(states.temps) {
    for (const auto& values : states.pulses) {
        Pulse pulse;
        pulse.values = values;
        states_.push_back(pulse);
    }
}

Pulse Channel::pulse(double temp) const {
    const auto weight = temperature_weight(temps_, temp);
    return blend(states_[weight.lower], states_[weight.upper], weight.fraction);
}

FrontEnd::FrontEnd(const std::array<FrontendResponse, 3>& responses, const std::array<CompressionTable, 3>& compression,
                   const std::array<CompressionTable, 3>& stage1_compression)
    : compression_(compression), stage1_(stage1_compression), temps_(block_temperatures.begin(), block_temperatures.end()) {
    for (std::size_t t = 0; t < 3; ++t) {
        for (int code = 0; code < boost_codes; ++code) {
            const auto taps = inverse_real_dft(responses[t].codes[code], dft_size);

            // The last sixteenth of the DFT's period is time before zero
            Pulse impulse;
            impulse.start = -lead * sample_step;
            impulse.values.assign(taps.end() - lead, taps.end());
            impulse.values.insert(impulse.values.end(), taps.begin(), taps.end() - lead);
            impulses_[t][code] = trimmed(impulse);
            dc_gains_[t][code] = responses[t].codes[code][0].real();
        }
    }
}

Pulse FrontEnd::impulse_at(double temp, int code) const {
    const auto weight = temperature_weight(temps_, temp);
    return blend(impulses_[weight.lower].at(code), impulses_[weight.upper].at(code), weight.fraction);
}

double FrontEnd::compress(double x, double temp, int code) const {
    const auto weight = temperature_weight(temps_, temp);
    const double low = compression_[weight.lower].codes.at(code).at(x);
    const double high = compression_[weight.upper].codes.at(code).at(x);
    return low + weight.fraction * (high - low);
}

double FrontEnd::compress_stage1(double pad, double temp, int code) const {
    const auto weight = temperature_weight(temps_, temp);
    const double low = stage1_[weight.lower].codes.at(code).at(pad);
    const double high = stage1_[weight.upper].codes.at(code).at(pad);
    return low + weight.fraction * (high - low);
}

double FrontEnd::compress_slope(double x, double temp, int code) const {
    const auto weight = temperature_weight(temps_, temp);
    const double low = compression_[weight.lower].codes.at(code).slope(x);
    const double high = compression_[weight.upper].codes.at(code).slope(x);
    return low + weight.fraction * (high - low);
}

void FrontEnd::compress(const std::vector<double>& x, const std::vector<double>& x_slope, double temp, int code,
                        std::vector<double>& y, std::vector<double>& y_slope) const {
    const auto weight = temperature_weight(temps_, temp);
    const auto& low = compression_[weight.lower].codes.at(code);
    const auto& high = compression_[weight.upper].codes.at(code);
    y.resize(x.size());
    y_slope.resize(x.size());
    for (std::size_t n = 0; n < x.size(); ++n) {
        double low_value, low_slope, high_value, high_slope;
        low.evaluate(x[n], low_value, low_slope);
        high.evaluate(x[n], high_value, high_slope);
        y[n] = low_value + weight.fraction * (high_value - low_value);
        y_slope[n] = (low_slope + weight.fraction * (high_slope - low_slope)) * x_slope[n];
    }
}

Link::Link(const ModelParams& params)
    : params_(params),
      channel_(params.channel),
      front_end_(params.frontend, params.compression, params.stage1_compression) {}

const Pulse& Link::state_pulse(std::size_t state, int code) const {
    if (code < 0 || code >= boost_codes) throw std::runtime_error("boost code out of range");
    const auto key = std::make_pair(state, code);
    const auto found = cascades_.find(key);
    if (found != cascades_.end()) return found->second;

    const Pulse channel = trimmed(channel_.state(state));
    const Pulse impulse = front_end_.impulse_at(channel_.temps()[state], code);
    Pulse cascade;
    cascade.start = channel.start + impulse.start;
    cascade.values = convolve(channel.values, impulse.values);
    return cascades_.emplace(key, trimmed(cascade)).first->second;
}

std::vector<double> Link::state_waveform(std::size_t state, int code, const std::vector<double>& levels) const {
    if (code < 0 || code >= boost_codes) throw std::runtime_error("boost code out of range");
    if (levels.empty()) throw std::runtime_error("empty pattern");
    const long length = static_cast<long>(levels.size()) * samples_per_ui;
    const double temp = channel_.temps().at(state);
    auto wrapped = [length](long m) { return ((m % length) + length) % length; };

    // Pads' voltage over one period
    const Pulse channel = trimmed(channel_.state(state));
    const long channel_start = std::lround(channel.start / sample_step);
    std::vector<double> pads(static_cast<std::size_t>(length), 0.0);
    for (std::size_t k = 0; k < levels.size(); ++k) {
        long m = wrapped(channel_start + static_cast<long>(k) * samples_per_ui);
        for (double tap : channel.values) {
            pads[m] += levels[k] * tap;
            if (++m == length) m = 0;
        }
    }

    // First stage's compression, then the front end's response
    for (double& value : pads) value = front_end_.compress_stage1(value, temp, code);
    const Pulse impulse = front_end_.impulse_at(temp, code);
    const long impulse_start = std::lround(impulse.start / sample_step);
    std::vector<double> result(static_cast<std::size_t>(length), 0.0);
    for (long m = 0; m < length; ++m) {
        const double value = pads[m];
        long n = wrapped(m + impulse_start);
        for (double tap : impulse.values) {
            result[n] += value * tap;
            if (++n == length) n = 0;
        }
    }
    return result;
}

Pulse Link::pulse(double temp, int code) const {
    const auto weight = temperature_weight(channel_.temps(), temp);
    return blend(state_pulse(weight.lower, code), state_pulse(weight.upper, code), weight.fraction);
}

double Link::gain_mismatch() const {
    double worst = 0.0;
    for (std::size_t t = 0; t < 3; ++t)
        for (int code = 0; code < boost_codes; ++code)
            worst = std::max(worst, std::fabs(front_end_.dc_gain(t, code) / front_end_.curve(t, code).gain - 1.0));
    return worst;
}

double Link::clock_path(double temp) const {
    return interpolate3(params_.sampler.clock_delay_s, temp) + interpolate3(params_.sampler.aperture_s, temp);
}

double Link::jitter() const {
    const double added = params_.sampler.clock_jitter_added_s_rms;
    return std::sqrt(transmitter_jitter * transmitter_jitter + clock_jitter * clock_jitter + added * added);
}

WindowSampler::WindowSampler(std::vector<double> periodic) : periodic_(std::move(periodic)) {
    if (periodic_.empty() || periodic_.size() % samples_per_ui)
        throw std::runtime_error("a periodic waveform must hold whole UIs");
}

const std::vector<double>& WindowSampler::grid_at(long index) {
    const auto found = grids_.find(index);
    if (found != grids_.end()) return found->second;

    // Window `index` reads sample index + 32 n for bit n, modulo one period
    const long length = static_cast<long>(periodic_.size());
    std::vector<double> window(periodic_.size() / samples_per_ui);
    long m = ((index % length) + length) % length;
    for (double& value : window) {
        value = periodic_[m];
        m += samples_per_ui;
        if (m >= length) m -= length;
    }
    return grids_.emplace(index, std::move(window)).first->second;
}

void WindowSampler::sample(double time, WindowSamples& out) {
    const double position = time / sample_step;
    const double floor = std::floor(position);
    const long index = static_cast<long>(floor);
    const double fraction = position - floor;
    const auto& early = grid_at(index);
    const auto& late = grid_at(index + 1);
    const std::size_t period = early.size();
    out.linear.resize(period);
    out.linear_slope.resize(period);
    for (std::size_t n = 0; n < period; ++n) {
        out.linear[n] = early[n] + fraction * (late[n] - early[n]);
        out.linear_slope[n] = (late[n] - early[n]) / sample_step;
    }
}

void compress_window(const Link& link, double temp, int code, WindowSamples& samples) {
    link.front_end().compress(samples.linear, samples.linear_slope, temp, code, samples.value, samples.slope);
}

Waveform eye_waveform(const std::vector<double>& periodic, int periods) {
    if (periods < 1) throw std::runtime_error("at least one period");
    if (periodic.empty()) throw std::runtime_error("empty periodic waveform");
    const long length = static_cast<long>(periodic.size());
    const double shift = transmitter_ramp / 2.0 / sample_step;

    Waveform waveform;
    waveform.start = 0.0;
    waveform.step = sample_step;
    waveform.values.resize(static_cast<std::size_t>(length * periods));
    for (long m = 0; m < length * periods; ++m) {
        const double position = static_cast<double>(m) + shift;
        const double floor = std::floor(position);
        const long index = static_cast<long>(floor) % length;
        const double fraction = position - floor;
        const double early = periodic[index];
        const double late = periodic[(index + 1) % length];
        waveform.values[m] = early + fraction * (late - early);
    }
    return waveform;
}

}  // namespace quillane
