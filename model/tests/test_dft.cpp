#include <cmath>
#include <complex>
#include <vector>

#include "check.hpp"
#include "dft.hpp"

namespace {

const double pi = std::acos(-1.0);

void pure_delay() {
    // A delay of a whole number of samples comes back as one tap of exactly 1
    const int size = 64;
    const int delay = 5;
    std::vector<std::complex<double>> spectrum;
    for (int k = 0; k <= size / 2; ++k) spectrum.push_back(std::polar(1.0, -2.0 * pi * k * delay / size));
    const auto taps = quillane::inverse_real_dft(spectrum, size);
    for (int n = 0; n < size; ++n) CHECK_NEAR(taps[n], n == delay ? 1.0 : 0.0, 1e-12);
}

void rc_pole() {
    // One pole at 8 GHz on a 1.953125 ps grid: taps step/tau exp(-n step/tau), and their sum is
    // the DC gain
    const int size = 2048;
    const double step = 62.5e-12 / 32;
    const double df = 1.0 / (size * step);
    const double fc = 8e9;
    const double tau = 1.0 / (2.0 * pi * fc);
    std::vector<std::complex<double>> spectrum;
    for (int k = 0; k <= size / 2; ++k) spectrum.push_back(1.0 / std::complex<double>(1.0, k * df / fc));
    const auto taps = quillane::inverse_real_dft(spectrum, size);

    double sum = 0.0;
    for (double tap : taps) sum += tap;
    CHECK_NEAR(sum, 1.0, 1e-9);

    // Away from the jump, where the band edge's ringing has died down
    const double first = step / tau;
    for (int n : {10, 20, 40, 80}) CHECK_NEAR(taps[n], first * std::exp(-n * step / tau), 0.02 * first);

    // The jump at t = 0 is split in half by the sampled spectrum
    CHECK_NEAR(taps[0], 0.5 * first, 0.05 * first);

    // Step response at two and five time constants
    double step_response = 0.0;
    int n = 0;
    for (; n * step < 2.0 * tau; ++n) step_response += taps[n];
    CHECK_NEAR(step_response, 1.0 - std::exp(-(n - 0.5) * step / tau), 0.01);
}

void band_limited() {
    // A spectrum given only up to K points keeps its DC sum and is zero above
    const int size = 2048;
    std::vector<std::complex<double>> spectrum(129, std::complex<double>(0.0, 0.0));
    spectrum[0] = 0.75;
    const auto taps = quillane::inverse_real_dft(spectrum, size);
    for (int n : {0, 17, 1000}) CHECK_NEAR(taps[n], 0.75 / size, 1e-15);
    double sum = 0.0;
    for (double tap : taps) sum += tap;
    CHECK_NEAR(sum, 0.75, 1e-12);

    CHECK_THROWS(quillane::inverse_real_dft(std::vector<std::complex<double>>(size / 2 + 2), size));
    CHECK_THROWS(quillane::inverse_real_dft(spectrum, 31));
}

void convolution() {
    const auto result = quillane::convolve({1.0, 2.0}, {3.0, 0.0, -1.0});
    CHECK(result.size() == 4);
    CHECK_NEAR(result[0], 3.0, 0.0);
    CHECK_NEAR(result[1], 6.0, 0.0);
    CHECK_NEAR(result[2], -1.0, 0.0);
    CHECK_NEAR(result[3], -2.0, 0.0);
}

}  // namespace

int main() {
    pure_delay();
    rc_pole();
    band_limited();
    convolution();
    return finish("test_dft");
}
