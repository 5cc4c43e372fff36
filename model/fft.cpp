#include "fft.hpp"

#include <cmath>
#include <stdexcept>
#include <utility>

namespace snelim {

bool is_power_of_two(std::size_t n) { return n != 0 && (n & (n - 1)) == 0; }

void fft(std::vector<std::complex<double>>& x, bool inverse)
{
    const std::size_t n = x.size();
    if (!is_power_of_two(n))
        throw std::invalid_argument("fft: length must be a power of two");

    // bit reversal
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j |= bit;
        if (i < j)
            std::swap(x[i], x[j]);
    }

    // butterflies
    const double sign = inverse ? 1.0 : -1.0;
    for (std::size_t len = 2; len <= n; len <<= 1) {
        const double angle = sign * 2.0 * M_PI / double(len);
        for (std::size_t start = 0; start < n; start += len) {
            for (std::size_t k = 0; k < len / 2; ++k) {
                // twiddle from the angle directly to keep long transforms accurate
                const std::complex<double> w = std::polar(1.0, angle * double(k));
                const std::complex<double> u = x[start + k];
                const std::complex<double> v = w * x[start + k + len / 2];
                x[start + k] = u + v;
                x[start + k + len / 2] = u - v;
            }
        }
    }

    if (inverse)
        for (auto& value : x)
            value /= double(n);
}

}  // namespace snelim
