#pragma once

#include "bitmap.hpp"

#include <array>
#include <vector>

namespace snelim {

// A word read from the lane at the falling wclk. load_time is the rising wclk before it.
struct CapturedWord {
    double load_time;
    double capture_time;
    std::array<int, word_bits> data;
    std::array<int, word_bits> edge;
};

// Data clock edges at the samplers from the start of the compared window on.
// falling[k] follows rising[k].
struct ClockEdges {
    std::vector<double> rising;
    std::vector<double> falling;

    double sample_time(long n) const { return n % 2 == 0 ? rising[n / 2] : falling[n / 2]; }
};

struct ComparedBit {
    long sample;  // model sample index n
    long sent;    // sent bit index modulo the pattern, n + offset
    int value;
};

struct Alignment {
    int state = -1;
    int offset = -1;
    int data_errors = 0;
    int edge_errors = 0;
    int data_bits = 0;
    int edge_bits = 0;
    std::vector<ComparedBit> data;

    int errors() const { return data_errors + edge_errors; }
};

// Compare captured words against the model for one divider state and PRBS offset.
// Sample n of the model is expected to hold sent bit n + offset of the pattern. Only
// the captured words that every divider state maps onto a complete model word are
// compared, so every state and offset sees the same bits.
Alignment compare_words(const std::vector<CapturedWord>& captured, const ClockEdges& edges,
                        const std::vector<int>& pattern, int state, int offset);

// Search every divider state and offset for the fewest errors. Every divider state
// only moves the word boundary by two bits, so states tie in pairs with offsets; ties
// go to the offset nearest preferred_offset (the one the measured latency gives),
// then to the lower state.
Alignment best_alignment(const std::vector<CapturedWord>& captured, const ClockEdges& edges,
                         const std::vector<int>& pattern, int preferred_offset);

}
