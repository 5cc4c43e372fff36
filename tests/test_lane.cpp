// Lane settling, node windows, deck writing and the solved start.
#include "check.hpp"
#include "deck.hpp"
#include "prbs.hpp"
#include "settle.hpp"
#include "window.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace snelim;
using namespace snelim::testing;

namespace {

// A three-point ngspice rawfile of two node voltages, written for the reader's tests
std::string node_rawfile(const std::string& second_name, const std::string& points, const std::string& last_value)
{
    return "Title: node window\nDate: none\nPlotname: unknown\nFlags: real\nNo. Variables: 3\n"
           "No. Points: " + points + "\nVariables:\n\t0\tt\ttime\n\t1\tn0\tvoltage\n\t2\t" + second_name +
           "\tvoltage\nValues:\n 0\t1.0e-09\n\t2.5\n\t0.4\n 1\t2.0e-09\n\t2.4\n\t" + last_value +
           "\n 2\t3.0e-09\n\t2.3\n\t0.6\n";
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
}

std::vector<double> exponential(const std::vector<double>& time, double start, double final_value, double tau)
{
    std::vector<double> values;
    for (double t : time)
        values.push_back(final_value + (start - final_value) * std::exp(-t / tau));
    return values;
}

// Sum of the DC harmonic levels that a still clock source writes
double still_level(const std::string& sources)
{
    std::istringstream lines(sources);
    std::string line;
    double sum = 0;
    int parts = 0;
    while (std::getline(lines, line)) {
        std::size_t dc = line.find(" DC ");
        if (dc == std::string::npos)
            continue;
        sum += std::stod(line.substr(dc + 4));
        ++parts;
    }
    return parts == 4 ? sum : 1e9;
}

double level_of(const std::vector<std::pair<std::string, double>>& levels, const std::string& node)
{
    for (const auto& [name, value] : levels)
        if (name == node)
            return value;
    return -1;
}

int count(const std::string& text, const std::string& part)
{
    int found = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

}

void run_checks()
{
    // settling: 100 mV step with tau 1 ns is inside 1 mV after 4.6 ns
    std::vector<double> time;
    for (int i = 0; i <= 20000; ++i)
        time.push_back(i * 1e-12);
    std::vector<double> slow = exponential(time, 0.34, 0.44, 1e-9);
    std::vector<double> fast = exponential(time, 1.9, 2.0, 0.5e-9);
    Settling one = settle_instant(time, {{"slow", &slow, 1e-3}}, 0.4e-9);
    check(one.instant > 4.0e-9 && one.instant < 4.9e-9, "100 mV, 1 ns settles near 4.6 ns",
          std::to_string(one.instant * 1e9));
    Settling both = settle_instant(time, {{"fast", &fast, 1e-3}, {"slow", &slow, 1e-3}}, 0.4e-9);
    check(both.instant == one.instant && both.last_moving == "slow", "slower trace decides");
    Settling reversed = settle_instant(time, {{"slow", &slow, 1e-3}, {"fast", &fast, 1e-3}}, 0.4e-9);
    check(reversed.instant == one.instant && reversed.last_moving == "slow", "slower trace decides in either order");
    Settling loose = settle_instant(time, {{"slow", &slow, 2e-3}}, 0.4e-9);
    check(loose.instant < one.instant, "a looser tolerance settles earlier");

    std::vector<double> creeping = exponential(time, 0.34, 0.44, 10e-9);
    check_throws([&] { settle_instant(time, {{"creeping", &creeping, 1e-3}}, 0.4e-9); }, "trace still moving throws");
    std::vector<double> late = exponential(time, 0.34, 0.44, 6e-9);
    check_throws([&] { settle_instant(time, {{"late", &late, 1e-3}}, 0.4e-9); }, "trace settling in the last windows throws");

    // settled level with a data wander of up to 0.6 mV, the last window at its top
    const double wander[] = {-0.5e-3, 0.1e-3, -0.6e-3, 0.3e-3, 0.6e-3};
    std::vector<double> wandering;
    for (double t : time) {
        int window = static_cast<int>(std::floor(t / 0.4e-9 + 1e-9));
        wandering.push_back(t < 2e-9 ? 0.40 : 0.44 + wander[window % 5]);
    }
    Settling wandered = settle_instant(time, {{"wandering", &wandering, 1e-3}}, 0.4e-9);
    check(std::fabs(wandered.instant - 2e-9) < 1e-12, "a wander of 0.6 mV either way settles where the step ends",
          std::to_string(wandered.instant * 1e9));

    std::vector<double> short_trace(time.size() - 1, 0.0);
    check_throws([&] { settle_instant(time, {{"short", &short_trace, 1e-3}}, 0.4e-9); }, "mismatched trace throws");

    // node window
    const std::string good = "test_lane_good.raw", short_file = "test_lane_short.raw", nan_file = "test_lane_nan.raw",
                      named = "test_lane_named.raw";
    write_file(good, node_rawfile("n1", "3", "0.5"));
    write_file(short_file, node_rawfile("n1", "4", "0.5"));
    write_file(nan_file, node_rawfile("n1", "3", "nan"));
    write_file(named, node_rawfile("v(xq1.c)", "3", "0.5"));
    NodeWindow window = read_node_window(good, {"xq1.c", "xq1.e"});
    check(window.time.size() == 3 && window.voltage.size() == 3, "three points read");
    check(window.voltage[1][0] == 2.4 && window.voltage[1][1] == 0.5, "columns go to their nodes");
    check(window.time.back() == 3.0e-9, "time read");
    check_throws([&] { read_node_window(short_file, {"a", "b"}); }, "fewer points than the header throws");
    check_throws([&] { read_node_window(nan_file, {"a", "b"}); }, "NaN throws");
    check_throws([&] { read_node_window(named, {"a", "b"}); }, "unknown vector name throws");
    check_throws([&] { read_node_window(good, {"a", "b", "c"}); }, "node count mismatch throws");
    for (const std::string& path : {good, short_file, nan_file, named})
        std::remove(path.c_str());
    check_throws([&] { read_node_window(good, {"a", "b"}); }, "missing file throws");

    // deck: smooth data source
    LaneDeck deck;
    deck.bits = 127;
    deck.pi_code = 16;
    std::vector<int> sent = prbs7(127);
    int changes = 0;
    for (std::size_t m = 1; m < sent.size(); ++m)
        changes += sent[m] != sent[m - 1];
    std::string text = lane_deck(deck, sent);
    check(count(text, "PWL") == 2, "PWL only on the two supplies");
    check(count(text, "tanh") == 2 * changes, "one tanh edge a change of level on each side",
          std::to_string(count(text, "tanh")) + " for " + std::to_string(changes));
    check(count(text, ".ic v(xrx.xdiv2a.m1n)=0.1\n") == 1, "divider start state written");
    check(count(text, " uic\n") == 1, "power-up runs under uic");

    // start aid: reference pin and bias net held, then released
    deck.bias_start = {{"iref", "0.44054"}, {"xrx.bias", "0.44057"}};
    text = lane_deck(deck, sent);
    check(count(text, "Bhold1 iref 0 I = (v(iref) - 0.44054) * max(0, min(1, (2.500000e-09 - time) / 500p))\n") == 1,
          "reference pin held until 2 ns, free by 2.5 ns");
    check(count(text, "Bhold2 xrx.bias 0 I = (v(xrx.bias) - 0.44057) * ") == 1, "bias net held at its own level");
    deck.bias_hold = 0;
    check(count(lane_deck(deck, sent), "Bhold") == 0, "no hold when it is off");
    deck.bias_hold = 2e-9;
    deck.bias_start.clear();

    // still deck: clocks and data standing at their levels at t=0
    deck.still_levels = "still_levels.raw";
    std::string still = still_deck(deck, 1);
    check(count(still, "tanh") == 0 && count(still, "SIN(") == 0, "nothing moves in the still deck");
    check(count(still, " DC ") == 16, "four harmonics of four clocks stand still");
    check(count(still, "Vdatp srcp_th dcm 0.02\nVdatn srcn_th dcm -0.02\n") == 1, "data holds a one");
    check(count(still_deck(deck, 0), "Vdatp srcp_th dcm -0.02\nVdatn srcn_th dcm 0.02\n") == 1, "data holds a zero");
    check(count(still, "tran 1p 20000.000p 19980.000p 5.000p uic\n") == 1, "still run keeps its last points",
          still.substr(still.find("tran ")));
    check(count(still, "write still_levels.raw\n") == 1, "still run writes its levels");
    check(count(still, "PWL") == 2, "still run ramps both rails");
    // The I clock rises through its middle 18.75 ps after t=0, so it starts near its low level.
    double clock_p = still_level(clock_source("Vclkip", "clkip", 0, false, true));
    double clock_n = still_level(clock_source("Vclkin", "clkin", 0, true, true));
    double clock_q = still_level(clock_source("Vclkqp", "clkqp", 50e-12, false, true));
    check(clock_p > -0.7 && clock_p < -0.55, "I clock starts low", std::to_string(clock_p));
    check(std::fabs(clock_p + clock_n + 0.8) < 1e-9, "inverted clock mirrors about the middle",
          std::to_string(clock_n));
    check(clock_q > -0.71 && clock_q < clock_p, "Q clock starts further from its edge",
          std::to_string(clock_q));
    deck.still_levels.clear();
    check_throws([&] { still_deck(deck, 1); }, "still deck without a rawfile throws");

    // still clocks stand where the data interpolator's output is largest with its sign at t=0: I alone
    // is lowest 50 ps before its 18.75 ps crossing, Q alone 50 ps later, and their mean 25 ps after I
    auto stands_at = [](int code) {
        LaneDeck coded;
        coded.pi_code = code;
        return still_clock_time(coded);
    };
    check(std::fabs(stands_at(0) - 168.75e-12) < 1e-12, "code 0 stands at the I low", std::to_string(stands_at(0)));
    check(std::fabs(stands_at(16) - 18.75e-12) < 1e-12, "code 16 stands at the Q high");
    check(std::fabs(stands_at(8) - 193.75e-12) < 1e-12, "code 8 stands between");
    check(std::fabs(stands_at(40) - 193.75e-12) < 1e-12, "code 40 is code 8 inverted");
    check(std::fabs(stands_at(24) - 43.75e-12) < 1e-12, "code 24 stands where code 8 crosses",
          std::to_string(stands_at(24)));

    // registers at their codes: data code 16 (sign1, every unit), edge code 32 (no unit), DAC 32
    deck.dac = 32;
    auto low_clock = register_levels(deck, 1.2, false);
    auto high_clock = register_levels(deck, 1.2, true);
    check(low_clock.size() == 6 * 42, "six nodes a flip-flop, 42 flip-flops", std::to_string(low_clock.size()));
    check(level_of(low_clock, "xrx.xpid.s1") == 1.2 && level_of(low_clock, "xrx.xpid.s0") == 0, "data signs");
    check(level_of(low_clock, "xrx.xpid.s0b") == 1.2 && level_of(low_clock, "xrx.xpid.xrs0.z") == 1.2,
          "inverted nodes of a low register");
    check(level_of(low_clock, "xrx.xpid.u15") == 1.2 && level_of(low_clock, "xrx.xpie.u0") == 0, "unit lines");
    check(level_of(low_clock, "xrx.xdac.c5") == 1.2 && level_of(low_clock, "xrx.xdac.c4") == 0, "DAC bits");
    check(level_of(low_clock, "xrx.xpie.xru3.y") == 1.2 && level_of(high_clock, "xrx.xpie.xru3.y") == 0 &&
              level_of(high_clock, "xrx.xpid.xru3.y") == 1.2,
          "y precharged with wclk low, holding d with wclk high");
    auto outputs = register_outputs(deck);
    check(outputs.size() == 42 && outputs.front().first == "xrx.xpid.s0" && !outputs.front().second,
          "register outputs with their levels");

    // start levels: lane nets and logic outputs, no emitter, no kit-internal or device-internal node
    std::vector<Device> devices{{"xrx.xinput.xqfp", "npn13g2", {"vcc_rail", "xrx.padp", "xrx.xinput.fp", "0"}},
                                {"xrx.xbias.xmref", "sg13_lv_nmos", {"iref", "iref", "0", "0"}}};
    std::map<std::string, double> levels{{"xrx.bias", 0.43},       {"xrx.xinput.fp", 1.8},
                                         {"xrx.xinput.cb", 2.2},   {"xrx.xinput.xqfp.s1", 0},
                                         {"n.xrx.xbias.xmref.nsg13_lv_nmos#gp", 0.4},
                                         {"i(vcc)", -0.08},        {"d3", 1.2},
                                         {"e31", 0},               {"dcm", 2.48},
                                         {"wclk", 0},              {"iref", 0.45},
                                         {"xrx.xterm.mid", 2.4},   {"xchannel.n1", 2.4},
                                         {"d3x", 1}};
    auto held = start_levels(levels, devices, {{"xrx.bias", 0.44}});
    std::string names;
    for (const auto& [name, value] : held)
        names += name + ' ';
    check(names == "d3 e31 iref wclk xrx.bias xrx.xinput.cb ", "held nodes", names);
    check(level_of(held, "xrx.bias") == 0.44 && level_of(held, "iref") == 0.45, "given level replaces the still one");
    check_throws([&] { start_levels(levels, devices, {{"xrx.nothere", 1}}); }, "given net without a level throws");

    // solved start: rails at dc, no uic, every level in an .ic
    deck.start_levels = {{"xrx.bias", 0.44}, {"d3", 1.2}, {"xrx.xinput.cb", 2.2}, {"iref", 0.45}, {"wclk", 0}};
    std::string solved = lane_deck(deck, sent);
    check(count(solved, " uic") == 0 && count(solved, "PWL") == 0, "solved start has no ramp and no uic");
    check(count(solved, ".ic v(xrx.bias)=0.44 v(d3)=1.2 v(xrx.xinput.cb)=2.2 v(iref)=0.45\n.ic v(wclk)=0\n") == 1,
          "start levels four to a line");
    check(count(solved, ".ic v(xrx.xdiv2a") == 0, "no divider imbalance on a solved start");
    check(count(solved, "v(xrx.xpid.u15)") == 2, "register outputs saved and written");
}

int main()
{
    return run_tests(run_checks);
}
