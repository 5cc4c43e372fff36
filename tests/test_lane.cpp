// Lane settling, node windows and deck writing.
#include "check.hpp"
#include "deck.hpp"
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
}

int main()
{
    return run_tests(run_checks);
}
