#include "deck.hpp"

#include <map>
#include <set>

#include <algorithm>
#include <cmath>
#include <cstdio>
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
                          double middle, double half_swing, double period, double crossing, bool inverted,
                          bool still, double still_time)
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
        if (still)
            line << " DC "
                 << offset + amplitude * std::sin(2 * M_PI * n * frequency * still_time + phase * M_PI / 180.0)
                 << '\n';
        else
            line << " SIN(" << offset << ' ' << amplitude << ' ' << n * frequency << " 0 0 " << phase << ")\n";
        below = to;
    }
    return line.str();
}

// A 5 GHz clock of 0.6 Vpp from vcc - 0.7 to vcc - 0.1 behind 50 ohm, whose first rising crossing
// is at delay + 18.75 ps, the middle of a 37.5 ps ramp.
std::string clock_source(const std::string& name, const std::string& node, double delay, bool inverted, bool still,
                         double still_time)
{
    std::string line = square_source(name, node + "_th", "vcc_rail", -0.4, clock_half_swing, clock_period,
                                     delay + 0.5 * clock_ramp, inverted, still, still_time);
    return line + 'R' + name.substr(1) + ' ' + node + "_th " + node + " 50\n";
}

// The clocks at t=0 stand just ahead of the I edge. For data codes whose output crosses near t=0 the
// weighted sum is then near zero, and in a still run at typical with code 54 the data clock stood at
// 30 to 50 mV while the bias net was low, the dividers did not decide, and 0.6 ns took 89 CPU s.
double still_clock_time(const LaneDeck& deck)
{
    const PiLines lines = pi_lines(deck.pi_code);
    int filled = 0;
    for (bool unit : lines.unit)
        filled += unit;
    const double on_q = filled / 16.0;
    auto clock = [](double t, double crossing) {
        double sum = 0;
        for (int n = 1; n <= clock_harmonics; n += 2)
            sum += clock_coefficient(n) * std::sin(2 * M_PI * n * (t - crossing) / clock_period);
        return sum;
    };
    auto output = [&](double t) {
        return (lines.sign0 ? 1 : -1) * (1 - on_q) * clock(t, 0.5 * clock_ramp) +
               (lines.sign1 ? 1 : -1) * on_q * clock(t, 50e-12 + 0.5 * clock_ramp);
    };

    // middle of the half period that holds t=0, so that the clock path stands at the sign it starts with
    const int steps = 1000;
    std::vector<double> crossings;
    for (int step = 0; step < steps && crossings.size() < 2; ++step) {
        double t0 = step * clock_period / steps, t1 = (step + 1) * clock_period / steps;
        double v0 = output(t0), v1 = output(t1);
        if ((v0 < 0) != (v1 < 0))
            crossings.push_back(t0 + (t1 - t0) * v0 / (v0 - v1));
    }
    if (crossings.size() < 2)
        throw std::logic_error("interpolator sum does not cross twice in a clock period");
    double middle = 0.5 * (crossings[0] + crossings[1] - clock_period);
    return middle < 0 ? middle + clock_period : middle;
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

enum class Start { power_up, still, solved };

// Register flip-flops of the lane with the code line each takes.
std::vector<std::pair<std::string, bool>> registers(const LaneDeck& deck)
{
    std::vector<std::pair<std::string, bool>> flops;
    const PiLines data_lines = pi_lines(deck.pi_code);
    const PiLines edge_lines = pi_lines(edge_code(deck.pi_code));
    for (const auto& [block, lines] : {std::pair{std::string("xrx.xpid."), &data_lines},
                                       std::pair{std::string("xrx.xpie."), &edge_lines}}) {
        flops.push_back({block + "xrs0/" + block + "s0", lines->sign0});
        flops.push_back({block + "xrs1/" + block + "s1", lines->sign1});
        for (int j = 0; j < 16; ++j)
            flops.push_back({block + "xru" + std::to_string(j) + '/' + block + 'u' + std::to_string(j),
                             lines->unit[j]});
    }
    for (int b = 0; b < 6; ++b)
        flops.push_back({"xrx.xdac.xr" + std::to_string(b) + "/xrx.xdac.c" + std::to_string(b),
                         ((deck.dac >> b) & 1) != 0});
    return flops;
}

void write_circuit(std::ostringstream& out, const LaneDeck& deck, const std::vector<int>& sent, Start start)
{
    if (deck.dac < 0 || deck.dac >= 64)
        throw std::out_of_range("DAC code " + std::to_string(deck.dac) + " outside 0..63");
    if (sent.size() < 2 || static_cast<int>(sent.size()) < deck.bits)
        throw std::invalid_argument("deck: too few sent bits");
    PiLines data_lines = pi_lines(deck.pi_code);
    PiLines edge_lines = pi_lines(edge_code(deck.pi_code));
    const bool still = start == Start::still;

    out << (still ? "* snelim lane standing still, start levels\n" : "* snelim lane, PRBS7 at 10 GBd\n");
    out << ".include " << deck.header << '\n';
    out << ".include " << deck.cells << '\n';
    out << ".include " << deck.lane_top << '\n';
    out << ".include " << deck.channel << "\n\n";

    // ngspice 45 reads a node that shares its name with a parameter as that parameter
    // once it sits past about the hundredth node of an instance line, which cut the
    // lane's vcc and vdd ports loose. The rails therefore carry their own names.
    out << "* supplies and bias\n";
    // With VDD at its level from t=0 and VCC ramped, the still run stopped at its first time point in
    // the input follower xqfp at typical, so it ramps both as the power-up does.
    if (start == Start::solved) {
        out << "Vdd vdd_rail 0 {vdd}\nVcc vcc_rail 0 {vcc}\n";
    } else {
        out << "Vdd vdd_rail 0 PWL(0 0 " << picoseconds(deck.supply_ramp) << " {vdd})\n";
        out << "Vcc vcc_rail 0 PWL(0 0 " << picoseconds(0.5 * deck.supply_ramp) << " 0 "
            << picoseconds(1.5 * deck.supply_ramp) << " {vcc})\n";
    }
    out << "Iref vdd_rail iref 100u\n\n";

    out << "* data source, 50 ohm a side, common mode vcc - 20 mV open circuit\n"
           "* Sources hang from the vcc rail so that they ramp up with it.\n";
    out << "Vdcm dcm vcc_rail -0.02\n";
    // A still run with the data at zero difference had not reached 20 ns after 400 CPU s, against
    // 83 s with the first bit held, so the still source holds the first bit.
    if (still) {
        out << "Vdatp srcp_th dcm " << (sent[0] ? data_swing : -data_swing) << "\nVdatn srcn_th dcm "
            << (sent[0] ? -data_swing : data_swing) << '\n';
    } else {
        std::vector<int> bits(sent.begin(), sent.begin() + deck.bits);
        out << data_source("Bdatp", "srcp_th", bits, +1);
        out << data_source("Bdatn", "srcn_th", bits, -1);
    }
    out << "Rsrcp srcp_th srcp 50\nRsrcn srcn_th srcn 50\n";
    out << "Xchannel srcp srcn rxp rxn 0 snelim_channel\n\n";

    if (still)
        out << "* quadrature clocks standing at their levels " << picoseconds(still_clock_time(deck))
            << " after t=0, where the data clock is strongest\n";
    else
        out << "* quadrature clocks, Q lags I by 50 ps\n";
    const double still_time = still ? still_clock_time(deck) : 0;
    out << clock_source("Vclkip", "clkip", 0, false, still, still_time);
    out << clock_source("Vclkin", "clkin", 0, true, still, still_time);
    out << clock_source("Vclkqp", "clkqp", 50e-12, false, still, still_time);
    out << clock_source("Vclkqn", "clkqn", 50e-12, true, still, still_time);
    out << '\n';

    out << "* lane, DAC code " << deck.dac << ", data code " << deck.pi_code << ", edge code "
        << edge_code(deck.pi_code) << '\n';
    out << "Xrx rxp rxn clkip clkin clkqp clkqn iref";
    for (int b = 0; b < 6; ++b)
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

    if (start == Start::solved) {
        // Without uic ngspice solves the operating point at t=0 with these nodes held, which sets the
        // internal nodes of every device (the PSP gate nodes too, which no .ic can name), and then
        // releases them.
        out << "* start levels\n";
        char value[32];
        for (std::size_t n = 0; n < deck.start_levels.size(); ++n) {
            std::snprintf(value, sizeof value, "%.9g", deck.start_levels[n].second);
            out << (n % 4 == 0 ? ".ic" : "") << " v(" << deck.start_levels[n].first << ")=" << value
                << (n % 4 == 3 || n + 1 == deck.start_levels.size() ? "\n" : "");
        }
        out << '\n';
    } else {
        // The lane powers up from zero, where full logic levels would forward-bias junctions while the
        // rails are still low, so a 100 mV imbalance decides which way each divider regenerates.
        if (deck.initial_state) {
            out << "* dividers lean away from their own start state\n";
            for (const auto& [net, level] : deck.start_state)
                out << ".ic v(" << net << ")=" << level << '\n';
            out << '\n';
        }

        // The bias net starts at the level of rx_bias alone at the corner. The npn bases of rx_input
        // cannot start at their levels, because with the rails still at zero that forward-biases them
        // and the first time point fails.
        out << "* bias net starts settled\n";
        for (const auto& [net, level] : deck.bias_start)
            out << ".ic v(" << net << ")=" << level << '\n';
        out << '\n';
        if (deck.bias_hold > 0) {
            out << "* start aid of the bench: the reference pin and the bias net held at these levels through\n"
                << "* 1 ohm until " << picoseconds(deck.bias_hold) << " and released over the next 500 ps; from then on\n"
                << "* these sources carry no current\n";
            int n = 0;
            for (const auto& [net, level] : deck.bias_start)
                out << "Bhold" << ++n << ' ' << net << " 0 I = (v(" << net << ") - " << level << ") * max(0, min(1, ("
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

}

std::string lane_deck(const LaneDeck& deck, const std::vector<int>& sent)
{
    const double stop = deck.bits * unit_interval;
    std::ostringstream out;
    write_circuit(out, deck, sent, deck.start_levels.empty() ? Start::power_up : Start::solved);

    std::ostringstream kept;
    kept << vectors::latch_p << ' ' << vectors::latch_n << ' ' << vectors::clock_p << ' ' << vectors::clock_n << ' '
         << vectors::word_clock << ' ' << vectors::bias;
    for (int i = 0; i < 32; ++i)
        kept << ' ' << vectors::data(i);
    for (int i = 0; i < 32; ++i)
        kept << ' ' << vectors::edge(i);
    kept << ' ' << vectors::vcc_current << ' ' << vectors::vdd_current;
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
    out << "tran 1p " << picoseconds(stop) << " 0 " << picoseconds(deck.max_step)
        << (deck.start_levels.empty() ? " uic\n" : "\n");
    out << "rusage all\n";
    out << "set wr_singlescale\nset wr_vecnames\n";
    out << "wrdata " << deck.waveforms << ' ' << kept.str() << '\n';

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

std::string still_deck(const LaneDeck& deck, int first_bit)
{
    if (deck.still_levels.empty() || deck.still_span <= 1e-9 || deck.still_step <= 0)
        throw std::invalid_argument("still deck: no rawfile, or no span");
    std::ostringstream out;
    write_circuit(out, deck, std::vector<int>(static_cast<std::size_t>(std::max(deck.bits, 2)), first_bit),
                  Start::still);

    // Only the last points are kept, and all of their vectors are written.
    out << ".control\nset num_threads=1\n";
    out << "tran 1p " << picoseconds(deck.still_span) << ' ' << picoseconds(deck.still_span - 4 * deck.still_step)
        << ' ' << picoseconds(deck.still_step) << " uic\n";
    out << "rusage all\nset filetype=ascii\nwrite " << deck.still_levels << "\nquit\n.endc\n.end\n";
    return out.str();
}

// Each flip-flop holds q = d, with x = p1 = z = not d and qb = not q. With wclk low y is precharged
// high, and with wclk high it holds d.
std::vector<std::pair<std::string, double>> register_levels(const LaneDeck& deck, double vdd, bool clock_high)
{
    std::vector<std::pair<std::string, double>> levels;
    for (const auto& [names, high] : registers(deck)) {
        const std::string flop = names.substr(0, names.find('/')) + '.';
        const std::string q = names.substr(names.find('/') + 1);
        const double one = high ? vdd : 0, zero = high ? 0 : vdd;
        levels.insert(levels.end(), {{flop + "x", zero}, {flop + "p1", zero}, {flop + "y", clock_high ? one : vdd},
                                     {flop + "z", zero}, {q, one}, {q + 'b', zero}});
    }
    return levels;
}

std::vector<std::pair<std::string, bool>> register_outputs(const LaneDeck& deck)
{
    std::vector<std::pair<std::string, bool>> outputs;
    for (const auto& [names, high] : registers(deck))
        outputs.push_back({names.substr(names.find('/') + 1), high});
    return outputs;
}

// Node levels that the lane starts from: the last point of the still run, on every net of the lane
// and on the logic outputs. Three kinds of node are left to the operating point. Device-internal
// nodes cannot be named. Nets inside a kit subcircuit (substrate, thermal and resistor body nodes)
// follow from their terminals. An npn emitter is left free because ngspice's Newton iteration does not
// converge on an npn that is off (VBE below about 0.25 V) with all its terminals held, and gmin
// stepping then takes some 60 more iterations of the whole lane.
std::vector<std::pair<std::string, double>> start_levels(const std::map<std::string, double>& still,
                                                         const std::vector<Device>& devices,
                                                         const std::vector<std::pair<std::string, double>>& given)
{
    std::set<std::string> emitters, own_blocks{"xrx"};
    for (const Device& device : devices) {
        if (device.model == "npn13g2" && device.nodes.size() > 2)
            emitters.insert(device.nodes[2]);
        for (std::size_t dot = device.path.rfind('.'); dot != std::string::npos && dot > 0;
             dot = device.path.rfind('.', dot - 1))
            own_blocks.insert(device.path.substr(0, dot));
    }
    auto logic_output = [](const std::string& name) {
        if (name == "wclk" || name == "iref")
            return true;
        return name.size() > 1 && (name[0] == 'd' || name[0] == 'e') &&
               name.find_first_not_of("0123456789", 1) == std::string::npos;
    };

    std::vector<std::pair<std::string, double>> levels;
    for (const auto& [name, value] : still) {
        if (name.find_first_of("()#:") != std::string::npos || emitters.count(name))
            continue;
        std::size_t dot = name.rfind('.');
        if (dot == std::string::npos ? !logic_output(name) : !own_blocks.count(name.substr(0, dot)))
            continue;
        levels.push_back({name, value});
    }

    for (const auto& [net, level] : given) {
        auto found = std::find_if(levels.begin(), levels.end(), [&](const auto& held) { return held.first == net; });
        if (found == levels.end())
            throw std::runtime_error("still run: no level for " + net);
        found->second = level;
    }
    return levels;
}

}
