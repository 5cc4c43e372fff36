// Bit map, tree model and word comparison on synthetic captures.
#include "check.hpp"
#include "bitmap.hpp"
#include "compare.hpp"
#include "prbs.hpp"

#include <iostream>
#include <random>
#include <set>
#include <stdexcept>
#include <string>

using namespace snelim;
using namespace snelim::testing;

namespace {

ClockEdges regular_clock(int cycles)
{
    ClockEdges edges;
    for (int k = 0; k < cycles; ++k) {
        edges.rising.push_back(1e-9 + k * 200e-12);
        edges.falling.push_back(1.1e-9 + k * 200e-12);
    }
    return edges;
}

// Words as the lane would give them in a divider state, with unknown entries and
// edges at transitions drawn at random.
std::vector<CapturedWord> synthetic_words(const ClockEdges& edges, const std::vector<int>& pattern, int state,
                                          int offset)
{
    std::mt19937 random(7);
    std::vector<CapturedWord> words;
    for (const ModelWord& model : tree_words(DividerState::from_number(state), static_cast<int>(edges.rising.size()))) {
        CapturedWord word;
        word.load_time = edges.falling[model.load_cycle] + 350e-12;
        word.capture_time = word.load_time + 1.6e-9;
        for (int i = 0; i < word_bits; ++i) {
            int n = model.data[i];
            word.data[i] = n >= 0 ? pattern_bit(pattern, n + offset) : static_cast<int>(random() & 1);
            n = model.edge[i];
            bool settled = n >= 1 && pattern_bit(pattern, n + offset - 1) == pattern_bit(pattern, n + offset);
            word.edge[i] = settled ? pattern_bit(pattern, n + offset) : static_cast<int>(random() & 1);
        }
        words.push_back(word);
    }
    return words;
}

}

void run_checks()
{
    // bit map
    std::set<int> seen;
    bool formula = true;
    for (int i = 0; i < word_bits; ++i) {
        const BitSource& source = bit_map()[i];
        formula = formula && lane_bit(source.slot, source.second, source.first, source.stream) == i;
        seen.insert(lane_bit(source.slot, source.second, source.first, source.stream));
    }
    check(formula && seen.size() == word_bits, "bit map table follows 8 j + 4 b2 + 2 b1 + s");

    // every divider state keeps time order inside a complete word
    bool ordered = true;
    std::set<int> load_phases;
    for (int state = 0; state < divider_states; ++state) {
        for (const ModelWord& word : tree_words(DividerState::from_number(state), 200)) {
            bool complete = true;
            for (int i = 0; i < word_bits; ++i)
                complete = complete && word.data[i] >= 0 && word.edge[i] >= 0;
            if (!complete)
                continue;
            for (int i = 0; i < word_bits; ++i)
                ordered = ordered && word.data[i] == word.data[0] + i && word.edge[i] == word.data[i];
        }
        load_phases.insert(tree_words(DividerState::from_number(state), 200).front().load_cycle % 16);
    }
    check(ordered, "complete words are in time order, edge i before data i");
    check(load_phases.size() == divider_states, "the 16 divider states load on 16 different cycles");

    // known state and offset
    const std::vector<int> pattern = prbs7(prbs7_period);
    const ClockEdges edges = regular_clock(220);
    std::vector<CapturedWord> words = synthetic_words(edges, pattern, 11, 37);
    Alignment exact = compare_words(words, edges, pattern, 11, 37);
    check(exact.errors() == 0 && exact.data_bits > 300 && exact.edge_bits > 100, "clean words compare without errors");

    Alignment found = best_alignment(words, edges, pattern, 37);
    check(found.state == 11 && found.offset == 37 && found.errors() == 0, "search finds state 11 and offset 37");
    check(found.data_bits == exact.data_bits && found.edge_bits == exact.edge_bits, "search compares the same bits");

    // a divider phase other than the one the lane sits in shows errors at the same offset
    Alignment wrong_state = compare_words(words, edges, pattern, 0, 37);
    check(wrong_state.data_errors > exact.data_bits / 4, "wrong divider state gives many errors");
    Alignment wrong_offset = compare_words(words, edges, pattern, 11, 38);
    check(wrong_offset.data_errors > exact.data_bits / 4, "offset one bit off gives many errors");

    // a far preferred offset still finds an error-free alignment, and a tie goes to the nearer offset
    Alignment far = best_alignment(words, edges, pattern, 100);
    check(far.errors() == 0, "search from a far offset finds no errors");
    Alignment shifted = best_alignment(words, edges, pattern, 39);
    check(shifted.errors() == 0 && shifted.offset == 39 && shifted.state != 11, "tie goes to the preferred offset");

    // planted errors
    std::vector<CapturedWord> planted = words;
    planted[4].data[5] ^= 1;
    Alignment one_data = compare_words(planted, edges, pattern, 11, 37);
    check(one_data.data_errors == 1 && one_data.edge_errors == 0, "one planted data error counted once");

    int settled_edge = -1, open_edge = -1;
    ModelWord model = tree_words(DividerState::from_number(11), 220)[5];
    for (int i = 0; i < word_bits; ++i) {
        int n = model.edge[i] + 37;
        if (pattern_bit(pattern, n - 1) == pattern_bit(pattern, n))
            settled_edge = settled_edge < 0 ? i : settled_edge;
        else
            open_edge = open_edge < 0 ? i : open_edge;
    }
    planted = words;
    planted[5].edge[settled_edge] ^= 1;
    planted[5].edge[open_edge] ^= 1;
    Alignment one_edge = compare_words(planted, edges, pattern, 11, 37);
    check(one_edge.edge_errors == 1 && one_edge.data_errors == 0, "edge error counted only between equal bits");

    // an error in the first or the last compared bit is counted and changes no compared bit
    const std::vector<ModelWord> sent_model = tree_words(DividerState::from_number(11), 220);
    auto plant_at = [&](long sample) {
        std::vector<CapturedWord> flipped = words;
        for (std::size_t w = 0; w < sent_model.size(); ++w)
            for (int i = 0; i < word_bits; ++i)
                if (sent_model[w].data[i] == sample)
                    flipped[w].data[i] ^= 1;
        return best_alignment(flipped, edges, pattern, 37);
    };
    for (long sample : {found.data.front().sample, found.data.back().sample}) {
        Alignment planted_found = plant_at(sample);
        std::string where = "sample " + std::to_string(sample);
        check(planted_found.data_errors == 1 && planted_found.edge_errors == 0, "planted error counted at " + where,
              std::to_string(planted_found.data_errors) + " data errors in state " +
                  std::to_string(planted_found.state));
        check(planted_found.data_bits == found.data_bits && planted_found.edge_bits == found.edge_bits,
              "planted error at " + where + " keeps the compared bits");
    }

    // swapped streams and inverted data cannot be aligned away
    std::vector<CapturedWord> swapped = words;
    for (CapturedWord& word : swapped)
        for (int i = 0; i < word_bits; i += 2)
            std::swap(word.data[i], word.data[i + 1]);
    check(best_alignment(swapped, edges, pattern, 37).data_errors > 20, "d0 and d180 swapped give errors");
    std::vector<CapturedWord> inverted = words;
    for (CapturedWord& word : inverted)
        for (int i = 0; i < word_bits; ++i)
            word.data[i] ^= 1;
    check(best_alignment(inverted, edges, pattern, 37).data_errors > 0, "inverted data gives errors");

    // missing input
    bool threw = false;
    try {
        best_alignment({}, edges, pattern, 0);
    } catch (const std::runtime_error&) {
        threw = true;
    }
    check(threw, "no captured words throws");
    threw = false;
    try {
        best_alignment(words, ClockEdges(), pattern, 0);
    } catch (const std::invalid_argument&) {
        threw = true;
    }
    check(threw, "no clock edges throws");
}

int main()
{
    return run_tests(run_checks);
}
