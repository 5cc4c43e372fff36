#include "deck.hpp"
#include "params.hpp"

#include <algorithm>
#include <bitset>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace snelim {

namespace {

constexpr double data_edge = 30e-12;  // 10 to 90 %
constexpr double data_swing = 0.02;   // open circuit, each side
constexpr double clock_period = 200e-12;
constexpr double clock_ramp = 37.5e-12;
constexpr double clock_half_swing = 0.3;
// The clock is tanh(k sin x) / tanh(k) with x the 5 GHz phase: it crosses 10 % and 90 % of its swing
// at sin x = -+atanh(0.8 tanh k)/k, and k = 2.4 puts them 30 ps apart, as the 37.5 ps ramp of a
// trapezoid does. The sources give it as its odd harmonics up to the seventh (35 GHz), each a SIN
// source in series; the sum has 29 ps edges and the full swing.
constexpr double clock_shape = 2.4;
constexpr int clock_harmonics = 7;

const std::string source_rail = "source_rail";

std::string picoseconds(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3fp", t * 1e12);
    return text;
}

std::string level(bool high)
{
    return high ? "vdd_rail" : "0";
}

std::string seconds(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", t);
    return text;
}

// Bit m of the pattern occupies [m ui, (m + 1) ui). Each change of level is a tanh edge centred on
// the bit boundary, 30 ps from 10 to 90 %. A B source of a smooth function of time sets no breakpoint,
// while a PWL source put two into every edge and cut the step after each.
std::string data_source(const std::string& name, const std::string& node, const std::vector<int>& sent, int sign)
{
    const double rate = 2.0 * std::atanh(0.8) / data_edge;
    std::ostringstream line;
    line << name << ' ' << node << " dcm V = " << sign * data_swing << " * (" << (sent[0] ? 1 : -1);
    int column = 0;
    for (std::size_t m = 1; m < sent.size(); ++m) {
        if (sent[m] == sent[m - 1])
            continue;
        double edge = static_cast<double>(m) * unit_interval;
        line << (sent[m] ? " + " : " - ") << "(1 + tanh((time - " << seconds(edge) << ") * " << seconds(rate) << "))";
        if (++column % 4 == 0)
            line << "\n+";
    }
    line << ")\n";
    return line.str();
}

// Sine coefficient b_n of tanh(k sin x) / tanh(k) over one period, by the midpoint rule.
double clock_coefficient(int n)
{
    const int steps = 4096;
    double sum = 0;
    for (int i = 0; i < steps; ++i) {
        double x = 2.0 * M_PI * (i + 0.5) / steps;
        sum += std::tanh(clock_shape * std::sin(x)) * std::sin(n * x);
    }
    return 2.0 * sum / steps / std::tanh(clock_shape);
}

}

// A square wave of odd harmonics up to the seventh, each a SIN source in series from the node
// `from`, whose first rising crossing of `middle` is at `crossing`. ngspice puts a breakpoint at every
// corner of a PULSE source and, after each, cuts the step to a tenth of the distance to the next.
// Four PULSE clocks put 40 corners into every nanosecond and held the whole lane near 3 ps a step.
// A SIN source sets no breakpoint.
std::string square_source(const std::string& name, const std::string& node, const std::string& from,
                          double middle, double half_swing, double period, double crossing, bool inverted)
{
    std::ostringstream line;
    line.precision(6);
    const double frequency = 1.0 / period;
    std::string below = from;
    for (int n = 1; n <= clock_harmonics; n += 2) {
        double amplitude = half_swing * clock_coefficient(n);
        double phase = std::fmod(-360.0 * n * frequency * crossing + (inverted ? 180.0 : 0.0), 360.0);
        std::string to = n == clock_harmonics ? node : node + "_h" + std::to_string(n);
        double offset = n == 1 ? middle : 0.0;
        line << name << '_' << n << ' ' << to << ' ' << below;
        line << " SIN(" << offset << ' ' << amplitude << ' ' << n * frequency << " 0 0 " << phase << ")\n";
        below = to;
    }
    return line.str();
}

namespace {

// clock_source as one B source whose time stands still from `freeze` on. With freeze a whole number of
// periods, the clock then stands at its level of t = 0.
std::string frozen_clock_source(const std::string& name, const std::string& node, double delay, bool inverted,
                                double freeze)
{
    const double crossing = delay + 0.5 * clock_ramp;
    std::ostringstream line;
    line.precision(9);
    line << 'B' << name.substr(1) << ' ' << node << "_th " << source_rail << " V = -0.4";
    for (int n = 1; n <= clock_harmonics; n += 2) {
        double phase = 2.0 * M_PI * (-n * crossing / clock_period + (inverted ? 0.5 : 0.0));
        line << " + " << clock_half_swing * clock_coefficient(n) << " * sin(" << 2.0 * M_PI * n / clock_period
             << " * min(time, " << seconds(freeze) << ") + " << phase << ')';
    }
    line << "\nR" << name.substr(1) << ' ' << node << "_th " << node << " 50\n";
    return line.str();
}

}

// A 5 GHz clock of 0.6 Vpp from vcc - 0.7 to vcc - 0.1 behind 50 ohm, whose first rising crossing
// is at delay + 18.75 ps, the middle of a 37.5 ps ramp.
std::string clock_source(const std::string& name, const std::string& node, double delay, bool inverted,
                         const std::string& rail)
{
    std::string line = square_source(name, node + "_th", rail, -0.4, clock_half_swing, clock_period,
                                     delay + 0.5 * clock_ramp, inverted);
    return line + 'R' + name.substr(1) + ' ' + node + "_th " + node + " 50\n";
}

PiLines pi_lines(int code)
{
    if (code < 0 || code >= pi_codes)
        throw std::out_of_range("interpolator code " + std::to_string(code) + " outside 0..63");
    int quadrant = code / 16;
    int step = code % 16;
    PiLines lines;
    lines.sign0 = quadrant == 0 || quadrant == 3;
    lines.sign1 = quadrant == 0 || quadrant == 1;
    int filled = quadrant % 2 == 0 ? step : 16 - step;
    for (int j = 0; j < 16; ++j)
        lines.unit[j] = j < filled;
    return lines;
}

int edge_code(int data_code)
{
    return (data_code + 16) % pi_codes;
}

int interior_neighbour(int data_code)
{
    if (data_code < 0 || data_code >= pi_codes)
        throw std::out_of_range("interpolator code " + std::to_string(data_code) + " outside 0..63");
    return data_code % 16 < 8 ? data_code + 1 : data_code - 1;
}

int dac_neighbour(int dac)
{
    if (dac < 0 || dac >= dac_codes)
        throw std::out_of_range("DAC code " + std::to_string(dac) + " outside 0.." + std::to_string(dac_codes - 1));
    auto flipped = [dac](int other) { return std::bitset<dac_bits>(static_cast<unsigned>(dac ^ other)).count(); };
    if (dac == 0)
        return 1;
    if (dac == dac_codes - 1)
        return dac - 1;
    return flipped(dac + 1) > flipped(dac - 1) ? dac + 1 : dac - 1;
}

namespace vectors {
std::string data(int i)
{
    return "v(d" + std::to_string(i) + ")";
}
std::string edge(int i)
{
    return "v(e" + std::to_string(i) + ")";
}
}

namespace {

// Register flip-flops of the lane with the code line each takes.
std::vector<std::pair<std::string, bool>> registers(int pi_code, int dac)
{
    std::vector<std::pair<std::string, bool>> flops;
    const PiLines data_lines = pi_lines(pi_code);
    const PiLines edge_lines = pi_lines(edge_code(pi_code));
    for (const auto& [block, lines] : {std::pair{std::string("xrx.xpid."), &data_lines},
                                       std::pair{std::string("xrx.xpie."), &edge_lines}}) {
        flops.push_back({block + "xrs0/" + block + "s0", lines->sign0});
        flops.push_back({block + "xrs1/" + block + "s1", lines->sign1});
        for (int j = 0; j < 16; ++j)
            flops.push_back({block + "xru" + std::to_string(j) + '/' + block + 'u' + std::to_string(j),
                             lines->unit[j]});
    }
    for (int b = 0; b < dac_bits; ++b)
        flops.push_back({"xrx.xdac.xr" + std::to_string(b) + "/xrx.xdac.c" + std::to_string(b),
                         ((dac >> b) & 1) != 0});
    return flops;
}

std::vector<std::pair<std::string, bool>> registers(const LaneDeck& deck)
{
    return registers(deck.pi_code, deck.dac);
}

std::vector<std::pair<std::string, bool>> held_registers(const LaneDeck& deck)
{
    return registers(deck.held_pi_code < 0 ? deck.pi_code : deck.held_pi_code,
                     deck.held_dac < 0 ? deck.dac : deck.held_dac);
}

// Each flip-flop holds its code line d at q, with the master node y at d and x, z and qb at its inverse.
std::vector<std::pair<std::string, std::string>> flop_levels(const std::vector<std::pair<std::string, bool>>& flops)
{
    std::vector<std::pair<std::string, std::string>> levels;
    for (const auto& [names, high] : flops) {
        const std::string flop = names.substr(0, names.find('/')) + '.';
        const std::string q = names.substr(names.find('/') + 1);
        const std::string one = high ? "{vdd}" : "0", zero = high ? "0" : "{vdd}";
        levels.insert(levels.end(),
                      {{flop + "x", zero}, {flop + "y", one}, {flop + "z", zero}, {q, one}, {q + 'b', zero}});
    }
    return levels;
}

std::vector<std::pair<std::string, bool>> flop_outputs(const std::vector<std::pair<std::string, bool>>& flops)
{
    std::vector<std::pair<std::string, bool>> outputs;
    for (const auto& [names, high] : flops)
        outputs.push_back({names.substr(names.find('/') + 1), high});
    return outputs;
}

void write_nodesets(std::ostringstream& out, const std::vector<std::pair<std::string, std::string>>& levels)
{
    for (std::size_t n = 0; n < levels.size(); ++n)
        out << (n % 4 == 0 ? ".nodeset" : "") << " v(" << levels[n].first << ")=" << levels[n].second
            << (n % 4 == 3 || n + 1 == levels.size() ? "\n" : "");
}

void write_circuit(std::ostringstream& out, const LaneDeck& deck, const std::vector<int>& sent)
{
    if (deck.dac < 0 || deck.dac >= dac_codes)
        throw std::out_of_range("DAC code " + std::to_string(deck.dac) + " outside 0.." + std::to_string(dac_codes - 1));
    if (sent.size() < 2 || static_cast<int>(sent.size()) < deck.bits)
        throw std::invalid_argument("deck: too few sent bits");
    PiLines data_lines = pi_lines(deck.pi_code);
    PiLines edge_lines = pi_lines(edge_code(deck.pi_code));

    out << "* snelim lane, PRBS7 at 10 GBd\n";
    out << ".include " << deck.header << '\n';
    out << ".include " << deck.cells << '\n';
    out << ".include " << deck.lane_top << '\n';
    out << ".include " << deck.channel << "\n\n";

    // ngspice 45 reads a node that shares its name with a parameter as that parameter
    // once it sits past about the hundredth node of an instance line, which cut the
    // lane's vcc and vdd ports loose. The rails therefore carry their own names.
    out << "* supplies and bias\n";
    if (deck.operating_point) {
        out << "Vdd vdd_rail 0 {vdd}\nVcc vcc_rail 0 {vcc}\n";
    } else {
        out << "Vdd vdd_rail 0 PWL(0 0 " << picoseconds(deck.supply_ramp) << " {vdd})\n";
        out << "Vcc vcc_rail 0 PWL(0 0 " << picoseconds(0.5 * deck.supply_ramp) << " 0 "
            << picoseconds(1.5 * deck.supply_ramp) << " {vcc})\n";
    }
    out << "Iref vdd_rail iref 100u\n\n";

    // The sources return to ground through a follower of the rail rather than to vcc_rail itself.
    // Hung from vcc_rail, the 50 ohm terminations of the clock pins drew about 16 mA from the IP's
    // VCC pin that never passed through Vcc, and the energy left out about 4 pJ/bit.
    out << "* source rail, a follower of vcc to ground\n";
    out << "E" << source_rail << ' ' << source_rail << " 0 vcc_rail 0 1\n\n";

    out << "* data source, 50 ohm a side, common mode vcc - 20 mV open circuit\n";
    out << "Vdcm dcm " << source_rail << " -0.02\n";
    std::vector<int> bits(sent.begin(), sent.begin() + deck.bits);
    if (deck.static_sources) {
        // B sources, not V sources: with constant V sources here the typical power-up under uic took 27
        // Newton iterations a time point instead of 3, and 163 CPU s for the first 100 ps instead of 7.
        for (int sign : {+1, -1})
            out << (sign > 0 ? "Bdatp srcp_th" : "Bdatn srcn_th") << " dcm V = " << sign * data_swing
                << " * (1 - 2 * max(0, min(1, (time - " << seconds(deck.start_high) << ") / 100p)))\n";
    } else {
        out << data_source("Bdatp", "srcp_th", bits, +1);
        out << data_source("Bdatn", "srcn_th", bits, -1);
    }
    out << "Rsrcp srcp_th srcp 50\nRsrcn srcn_th srcn 50\n";
    out << "Xchannel srcp srcn rxp rxn 0 snelim_channel\n\n";

    out << "* quadrature clocks, Q lags I by 50 ps\n";
    if (deck.static_sources) {
        const double freeze = std::ceil((deck.bias_hold + 0.5e-9) / clock_period - 1e-6) * clock_period;
        out << frozen_clock_source("Vclkip", "clkip", 0, false, freeze);
        out << frozen_clock_source("Vclkin", "clkin", 0, true, freeze);
        out << frozen_clock_source("Vclkqp", "clkqp", 50e-12, false, freeze);
        out << frozen_clock_source("Vclkqn", "clkqn", 50e-12, true, freeze);
    } else {
        out << clock_source("Vclkip", "clkip", 0, false, source_rail);
        out << clock_source("Vclkin", "clkin", 0, true, source_rail);
        out << clock_source("Vclkqp", "clkqp", 50e-12, false, source_rail);
        out << clock_source("Vclkqn", "clkqn", 50e-12, true, source_rail);
    }
    out << '\n';

    out << "* lane, DAC code " << deck.dac << ", data code " << deck.pi_code << ", edge code "
        << edge_code(deck.pi_code) << '\n';
    out << "Xrx rxp rxn clkip clkin clkqp clkqn iref";
    for (int b = 0; b < dac_bits; ++b)
        out << ' ' << level((deck.dac >> b) & 1);
    for (const PiLines* lines : {&data_lines, &edge_lines}) {
        out << "\n+ " << level(lines->sign0) << ' ' << level(lines->sign1);
        for (bool unit : lines->unit)
            out << ' ' << level(unit);
    }
    out << "\n+";
    for (int i = 0; i < 32; ++i)
        out << " d" << i;
    out << "\n+";
    for (int i = 0; i < 32; ++i)
        out << " e" << i;
    out << "\n+ wclk vcc_rail vdd_rail 0 snelim_rx\n\n";

    out << "* logic input load\n";
    for (int i = 0; i < 32; ++i)
        out << "XCd" << i << " d" << i << " 0 cparasitic c=5f\n";
    for (int i = 0; i < 32; ++i)
        out << "XCe" << i << " e" << i << " 0 cparasitic c=5f\n";
    out << "XCwclk wclk 0 cparasitic c=20f\n\n";

    if (deck.operating_point && !deck.start_levels.empty()) {
        out << "* every net starts where the start deck settled\n";
        write_nodesets(out, deck.start_levels);
        out << '\n';
    } else if (deck.operating_point) {
        // The registers hold either level at dc, so the operating point is pointed at the trained codes.
        out << "* register states at the codes\n";
        write_nodesets(out, register_levels(deck));
        out << '\n';
        // Gmin and source stepping can leave the self-biased core on either side of its fold.
        out << "* bias core at its running state\n";
        write_nodesets(out, {{"xrx.xbias.vb", "0.76"}, {"xrx.xbias.pg", "0.6"}, {"xrx.xbias.e2", "0.055"},
                             {"xrx.xbias.k", "0.7"}, {"iref", "0.09"}, {"xrx.bias", "0.45"}});
        out << '\n';
        if (deck.divider_nodesets) {
            out << "* divider start states\n";
            write_nodesets(out, deck.divider_state);
            out << '\n';
        }
        if (!deck.loop_states.empty()) {
            out << "* latch states\n";
            write_nodesets(out, deck.loop_states);
            out << '\n';
        }
    } else {
        // The lane powers up from zero, where full logic levels would forward-bias junctions while the
        // rails are still low, so a 100 mV imbalance decides which way each divider regenerates.
        if (deck.divider_nodesets) {
            out << "* dividers lean away from their own start state\n";
            for (const auto& [net, level] : deck.start_state)
                out << ".ic v(" << net << ")=" << level << '\n';
            out << '\n';
        }

        // The bias nets start at the levels of rx_bias alone at the corner. The npn bases of rx_input
        // cannot start at their levels, because with the rails still at zero that forward-biases them
        // and the first time point fails.
        out << "* bias net starts settled\n";
        for (const auto& [net, level] : deck.bias_start)
            out << ".ic v(" << net << ")=" << level << '\n';
        out << '\n';
        if (deck.bias_hold > 0) {
            out << "* start aid of the bench: the reference pin, the bias net and rx_bias held at these levels through\n"
                << "* 1 ohm until " << picoseconds(deck.bias_hold) << " and released over the next 500 ps; from then on\n"
                << "* these sources carry no current\n";
            int n = 0;
            for (const auto& [net, level] : deck.bias_start)
                out << "Bhold" << ++n << ' ' << net << " 0 I = (v(" << net << ") - " << level << ") * max(0, min(1, ("
                    << seconds(deck.bias_hold + 0.5e-9) << " - time) / 500p))\n";
            out << '\n';
        }

        // The registers are held at their start codes and let go together with the bias. Without a running
        // word clock the start deck needs this to settle them at all. A power-up run gets the same hold when
        // it is given start codes, because VDD rising under a high wclk would otherwise load the code lines
        // before any clock edge.
        if (deck.static_sources || deck.held_dac >= 0 || deck.held_pi_code >= 0) {
            out << "* registers held at their start codes until the bias hold ends\n";
            int n = 0;
            for (const auto& [net, level] : held_register_levels(deck))
                out << "Bcode" << ++n << ' ' << net << " 0 I = (v(" << net << ") - "
                    << (level == "0" ? "0" : "v(vdd_rail)") << ") * max(0, min(1, ("
                    << seconds(deck.bias_hold + 0.5e-9) << " - time) / 500p))\n";
            out << '\n';
        }
    }

    // A conductance of 1 pS from every node to ground, 1 pA a volt. With a 10 ps step limit the typical
    // and slow lanes stopped at 9 and 14 ns with "timestep too small" in the input follower, and a rerun
    // of the typical case to 9.5 ns with the shunt went past that point. The lane went back to the 5 ps
    // limit, which alone also passed that point; every whole-lane run on record has the shunt, so it
    // stays until a run without it is recorded.
    out << ".options method=" << deck.method << " klu rshunt=1e12\n\n";
}

// Simulated time and CPU seconds so far, appended to the progress file.
void write_progress(std::ostringstream& out, const std::string& file)
{
    out << "let progress_time = time[length(time) - 1]\n";
    out << "echo progress_s = $&progress_time >> " << file << '\n';
    out << "rusage time >> " << file << '\n';
}

// The kit's npn13G2 is a subcircuit around one VBIC instance, whose p is its whole dissipation.
std::string dissipation_vector(const std::string& device)
{
    return "@q." + device + ".qnpn13g2[p]";
}

// Average dissipation of every listed npn13G2 over the stress span, one line a device.
void write_dissipation(std::ostringstream& out, const LaneDeck& deck, double stop)
{
    out << "let heat_window = time ge " << seconds(stop - deck.stress_span) << '\n';
    out << "let heat_last = length(time) - 1\n";
    out << "let heat_first = length(time) - mean(heat_window) * length(time)\n";
    out << "let heat_span = time[heat_last] - time[heat_first]\n";
    for (const std::string& device : deck.heat_devices) {
        out << "let heat = integ(" << dissipation_vector(device) << ")\n";
        out << "let heat_mean = (heat[heat_last] - heat[heat_first]) / heat_span\n";
        out << "echo " << device << " $&heat_mean >> " << deck.dissipation << '\n';
    }
}

}

std::string lane_deck(const LaneDeck& deck, const std::vector<int>& sent)
{
    const double stop = deck.bits * unit_interval;
    std::ostringstream out;
    write_circuit(out, deck, sent);

    std::ostringstream kept;
    kept << vectors::latch_p << ' ' << vectors::latch_n << ' ' << vectors::clock_p << ' ' << vectors::clock_n << ' '
         << vectors::word_clock << ' ' << vectors::bias;
    for (int i = 0; i < 32; ++i)
        kept << ' ' << vectors::data(i);
    for (int i = 0; i < 32; ++i)
        kept << ' ' << vectors::edge(i);
    kept << ' ' << vectors::vcc_current << ' ' << vectors::vdd_current;
    for (const std::string& current : vectors::clock_currents)
        kept << ' ' << current;
    for (const auto& [net, level] : register_outputs(deck))
        kept << " v(" << net << ')';

    out << ".control\n";
    out << "set num_threads=1\n";
    out << "save " << kept.str() << '\n';
    for (std::size_t n = 0; n < deck.stress_nodes.size(); n += 8) {
        out << "save";
        for (std::size_t k = n; k < std::min(n + 8, deck.stress_nodes.size()); ++k)
            out << " v(" << deck.stress_nodes[k] << ')';
        out << '\n';
    }
    const bool heat = !deck.heat_devices.empty() && !deck.dissipation.empty();
    for (std::size_t n = 0; heat && n < deck.heat_devices.size(); n += 8) {
        out << "save";
        for (std::size_t k = n; k < std::min(n + 8, deck.heat_devices.size()); ++k)
            out << ' ' << dissipation_vector(deck.heat_devices[k]);
        out << '\n';
    }

    // The transient pauses at every progress step to report. "delete all" clears the saves as well
    // as the stop, but the saved vectors are fixed once the transient has begun.
    std::vector<double> pauses;
    if (!deck.progress.empty() && deck.progress_step > 0)
        for (int k = 1; k * deck.progress_step < stop - 0.5 * deck.progress_step; ++k)
            pauses.push_back(k * deck.progress_step);
    const std::string transient =
        "tran 1p " + picoseconds(stop) + " 0 " + picoseconds(deck.max_step) + (deck.operating_point ? "" : " uic");
    if (pauses.empty()) {
        out << transient << '\n';
    } else {
        out << "stop when time > " << seconds(pauses[0]) << '\n' << transient << '\n';
        for (std::size_t k = 0; k < pauses.size(); ++k) {
            write_progress(out, deck.progress);
            out << "delete all\n";
            if (k + 1 < pauses.size())
                out << "stop when time > " << seconds(pauses[k + 1]) << '\n';
            out << "resume\n";
        }
        write_progress(out, deck.progress);
    }
    out << "rusage all\n";
    out << "set wr_singlescale\nset wr_vecnames\n";
    out << "wrdata " << deck.waveforms << ' ' << kept.str() << '\n';
    if (heat)
        write_dissipation(out, deck, stop);

    // Node voltages over the last part of the run for the stress figures, copied into a plot of their own.
    if (!deck.stress_nodes.empty()) {
        out << "let window = time ge " << seconds(stop - deck.stress_span) << '\n';
        out << "let last = length(time) - 1\n";
        out << "let first = length(time) - mean(window) * length(time)\n";
        out << "setplot new\n";
        out << "let t = tran1.time[tran1.first,tran1.last]\n";
        for (std::size_t n = 0; n < deck.stress_nodes.size(); ++n)
            out << "let n" << n << " = tran1.v(" << deck.stress_nodes[n] << ")[tran1.first,tran1.last]\n";
        // ngspice 45 silently wrote nothing when the write line named some 2,000 vectors, so the
        // whole plot is written.
        out << "setscale t\nset filetype=ascii\n";
        out << "write " << deck.stress_window << '\n';
    }
    out << "quit\n.endc\n.end\n";
    return out.str();
}

std::string start_deck(const LaneDeck& base, const std::vector<int>& sent)
{
    LaneDeck deck = base;
    deck.operating_point = false;
    deck.static_sources = true;
    std::ostringstream out;
    write_circuit(out, deck, sent);

    // wrnodev reads the solution of a transient that stands paused, so the run stops just short of its end.
    out << ".control\n";
    out << "set num_threads=1\n";
    out << "save " << vectors::bias << ' ' << vectors::latch_p << ' ' << vectors::latch_n << '\n';
    // The run's step limit holds here too. With 50 ps the slow lane stopped at 1.2 ns, while VCC came up,
    // with "timestep too small" in the rx_bias core.
    out << "stop when time > " << seconds(deck.start_high - deck.max_step) << '\n';
    out << "tran 1p " << picoseconds(deck.start_span) << " 0 " << picoseconds(deck.max_step) << " uic\n";
    out << "wrnodev " << deck.start_high_file << '\n';
    out << "delete all\n";
    out << "stop when time > " << seconds(deck.start_span - deck.max_step) << '\n';
    out << "resume\n";
    out << "wrnodev " << deck.start_low_file << '\n';
    out << "rusage all\n";
    out << "quit\n.endc\n.end\n";
    return out.str();
}

std::vector<std::pair<std::string, std::string>> read_node_levels(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("no node voltages in " + path);
    std::vector<std::pair<std::string, std::string>> levels;
    std::string line;
    while (std::getline(file, line)) {
        if (line.rfind(".ic v(", 0) != 0)
            continue;
        std::size_t close = line.find(')');
        std::size_t equals = line.find('=', close);
        if (close == std::string::npos || equals == std::string::npos)
            throw std::runtime_error("unreadable line in " + path + ": " + line);
        std::string value = line.substr(equals + 1);
        value.erase(0, value.find_first_not_of(' '));
        char* end = nullptr;
        double volts = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || !std::isfinite(volts) || volts < -1 || volts > 4)
            throw std::runtime_error("node voltage out of range in " + path + ": " + line);
        levels.push_back({line.substr(6, close - 6), value});
    }
    if (levels.empty())
        throw std::runtime_error("no node voltages in " + path);
    return levels;
}

std::vector<std::pair<std::string, std::string>> register_levels(const LaneDeck& deck)
{
    return flop_levels(registers(deck));
}

std::vector<std::pair<std::string, std::string>> held_register_levels(const LaneDeck& deck)
{
    return flop_levels(held_registers(deck));
}

std::vector<std::pair<std::string, bool>> register_outputs(const LaneDeck& deck)
{
    return flop_outputs(registers(deck));
}

std::vector<std::pair<std::string, bool>> held_register_outputs(const LaneDeck& deck)
{
    return flop_outputs(held_registers(deck));
}

}
