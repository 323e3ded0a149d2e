// Impulse response from a frequency response on a uniform grid
#pragma once

#include <complex>
#include <vector>

namespace quillane {

// Inverse real DFT of size `size` from the points k = 0 .. K-1 of a spectrum at k df, with
// K <= size/2 + 1, the points above K taken as zero and the negative frequencies as the
// conjugates. Sample n of the result is the filter tap at n / (size df), so convolving a signal
// on that step with the taps applies the response (no further factor of the step).
std::vector<double> inverse_real_dft(const std::vector<std::complex<double>>& spectrum, int size);

// Direct linear convolution, length a + b - 1
std::vector<double> convolve(const std::vector<double>& a, const std::vector<double>& b);

}  // namespace quillane
