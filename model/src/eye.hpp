// Eye height and width of a differential waveform against the bits that were sent
#pragma once

#include <vector>

namespace quillane {

// Samples on a uniform time grid: values[i] is taken at start + i * step
struct Waveform {
    double start = 0.0;
    double step = 0.0;
    std::vector<double> values;

    double end() const;
    double at(double time) const;  // linear interpolation, throws outside the grid
};

struct EyeSettings {
    double ui = 0.0;              // s
    double first_bit_time = 0.0;  // time at which sent bit 0 starts, s
    double scan_from = 0.0;       // delays tried between the sent bit and its sample, s
    double scan_to = 0.0;
    double scan_step = 0.0;       // 0 takes the waveform's own step
    double window_from = 0.0;     // only samples inside this span count, s
    double window_to = 0.0;
};

struct Eye {
    double height = 0.0;      // same unit as the waveform
    double width_ui = 0.0;
    double best_delay = 0.0;  // s
    double left_edge = 0.0;   // delays where the opening closes, s
    double right_edge = 0.0;
    int ones = 0;             // bits counted at the best delay
    int zeros = 0;
};

// Bit k is sampled at first_bit_time + k * ui + delay. At each delay the opening is the least
// sample of the 1 bits minus the largest sample of the 0 bits, over the bits whose sample lies in
// the window. The height is the largest opening over the scanned delays. The width is the span of
// delays around the best one over which the opening stays positive, with both edges placed by
// linear interpolation between scan points, in UI. An opening that is still positive at either
// end of the scan is an error, because its edge was not seen.
Eye measure_eye(const Waveform& waveform, const std::vector<int>& bits, const EyeSettings& settings);

// The opening at one delay, as defined above
double eye_opening(const Waveform& waveform, const std::vector<int>& bits, const EyeSettings& settings,
                   double delay, int* ones = nullptr, int* zeros = nullptr);

}  // namespace quillane
