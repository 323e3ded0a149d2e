#include "dft.hpp"

#include <cmath>
#include <stdexcept>

namespace quillane {

std::vector<double> inverse_real_dft(const std::vector<std::complex<double>>& spectrum, int size) {
    if (size < 2 || size % 2) throw std::runtime_error("DFT size must be even and at least 2");
    const int points = static_cast<int>(spectrum.size());
    if (points < 1 || points > size / 2 + 1) throw std::runtime_error("spectrum holds more points than size/2 + 1");

    std::vector<double> cosine(size), sine(size);
    const double pi = std::acos(-1.0);
    for (int n = 0; n < size; ++n) {
        cosine[n] = std::cos(2.0 * pi * n / size);
        sine[n] = std::sin(2.0 * pi * n / size);
    }

    // Every point but DC and Nyquist stands for itself and its conjugate
    std::vector<double> taps(size, spectrum[0].real());
    for (int k = 1; k < points; ++k) {
        const double weight = (2 * k == size) ? 1.0 : 2.0;
        const double re = weight * spectrum[k].real();
        const double im = weight * spectrum[k].imag();
        long index = 0;
        for (int n = 0; n < size; ++n) {
            taps[n] += re * cosine[index] - im * sine[index];
            index += k;
            if (index >= size) index -= size;
        }
    }
    for (double& tap : taps) tap /= size;
    return taps;
}

std::vector<double> convolve(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.empty() || b.empty()) throw std::runtime_error("convolution of an empty sequence");
    std::vector<double> result(a.size() + b.size() - 1, 0.0);
    for (std::size_t i = 0; i < a.size(); ++i) {
        const double value = a[i];
        if (value == 0.0) continue;
        double* out = result.data() + i;
        for (std::size_t j = 0; j < b.size(); ++j) out[j] += value * b[j];
    }
    return result;
}

}  // namespace quillane
