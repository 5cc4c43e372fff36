#include "settle.hpp"
#include "energy.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace snelim {

// A trace must stay settled over this many windows at the end of the run, so that a slow
// creep shows against the tolerance.
constexpr int settled_windows = 5;

Settling settle_instant(const std::vector<double>& time, const std::vector<SettleTrace>& traces, double window)
{
    if (time.size() < 2 || window <= 0)
        throw std::invalid_argument("settle: no time span or no window");
    const int windows = static_cast<int>(std::floor((time.back() - time.front()) / window));
    if (windows < 2 * settled_windows)
        throw std::runtime_error("settle: the run holds too few windows of " +
                                 std::to_string(window * 1e9) + " ns");

    Settling settling;
    settling.instant = time.front();
    for (const SettleTrace& trace : traces) {
        if (!trace.values || trace.values->size() != time.size())
            throw std::invalid_argument("settle: trace " + trace.name + " does not match the time axis");
        std::vector<double> average;
        // The last window can end a rounding error past the last point (a 28 ns run in 0.4 ns windows),
        // so it is cut at that point.
        for (int k = 0; k < windows; ++k) {
            double from = time.front() + k * window;
            average.push_back(time_average(time, *trace.values, from, std::min(from + window, time.back())));
        }
        // The final value is the mean of the last windows, because the latch-input level wanders by
        // about half a millivolt with the data even once settled, and a single window may sit at either end.
        double final_value = 0, before = 0;
        for (int k = 0; k < settled_windows; ++k) {
            final_value += average[windows - 1 - k] / settled_windows;
            before += average[windows - 1 - settled_windows - k] / settled_windows;
        }
        if (std::fabs(before - final_value) > trace.tolerance)
            throw std::runtime_error("settle: " + trace.name + " still moves at the end of the run (" +
                                     std::to_string(before) + " then " + std::to_string(final_value) + ")");
        int first = windows - 1;
        while (first > 0 && std::fabs(average[first - 1] - final_value) <= trace.tolerance)
            --first;
        if (first > windows - settled_windows)
            throw std::runtime_error("settle: " + trace.name + " settles only in the last windows of the run");
        double instant = time.front() + first * window;
        if (instant >= settling.instant) {
            settling.instant = instant;
            settling.last_moving = trace.name;
        }
    }
    return settling;
}

}
