#include "prbs.hpp"

#include <stdexcept>

namespace snelim {

std::vector<int> prbs7(std::size_t count)
{
    std::vector<int> bits(count);
    unsigned state = 0x7f;
    for (std::size_t n = 0; n < count; ++n) {
        int out = (state >> 6) & 1;
        int feedback = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | feedback) & 0x7f;
        bits[n] = out;
    }
    return bits;
}

int pattern_bit(const std::vector<int>& pattern, long n)
{
    if (pattern.empty())
        throw std::invalid_argument("empty bit pattern");
    long size = static_cast<long>(pattern.size());
    return pattern[((n % size) + size) % size];
}

}
