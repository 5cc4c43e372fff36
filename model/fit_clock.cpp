#include "fit_parts.hpp"

#include "deck.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace snelim {

using namespace fit_parts;

// Decision instant

Decision decision_instant(std::vector<DecisionSample> samples, double tolerance)
{
    if (samples.size() < 20)
        throw std::runtime_error("decision instant: only " + std::to_string(samples.size()) + " samples");
    for (const auto& sample : samples)
        if (!std::isfinite(sample.offset))
            throw std::runtime_error("decision instant: offset not finite");
    std::sort(samples.begin(), samples.end(),
              [](const DecisionSample& a, const DecisionSample& b) { return a.offset < b.offset; });

    // A threshold after sample i: the samples up to i should have taken the level after the edge.
    const std::size_t n = samples.size();
    std::vector<int> before_up_to(n + 1, 0);
    for (std::size_t i = 0; i < n; ++i)
        before_up_to[i + 1] = before_up_to[i] + (samples[i].after ? 0 : 1);
    int after_total = static_cast<int>(n) - before_up_to[n];
    int best_errors = INT32_MAX;
    std::size_t best_first = 0, best_last = 0;
    for (std::size_t cut = 0; cut <= n; ++cut) {
        int after_up_to = static_cast<int>(cut) - before_up_to[cut];
        int errors = before_up_to[cut] + (after_total - after_up_to);
        if (errors < best_errors) {
            best_errors = errors;
            best_first = best_last = cut;
        } else if (errors == best_errors && best_last + 1 == cut) {
            best_last = cut;
        }
    }
    std::size_t cut = (best_first + best_last) / 2;
    if (cut == 0 || cut == n)
        throw std::runtime_error("decision instant: every sample took the same side of the edge");

    Decision decision;
    decision.instant = 0.5 * (samples[cut - 1].offset + samples[cut].offset);
    decision.samples = static_cast<int>(n);
    int near_after = 0, near_before = 0;
    for (const auto& sample : samples) {
        double distance = sample.offset - decision.instant;
        bool wrong = sample.after ? distance > 0 : distance < 0;
        if (wrong) {
            ++decision.wrong;
            decision.spread = std::max(decision.spread, std::fabs(distance));
        }
        if (wrong && std::fabs(distance) > tolerance)
            throw std::runtime_error("decision instant: a sample " + std::to_string(distance * 1e12) +
                                     " ps from the instant took the wrong side");
        if (std::fabs(distance) < 10e-12) {
            ++decision.near;
            (sample.after ? near_after : near_before) += 1;
        }
    }
    if (near_after < 3 || near_before < 3)
        throw std::runtime_error("decision instant: too few samples within 10 ps on each side");
    return decision;
}

// Settled instants of the code windows

std::vector<double> window_instants(const std::vector<double>& crossings, const std::vector<double>& edges,
                                    double settled, double reference, double period, double* creep)
{
    if (edges.size() < 2)
        throw std::invalid_argument("window_instants: needs at least one window");
    std::vector<double> instants;
    double worst = 0;
    for (std::size_t w = 0; w + 1 < edges.size(); ++w) {
        double to = edges[w + 1], from = std::max(edges[w], to - settled);
        std::vector<double> found;
        double later = NAN;
        for (double t : crossings) {
            if (t >= from && t < to)
                found.push_back(wrap(t - reference, period));
            else if (t >= to && t < to + period && std::isnan(later))
                later = wrap(t - reference, period);
        }
        if (found.empty())
            throw std::runtime_error("window " + std::to_string(w) + ": no clock crossing in the settled part");
        double sum = 0;
        for (double value : found)
            sum += wrap_centred(value - found[0], period);
        double instant = wrap(found[0] + sum / found.size(), period);
        if (!std::isnan(later))
            worst = std::max(worst, std::fabs(wrap_centred(later - instant, period)));
        instants.push_back(instant);
    }
    if (creep)
        *creep = worst;
    return instants;
}

void check_code_instants(const std::vector<double>& instants, double period, const std::string& name)
{
    if (instants.size() != static_cast<std::size_t>(interpolator_codes))
        throw std::runtime_error(name + ": needs 64 instants");
    double sum = 0;
    int direction = 0;
    const double largest = 4.0 * period / interpolator_codes;
    for (int c = 0; c < interpolator_codes; ++c) {
        if (!std::isfinite(instants[c]))
            throw std::runtime_error(name + ": instant not finite");
        double step = wrap_centred(instants[(c + 1) % interpolator_codes] - instants[c], period);
        int sign = step > 0 ? 1 : -1;
        if (step == 0 || (direction != 0 && sign != direction) || std::fabs(step) > largest)
            throw std::runtime_error(name + ": code " + std::to_string(c) + " to " +
                                     std::to_string((c + 1) % interpolator_codes) + " steps " +
                                     std::to_string(step * 1e12) + " ps");
        direction = sign;
        sum += step;
    }
    if (std::fabs(std::fabs(sum) - period) > 1e-3 * period)
        throw std::runtime_error(name + ": the codes do not round one period");
}

// The register's own devices then cost nothing in the clock decks, and the switch gates still see the
// drive they have in the lane. With the word clock idle, the rest of a register only holds its state and
// plays no part in a settled phase.
std::string registers_held(const std::string& cells, const std::string& copy)
{
    std::ifstream in(cells);
    if (!in)
        throw std::runtime_error("cannot read the cell netlist " + cells);
    std::ostringstream out;
    std::string line;
    bool inside = false, keep = false;
    int registers = 0, kept = 0;
    while (std::getline(in, line)) {
        std::istringstream words(lowercase(line));
        std::vector<std::string> fields;
        std::string word;
        while (words >> word)
            fields.push_back(word);
        if (fields.size() >= 2 && fields[0] == ".subckt" && fields[1] == "pi_dff") {
            inside = true;
            ++registers;
            out << line << "\n* output stage only, loaded from d\nEz z vss vdd d 1\n";
            continue;
        }
        if (inside && !fields.empty() && fields[0].rfind(".ends", 0) == 0) {
            inside = false;
            out << line << '\n';
            continue;
        }
        if (!inside) {
            out << line << '\n';
            continue;
        }
        // devices whose gate is z or q, with their continuation lines
        if (!fields.empty() && fields[0] != "+")
            keep = fields.size() > 2 && (fields[0][0] == 'x' || fields[0][0] == 'm') &&
                   (fields[2] == "z" || fields[2] == "q");
        if (keep && !fields.empty()) {
            out << line << '\n';
            if (fields[0] != "+")
                ++kept;
        }
    }
    if (registers == 0)
        throw std::runtime_error("no pi_dff in " + cells);
    if (kept != 4 * registers)
        throw std::runtime_error("pi_dff in " + cells + ": expected an output stage of four devices, found " +
                                 std::to_string(kept) + " in " + std::to_string(registers) + " definitions");
    write_text(copy, out.str());
    return copy;
}

namespace fit_parts {

std::string bias_deck(const FitSetup& setup)
{
    return preamble(setup, "link fit: rx_bias operating point", "") +
           "Vcc vcc 0 {vcc}\nVdd vdd 0 {vdd}\nIref vdd iref 100u\nxbias iref bias vcc vdd 0 rx_bias\n" + bias_nodeset +
           ".control\nset num_threads=1\nop\nlet iref_v = v(iref)\nlet bias_v = v(bias)\nlet mirror_v = v(xbias.pg)\n"
           "let base_v = v(xbias.vb)\necho \"fit_bias $&iref_v $&bias_v $&mirror_v $&base_v\"\nquit\n.endc\n.end\n";
}

// Clock path: both interpolators step one code a window, the edge code 16 ahead of the data code.
// The 64 codes are split over two decks that run side by side, each with its own start. Deck k steps
// the data code from 32k + 8 to 32k + 40, so its last code is the first code of the next deck (code 72 is 8).
// The decks start and end mid-quadrant, because a code on a quadrant boundary leaves one branch of pi
// without current, and its tail then drifts with its history: at slow, code 48 read 2.2 ps apart at the
// start of one deck and the end of the other.
const int clock_decks = 2;
constexpr int codes_per_deck = interpolator_codes / 2;
constexpr int first_code = 8;
constexpr int windows = codes_per_deck + 1;

// The registers of pi are held (see registers_held), so a code reaches the switch gates through the
// register's own output stage straight from its line. At typical the phase comes within 0.2 ps of its
// end about 0.5 ns after the line edge, where the whole register took 0.7 ns from the word clock edge.
constexpr double code_window = 0.8e-9;
// A code on a quadrant boundary (16k) takes the last current out of one branch as that branch's sign
// flips, and the next code gives it back, so the branch's tail has to charge first. At slow, code 17 still
// moved 3.6 ps 0.3 ns after its line edge and 0.25 ps at 0.5 ns, and code 48 crept 1.7 ps at the end of a
// 0.8 ns window, so these two codes of every quadrant get longer windows.
constexpr double boundary_window = 1.2e-9;
// The lines change this long after a window opens, so the first crossing after a window still carries
// its code, and its move is reported as the code's creep.
constexpr double line_delay = 0.25e-9;
// Each deck starts from zero under uic, and its clock phase creeps while the bias net of rx_bias comes
// back up from the drop at the start, even with the reference current pulled to its operating point over
// the first nanosecond (see clock_deck). At 6 ns the phase still moved by 0.3 ps a ns at typical, and a
// first window there read the edge clock's code 32 1.14 ps off the same code at the end of the deck before.
// The first window opens at 8 ns.
constexpr double first_window = 8e-9;
// each code's crossing is taken in the last 200 ps of its window
constexpr double settled_part = 0.2e-9;
// Decision samples need only a clean clock edge, away from the kick of a line edge.
constexpr double decision_settle = 0.15e-9;
// The sampler's decision moves with the bias net more than the clock crossing does (samples up to 3.6 ps
// on the wrong side in the first window at typical with the first window at 6 ns), so decision samples
// start no earlier than 8.4 ns.
constexpr double decision_start = first_window + 0.4e-9;
constexpr double sample_delay = 150e-12;
// The latch-input data is a square wave 1.5 ps a cycle slower than the clocks, so its edges slide
// past every sampler's decision instant over the decks.
constexpr double data_period = 201.5e-12;
constexpr double clock_step = 5e-12;

namespace {

// window w of deck k, counted over all decks as one run
int data_code(int deck, int w)
{
    return (first_code + deck * codes_per_deck + w) % interpolator_codes;
}

double window_length(int code)
{
    return code % 16 <= 1 ? boundary_window : code_window;
}

// Window edges of a deck, windows + 1 of them, from first_window on
std::vector<double> window_edges(int deck)
{
    std::vector<double> edges = {first_window};
    for (int w = 0; w < windows; ++w)
        edges.push_back(edges.back() + window_length(data_code(deck, w)));
    return edges;
}

// Time of a deck's first window in one run of all decks
double deck_offset(int deck)
{
    double offset = 0;
    for (int k = 0; k < deck; ++k)
        for (int w = 0; w < codes_per_deck; ++w)
            offset += window_length(data_code(k, w));
    return offset;
}

std::string line_source(const std::string& name, const std::string& node, const std::vector<bool>& levels,
                        const std::vector<double>& edges, double vdd)
{
    std::ostringstream out;
    out << name << ' ' << node << " 0 PWL(0 " << (levels[0] ? vdd : 0.0);
    int corners = 0;
    for (int w = 1; w < windows; ++w) {
        if (levels[w] == levels[w - 1])
            continue;
        double change = edges[w] + line_delay;
        out << ' ' << change * 1e9 << "n " << (levels[w - 1] ? vdd : 0.0) << ' ' << (change + 20e-12) * 1e9 << "n "
            << (levels[w] ? vdd : 0.0);
        if (++corners % 4 == 0)
            out << "\n+";
    }
    out << ")\n";
    return out.str();
}

std::string interpolator_lines(const std::string& prefix, int deck, int offset, double vdd, std::string& ports)
{
    std::ostringstream out;
    const std::vector<double> edges = window_edges(deck);
    std::vector<std::vector<bool>> levels(18, std::vector<bool>(windows));
    for (int w = 0; w < windows; ++w) {
        PiLines lines = pi_lines((data_code(deck, w) + offset) % interpolator_codes);
        levels[0][w] = lines.sign0;
        levels[1][w] = lines.sign1;
        for (int j = 0; j < 16; ++j)
            levels[2 + j][w] = lines.unit[j];
    }
    ports.clear();
    for (int i = 0; i < 18; ++i) {
        std::string node = prefix + (i < 2 ? "_sign" + std::to_string(i) : "_unit" + std::to_string(i - 2));
        out << line_source("V" + node, node, levels[i], edges, vdd);
        ports += " " + node;
    }
    return out.str();
}

}

std::string clock_name(int deck)
{
    return "fit_clock" + std::to_string(deck + 1);
}

std::string clock_table(int deck)
{
    return "clock" + std::to_string(deck + 1) + ".dat";
}

std::string clock_deck(const FitSetup& setup, const std::vector<std::pair<std::string, double>>& bias, int deck)
{
    double reference_level = 0;
    for (const auto& [net, value] : bias)
        if (net == "iref")
            reference_level = value;
    if (!(reference_level > 0))
        throw std::runtime_error("clock deck: no operating point of the reference node");
    std::ostringstream out;
    const std::vector<double> edges = window_edges(deck);
    out << preamble(setup, "link fit: clock path into the sampler bank, codes " + std::to_string(data_code(deck, 0)) +
                               " to " + std::to_string(data_code(deck, windows - 1)),
                    "sampler_bank.spice", setup.dir + "/cells_clock.spice");
    // Over the first nanosecond the reference source also pulls its node toward the operating point, and
    // after that it is a plain 100 uA. Without the pull the bias net comes up about 2 ns later.
    out << "* supplies and bias\nVcc vcc_rail 0 PWL(0 0 200p {vcc})\nVdd vdd_rail 0 PWL(0 0 200p {vdd})\n"
        << "Biref vdd_rail iref I = 100u + 5m * (" << reference_level << " - v(iref)) * max(0, 1 - time / 1n)\n"
        << "xbias iref bias vcc_rail vdd_rail 0 rx_bias\n" << bias_nodeset << '\n';
    out << "* quadrature clocks, Q lags I by 50 ps\n";
    out << clock_source("Vclkip", "clkip", 0, false) << clock_source("Vclkin", "clkin", 0, true);
    out << clock_source("Vclkqp", "clkqp", 50e-12, false) << clock_source("Vclkqn", "clkqn", 50e-12, true);
    out << "\n* clock receivers\n"
           "xclki clkip clkin ckip ckin vcc_rail 0 bias clk_rx\nxclkq clkqp clkqn ckqp ckqn vcc_rail 0 bias clk_rx\n";
    for (std::string node : {"ckip", "ckin", "ckqp", "ckqn"})
        out << "xwire_" << node << ' ' << node << " 0 cparasitic c=20f\n";

    out << "\n* word clock, idle with the registers held\nVwclk wclk 0 0\n";
    out << "\n* interpolator lines, one code a window\n";
    std::string data_ports, edge_ports;
    out << interpolator_lines("pid", deck, 0, setup.vdd, data_ports);
    out << interpolator_lines("pie", deck, 16, setup.vdd, edge_ports);

    out << "\n* interpolators and clock buffers\n";
    out << "xpid ckip ckin ckqp ckqn" << data_ports << "\n+ wclk pdp pdn vcc_rail vdd_rail 0 bias pi\n";
    out << "xpie ckip ckin ckqp ckqn" << edge_ports << "\n+ wclk pep pen vcc_rail vdd_rail 0 bias pi\n";
    out << "xbufd pdp pdn ckdp ckdn vcc_rail 0 bias clk_buf\nxbufe pep pen ckep cken vcc_rail 0 bias clk_buf\n";
    for (std::string node : {"pdp", "pdn", "pep", "pen"})
        out << "xwire_" << node << ' ' << node << " 0 cparasitic c=8f\n";
    for (std::string node : {"ckdp", "ckdn", "ckep", "cken"})
        out << "xwire_" << node << ' ' << node << " 0 cparasitic c=30f\n";

    // The data runs as if all decks were one run, so that a deck's first window and the same code at the end
    // of the deck before see the data at the same phase, because the sampler bank couples the data back into
    // its clocks.
    const double data_advance = deck_offset(deck);
    const double data_crossing = 40e-12 - std::fmod(data_advance, data_period);
    out << "\n* latch-input data, CML level, edges sliding past the clocks\n";
    out << square_source("Vlap", "lap", "vcc_rail", -0.15, 0.15, data_period, data_crossing, false);
    out << square_source("Vlan", "lan", "vcc_rail", -0.15, 0.15, data_period, data_crossing, true);

    out << "\n* sampler bank and first divider as the data clock load\n"
           "xsamp lap lan ckdp ckdn ckep cken d0p d0n d180p d180n e90p e90n e270p e270n vcc_rail 0 bias sampler_bank\n"
           "xdiv2a ckdn ckdp c2p c2n vcc_rail 0 bias cml_div2\n"
           "xwire_c2p c2p 0 cparasitic c=25f\nxwire_c2n c2n 0 cparasitic c=25f\n";
    for (std::string node : {"d0", "d180", "e90", "e270"})
        out << "xload_" << node << "p " << node << "p 0 cparasitic c=20f\nxload_" << node << "n " << node
            << "n 0 cparasitic c=20f\n";

    out << "\n* bias net starts settled\n";
    for (const auto& [net, value] : bias)
        out << ".ic v(" << net << ")=" << value << '\n';

    // same solver, method, step limit and node shunt as the lane
    out << "\n.options method=gear klu rshunt=1e12\n";
    out << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    out << "save v(ckdp) v(ckdn) v(ckep) v(cken) v(lap) v(lan) v(d0p) v(d0n) v(xsamp.d180sp) v(xsamp.d180sn)"
           " v(xsamp.e90sp) v(xsamp.e90sn) v(xsamp.e270sp) v(xsamp.e270sn)\n";
    out << "tran 1p " << edges.back() * 1e9 << "n 0 " << clock_step * 1e12 << "p uic\n";
    out << "let ckd = v(ckdp) - v(ckdn)\nlet cke = v(ckep) - v(cken)\nlet lat = v(lap) - v(lan)\n"
           "let d0 = v(d0p) - v(d0n)\nlet d180 = v(xsamp.d180sp) - v(xsamp.d180sn)\n"
           "let e90 = v(xsamp.e90sp) - v(xsamp.e90sn)\nlet e270 = v(xsamp.e270sp) - v(xsamp.e270sn)\n";
    out << "wrdata " << setup.dir << "/" << clock_table(deck) << " ckd cke lat d0 d180 e90 e270\n";
    out << "quit\n.endc\n.end\n";
    return out.str();
}

// Sampling instants: each sampler's decision instant against its clock crossing, from the data edges that
// slide past it, and the settled crossing of every code
void fit_sampling_instants(const FitSetup& setup, FitResult& result)
{
    LinkParams& p = result.params;
    auto figure = [&](const std::string& name, double value) { record(result, name, value); };

    struct Sampler {
        std::string clock;
        int edge;
        std::string output;
        double decision = 0;
        std::vector<std::vector<double>> crossings;  // one list a deck
    };
    std::vector<Sampler> samplers = {
        {"ckd", +1, "d0", 0, {}}, {"ckd", -1, "d180", 0, {}}, {"cke", +1, "e90", 0, {}}, {"cke", -1, "e270", 0, {}}};
    std::vector<std::vector<DecisionSample>> samples(samplers.size());

    for (int deck = 0; deck < clock_decks; ++deck) {
        Table clock = read_table(setup.dir + "/" + clock_table(deck), {"ckd", "cke", "lat", "d0", "d180", "e90", "e270"});
        const auto& time = clock.columns[0];
        const std::vector<double> edges = window_edges(deck);
        const double clock_stop = edges.back();
        require(time.back() > clock_stop * 0.999, clock_table(deck) + ": transient ended early");
        const auto& lat = clock.column("lat");
        std::vector<std::pair<double, int>> data_edges;
        for (double t : crossings(time, lat, 0, +1, first_window, clock_stop))
            data_edges.push_back({t, +1});
        for (double t : crossings(time, lat, 0, -1, first_window, clock_stop))
            data_edges.push_back({t, -1});
        std::sort(data_edges.begin(), data_edges.end());

        for (std::size_t k = 0; k < samplers.size(); ++k) {
            Sampler& sampler = samplers[k];
            sampler.crossings.push_back(
                crossings(time, clock.column(sampler.clock), 0, sampler.edge, first_window, clock_stop));
            const auto& output = clock.column(sampler.output);
            for (double t : sampler.crossings.back()) {
                if (t < decision_start || t + sample_delay > clock_stop)
                    continue;
                std::size_t w = std::upper_bound(edges.begin(), edges.end(), t) - edges.begin() - 1;
                double after_lines = t - edges[w] - line_delay;
                if (after_lines >= 0 && after_lines < decision_settle)
                    continue;
                auto next = std::lower_bound(data_edges.begin(), data_edges.end(), std::make_pair(t, 0));
                const std::pair<double, int>* nearest = nullptr;
                if (next != data_edges.end())
                    nearest = &*next;
                if (next != data_edges.begin() && (!nearest || t - (next - 1)->first < nearest->first - t))
                    nearest = &*(next - 1);
                if (!nearest || std::fabs(nearest->first - t) > 45e-12)
                    continue;
                double taken = interpolate(time, output, t + sample_delay);
                samples[k].push_back({nearest->first - t, (taken > 0) == (nearest->second > 0)});
            }
        }
    }
    for (std::size_t k = 0; k < samplers.size(); ++k) {
        Decision decision = decision_instant(samples[k], 3e-12);
        samplers[k].decision = decision.instant;
        figure(samplers[k].output + "_decision_ps", decision.instant * 1e12);
        figure(samplers[k].output + "_decision_spread_ps", decision.spread * 1e12);
        require(std::fabs(decision.instant) < 40e-12, samplers[k].output + " decision instant");
    }

    // Each code is taken from the deck that steps to it, so every window is a whole window after its
    // deck's start. A deck's first window repeats the last code of the deck before and must agree with it.
    std::vector<std::vector<double>> tables;
    for (const Sampler& sampler : samplers) {
        double creep = 0, seam = 0;
        std::vector<std::vector<double>> instants;
        // Instants stay on the sources' own time axis, as the model's data does. Taken from the clock's
        // first crossing instead, they put every sampling instant 18.75 ps early in the model.
        for (int deck = 0; deck < clock_decks; ++deck) {
            double deck_creep = 0;
            instants.push_back(window_instants(sampler.crossings[deck], window_edges(deck), settled_part, 0.0,
                                               clock_period, &deck_creep));
            creep = std::max(creep, deck_creep);
        }
        for (int deck = 0; deck < clock_decks; ++deck) {
            double apart = wrap_centred(instants[deck][0] - instants[(deck + clock_decks - 1) % clock_decks][windows - 1],
                                        clock_period);
            if (std::fabs(apart) > std::fabs(seam))
                seam = apart;
        }
        figure(sampler.output + "_code_creep_ps", creep * 1e12);
        require(creep < 2e-12, sampler.output + ": a code still moves its clock by 2 ps at the end of its window");
        figure(sampler.output + "_deck_seam_ps", seam * 1e12);
        require(std::fabs(seam) < 1e-12, sampler.output + ": a deck's first code moved against the deck before");
        std::vector<double> by_code(interpolator_codes);
        int offset = sampler.clock == "cke" ? 16 : 0;
        for (int deck = 0; deck < clock_decks; ++deck)
            for (int w = 1; w < windows; ++w)
                by_code[(data_code(deck, w) + offset) % interpolator_codes] =
                    wrap(instants[deck][w] + sampler.decision, clock_period);
        check_code_instants(by_code, clock_period, sampler.output + " instants");
        tables.push_back(by_code);
    }
    std::copy(tables[0].begin(), tables[0].end(), p.data_instant.begin());
    std::copy(tables[1].begin(), tables[1].end(), p.data_falling_instant.begin());
    std::copy(tables[2].begin(), tables[2].end(), p.edge_instant.begin());
    std::copy(tables[3].begin(), tables[3].end(), p.edge_falling_instant.begin());

    double spacing = 0, half_period = 0;
    for (int c = 0; c < interpolator_codes; ++c) {
        double apart = wrap(p.edge_instant[(c + 16) % interpolator_codes] - p.data_instant[c], clock_period);
        spacing = std::max(spacing, std::fabs(std::min(apart, clock_period - apart) - 50e-12));
        double half = wrap(p.data_falling_instant[c] - p.data_instant[c], clock_period);
        half_period = std::max(half_period, std::fabs(half - 100e-12));
    }
    figure("data_code0_instant_ps", p.data_instant[0] * 1e12);
    figure("edge_code16_instant_ps", p.edge_instant[16] * 1e12);
    figure("spacing_ui", spacing / unit_interval);
    figure("data_duty_error_ps", half_period * 1e12);
}

}

}
