#include "word_clock.hpp"
#include "wave.hpp"

#include <algorithm>
#include <stdexcept>

namespace snelim {

namespace {

std::string nanoseconds(double t)
{
    return std::to_string(t * 1e9) + " ns";
}

}

RegisterLoad register_load(const std::vector<double>& time, const std::vector<RegisterTrace>& registers,
                           const std::vector<double>& word_clock_rising, double vdd)
{
    if (word_clock_rising.size() < 2)
        throw std::runtime_error("registers: fewer than two rising wclk edges in the run");
    const double first = word_clock_rising[0], loaded_by = word_clock_rising[1];

    RegisterLoad load;
    for (const RegisterTrace& trace : registers) {
        const std::vector<double>& values = *trace.values;
        if (values.size() != time.size())
            throw std::invalid_argument("registers: " + trace.name + " has the wrong length");
        auto on_code = [&](double v) { return (v > 0.5 * vdd) == trace.high; };

        for (std::size_t i = 0; i < time.size(); ++i)
            if (time[i] >= loaded_by && !on_code(values[i]))
                throw std::runtime_error("register " + trace.name + " off its code at " + nanoseconds(time[i]) +
                                         ", after the second rising wclk at " + nanoseconds(loaded_by));
        if (on_code(interpolate(time, values, first)))
            continue;

        load.started_off.push_back(trace.name);
        std::vector<double> into = crossings(time, values, 0.5 * vdd, trace.high ? +1 : -1, time.front(), loaded_by);
        if (!into.empty() && into.back() > load.instant) {
            load.instant = into.back();
            load.last = trace.name;
        }
    }
    return load;
}

OutputTiming output_timing(const std::vector<double>& time, const std::vector<NamedTrace>& outputs,
                           const std::vector<double>& word_clock_falling, const std::vector<double>& captures,
                           double vdd)
{
    OutputTiming timing;
    timing.setup = timing.hold = 1;

    // changes of every output, each with its name
    std::vector<std::pair<double, const std::string*>> changes;
    for (const NamedTrace& output : outputs) {
        if (output.values->size() != time.size())
            throw std::invalid_argument("output timing: " + output.name + " has the wrong length");
        for (int direction : {+1, -1})
            for (double t : crossings(time, *output.values, 0.5 * vdd, direction, time.front(), time.back()))
                changes.push_back({t, &output.name});
    }
    std::sort(changes.begin(), changes.end());

    for (double capture : captures) {
        auto after = std::upper_bound(word_clock_falling.begin(), word_clock_falling.end(), capture + 1e-15);
        auto at = std::lower_bound(word_clock_falling.begin(), word_clock_falling.end(), capture - 1e-15);
        const double before = at == word_clock_falling.begin() ? time.front() : *(at - 1);
        const double next = after == word_clock_falling.end() ? time.back() : *after;

        bool counted = false;
        for (const auto& [t, name] : changes) {
            if (t > before && t <= capture && capture - t < timing.setup)
                timing.setup = capture - t, timing.setup_output = *name;
            if (t > capture && t < next && t - capture < timing.hold)
                timing.hold = t - capture, timing.hold_output = *name;
            counted = counted || (t > before && t < next);
        }
        timing.words += counted;
    }
    if (timing.words == 0 || timing.setup_output.empty() || timing.hold_output.empty())
        throw std::runtime_error("output timing: no d or e change around any captured word");
    return timing;
}

}
