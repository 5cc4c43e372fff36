#pragma once

#include "stress.hpp"

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace snelim {

constexpr double unit_interval = 100e-12;
constexpr double bit_rate = 10e9;
constexpr int pi_codes = 64;

// Interpolator control lines for a code (sign0 = +I, sign1 = +Q, unit j on Q when set).
struct PiLines {
    bool sign0;
    bool sign1;
    std::array<bool, 16> unit;
};
PiLines pi_lines(int code);
int edge_code(int data_code);

// Start codes one step off the trained ones, so that the first wclk has something to load. The data code
// moves toward the middle of its quadrant and never across a sign change. The DAC goes to whichever
// neighbour flips more of its registers (63 from 64, all seven bits).
int interior_neighbour(int data_code);
int dac_neighbour(int dac);

struct LaneDeck {
    std::string header;
    std::string cells;
    std::string lane_top;
    std::string channel;
    std::string waveforms;
    std::string stress_window;
    // File that the run appends its simulated time and CPU seconds to, every progress_step. Each pause
    // cost the run 14 to 23 CPU seconds in typical profiles (4 ns: 326 s with three pauses, 284 s
    // without), so the steps are a few ns apart.
    std::string progress;
    double progress_step = 4e-9;
    int dac = 64;
    int pi_code = 0;
    int bits = 400;
    std::string method = "gear";
    // At 5 ps the fast corner (0 C) lost some 100 time points a 10 ns to Newton failures in the HBTs
    // of the CML side, each a full 100 iterations. At 4 ps nearly all of them go away.
    double max_step = 4e-12;
    // last part of the run whose node voltages are written for the stress figures
    double stress_span = 3.6e-9;
    std::vector<std::string> stress_nodes;
    // npn13G2 instances whose average dissipation over the stress span the run appends to `dissipation`
    std::vector<std::string> heat_devices;
    std::string dissipation;
    // The lane powers up from zero under uic unless it starts from its operating point. With nodesets on
    // the registers, dividers and latches alone, Newton, gmin and source stepping all failed on the whole
    // lane at typical, while from the start deck's node voltages (start_levels) Newton converges directly.
    bool operating_point = false;
    // power-up: VDD and iref come up first, VCC from half of this time on. With self-heating on and a
    // 200 ps ramp (VCC at 13 V/ns) the fast lane stopped at 0.25 to 0.38 ns: a Newton iteration went NaN
    // just after VCC reached its level, and ngspice caught it first at a VBIC thermal node, although no
    // device had warmed by more than 0.4 K. Ramps of 0.5 and 1 ns ran through. The 1 ns ramp ends well
    // inside the bias hold, so it adds no simulated time.
    double supply_ramp = 1e-9;
    // power-up: levels of rx_bias alone at the corner, which the reference pin, the bias net and the
    // nets inside rx_bias start from
    std::vector<std::pair<std::string, std::string>> bias_start;
    // Start aid of the power-up: the bias_start nets are held at their levels through 1 ohm until this
    // instant and released over the next 0.5 ns. Under uic the gates on the bias net start empty and
    // iref alone charged them in 15 to 19 ns. With the constant-gm core, holding the bias net and iref
    // alone left the core's mirror gate (pg, some 80 PMOS units) unsettled, and the bias net fell from
    // 0.440 to 0.338 V by 10 ns after the release. Zero: no hold.
    double bias_hold = 2e-9;
    // power-up: divider state nets and a start imbalance that sets each divider one state away from the
    // one it takes by itself
    std::vector<std::pair<std::string, std::string>> start_state{
        {"xrx.xdiv2a.m1p", "0"}, {"xrx.xdiv2a.m1n", "0.1"}, {"xrx.xdiv2a.m2p", "0.1"}, {"xrx.xdiv2a.m2n", "0"},
        {"xrx.xdiv2b.m1p", "0.1"}, {"xrx.xdiv2b.m1n", "0"}, {"xrx.xdiv2b.m2p", "0"}, {"xrx.xdiv2b.m2n", "0.1"},
        {"xrx.xdiv4.a", "0"}, {"xrx.xdiv4.am", "0"}, {"xrx.xdiv4.b", "0.1"}, {"xrx.xdiv4.bm", "0.1"}};
    // operating point: nodesets that decide the start state of each divider, where the operating point
    // could otherwise settle on an undecided, symmetric solution
    std::vector<std::pair<std::string, std::string>> divider_state{
        {"xrx.xdiv2a.m1p", "{vcc-0.3}"}, {"xrx.xdiv2a.m1n", "{vcc}"}, {"xrx.xdiv2a.m2p", "{vcc}"},
        {"xrx.xdiv2a.m2n", "{vcc-0.3}"}, {"xrx.xdiv2b.m1p", "{vcc}"}, {"xrx.xdiv2b.m1n", "{vcc-0.3}"},
        {"xrx.xdiv2b.m2p", "{vcc-0.3}"}, {"xrx.xdiv2b.m2n", "{vcc}"}, {"xrx.xdiv4.a", "0"},
        {"xrx.xdiv4.am", "0"}, {"xrx.xdiv4.b", "{vdd}"}, {"xrx.xdiv4.bm", "{vdd}"}};
    bool divider_nodesets = true;
    // operating point: nodesets of the other latches and flip-flops (latch_states), whose hold state is otherwise
    // undecided at dc
    std::vector<std::pair<std::string, std::string>> loop_states;
    // Start deck: the clocks stand at their levels of t = 0 from the end of the bias hold on, so the
    // powered-up lane settles into the state of a run's operating point. The data input stands high
    // until start_high and low from start_high + 100 ps on, for runs that begin with either bit.
    bool static_sources = false;
    double start_high = 3.2e-9;
    double start_span = 3.8e-9;
    // node voltages that the start deck writes at start_high and at start_span
    std::string start_high_file;
    std::string start_low_file;
    // operating point: node sets on every net at the start deck's final levels, in place of the others
    std::vector<std::pair<std::string, std::string>> start_levels;
    // Codes that the start deck holds its registers at while the code lines carry the trained codes.
    // Negative: the trained codes themselves.
    int held_dac = -1;
    int held_pi_code = -1;
};

// Vectors written by the deck, in the names that ngspice gives the columns.
namespace vectors {
const std::string latch_p = "v(xrx.lap)";
const std::string latch_n = "v(xrx.lan)";
const std::string clock_p = "v(xrx.ckdp)";
const std::string clock_n = "v(xrx.ckdn)";
const std::string word_clock = "v(wclk)";
const std::string vcc_current = "i(vcc)";
const std::string vdd_current = "i(vdd)";
// first harmonic source of each clock pin, in series with the pin's 50 ohm
const std::array<std::string, 4> clock_currents{"i(vclkip_1)", "i(vclkin_1)", "i(vclkqp_1)", "i(vclkqn_1)"};
const std::string bias = "v(xrx.bias)";
std::string data(int i);
std::string edge(int i);
}

// Square wave from SIN harmonics, hung from the node `from` with its middle level `middle` above it.
std::string square_source(const std::string& name, const std::string& node, const std::string& from,
                          double middle, double half_swing, double period, double crossing, bool inverted);
// The bench's 5 GHz clock behind 50 ohm, hung from rail, first rising crossing at delay + 18.75 ps.
std::string clock_source(const std::string& name, const std::string& node, double delay, bool inverted,
                         const std::string& rail = "vcc_rail");

// Sent levels: bit m of the pattern occupies [m ui, (m + 1) ui) at the source.
std::string lane_deck(const LaneDeck& deck, const std::vector<int>& sent);

// The same lane, powered up under uic with its clocks and data standing still and every register held at
// its code until the bias hold ends. It writes its node voltages with the data input high and low.
std::string start_deck(const LaneDeck& deck, const std::vector<int>& sent);

// Node voltages as wrnodev writes them (".ic v(node) = value"), as node set values.
std::vector<std::pair<std::string, std::string>> read_node_levels(const std::string& path);

// Nodes of the register flip-flops (pi_dff) of both interpolators and the DAC at the levels of their
// codes, as nodeset values ("0" or "{vdd}").
std::vector<std::pair<std::string, std::string>> register_levels(const LaneDeck& deck);

// The same at the codes that the start deck holds (held_dac, held_pi_code).
std::vector<std::pair<std::string, std::string>> held_register_levels(const LaneDeck& deck);

// Register outputs (q) of both interpolators and the DAC with the level each must hold.
std::vector<std::pair<std::string, bool>> register_outputs(const LaneDeck& deck);

// Register outputs at the codes that the start deck holds.
std::vector<std::pair<std::string, bool>> held_register_outputs(const LaneDeck& deck);

}
