#pragma once

#include <array>
#include <vector>

namespace snelim {

constexpr int word_bits = 32;

// Where lane output bit d[i] (or e[i]) comes from. The stream is 0 for d180 (e90)
// and 1 for d0 (e270), first and second are the q0/q1 outputs of the two
// cml_demux12 stages, and slot is the q_j output of cmos_demux14.
struct BitSource {
    int slot;
    int second;
    int first;
    int stream;
};

const std::array<BitSource, word_bits>& bit_map();
int lane_bit(int slot, int second, int first, int stream);

// Divider phases at the first rising data clock edge of the model.
struct DividerState {
    int div2_first = 0;   // C2 level
    int div2_second = 0;  // C4 level
    int div4 = 0;         // cmos_div4 window, 0 to 3; wclk rises as window 3 opens

    int number() const { return div2_first + 2 * div2_second + 4 * div4; }
    static DividerState from_number(int number);
};
constexpr int divider_states = 16;

// One word as the logic reads it at the falling wclk. Entries are indices of the
// samples taken in the model: data n is taken at the rising data clock of cycle
// n / 2 for even n and at the falling one for odd n, and edge n lies between data
// n - 1 and n. An entry of -1 was never sampled. load_cycle is the cycle whose
// falling data clock raises wclk, before the word's last slot is captured.
struct ModelWord {
    int load_cycle;
    std::array<int, word_bits> data;
    std::array<int, word_bits> edge;
};

// Bit-level model of the sampler bank and the demultiplexer tree over a number of
// data clock cycles, with the gated CMOS 1:4 (cmos_div4 and cmos_demux14).
std::vector<ModelWord> tree_words(const DividerState& state, int cycles);

}
