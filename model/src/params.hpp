// Model parameters written by the block runs, one folder per corner
#pragma once

#include <array>
#include <complex>
#include <istream>
#include <string>
#include <vector>

namespace quillane {

constexpr double unit_interval = 62.5e-12;
constexpr int samples_per_ui = 32;
constexpr double sample_step = unit_interval / samples_per_ui;
constexpr int dft_size = 2048;
constexpr int boost_codes = 16;
constexpr int threshold_codes = 64;

// Front end and compression temperatures, in the order of their file names
constexpr std::array<double, 3> block_temperatures = {-25.0, 25.0, 85.0};
constexpr std::array<const char*, 3> block_temperature_names = {"m25", "25", "85"};

struct CornerInfo {
    std::string corner;
    double temp_c = 0.0;
    double vcc = 0.0;
    double vdd = 0.0;
};

struct ChannelStates {
    double step = 0.0;
    std::vector<double> temps;                 // ascending
    std::vector<std::vector<double>> pulses;   // pulses[i] at temps[i], sample 0 at the leading ramp's start
};

struct FrontendResponse {
    double temp_c = 0.0;
    double df = 0.0;
    std::array<std::vector<std::complex<double>>, boost_codes> codes;  // point k at k df
};

struct CompressionCurve {
    double gain = 0.0;
    std::vector<double> x;  // linear prediction, ascending
    std::vector<double> y;  // slicer input

    // Piecewise linear through the points, continued along the end segments
    double at(double value) const;
    double slope(double value) const;
    void evaluate(double value, double& out, double& out_slope) const;

    // Set by prepare() when x lies on a uniform grid, for a lookup without a search
    double uniform_step = 0.0;
    void prepare();

private:
    std::size_t segment(double value) const;
};

struct CompressionTable {
    double temp_c = 0.0;
    std::array<CompressionCurve, boost_codes> codes;
};

struct SamplerParams {
    double offset_v = 0.0;
    int offset_samples = 0;
    double offset_mean_v = 0.0;
    double offset_sigma_v = 0.0;
    double noise_v_rms = 0.0;
    double clock_jitter_added_s_rms = 0.0;
    double window_v = 0.0;
    std::array<double, 3> clock_delay_s{};
    std::array<double, 3> aperture_s{};
    std::array<double, threshold_codes> threshold_v{};
};

struct ModelParams {
    std::string folder;
    CornerInfo corner;
    ChannelStates channel;
    std::array<FrontendResponse, 3> frontend;
    std::array<CompressionTable, 3> compression;
    std::array<CompressionTable, 3> stage1_compression;  // x the pads' voltage, y middle node over its gain
    SamplerParams sampler;
};

// Every reader throws on a missing file, a missing, repeated or unknown key, a value that is not
// a finite number, or a table that does not fit the model's grid.
CornerInfo read_corner(std::istream& input);
ChannelStates read_channel(std::istream& input);
FrontendResponse read_frontend(std::istream& input, double expected_temp_c);
CompressionTable read_compression(std::istream& input, double expected_temp_c);
SamplerParams read_sampler(std::istream& input);
ModelParams read_params(const std::string& folder);

}  // namespace quillane
