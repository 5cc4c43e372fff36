#include "compare.hpp"

#include "prbs.hpp"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace snelim {

namespace {

// Model word loaded last before the real load, as the real load always lags the
// falling data clock by the divider and converter delays (well under one word).
const ModelWord* matching_word(const std::vector<ModelWord>& words, const ClockEdges& edges, double load_time)
{
    const ModelWord* match = nullptr;
    for (const ModelWord& word : words) {
        if (word.load_cycle >= static_cast<int>(edges.falling.size()))
            break;
        if (edges.falling[word.load_cycle] < load_time)
            match = &word;
    }
    return match;
}

double error_rate(const Alignment& alignment)
{
    return static_cast<double>(alignment.errors()) / (alignment.data_bits + alignment.edge_bits);
}

int circular_distance(int a, int b, int period)
{
    int distance = std::abs(a - b) % period;
    return distance < period - distance ? distance : period - distance;
}

Alignment compare_model(const std::vector<CapturedWord>& captured, const ClockEdges& edges,
                        const std::vector<int>& pattern, const std::vector<ModelWord>& model, int state, int offset)
{
    Alignment result;
    result.state = state;
    result.offset = offset;
    for (const CapturedWord& word : captured) {
        const ModelWord* expected = matching_word(model, edges, word.load_time);
        if (!expected)
            continue;
        for (int i = 0; i < word_bits; ++i) {
            int n = expected->data[i];
            if (n >= 0) {
                int value = pattern_bit(pattern, n + offset);
                ++result.data_bits;
                if (word.data[i] != value)
                    ++result.data_errors;
                long sent = (n + offset) % static_cast<long>(pattern.size());
                result.data.push_back({n, sent, value});
            }

            n = expected->edge[i];
            if (n >= 1) {
                int before = pattern_bit(pattern, n + offset - 1);
                int after = pattern_bit(pattern, n + offset);
                if (before == after) {
                    ++result.edge_bits;
                    if (word.edge[i] != after)
                        ++result.edge_errors;
                }
            }
        }
    }
    return result;
}

std::vector<ModelWord> state_model(const ClockEdges& edges, int state)
{
    if (edges.rising.empty() || edges.falling.size() != edges.rising.size())
        throw std::invalid_argument("compare: data clock edges missing");
    return tree_words(DividerState::from_number(state), static_cast<int>(edges.rising.size()));
}

}

Alignment compare_words(const std::vector<CapturedWord>& captured, const ClockEdges& edges,
                        const std::vector<int>& pattern, int state, int offset)
{
    return compare_model(captured, edges, pattern, state_model(edges, state), state, offset);
}

Alignment best_alignment(const std::vector<CapturedWord>& captured, const ClockEdges& edges,
                         const std::vector<int>& pattern, int preferred_offset)
{
    const int period = static_cast<int>(pattern.size());
    Alignment best;
    for (int state = 0; state < divider_states; ++state) {
        std::vector<ModelWord> model = state_model(edges, state);
        for (int offset = 0; offset < period; ++offset) {
            Alignment candidate = compare_model(captured, edges, pattern, model, state, offset);
            if (candidate.data_bits == 0)
                continue;
            // rates, not counts, because the states cover slightly different bits at the window ends
            double rate = error_rate(candidate);
            double best_rate = best.state < 0 ? 2.0 : error_rate(best);
            bool better = rate < best_rate - 1e-12;
            if (!better && std::fabs(rate - best_rate) <= 1e-12)
                better = circular_distance(candidate.offset, preferred_offset, period) <
                         circular_distance(best.offset, preferred_offset, period);
            if (better)
                best = std::move(candidate);
        }
    }
    if (best.state < 0)
        throw std::runtime_error("compare: no captured word overlaps the model");
    return best;
}

}
