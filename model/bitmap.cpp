#include "bitmap.hpp"

#include <stdexcept>

namespace snelim {

namespace {

const std::array<BitSource, word_bits> output_map = {{
    {0, 0, 0, 0}, {0, 0, 0, 1}, {0, 0, 1, 0}, {0, 0, 1, 1},
    {0, 1, 0, 0}, {0, 1, 0, 1}, {0, 1, 1, 0}, {0, 1, 1, 1},
    {1, 0, 0, 0}, {1, 0, 0, 1}, {1, 0, 1, 0}, {1, 0, 1, 1},
    {1, 1, 0, 0}, {1, 1, 0, 1}, {1, 1, 1, 0}, {1, 1, 1, 1},
    {2, 0, 0, 0}, {2, 0, 0, 1}, {2, 0, 1, 0}, {2, 0, 1, 1},
    {2, 1, 0, 0}, {2, 1, 0, 1}, {2, 1, 1, 0}, {2, 1, 1, 1},
    {3, 0, 0, 0}, {3, 0, 0, 1}, {3, 0, 1, 0}, {3, 0, 1, 1},
    {3, 1, 0, 0}, {3, 1, 0, 1}, {3, 1, 1, 0}, {3, 1, 1, 1},
}};

// Flip-flop is master then slave, so its output is the input at the clock edge.
struct Demux12 {
    int q0 = -1;
    int q1 = -1;
    int held = -1;

    void rising(int input)
    {
        q0 = held;
        q1 = input;
    }
    void falling(int input) { held = input; }
    int output(int which) const { return which ? q1 : q0; }
};

// Capture flip-flop j takes its input on the rising ck of window j, one ck period in four.
// Slots 0 and 1 reach the outputs through latches open in window 2, so all four stand still
// from the capture in window 3 to the next capture in window 2, across the falling wclk.
struct Demux14 {
    std::array<int, 4> slot{{-1, -1, -1, -1}};

    void capture(int window, int input) { slot[window] = input; }
};

enum Kind { data_kind = 0, edge_kind = 1 };

}

const std::array<BitSource, word_bits>& bit_map()
{
    return output_map;
}

int lane_bit(int slot, int second, int first, int stream)
{
    return 8 * slot + 4 * second + 2 * first + stream;
}

DividerState DividerState::from_number(int number)
{
    if (number < 0 || number >= divider_states)
        throw std::out_of_range("divider state out of range");
    DividerState state;
    state.div2_first = number & 1;
    state.div2_second = (number >> 1) & 1;
    state.div4 = number >> 2;
    return state;
}

std::vector<ModelWord> tree_words(const DividerState& state, int cycles)
{
    // sampler bank
    int d0 = -1, d180 = -1, e90 = -1, e270 = -1;
    int d180_retimed = -1, e90_retimed = -1, e270_retimed = -1;

    // demultiplexer tree, indexed [kind][stream], [kind][stream][first], [kind][stream][first][second]
    Demux12 first_stage[2][2];
    Demux12 second_stage[2][2][2];
    Demux14 cmos[2][2][2][2];

    bool c2 = state.div2_first, c4 = state.div2_second;
    int window = state.div4;
    int load_cycle = -1;
    std::vector<ModelWord> words;

    for (int k = 0; k < cycles; ++k) {
        // rising CKD
        d180_retimed = d180;
        e90_retimed = e90;
        e270_retimed = e270;
        d0 = 2 * k;
        const int streams[2][2] = {{d180_retimed, d0}, {e90_retimed, e270_retimed}};

        // rising CKE
        e90 = 2 * k + 1;

        // falling CKD, the E270 retiming latch closes on the value it passed
        d180 = 2 * k + 1;
        c2 = !c2;
        for (int kind = 0; kind < 2; ++kind)
            for (int s = 0; s < 2; ++s) {
                if (c2)
                    first_stage[kind][s].rising(streams[kind][s]);
                else
                    first_stage[kind][s].falling(streams[kind][s]);
            }

        if (!c2) {
            c4 = !c4;
            for (int kind = 0; kind < 2; ++kind)
                for (int s = 0; s < 2; ++s)
                    for (int b1 = 0; b1 < 2; ++b1) {
                        int input = first_stage[kind][s].output(b1);
                        if (c4)
                            second_stage[kind][s][b1].rising(input);
                        else
                            second_stage[kind][s][b1].falling(input);
                    }

            // ck is C4 inverted. The window moves on the falling ck, the rising C4 that also moves the
            // second stage's outputs, and each capture takes them on the rising ck half a period later.
            if (c4) {
                window = (window + 1) % 4;
                if (window == 3)
                    load_cycle = k;
            } else {
                for (int kind = 0; kind < 2; ++kind)
                    for (int s = 0; s < 2; ++s)
                        for (int b1 = 0; b1 < 2; ++b1)
                            for (int b2 = 0; b2 < 2; ++b2)
                                cmos[kind][s][b1][b2].capture(window, second_stage[kind][s][b1].output(b2));

                if (window == 3 && load_cycle >= 0) {
                    ModelWord word;
                    word.load_cycle = load_cycle;
                    for (int i = 0; i < word_bits; ++i) {
                        const BitSource& source = output_map[i];
                        word.data[i] = cmos[data_kind][source.stream][source.first][source.second].slot[source.slot];
                        word.edge[i] = cmos[edge_kind][source.stream][source.first][source.second].slot[source.slot];
                    }
                    words.push_back(word);
                }
            }
        }

        // falling CKE
        e270 = 2 * k + 2;
    }
    return words;
}

}
