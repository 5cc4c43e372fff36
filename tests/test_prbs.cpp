// PRBS7 generator against x^7 + x^6 + 1.
#include "check.hpp"
#include "prbs.hpp"

#include <iostream>
#include <stdexcept>
#include <string>

using namespace snelim;
using namespace snelim::testing;

namespace {

int longest_run(const std::vector<int>& bits, int value)
{
    int run = 0, longest = 0;
    for (int bit : bits) {
        run = bit == value ? run + 1 : 0;
        longest = std::max(longest, run);
    }
    return longest;
}

}

void run_checks()
{
    std::vector<int> bits = prbs7(400);

    // first bits worked out by hand from b[n] = b[n-7] xor b[n-6] with seven ones
    const std::string first = "111111100000010000011";
    std::string head;
    for (std::size_t n = 0; n < first.size(); ++n)
        head += static_cast<char>('0' + bits[n]);
    check(head == first, "first bits " + head);

    bool recurrence = true;
    for (std::size_t n = 7; n < bits.size(); ++n)
        recurrence = recurrence && bits[n] == (bits[n - 7] ^ bits[n - 6]);
    check(recurrence, "recurrence x^7 + x^6 + 1");

    bool periodic = true;
    for (std::size_t n = 0; n + prbs7_period < bits.size(); ++n)
        periodic = periodic && bits[n] == bits[n + prbs7_period];
    check(periodic, "period 127");

    std::vector<int> period(bits.begin(), bits.begin() + prbs7_period);
    int ones = 0;
    for (int bit : period)
        ones += bit;
    check(ones == 64, "64 ones a period");
    check(longest_run(period, 1) == 7, "longest run of ones is 7");
    check(longest_run(bits, 0) == 6, "longest run of zeros is 6");

    check(pattern_bit(period, -1) == period[126], "negative index wraps");
    check(pattern_bit(period, 127 + 5) == period[5], "index past the period wraps");
    bool threw = false;
    try {
        pattern_bit({}, 3);
    } catch (const std::invalid_argument&) {
        threw = true;
    }
    check(threw, "empty pattern throws");
}

int main()
{
    return run_tests(run_checks);
}
