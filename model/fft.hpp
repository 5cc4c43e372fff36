// Radix-2 FFT
#pragma once

#include <complex>
#include <vector>

namespace snelim {

// In-place transform of a power-of-two length. The forward transform uses
// exp(-j 2 pi k n / N); the inverse one is scaled by 1/N.
void fft(std::vector<std::complex<double>>& x, bool inverse = false);

bool is_power_of_two(std::size_t n);

}  // namespace snelim
