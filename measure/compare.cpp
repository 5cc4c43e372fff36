#include "compare.hpp"

#include "prbs.hpp"

#include <algorithm>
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

bool complete(const ModelWord& word)
{
    for (int i = 0; i < word_bits; ++i)
        if (word.data[i] < 0 || word.edge[i] < 1)
            return false;
    return true;
}

int circular_distance(int a, int b, int period)
{
    int distance = std::abs(a - b) % period;
    return distance < period - distance ? distance : period - distance;
}

using StateModels = std::vector<std::vector<ModelWord>>;

StateModels state_models(const ClockEdges& edges)
{
    if (edges.rising.empty() || edges.falling.size() != edges.rising.size())
        throw std::invalid_argument("compare: data clock edges missing");
    StateModels models;
    for (int state = 0; state < divider_states; ++state)
        models.push_back(tree_words(DividerState::from_number(state), static_cast<int>(edges.rising.size())));
    return models;
}

// Only words that every divider state maps onto a complete model word are compared.
// A state whose model starts a word later would otherwise compare fewer bits, and
// an error in the words it skips would let it win the search.
std::vector<bool> common_words(const std::vector<CapturedWord>& captured, const ClockEdges& edges,
                               const StateModels& models)
{
    std::vector<bool> compared;
    for (const CapturedWord& word : captured) {
        bool everywhere = true;
        for (const std::vector<ModelWord>& model : models) {
            const ModelWord* expected = matching_word(model, edges, word.load_time);
            everywhere = everywhere && expected && complete(*expected);
        }
        compared.push_back(everywhere);
    }
    return compared;
}

Alignment compare_model(const std::vector<CapturedWord>& captured, const std::vector<bool>& compared,
                        const ClockEdges& edges, const std::vector<int>& pattern,
                        const std::vector<ModelWord>& model, int state, int offset)
{
    Alignment result;
    result.state = state;
    result.offset = offset;
    for (std::size_t w = 0; w < captured.size(); ++w) {
        if (!compared[w])
            continue;
        const CapturedWord& word = captured[w];
        const ModelWord* expected = matching_word(model, edges, word.load_time);
        for (int i = 0; i < word_bits; ++i) {
            int n = expected->data[i];
            int value = pattern_bit(pattern, n + offset);
            ++result.data_bits;
            if (word.data[i] != value)
                ++result.data_errors;
            long sent = (n + offset) % static_cast<long>(pattern.size());
            result.data.push_back({n, sent, value});

            // an edge sample is only known between two equal bits
            n = expected->edge[i];
            int before = pattern_bit(pattern, n + offset - 1);
            int after = pattern_bit(pattern, n + offset);
            if (before == after) {
                ++result.edge_bits;
                if (word.edge[i] != after)
                    ++result.edge_errors;
            }
        }
    }
    return result;
}

}

Alignment compare_words(const std::vector<CapturedWord>& captured, const ClockEdges& edges,
                        const std::vector<int>& pattern, int state, int offset)
{
    StateModels models = state_models(edges);
    std::vector<bool> compared = common_words(captured, edges, models);
    return compare_model(captured, compared, edges, pattern, models.at(static_cast<std::size_t>(state)), state, offset);
}

Alignment best_alignment(const std::vector<CapturedWord>& captured, const ClockEdges& edges,
                         const std::vector<int>& pattern, int preferred_offset)
{
    const int period = static_cast<int>(pattern.size());
    StateModels models = state_models(edges);
    std::vector<bool> compared = common_words(captured, edges, models);
    if (std::find(compared.begin(), compared.end(), true) == compared.end())
        throw std::runtime_error("compare: no captured word is mapped completely by every divider state");

    Alignment best;
    for (int state = 0; state < divider_states; ++state) {
        for (int offset = 0; offset < period; ++offset) {
            Alignment candidate = compare_model(captured, compared, edges, pattern,
                                                models[static_cast<std::size_t>(state)], state, offset);
            bool better = best.state < 0 || candidate.errors() < best.errors();
            if (!better && candidate.errors() == best.errors())
                better = circular_distance(candidate.offset, preferred_offset, period) <
                         circular_distance(best.offset, preferred_offset, period);
            if (better)
                best = std::move(candidate);
        }
    }
    return best;
}

}
