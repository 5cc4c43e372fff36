// Word map of the gated 1:4 and the sampling offset against the measured latency
#include "check.hpp"
#include "bitmap.hpp"
#include "compare.hpp"
#include "prbs.hpp"
#include "sampling.hpp"

#include <algorithm>
#include <cmath>
#include <string>

using namespace snelim;
using namespace snelim::testing;

namespace {

constexpr double ui = 100e-12;

ClockEdges regular_clock(int cycles)
{
    ClockEdges edges;
    for (int k = 0; k < cycles; ++k) {
        edges.rising.push_back(1e-9 + k * 2 * ui);
        edges.falling.push_back(1e-9 + (k * 2 + 1) * ui);
    }
    return edges;
}

// Words of one divider state in which model sample n holds sent bit n + offset + late. The rising
// wclk lags the falling data clock that raises it by lag.
std::vector<CapturedWord> words_of(const ClockEdges& edges, const std::vector<int>& pattern, int state, int offset,
                                   int late, double lag)
{
    std::vector<CapturedWord> words;
    for (const ModelWord& model : tree_words(DividerState::from_number(state), static_cast<int>(edges.rising.size()))) {
        CapturedWord word;
        word.load_time = edges.falling[model.load_cycle] + lag;
        word.capture_time = word.load_time + 1.6e-9;
        for (int i = 0; i < word_bits; ++i) {
            word.data[i] = pattern_bit(pattern, std::max(model.data[i], 0) + offset + late);
            word.edge[i] = pattern_bit(pattern, std::max(model.edge[i], 0) + offset + late);
        }
        words.push_back(word);
    }
    return words;
}

// Offset that the lane prefers from the latency: the sent bit at the latch input at the first rising edge.
int preferred_offset(const ClockEdges& edges, double delay, int first_bit)
{
    long bit = static_cast<long>(std::floor((edges.rising[0] - delay) / ui)) + first_bit;
    return static_cast<int>(((bit % prbs7_period) + prbs7_period) % prbs7_period);
}

}

void run_checks()
{
    // The gated 1:4 captures its last slot on the rising ck after the rising wclk, from the second
    // stage's outputs of that same C4 edge, so the newest sample of a word is the one before the data
    // clock cycle that raises wclk. The shift-register map before it gave samples a C4 period older.
    bool newest = true;
    for (int state = 0; state < divider_states; ++state)
        for (const ModelWord& word : tree_words(DividerState::from_number(state), 200)) {
            if (*std::min_element(word.data.begin(), word.data.end()) < 0)
                continue;
            newest = newest && *std::max_element(word.data.begin(), word.data.end()) == 2 * word.load_cycle - 2;
        }
    check(newest, "the newest sample of a word is taken in the cycle before the one that raises wclk");

    // Sample n is taken at 1 ns + n ui and holds sent bit n + 37; the run starts at bit 40, so that bit
    // n + 37 is bit n - 3 of the run, centred at delay + (n - 2.5) ui. The samples sit 0.1 ui late.
    const std::vector<int> pattern = prbs7(prbs7_period);
    const ClockEdges edges = regular_clock(220);
    const int first_bit = 40, offset = 37;
    const double delay = 1e-9 + 2.5 * ui - 0.1 * ui;
    check(preferred_offset(edges, delay, first_bit) == offset, "the latency prefers offset 37");

    for (double lag : {0.2e-9, 0.6e-9, 1.4e-9}) {
        std::vector<CapturedWord> words = words_of(edges, pattern, 11, offset, 0, lag);
        Alignment alignment = best_alignment(words, edges, pattern, preferred_offset(edges, delay, first_bit));
        const std::string where = "wclk " + std::to_string(lag * 1e9).substr(0, 3) + " ns behind the data clock";
        check(alignment.errors() == 0 && alignment.offset == offset, "words align at offset 37 with " + where,
              "offset " + std::to_string(alignment.offset));
        Sampling sampling = sampling_offset(alignment, edges, delay, first_bit, ui, prbs7_period);
        check(sampling.whole_bits == 0 && std::fabs(sampling.offset - 0.1) < 1e-9, "sampling offset 0.1 UI with " + where,
              std::to_string(sampling.offset));
        check(sampling.centres.size() == alignment.data.size(), "one centre a compared bit");
    }

    // Words four samples late still align without an error, at an offset nearer the preferred one than
    // the truth, so the map's latency differs from the measured one. We take divider state 0, where no
    // other state explains such words at any wclk lag within a word. In other states a wclk that lags
    // by more than about 0.4 ns lets a neighbouring state explain them, and those words are then a
    // correct lane in that state.
    for (double lag : {0.2e-9, 0.6e-9, 1.4e-9}) {
        const std::string where = "wclk " + std::to_string(lag * 1e9).substr(0, 3) + " ns behind the data clock";
        std::vector<CapturedWord> late = words_of(edges, pattern, 0, offset, 4, lag);
        Alignment shifted = best_alignment(late, edges, pattern, preferred_offset(edges, delay, first_bit));
        check(shifted.errors() == 0, "words four samples late align without an error with " + where);
        check_throws([&] { sampling_offset(shifted, edges, delay, first_bit, ui, prbs7_period); },
                     "words built four samples late throw with " + where);
    }

    // a sampling instant half a bit off is still read as its own bit, modulo one bit
    Alignment exact = best_alignment(words_of(edges, pattern, 11, offset, 0, 0.6e-9), edges, pattern, offset);
    Sampling wide = sampling_offset(exact, edges, delay - 0.35 * ui, first_bit, ui, prbs7_period);
    check(wide.whole_bits == 0 && std::fabs(wide.offset - 0.45) < 1e-9, "0.45 UI read as 0.45 UI",
          std::to_string(wide.offset));

    check_throws([&] { sampling_offset(Alignment(), edges, delay, first_bit, ui, prbs7_period); },
                 "no compared bit throws");
    check(nearest_congruent(130.4, 3, 127) == 130 && nearest_congruent(-2, 3, 127) == 3, "nearest congruent bit");
}

int main()
{
    return run_tests(run_checks);
}
