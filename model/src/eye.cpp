#include "eye.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace quillane {

double Waveform::end() const {
    return values.empty() ? start : start + step * static_cast<double>(values.size() - 1);
}

double Waveform::at(double time) const {
    if (values.size() < 2 || !(step > 0.0))
        throw std::runtime_error("waveform has fewer than two samples or no time step");
    const double position = (time - start) / step;
    const double last = static_cast<double>(values.size() - 1);

    // Allow rounding at both ends of the grid
    if (position < -1e-9 || position > last + 1e-9)
        throw std::runtime_error("time outside the waveform");
    if (position <= 0.0) return values.front();
    if (position >= last) return values.back();

    const auto index = static_cast<std::size_t>(position);
    const double fraction = position - static_cast<double>(index);
    return values[index] + fraction * (values[index + 1] - values[index]);
}

double eye_opening(const Waveform& waveform, const std::vector<int>& bits, const EyeSettings& settings,
                   double delay, int* ones, int* zeros) {
    double least_one = std::numeric_limits<double>::infinity();
    double largest_zero = -std::numeric_limits<double>::infinity();
    int count_ones = 0;
    int count_zeros = 0;

    for (std::size_t k = 0; k < bits.size(); ++k) {
        const double time = settings.first_bit_time + static_cast<double>(k) * settings.ui + delay;
        if (time < settings.window_from || time > settings.window_to) continue;
        const double value = waveform.at(time);
        if (bits[k]) {
            least_one = std::min(least_one, value);
            ++count_ones;
        } else {
            largest_zero = std::max(largest_zero, value);
            ++count_zeros;
        }
    }

    if (count_ones == 0 || count_zeros == 0)
        throw std::runtime_error("the window holds no 1 bit or no 0 bit at some delay");
    if (ones) *ones = count_ones;
    if (zeros) *zeros = count_zeros;
    return least_one - largest_zero;
}

Eye measure_eye(const Waveform& waveform, const std::vector<int>& bits, const EyeSettings& settings) {
    if (!(settings.ui > 0.0)) throw std::runtime_error("UI must be positive");
    if (!(settings.scan_to > settings.scan_from)) throw std::runtime_error("empty delay scan");
    if (!(settings.window_to > settings.window_from)) throw std::runtime_error("empty window");
    if (settings.window_from < waveform.start - 1e-15 || settings.window_to > waveform.end() + 1e-15)
        throw std::runtime_error("window reaches outside the waveform");
    for (int bit : bits)
        if (bit != 0 && bit != 1) throw std::runtime_error("bits must be 0 or 1");

    const double step = settings.scan_step > 0.0 ? settings.scan_step : waveform.step;
    const auto points = static_cast<std::size_t>(std::floor((settings.scan_to - settings.scan_from) / step + 1e-9)) + 1;
    if (points < 3) throw std::runtime_error("delay scan has fewer than three points");

    std::vector<double> delays(points);
    std::vector<double> openings(points);
    std::size_t best = 0;
    for (std::size_t j = 0; j < points; ++j) {
        delays[j] = settings.scan_from + static_cast<double>(j) * step;
        openings[j] = eye_opening(waveform, bits, settings, delays[j]);
        if (openings[j] > openings[best]) best = j;
    }

    Eye eye;
    eye.height = openings[best];
    eye.best_delay = delays[best];
    eye_opening(waveform, bits, settings, eye.best_delay, &eye.ones, &eye.zeros);
    if (eye.height <= 0.0) {
        eye.left_edge = eye.right_edge = eye.best_delay;
        return eye;
    }

    // Walk out from the best delay to the first closed point on each side
    std::size_t left = best;
    while (left > 0 && openings[left - 1] > 0.0) --left;
    std::size_t right = best;
    while (right + 1 < points && openings[right + 1] > 0.0) ++right;
    if (left == 0 || right + 1 == points)
        throw std::runtime_error("the eye is still open at an end of the delay scan; widen the scan");

    auto crossing = [&](std::size_t open, std::size_t closed) {
        const double fraction = openings[open] / (openings[open] - openings[closed]);
        return delays[open] + fraction * (delays[closed] - delays[open]);
    };
    eye.left_edge = crossing(left, left - 1);
    eye.right_edge = crossing(right, right + 1);
    eye.width_ui = (eye.right_edge - eye.left_edge) / settings.ui;
    return eye;
}

}  // namespace quillane
