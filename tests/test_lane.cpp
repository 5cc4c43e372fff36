// Lane settling, node windows and deck writing
#include "check.hpp"
#include "deck.hpp"
#include "latches.hpp"
#include "prbs.hpp"
#include "settle.hpp"
#include "window.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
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

std::string level_of(const std::vector<std::pair<std::string, std::string>>& levels, const std::string& node)
{
    for (const auto& [name, value] : levels)
        if (name == node)
            return value;
    return "none";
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

    // a 28 ns run in 0.4 ns windows, whose 70th window ends a rounding error past the last point
    std::vector<double> run_time;
    for (int i = 0; i <= 14000; ++i)
        run_time.push_back(i * 2e-12);
    std::vector<double> run_level = exponential(run_time, 0.34, 0.44, 1e-9);
    Settling whole = settle_instant(run_time, {{"run", &run_level, 1e-3}}, 0.4e-9);
    check(whole.instant > 4.0e-9 && whole.instant < 4.9e-9, "a 28 ns run settles in its own windows",
          std::to_string(whole.instant * 1e9));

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

    // latch states: a CML hold pair, a CMOS latch closed through a switch, two cross-coupled
    // inverters, and a buffer and a follower that hold no state
    std::vector<Device> loops{
        {"x1.xq3", "npn13g2", {"x1.qn", "x1.qp", "x1.hold", "0"}},
        {"x1.xq4", "npn13g2", {"x1.qp", "x1.qn", "x1.hold", "0"}},
        {"x1.xq1", "npn13g2", {"x1.qn", "dp", "x1.track", "0"}},
        {"x1.xqf", "npn13g2", {"vcc", "x1.qp", "out", "0"}},
        {"x2.xman", "sg13_lv_nmos", {"x2.mb", "x2.m", "0", "0"}},
        {"x2.xmap", "sg13_lv_pmos", {"x2.mb", "x2.m", "vdd_rail", "vdd_rail"}},
        {"x2.xmfn", "sg13_lv_nmos", {"x2.mf", "x2.mb", "0", "0"}},
        {"x2.xmfp", "sg13_lv_pmos", {"x2.mf", "x2.mb", "vdd_rail", "vdd_rail"}},
        {"x2.xmk", "sg13_lv_nmos", {"x2.mf", "clk", "x2.m", "0"}},
        {"x3.xa1", "sg13_lv_nmos", {"x3.b", "x3.a", "0", "0"}},
        {"x3.xa2", "sg13_lv_pmos", {"x3.b", "x3.a", "vdd_rail", "vdd_rail"}},
        {"x3.xb1", "sg13_lv_nmos", {"x3.a", "x3.b", "0", "0"}},
        {"x3.xb2", "sg13_lv_pmos", {"x3.a", "x3.b", "vdd_rail", "vdd_rail"}},
        {"x4.xi1", "sg13_lv_nmos", {"x4.y", "x4.x", "0", "0"}},
        {"x4.xi2", "sg13_lv_pmos", {"x4.y", "x4.x", "vdd_rail", "vdd_rail"}},
        {"x4.xj1", "sg13_lv_nmos", {"x4.z", "x4.y", "0", "0"}},
        {"x4.xj2", "sg13_lv_pmos", {"x4.z", "x4.y", "vdd_rail", "vdd_rail"}}};
    NodeLevels states = latch_states(loops, {}, "0", "vdd_rail");
    std::string listed;
    for (const auto& [node, level] : states)
        listed += node + '=' + level + ' ';
    check(listed == "x1.qn={vcc-0.3} x1.qp={vcc} x2.m=0 x2.mb={vdd} x2.mf=0 x3.a=0 x3.b={vdd} ",
          "one state for each loop and none elsewhere", listed);
    NodeLevels turned = latch_states(loops, {{"x1.qn", "{vcc}"}, {"x2.mb", "0"}}, "0", "vdd_rail");
    listed.clear();
    for (const auto& [node, level] : turned)
        listed += node + '=' + level + ' ';
    check(listed == "x1.qp={vcc-0.3} x2.m={vdd} x2.mf={vdd} x3.a=0 x3.b={vdd} ",
          "a given node turns its loop and is not repeated", listed);
    NodeLevels torn = latch_states(loops, {{"x2.m", "0"}, {"x2.mf", "{vdd}"}}, "0", "vdd_rail");
    check(level_of(torn, "x2.mb") == "none", "a loop whose given nodes disagree is left alone");
    check(latch_states(loops, {}, "0", "vdd").size() == 2, "inverters need both rails");

    // deck: smooth data source
    LaneDeck deck;
    deck.bits = 127;
    deck.pi_code = 16;
    std::vector<int> sent = prbs7(127);
    int changes = 0;
    for (std::size_t m = 1; m < sent.size(); ++m)
        changes += sent[m] != sent[m - 1];
    std::string text = lane_deck(deck, sent);
    check(count(text, "tanh") == 2 * changes, "one tanh edge a change of level on each side",
          std::to_string(count(text, "tanh")) + " for " + std::to_string(changes));

    // power-up: ramped rails under uic, dividers leaning, reference pin and bias net held, then released
    check(count(text, "PWL") == 2, "PWL only on the two supplies");
    check(count(text, "Vdd vdd_rail 0 PWL(0 0 1000.000p {vdd})\nVcc vcc_rail 0 PWL(0 0 500.000p 0 1500.000p {vcc})\n") == 1,
          "VDD up in 1 ns, VCC from 0.5 to 1.5 ns, before the bias hold ends");
    check(count(text, ".ic v(xrx.xdiv2a.m1n)=0.1\n") == 1, "divider start state written");
    check(count(text, " uic\n") == 1 && count(text, ".nodeset") == 0, "power-up runs under uic");
    deck.bias_start = {{"iref", "0.0398"}, {"xrx.bias", "0.44057"}};
    text = lane_deck(deck, sent);
    check(count(text, "Bhold1 iref 0 I = (v(iref) - 0.0398) * max(0, min(1, (2.500000e-09 - time) / 500p))\n") == 1,
          "reference pin held until 2 ns, free by 2.5 ns");
    check(count(text, "Bhold2 xrx.bias 0 I = (v(xrx.bias) - 0.44057) * ") == 1, "bias net held at its own level");
    deck.bias_hold = 0;
    check(count(lane_deck(deck, sent), "Bhold") == 0, "no hold when it is off");
    deck.bias_hold = 2e-9;
    deck.bias_start.clear();

    // operating point: rails at dc, no uic, nothing held, registers and dividers as nodesets
    LaneDeck solved = deck;
    solved.operating_point = true;
    solved.loop_states = {{"xrx.xsamp.d0mn", "{vcc-0.3}"}, {"xrx.xsamp.d0mp", "{vcc}"}};
    text = lane_deck(solved, sent);
    check(count(text, "PWL") == 0, "no PWL source");
    check(count(text, "Vdd vdd_rail 0 {vdd}\nVcc vcc_rail 0 {vcc}\n") == 1, "rails at their dc levels");
    check(count(text, "uic") == 0 && count(text, ".ic ") == 0 && count(text, "Bhold") == 0, "no uic, .ic or hold");
    check(count(text, ".nodeset v(xrx.xdiv2a.m1p)={vcc-0.3} v(xrx.xdiv2a.m1n)={vcc}") == 1, "divider state as nodesets");
    check(count(text, "v(xrx.xdiv4.b)={vdd}") == 1, "word clock divider state");
    check(count(text, "* latch states\n.nodeset v(xrx.xsamp.d0mn)={vcc-0.3} v(xrx.xsamp.d0mp)={vcc}\n") == 1,
          "latch states written");
    solved.divider_nodesets = false;
    check(count(lane_deck(solved, sent), "xdiv2a.m1p") == 0, "no divider nodesets when they are off");
    solved.divider_nodesets = true;

    // seven DAC lines, bit 0 first, and the DAC's own register nodes
    deck.dac = 64;
    text = lane_deck(deck, sent);
    check(count(text, "Xrx rxp rxn clkip clkin clkqp clkqn iref 0 0 0 0 0 0 vdd_rail\n+ ") == 1,
          "code 64 sets the seventh line alone");
    deck.dac = 5;
    check(count(lane_deck(deck, sent), "iref vdd_rail 0 vdd_rail 0 0 0 0\n+ ") == 1, "code 5 sets lines 0 and 2");
    deck.dac = 127;
    check(count(lane_deck(deck, sent), "iref vdd_rail vdd_rail vdd_rail vdd_rail vdd_rail vdd_rail vdd_rail\n") == 1,
          "top code");
    deck.dac = 128;
    check_throws([&] { lane_deck(deck, sent); }, "code 128 throws");
    deck.dac = -1;
    check_throws([&] { lane_deck(deck, sent); }, "negative code throws");

    // registers at their codes: data code 16 (sign1, every unit), edge code 32 (no unit), DAC 64
    deck.dac = 64;
    auto levels = register_levels(deck);
    check(levels.size() == 5 * 43, "five nodes a flip-flop, 43 flip-flops", std::to_string(levels.size()));
    check(level_of(levels, "xrx.xpid.s1") == "{vdd}" && level_of(levels, "xrx.xpid.s0") == "0", "data signs");
    check(level_of(levels, "xrx.xpid.s0b") == "{vdd}" && level_of(levels, "xrx.xpid.xrs0.z") == "{vdd}" &&
              level_of(levels, "xrx.xpid.xrs0.x") == "{vdd}" && level_of(levels, "xrx.xpid.xrs0.y") == "0",
          "inner nodes of a low register");
    check(level_of(levels, "xrx.xpid.xrs1.y") == "{vdd}" && level_of(levels, "xrx.xpid.xrs1.x") == "0",
          "master of a high register holds its input");
    check(level_of(levels, "xrx.xpid.u15") == "{vdd}" && level_of(levels, "xrx.xpie.u0") == "0", "unit lines");
    check(level_of(levels, "xrx.xdac.c6") == "{vdd}" && level_of(levels, "xrx.xdac.c5") == "0" &&
              level_of(levels, "xrx.xdac.c0") == "0",
          "DAC bits");
    solved.dac = 64;
    check(count(lane_deck(solved, sent), ".nodeset v(xrx.xpid.xrs0.x)={vdd} v(xrx.xpid.xrs0.y)=0") == 1,
          "register nodesets written");
    auto outputs = register_outputs(deck);
    check(outputs.size() == 43 && outputs.front().first == "xrx.xpid.s0" && !outputs.front().second &&
              outputs.back().first == "xrx.xdac.c6" && outputs.back().second,
          "register outputs with their levels");
    check(count(text, "v(xrx.xdac.c6)") == 2, "register outputs saved and written");

    // progress: 12.7 ns in steps of 2 ns pauses at 2 to 10 ns, none in the last half step
    deck.progress = "progress.txt";
    deck.progress_step = 2e-9;
    text = lane_deck(deck, sent);
    check(count(text, "stop when time > ") == 5 && count(text, "resume\n") == 5, "five pauses",
          std::to_string(count(text, "resume\n")));
    check(count(text, "stop when time > 2.000000e-09\ntran 1p 12700.000p 0 4.000p uic\n") == 1,
          "first pause set before the transient");
    check(count(text, "echo progress_s = $&progress_time >> progress.txt\nrusage time >> progress.txt\n") == 6,
          "a report at every pause and at the end");
    check(text.rfind("resume\n") < text.find("rusage all") && text.find("rusage all") < text.find("wrdata"),
          "the last resume comes before rusage all and the waveforms");
    check(count(text, "delete all\n") == 5 && count(text, "stop when time > 1.000000e-08\nresume\n") == 1, "each pause cleared before the next");
    deck.progress_step = 20e-9;
    check(count(lane_deck(deck, sent), "resume") == 0, "a step beyond the run pauses nowhere");
    deck.progress.clear();
    deck.progress_step = 2e-9;
    check(count(lane_deck(deck, sent), "progress") == 0, "no progress file, no report");
    check(count(lane_deck(deck, sent), "tran 1p 12700.000p 0 4.000p uic\nrusage all\n") == 1,
          "without a progress file the transient runs through");

    // start deck: held power-up with the clocks frozen at their t = 0 levels and the data high, then low
    LaneDeck start = deck;
    start.start_high_file = "high.txt";
    start.start_low_file = "low.txt";
    start.bias_start = {{"iref", "0.0398"}};
    text = start_deck(start, sent);
    check(count(text, "SIN(") == 0 && count(text, "tanh") == 0, "no running clock or data source");
    check(count(text, "min(time, 2.600000e-09)") == 4 * 4, "four harmonics a clock, frozen at 2.6 ns");
    check(count(text, "Bdatp srcp_th dcm V = 0.02 * (1 - 2 * max(0, min(1, (time - 3.200000e-09) / 100p)))\n") == 1,
          "data high, then low");
    check(count(text, "Bcode") == 5 * 43 && count(text, "Bcode1 xrx.xpid.xrs0.x 0 I = (v(xrx.xpid.xrs0.x) - v(vdd_rail))") == 1,
          "every register node held at its code, its high level on the rail");
    check(count(text, " uic\n") == 1 && count(text, "Bhold1 iref") == 1, "held power-up under uic");
    check(count(text, "stop when time > 3.196000e-09\ntran 1p 3800.000p 0 4.000p uic\nwrnodev high.txt\n") == 1 &&
              count(text, "stop when time > 3.796000e-09\nresume\nwrnodev low.txt\n") == 1,
          "node voltages written with the data high and low");

    // the first clock harmonic at t = 0 matches the running source
    auto sine_level = [](const std::string& deck_text, const std::string& name) {
        std::size_t at = deck_text.find(name);
        double offset = 0, amplitude = 0, frequency = 0, phase = 0;
        std::sscanf(deck_text.c_str() + deck_text.find("SIN(", at), "SIN(%lf %lf %lf 0 0 %lf)", &offset, &amplitude,
                    &frequency, &phase);
        return amplitude * std::sin(phase * M_PI / 180);
    };
    std::string running = lane_deck(deck, sent);
    const std::string frozen = "Bclkqn clkqn_th source_rail V = -0.4 + ";
    std::size_t at = text.find(frozen);
    double amplitude = 0, omega = 0, phase = 0;
    std::sscanf(text.c_str() + at + frozen.size(), "%lf * sin(%lf * min(time, 2.600000e-09) + %lf)", &amplitude, &omega, &phase);
    check(std::fabs(amplitude * std::sin(phase) - sine_level(running, "Vclkqn_1 ")) < 1e-6,
          "frozen clock starts where the running one does");

    // operating point from the start deck's levels instead of the other nodesets
    solved.start_levels = {{"xrx.bias", "0.441116"}, {"iref", "0.0849912"}};
    text = lane_deck(solved, sent);
    check(count(text, ".nodeset v(xrx.bias)=0.441116 v(iref)=0.0849912\n") == 1 && count(text, ".nodeset") == 1,
          "start levels alone as nodesets");
    check(count(text, " uic") == 0 && count(text, "Bcode") == 0, "the run itself has no hold");

    write_file("build/test_levels.txt", "* Intermediate Transient Solution\n.ic v(vdd_rail) = 1.2\n.ic v(xrx.bias) = 0.441116\n");
    auto read = read_node_levels("build/test_levels.txt");
    check(read.size() == 2 && read[1].first == "xrx.bias" && read[1].second == "0.441116", "wrnodev lines read");
    write_file("build/test_levels.txt", ".ic v(xrx.bias) = nan\n");
    check_throws([] { read_node_levels("build/test_levels.txt"); }, "NaN level throws");
    check_throws([] { read_node_levels("build/no_such_levels.txt"); }, "missing file throws");
}

int main()
{
    return run_tests(run_checks);
}
