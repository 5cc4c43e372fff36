#pragma once

#include <cstddef>
#include <vector>

namespace snelim {

constexpr int prbs7_period = 127;

// PRBS7 from x^7 + x^6 + 1, register seeded with all ones.
std::vector<int> prbs7(std::size_t count);

// Bit n of a periodic pattern, for any integer n.
int pattern_bit(const std::vector<int>& pattern, long n);

}
