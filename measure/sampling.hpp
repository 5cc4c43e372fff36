#pragma once

#include "compare.hpp"

#include <vector>

namespace snelim {

struct Sampling {
    std::vector<double> centres;  // latch-input centre of each compared data bit, in alignment order
    double offset = 0;            // sampling instant against the centre, modulo one bit, in UI
    long whole_bits = 0;          // word map's latency against the correlation's, in bits
};

// Sampling instants of an alignment's data bits, taken from the data clock edges through the word map,
// against the centres of the sent bits they hold. Bit m of a run sent from first_bit is centred at
// delay + (m - first_bit + 0.5) ui at the latch input, delay being the latency found by correlation.
// Throws when the map's latency and the correlation's differ by a whole bit.
Sampling sampling_offset(const Alignment& alignment, const ClockEdges& edges, double delay, long first_bit, double ui,
                         long period);

// Of the integers congruent to residue modulo period, the one nearest target.
long nearest_congruent(double target, long residue, long period);

}
