#include "sampling.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace snelim {

long nearest_congruent(double target, long residue, long period)
{
    long base = static_cast<long>(std::floor(target / period)) * period + residue;
    long best = base;
    for (long candidate : {base - period, base + period})
        if (std::fabs(candidate - target) < std::fabs(best - target))
            best = candidate;
    return best;
}

Sampling sampling_offset(const Alignment& alignment, const ClockEdges& edges, double delay, long first_bit, double ui,
                         long period)
{
    if (alignment.data.empty())
        throw std::runtime_error("sampling offset: no data bit compared");

    Sampling sampling;
    double total = 0, fractions = 0;
    for (const ComparedBit& bit : alignment.data) {
        const double sample_time = edges.sample_time(bit.sample);
        const long m = nearest_congruent((sample_time - delay) / ui - 0.5 + first_bit, bit.sent, period) - first_bit;
        const double centre = delay + (m + 0.5) * ui;
        const double bits = (sample_time - centre) / ui;
        sampling.centres.push_back(centre);
        total += bits;
        fractions += bits - std::round(bits);
    }
    const double count = static_cast<double>(alignment.data.size());
    sampling.whole_bits = std::lround(total / count);
    sampling.offset = fractions / count;

    // Every divider phase that moves the word boundary by two bits also fits the words at an offset two
    // bits away, so only the latency tells them apart; see best_alignment.
    if (sampling.whole_bits != 0)
        throw std::runtime_error("the word map puts each sample " + std::to_string(sampling.whole_bits) +
                                 " bits from the bit it holds by the measured latency (divider state " +
                                 std::to_string(alignment.state) + ", offset " + std::to_string(alignment.offset) +
                                 ")");
    return sampling;
}

}
