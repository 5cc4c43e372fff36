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

struct LaneDeck {
    std::string header;
    std::string cells;
    std::string lane_top;
    std::string channel;
    std::string waveforms;
    std::string stress_window;
    int dac = 32;
    int pi_code = 0;
    int bits = 400;
    std::string method = "gear";
    // At 5 ps the fast corner (0 C) lost some 100 time points a 10 ns to Newton failures in the HBTs
    // of the CML side, each a full 100 iterations. At 4 ps nearly all of them go away.
    double max_step = 4e-12;
    // last part of the run whose node voltages are written for the stress figures
    double stress_span = 3.6e-9;
    std::vector<std::string> stress_nodes;
    std::vector<std::pair<std::string, std::string>> bias_start;
    // Start aid of the bench: the reference pin and the bias net are held at their bias_start levels
    // through 1 ohm until this instant and released over the next 0.5 ns. Under uic the gates on the
    // bias net start empty and iref alone charges them, which took 15 to 19 ns. Zero: no hold.
    double bias_hold = 2e-9;
    bool initial_state = true;
    // Node levels of the solved start. When given, the rails stand at their dc values from t=0 and
    // ngspice solves the operating point with these nodes held, then releases them.
    std::vector<std::pair<std::string, double>> start_levels;
    // still deck: length of the run, its step limit and the rawfile of its last points. With 50 ps
    // steps the still run stopped in the input follower at slow and wandered with undecided dividers
    // at typical and fast, so it keeps the lane's own limit.
    double still_span = 20e-9;
    double still_step = 5e-12;
    std::string still_levels;
    // VDD and iref come up first, VCC from half of this time on
    double supply_ramp = 200e-12;
    // Divider state nets and a start imbalance that sets each divider one state away from the
    // one it takes by itself.
    std::vector<std::pair<std::string, std::string>> start_state{
        {"xrx.xdiv2a.m1p", "0"}, {"xrx.xdiv2a.m1n", "0.1"}, {"xrx.xdiv2a.m2p", "0.1"}, {"xrx.xdiv2a.m2n", "0"},
        {"xrx.xdiv2b.m1p", "0.1"}, {"xrx.xdiv2b.m1n", "0"}, {"xrx.xdiv2b.m2p", "0"}, {"xrx.xdiv2b.m2n", "0.1"},
        {"xrx.xdiv4.a", "0"}, {"xrx.xdiv4.am", "0"}, {"xrx.xdiv4.b", "0.1"}, {"xrx.xdiv4.bm", "0.1"}};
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
const std::string bias = "v(xrx.bias)";
std::string data(int i);
std::string edge(int i);
}

// Square wave from SIN harmonics, hung from the node `from` with its middle level `middle` above it.
// With still set, each harmonic stands at its level at the instant still_time.
std::string square_source(const std::string& name, const std::string& node, const std::string& from,
                          double middle, double half_swing, double period, double crossing, bool inverted,
                          bool still = false, double still_time = 0);
// The bench's 5 GHz clock behind 50 ohm, from the vcc_rail node, first rising crossing at delay + 18.75 ps.
std::string clock_source(const std::string& name, const std::string& node, double delay, bool inverted,
                         bool still = false, double still_time = 0);

// Middle of the half period around t=0 of the data interpolator's ideal output, the weighted sum of
// the I and Q clocks for the deck's data code, where that output is largest with the sign it has at t=0.
double still_clock_time(const LaneDeck& deck);

// Sent levels: bit m of the pattern occupies [m ui, (m + 1) ui) at the source.
std::string lane_deck(const LaneDeck& deck, const std::vector<int>& sent);

// The lane with its clocks standing at their levels at still_clock_time and the data source at the
// level of the first bit, powered up under uic as the lane itself was. It writes its last points as an ascii
// rawfile (still_levels), from which the lane's start levels are taken.
std::string still_deck(const LaneDeck& deck, int first_bit);

// Nodes of the register flip-flops (pi_dff) of both interpolators and the DAC at the levels of their
// codes, with wclk standing high or low.
std::vector<std::pair<std::string, double>> register_levels(const LaneDeck& deck, double vdd, bool clock_high);

// Register outputs (q) of both interpolators and the DAC with the level each must hold.
std::vector<std::pair<std::string, bool>> register_outputs(const LaneDeck& deck);

// Start levels from the still run's node voltages: every net of the lane and the logic outputs,
// except npn emitters and nets inside kit subcircuits, with the given levels put in their place
// (the bias nets and the registers).
std::vector<std::pair<std::string, double>> start_levels(const std::map<std::string, double>& still,
                                                         const std::vector<Device>& devices,
                                                         const std::vector<std::pair<std::string, double>>& given);

}
