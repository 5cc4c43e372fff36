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

struct Demux14 {
    std::array<int, 4> shift{{-1, -1, -1, -1}};
    std::array<int, 4> q{{-1, -1, -1, -1}};

    void clock(int input)
    {
        for (int j = 3; j > 0; --j)
            shift[j] = shift[j - 1];
        shift[0] = input;
    }
    void load()
    {
        for (int j = 0; j < 4; ++j)
            q[j] = shift[3 - j];
    }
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
    int count = state.div4;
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

            // ck is C4 inverted: it shifts on falling C4 and cmos_div4 counts on rising C4
            bool load = false;
            if (c4) {
                count = (count + 1) % 4;
                load = count == 0;
            }
            for (int kind = 0; kind < 2; ++kind)
                for (int s = 0; s < 2; ++s)
                    for (int b1 = 0; b1 < 2; ++b1)
                        for (int b2 = 0; b2 < 2; ++b2) {
                            Demux14& register_bank = cmos[kind][s][b1][b2];
                            if (load)
                                register_bank.load();
                            if (!c4)
                                register_bank.clock(second_stage[kind][s][b1].output(b2));
                        }

            if (load) {
                ModelWord word;
                word.load_cycle = k;
                for (int i = 0; i < word_bits; ++i) {
                    const BitSource& source = output_map[i];
                    word.data[i] = cmos[data_kind][source.stream][source.first][source.second].q[source.slot];
                    word.edge[i] = cmos[edge_kind][source.stream][source.first][source.second].q[source.slot];
                }
                words.push_back(word);
            }
        }

        // falling CKE
        e270 = 2 * k + 2;
    }
    return words;
}

}
