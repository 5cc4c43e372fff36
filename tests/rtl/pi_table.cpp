// Writes the interpolator lines of every code, as the lane decks use them, for the decoder testbench.
#include "deck.hpp"

#include <cstdio>

int main()
{
    for (int code = 0; code < snelim::pi_codes; ++code) {
        snelim::PiLines lines = snelim::pi_lines(code);
        unsigned value = (lines.sign1 ? 1u << 17 : 0u) | (lines.sign0 ? 1u << 16 : 0u);
        for (int j = 0; j < 16; ++j)
            if (lines.unit[j])
                value |= 1u << j;
        std::printf("%05x\n", value);
    }
    for (int code = 0; code < snelim::pi_codes; ++code)
        std::printf("%02x\n", snelim::edge_code(code));
    return 0;
}
